import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("power_footer", [("FOOT_ON", "in"), ("VSSA", "inout"), ("VDD", "inout"), ("VSS", "inout")])

# ALWAYS-ON GATE DRIVER
cell.pfet("MPD1", "foot_n", "FOOT_ON", "VDD", 0.42, 0.15, "minimum")
cell.nfet("MND1", "foot_n", "FOOT_ON", "VSS", 0.42, 0.15, "minimum")
cell.pfet("MPD2", "foot_g", "foot_n", "VDD", 1.0, 0.15, "footer gate of about 30 fF in 1 ns")
cell.nfet("MND2", "foot_g", "foot_n", "VSS", 0.42, 0.15, "minimum")

# FOOTER
cell.nfet("MFT", "VSSA", "foot_g", "VSS", 20.0, 0.15, "write currents of 16 cells under 20 mV", nf=4)

# RETENTION CLAMP
# The diode sets VSSA where its subthreshold current equals the array leakage.
cell.nfet("MDI", "VSSA", "VSSA", "VSS", 1.0, 0.5, "long: less DIBL, VSSA closer to its intended bias")

cell.write()
