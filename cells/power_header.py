import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("power_header", [("WEAK_ON", "in"), ("STRONG_ON", "in"), ("VDD", "inout"), ("VDDP", "inout"),
                                  ("VSS", "inout")])

# ALWAYS-ON GATE DRIVERS
cell.pfet("MPWD", "weak_g", "WEAK_ON", "VDD", 0.84, 0.15, "one small gate, timing loose")
cell.nfet("MNWD", "weak_g", "WEAK_ON", "VSS", 0.42, 0.15, "minimum")
cell.pfet("MPSD", "strong_g", "STRONG_ON", "VDD", 1.0, 0.15, "turns the header off within a cycle")
cell.nfet("MNSD", "strong_g", "STRONG_ON", "VSS", 0.42, 1.0, "long: strong step ramps over about 2 ns")

# WEAK STEP
cell.pfet("MHW", "VDDP", "weak_g", "VDD", 5.0, 0.15, "VDDP at 69 % after 17.3 ns at ss_cold (wake_early)",
          kind="pfet_01v8_hvt", nf=2)

# STRONG STEP
cell.pfet("MHS", "VDDP", "strong_g", "VDD", 200.0, 0.15, "search peak of about 20 mA below 0.1 V of drop",
          kind="pfet_01v8_hvt", nf=40)

# VDDP HOLD WHILE THE HEADER IS OFF
# Without it the powered-down periphery floats on femtoamperes of leakage at -40 C. wake_seq keeps the weak
# step on whenever the strong step is on, so weak_g high means both steps are off.
cell.nfet("MNDW", "VDDP", "weak_g", "VSS", 0.42, 0.15, "minimum: sinks only the header leakage")

# VDDP DECOUPLING
cell.mim("CDEC", "VDDP", "VSS", 30, 30, "about 1.8 pF: carries the search current peak")

cell.write()
