import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from schematic import Schematic

cell = Schematic("clock_phase", [("CLK", "in"), ("SEL", "in"), ("WEL", "in"), ("RDYL", "in"), ("STROBE", "in"),
                                 ("EV", "out"), ("WPH", "out"), ("PCH_N", "out"), ("LATCH_N", "out"),
                                 ("VDDP", "inout"), ("VSS", "inout")])

# LATCHED MODE INVERTERS
cell.pfet("MPWI", "wel_n", "WEL", "VDDP", 0.84, 0.15, "static, minimum", b="VDDP")
cell.nfet("MNWI", "wel_n", "WEL", "VSS", 0.42, 0.15, "static, minimum")
cell.pfet("MPRI", "rdyl_n", "RDYL", "VDDP", 0.84, 0.15, "static, minimum", b="VDDP")
cell.nfet("MNRI", "rdyl_n", "RDYL", "VSS", 0.42, 0.15, "static, minimum")

# SEARCH ENABLE
cell.pfet("MPE1", "en_n", "SEL", "VDDP", 0.42, 0.15, "static, settles before CLK", b="VDDP")
cell.pfet("MPE2", "en_n", "wel_n", "VDDP", 0.42, 0.15, "static, settles before CLK", b="VDDP")
cell.pfet("MPE3", "en_n", "RDYL", "VDDP", 0.42, 0.15, "static, settles before CLK", b="VDDP")
cell.nfet("MNE1", "en_n", "SEL", "e1", 0.84, 0.15, "three in series")
cell.nfet("MNE2", "e1", "wel_n", "e2", 0.84, 0.15, "three in series")
cell.nfet("MNE3", "e2", "RDYL", "VSS", 0.84, 0.15, "three in series")
cell.pfet("MPEN", "en", "en_n", "VDDP", 1.0, 0.15, "holds the set stack input", b="VDDP")
cell.nfet("MNEN", "en", "en_n", "VSS", 0.42, 0.15, "minimum")

# SET, CLOCK GATED
# CLK sits next to the output so the lower node is already discharged by the enable when CLK rises.
cell.pfet("MPSC", "set_n", "CLK", "VDDP", 1.0, 0.15, "rise is off the search path", b="VDDP")
cell.pfet("MPSE", "set_n", "en", "VDDP", 1.0, 0.15, "rise is off the search path", b="VDDP")
cell.nfet("MNSC", "set_n", "CLK", "s1", 2.0, 0.15, "first stage of CLK to EV")
cell.nfet("MNSE", "s1", "en", "VSS", 2.0, 0.15, "first stage of CLK to EV")

# EVALUATE LATCH, RESET DOMINANT
# ev_core = not (STROBE or set_n and (ev_n or rdyl_n)). The latch holds EV only while RDYL is high,
# so a dropped READY or an asserted clamp clears an EV left high at power-up.
cell.pfet("MPLS", "l1", "STROBE", "VDDP", 2.0, 0.15, "series with the set device, EV rise", b="VDDP")
cell.pfet("MPLT", "ev_core", "set_n", "l1", 2.0, 0.15, "second stage of CLK to EV", b="VDDP")
cell.pfet("MPLH", "l2", "ev_n", "l1", 0.84, 0.15, "hold path, only keeps the state", b="VDDP")
cell.pfet("MPLR", "ev_core", "rdyl_n", "l2", 0.84, 0.15, "hold path, only keeps the state", b="VDDP")
cell.nfet("MNLS", "ev_core", "STROBE", "VSS", 1.0, 0.15, "reset, end of evaluate")
cell.nfet("MNLT", "ev_core", "set_n", "l3", 1.0, 0.15, "clears the latch when idle")
cell.nfet("MNLH", "l3", "ev_n", "VSS", 1.0, 0.15, "clears the latch when idle")
cell.nfet("MNLR", "l3", "rdyl_n", "VSS", 0.42, 0.15, "clear while READY is low")

# EVALUATE BUFFER
cell.pfet("MPB1", "ev_n", "ev_core", "VDDP", 2.0, 0.15, "reset path only", b="VDDP")
cell.nfet("MNB1", "ev_n", "ev_core", "VSS", 2.0, 0.15, "third stage of CLK to EV")
cell.pfet("MPB2", "EV", "ev_n", "VDDP", 8.0, 0.15, "17 driver inputs, about 60 fF", b="VDDP")
cell.nfet("MNB2", "EV", "ev_n", "VSS", 3.0, 0.15, "fall ends the search lines")

# WRITE PHASE
cell.pfet("MPW1", "wph_n", "CLK", "VDDP", 0.84, 0.15, "write timing is loose", b="VDDP")
cell.pfet("MPW2", "wph_n", "WEL", "VDDP", 0.84, 0.15, "write timing is loose", b="VDDP")
cell.pfet("MPW3", "wph_n", "RDYL", "VDDP", 0.84, 0.15, "write timing is loose", b="VDDP")
cell.nfet("MNW1", "wph_n", "CLK", "w1", 1.5, 0.15, "three in series")
cell.nfet("MNW2", "w1", "WEL", "w2", 1.5, 0.15, "three in series")
cell.nfet("MNW3", "w2", "RDYL", "VSS", 1.5, 0.15, "three in series")
cell.pfet("MPW4", "WPH", "wph_n", "VDDP", 4.0, 0.15, "16 wordline NAND inputs, about 50 fF", b="VDDP")
cell.nfet("MNW4", "WPH", "wph_n", "VSS", 2.0, 0.15, "half the pull-up")

# PRECHARGE
cell.pfet("MPP1", "p1", "EV", "VDDP", 2.0, 0.15, "series pair, precharge start", b="VDDP")
cell.pfet("MPP2", "pch", "CLK", "p1", 2.0, 0.15, "series pair, precharge start", b="VDDP")
cell.nfet("MNP1", "pch", "EV", "VSS", 1.0, 0.15, "parallel pull-down")
cell.nfet("MNP2", "pch", "CLK", "VSS", 1.0, 0.15, "precharge off ahead of EV")
cell.pfet("MPP3", "PCH_N", "pch", "VDDP", 4.0, 0.15, "17 precharge gates and wire, 23 to 34 fF", b="VDDP")
cell.nfet("MNP3", "PCH_N", "pch", "VSS", 2.0, 0.15, "half the pull-up")

# INPUT LATCH GATE
cell.pfet("MPG1", "g1", "EV", "VDDP", 2.5, 0.15, "three in series", b="VDDP")
cell.pfet("MPG2", "g2", "WPH", "g1", 2.5, 0.15, "three in series", b="VDDP")
cell.pfet("MPG3", "gate", "CLK", "g2", 2.5, 0.15, "three in series", b="VDDP")
cell.nfet("MNG1", "gate", "EV", "VSS", 1.0, 0.15, "parallel pull-down")
cell.nfet("MNG2", "gate", "WPH", "VSS", 1.0, 0.15, "parallel pull-down")
cell.nfet("MNG3", "gate", "CLK", "VSS", 1.0, 0.15, "closes the latches on CLK")
cell.pfet("MPG4", "LATCH_N", "gate", "VDDP", 4.0, 0.15, "31 latch gates, about 60 fF", b="VDDP")
cell.nfet("MNG4", "LATCH_N", "gate", "VSS", 2.0, 0.15, "half the pull-up")

cell.write()
