import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("sl_driver", [("KEY", "in"), ("EV", "in"), ("SL", "out"), ("VDDP", "inout"), ("VSS", "inout")])

# NAND OF KEY AND EVALUATE
cell.pfet("MPK", "sl_n", "KEY", "VDDP", 1.0, 0.15, "sized for 0.1 ns into the inverter", b="VDDP")
cell.pfet("MPE", "sl_n", "EV", "VDDP", 1.0, 0.15, "sized for 0.1 ns into the inverter", b="VDDP")
cell.nfet("MNE", "sl_n", "EV", "stack", 1.0, 0.15, "stacked pair, twice the inverter input")
cell.nfet("MNK", "stack", "KEY", "VSS", 1.0, 0.15, "stacked pair, twice the inverter input")

# SEARCH LINE INVERTER
cell.pfet("MPS", "SL", "sl_n", "VDDP", 4.0, 0.15, "17 stack gates and 25 fF of wire (17 words, tie row) in 0.36 ns at ss", b="VDDP")
cell.nfet("MNS", "SL", "sl_n", "VSS", 1.5, 0.15, "releases the stacks before precharge")

cell.write()
