import sys
import tomllib
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parents[2]
layers = tomllib.loads((root / "checks" / "kit" / "sg13g2.toml").read_text())["layers"]
out = Path(sys.argv[1])
out.mkdir(parents=True, exist_ok=True)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layers[layer])).insert(db.DBox(x1, y1, x2, y2))

    def write(self):
        self.layout.write(str(out / f"{self.name}.gds"))
