import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("tcam_dummy", [("SL", "in"), ("VSS", "inout")])

# DUMMY SEARCH DEVICE
# Drain and source on VSS, so the gate loads the dummy line as a conducting read stack does, with no DC path.
cell.nfet("MDS", "VSS", "SL", "VSS", 0.84, 0.15, "the array's search device")

cell.write()
