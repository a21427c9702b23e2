# README example tests
from __future__ import annotations

import re
import shlex
import subprocess
from pathlib import Path

import pytest

from conftest import REPO

README = REPO / "README.md"


def generator_example() -> list[str]:
    text = README.read_text()
    section = text.split("## Generator", 1)
    if len(section) < 2:
        pytest.fail(f"{README} has no Generator section")
    block = re.search(r"```\n(.*?)\n```", section[1], re.S)
    if block is None:
        pytest.fail(f"the Generator section of {README} has no example")
    lines = [line for line in block[1].splitlines() if line.strip()]
    assert len(lines) == 1, f"the example has {len(lines)} lines"
    return shlex.split(lines[0])


def test_generator_example_runs_from_a_root_like_the_project(generator, tmp_path):
    words = generator_example()
    print(f"example: {' '.join(words)}")
    assert words[0] == "build/cmake/ilkeep"
    out = Path(words[words.index("--out") + 1])
    assert not out.is_absolute() and out.parts[0] != "build", f"the example writes into {out}"

    # Lay out a root with the project's template and specs and the generator under test
    (tmp_path / "build" / "cmake").mkdir(parents=True)
    (tmp_path / "build" / "cmake" / "ilkeep").symlink_to(generator)
    for folder in ("template", "specs"):
        (tmp_path / folder).symlink_to(REPO / folder)
    result = subprocess.run(words, cwd=tmp_path, capture_output=True, text=True, check=False)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == 0
    for spec in words[words.index("--out") + 2:]:
        cell = Path(spec).stem
        assert (tmp_path / out / "cdl" / f"{cell}.cdl").is_file(), f"no schematic of {cell}"
