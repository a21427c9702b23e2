# Characteriser command
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from char import characterise, liberty, logic, measure, simulate, views

EXPECTED = (characterise.CharacteriseError, liberty.LibertyError, logic.LogicError, measure.MeasureError,
            measure.BenchError, simulate.SimulationError, views.ViewError)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m char", description="Characterise cells into Liberty.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder of the built views (build)")
    parser.add_argument("--out", type=Path, default=None, help="folder of the Liberty files (BUILD/lib)")
    parser.add_argument("--workers", type=int, default=characterise.workers(), help="parallel ngspice runs")
    parser.add_argument("cells", nargs="+", help="cells to characterise")
    arguments = parser.parse_args(argv)
    out = arguments.out or arguments.build / "lib"
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        simulator = simulate.version()
        corners = views.corners()
        cells = [views.load_cell(name, arguments.build) for name in sorted(set(arguments.cells))]
        models = characterise.characterise(arguments.build, corners, cells, arguments.workers)

        # Write every corner's file, or none if one cannot be written
        texts = {}
        for corner in corners:
            group = characterise.library(corner, models[corner.name], simulator)
            texts[out / Path(corner.lib).name] = liberty.write(group)
        out.mkdir(parents=True, exist_ok=True)
        for path, text in texts.items():
            path.with_suffix(".tmp").write_text(text)
        for path in texts:
            path.with_suffix(".tmp").replace(path)
            print(f"char: wrote {path}")
    except EXPECTED as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
