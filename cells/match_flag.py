import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("match_flag", [("MISS", "in"), ("STROBE", "in"), ("CLAMP", "in"), ("MATCH", "out"),
                                ("VDDP", "inout"), ("VSS", "inout")])

# FLAG REGISTER
cell.cell("inv_1", "xclampn", {"A": "CLAMP", "Y": "clamp_n"}, "presets the flag while CLAMP is high",
          power="VDDP")
cell.cell("dfstp_1", "xflag", {"CLK": "STROBE", "D": "MISS", "SET_B": "clamp_n", "Q": "miss_q"},
          "holds MISS from the last strobe", power="VDDP")

# OUTPUT NOR OF FLAG AND CLAMP
cell.pfet("MPC", "pstack", "CLAMP", "VDDP", 2.0, 0.15, "series pair: four inv_1 and wire in 0.2 ns", b="VDDP")
cell.pfet("MPQ", "MATCH", "miss_q", "pstack", 2.0, 0.15, "series pair: four inv_1 and wire in 0.2 ns", b="VDDP")
cell.nfet("MNQ", "MATCH", "miss_q", "VSS", 1.0, 0.15, "matches one series PMOS")
cell.nfet("MNC", "MATCH", "CLAMP", "VSS", 1.0, 0.15, "matches one series PMOS")

# ALWAYS-ON CLAMP
cell.nfet("MCL", "MATCH", "CLAMP", "VSS", 0.42, 0.15, "holds an undriven pin once VDDP is off")

cell.write()
