import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("tcam_cell8t", [("WL", "in"), ("BL", "inout"), ("BLB", "inout"), ("SL", "in"), ("ML", "inout"),
                                 ("VDD", "inout"), ("VSSA", "inout"), ("VSS", "inout")])

# LATCH
cell.pfet("MPU", "d", "db", "VDD", 0.42, 0.15, "high Vt, minimum: sets power-down leakage", kind="pfet_01v8_hvt")
cell.pfet("MPUB", "db", "d", "VDD", 0.42, 0.15, "high Vt, minimum: sets power-down leakage", kind="pfet_01v8_hvt")
cell.nfet("MPD", "d", "db", "VSSA", 0.55, 0.15, "above access width for hold margin on raised VSSA")
cell.nfet("MPDB", "db", "d", "VSSA", 0.55, 0.15, "above access width for hold margin on raised VSSA")

# WRITE ACCESS
cell.nfet("MAX", "BL", "WL", "d", 0.42, 0.15, "minimum, still overpowers the high-Vt pull-up")
cell.nfet("MAXB", "BLB", "WL", "db", 0.42, 0.15, "minimum, still overpowers the high-Vt pull-up")

# READ STACK
cell.nfet("MRS", "ML", "SL", "mid", 0.84, 0.15, "one stack discharges the 27 fF match line in 0.6 ns at ss, 1.62 V, -40 C")
cell.nfet("MRD", "mid", "d", "VSS", 0.84, 0.15, "matches the search device")

cell.write()
