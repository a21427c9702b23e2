# Generator output tests
from __future__ import annotations

import os
import resource
import signal
import subprocess
from pathlib import Path

from conftest import REPO, SPECS, contents, files_under, generator_command, run_logged

INVERTER = REPO / "specs" / "ilkeep_inv_1.toml"
INVERTER_AGAIN = REPO / "tests" / "cases" / "specs" / "inverter_again.toml"

# Larger than every view of the inverter but its GDS, so the run fails late
FILE_SIZE_LIMIT = 2048




def check_refused(result: subprocess.CompletedProcess, named: str) -> None:
    assert result.returncode == 1, f"exit {result.returncode}"
    assert named in result.stderr, f"stderr does not name {named}"


def test_out_that_is_a_file_is_refused(generator, tmp_path):
    out = tmp_path / "views"
    out.write_text("a file\n")
    result = run_logged(generator_command(generator, out, [INVERTER]))
    check_refused(result, str(out))
    assert files_under(tmp_path) == [out]
    assert out.read_text() == "a file\n"


def test_out_that_cannot_be_made_is_refused(generator):
    out = Path("/proc/self/ilkeep_views")
    result = run_logged(generator_command(generator, out, [INVERTER]))
    check_refused(result, str(out))


def test_blocked_verilog_folder_leaves_no_new_file(generator, tmp_path):
    blocker = tmp_path / "verilog"
    blocker.write_text("in the way\n")
    result = run_logged(generator_command(generator, tmp_path, SPECS))
    check_refused(result, str(blocker))
    assert files_under(tmp_path) == [blocker]
    assert sorted(tmp_path.iterdir()) == [blocker]


def test_full_disk_leaves_earlier_views_unchanged(generator, tmp_path):
    first = run_logged(generator_command(generator, tmp_path, SPECS))
    assert first.returncode == 0, first.stderr
    before = contents(tmp_path)
    assert max(len(data) for name, data in before.items() if name.endswith(".gds")) > FILE_SIZE_LIMIT

    # Limit the size of a written file, so a write fails as on a full disk
    def limit_file_size() -> None:
        signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
        resource.setrlimit(resource.RLIMIT_FSIZE, (FILE_SIZE_LIMIT, FILE_SIZE_LIMIT))

    print(f"running with files limited to {FILE_SIZE_LIMIT} bytes")
    result = subprocess.run(generator_command(generator, tmp_path, SPECS), capture_output=True, text=True, check=False,
                            preexec_fn=limit_file_size)
    print(f"exit {result.returncode}\n{result.stderr}")
    check_refused(result, ".gds")
    assert contents(tmp_path) == before


def test_view_on_dev_full_is_replaced_and_not_lost(generator, tmp_path):
    lef = tmp_path / "lef" / "ilkeep_inv_1.lef"
    lef.parent.mkdir()
    lef.symlink_to("/dev/full")
    result = run_logged(generator_command(generator, tmp_path, [INVERTER]))
    assert result.returncode == 0, result.stderr
    assert not lef.is_symlink()
    assert "MACRO ilkeep_inv_1" in lef.read_text()


def test_two_specs_of_one_cell_are_refused(generator, tmp_path):
    result = run_logged(generator_command(generator, tmp_path, [INVERTER, INVERTER_AGAIN]))
    check_refused(result, str(INVERTER_AGAIN))
    assert str(INVERTER) in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_views_carry_no_temporary_name(generator, tmp_path):
    result = run_logged(generator_command(generator, tmp_path, SPECS))
    assert result.returncode == 0, result.stderr
    hidden = [path for path in tmp_path.rglob("*") if path.name.startswith(".")]
    print(f"hidden entries: {hidden}")
    assert hidden == []
    assert os.listdir(tmp_path)
