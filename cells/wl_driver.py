import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("wl_driver", [("SEL", "in"), ("WPH", "in"), ("WL", "out"), ("VDDP", "inout"), ("VSS", "inout")])

# NAND OF ROW SELECT AND WRITE PHASE
cell.pfet("MPS", "wl_n", "SEL", "VDDP", 0.84, 0.15, "pulls up the small inverter input", b="VDDP")
cell.pfet("MPW", "wl_n", "WPH", "VDDP", 0.84, 0.15, "small, WPH fans out to 16 rows", b="VDDP")
cell.nfet("MNW", "wl_n", "WPH", "mid", 0.84, 0.15, "series pair, twice minimum")
cell.nfet("MNS", "mid", "SEL", "VSS", 0.84, 0.15, "series pair, twice minimum")

# WORDLINE INVERTER
cell.pfet("MPL", "WL", "wl_n", "VDDP", 3.0, 0.15, "32 access gates and wire, 26 to 28 fF extracted", b="VDDP")
cell.nfet("MNL", "WL", "wl_n", "VSS", 1.5, 0.15, "half the pull-up, fall is not timed")

cell.write()
