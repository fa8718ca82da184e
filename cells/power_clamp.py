import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("power_clamp", [("LINE", "inout"), ("CLAMP", "in"), ("VSS", "inout")])

# LINE CLAMP
cell.nfet("MCL", "LINE", "CLAMP", "VSS", 0.42, 0.15, "holds an undriven line only; never fights a live driver")

cell.write()
