import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("bl_driver", [("DATA", "in"), ("BL", "out"), ("BLB", "out"), ("VDDP", "inout"), ("VSS", "inout")])

# INPUT INVERTER
cell.pfet("MPI", "data_n", "DATA", "VDDP", 0.84, 0.15, "light load on the encoder gate", b="VDDP")
cell.nfet("MNI", "data_n", "DATA", "VSS", 0.42, 0.15, "minimum")

# TRUE LINE
cell.pfet("MPT", "BL", "data_n", "VDDP", 2.0, 0.15, "16 drains and wire, about 20 fF", b="VDDP")
cell.nfet("MNT", "BL", "data_n", "VSS", 1.5, 0.15, "pulls a cell node low through its access device")

# COMPLEMENT LINE
# BLB is driven through a third stage instead of a large inverter on DATA, so the encoder gate sees one small input.
cell.pfet("MPM", "data_b", "data_n", "VDDP", 0.84, 0.15, "matches the input inverter", b="VDDP")
cell.nfet("MNM", "data_b", "data_n", "VSS", 0.42, 0.15, "minimum")
cell.pfet("MPC", "BLB", "data_b", "VDDP", 2.0, 0.15, "same as the true line", b="VDDP")
cell.nfet("MNC", "BLB", "data_b", "VSS", 1.5, 0.15, "same as the true line")

cell.write()
