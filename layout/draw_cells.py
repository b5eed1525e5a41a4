"""Draws the analog cells (passive adder, comparator and OTA1), as one GDS file a cell."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import comparator  # noqa: E402
import ota  # noqa: E402
import passive_adder  # noqa: E402

CELLS = {"passive_adder": passive_adder.draw, "comparator": comparator.draw, "ota": ota.draw}


def main(folder, names):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        top = CELLS[name](layout)
        if top.name != name:
            raise SystemExit(f"the drawing of {name} returned the cell {top.name}")
        layout.write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
