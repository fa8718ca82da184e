import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("strobe_delay", [("IN", "in"), ("OUT", "out"), ("VDDP", "inout"), ("VSS", "inout")])

# MARGIN STAGES
# The replica is a real one-digit miss on a line as heavy as the heaviest array line, so the margin covers only
# mismatch, the flag's setup and a guard. The strobe-lead row holds it at every corner.
cell.pfet("MP1", "n1", "IN", "VDDP", 0.84, 0.15, "light load on the replica MISS", b="VDDP")
cell.nfet("MN1", "n1", "IN", "VSS", 0.42, 0.3, "long: slows the fall that gives the margin")
cell.pfet("MP2", "n2", "n1", "VDDP", 0.84, 0.15, "minimum: at 0.3 um the lead was 0.1 ns longer than needed at ss", b="VDDP")
cell.nfet("MN2", "n2", "n1", "VSS", 0.42, 0.15, "minimum")

# STROBE BUFFER
cell.pfet("MP3", "n3", "n2", "VDDP", 1.5, 0.15, "taper of three into the output stage", b="VDDP")
cell.nfet("MN3", "n3", "n2", "VSS", 0.75, 0.15, "taper of three into the output stage")
cell.pfet("MP4", "OUT", "n3", "VDDP", 4.5, 0.15, "drives 16 flag clocks and the strobe wire", b="VDDP")
cell.nfet("MN4", "OUT", "n3", "VSS", 2.2, 0.15, "drives 16 flag clocks and the strobe wire")

cell.write()
