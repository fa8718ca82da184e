import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

# The 14 lines of digits 1 to 7 run through the tie row into the replica row; the dummy line turns here into the
# replica's SL0. VDDP and VSS tie the replica's wordline and bit lines.
ports = [(f"{name}{digit}", "inout") for digit in range(1, 8) for name in ("SL", "SLB")]
cell = Schematic("tcam_tie", ports + [("SLD", "inout"), ("VDDP", "inout"), ("VSS", "inout")])

# DUMMY SEARCH DEVICE
cell.nfet("MTD", "VSS", "SLD", "VSS", 0.84, 0.15, "the dummy column's device, one more on the dummy line's run")

cell.write()
