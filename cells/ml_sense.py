import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("ml_sense", [("ML", "inout"), ("PCH_N", "in"), ("MISS", "out"), ("VDDP", "inout"), ("VSS", "inout")])

# PRECHARGE AND KEEPER
cell.pfet("MPC", "ML", "PCH_N", "VDDP", 1.0, 0.15, "recharges the 27 fF match line well inside half a cycle", b="VDDP")
cell.pfet("MKP", "ML", "MISS", "VDDP", 0.42, 1.0, "long: about a 25th of one stack's pull at ss_cold (6.0 against 159 uA, ML at VDD/2)", b="VDDP")

# HIGH-SKEW SENSE INVERTER
cell.pfet("MSP", "MISS", "ML", "VDDP", 2.0, 0.15, "wide: trip at 49 % of VDDP at ss_cold, 55 % at ff_hot", b="VDDP")
cell.nfet("MSN", "MISS", "ML", "VSS", 0.42, 0.15, "minimum: only resets MISS during precharge")

cell.write()
