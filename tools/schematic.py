"""Types out an xschem schematic from a list of devices, each joined to its nets by labels."""

import os
import re
from pathlib import Path

PDK_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
XSCHEM_DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")
SEARCH = [PDK_XSCHEM, XSCHEM_DEVICES]

PITCH_X, PITCH_Y, PER_ROW = 260, 200, 6


def symbol_pins(symbol):
    """{pin name: (x, y)} of a symbol, from its pin boxes."""
    for folder in SEARCH:
        path = folder / symbol
        if path.exists():
            break
    else:
        raise FileNotFoundError(f"no symbol {symbol} in {', '.join(map(str, SEARCH))}")
    pins = {}
    for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", path.read_text()):
        pins[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not pins:
        raise ValueError(f"{symbol} has no pins")
    return pins


def junctions(width, fingers=1):
    """Drain and source areas and perimeters, as the kit's symbols compute them (0.29 um diffusion ends)."""
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    finger = width / fingers
    return {"ad": f"{drains * finger * 0.29:.4g}", "as": f"{sources * finger * 0.29:.4g}",
            "pd": f"{2 * drains * (finger + 0.29):.4g}", "ps": f"{2 * sources * (finger + 0.29):.4g}"}


class Schematic:
    def __init__(self, name, ports):
        """ports: [(name, 'in' | 'out' | 'inout')] in the order of the subcircuit."""
        self.name, self.ports, self.parts, self.texts, self.count = name, ports, [], [], 0

    def _place(self):
        row, column = divmod(self.count, PER_ROW)
        self.count += 1
        return column * PITCH_X, (row + 1) * PITCH_Y

    def instance(self, symbol, name, nets, note="", **attributes):
        x, y = self._place()
        pins = symbol_pins(symbol)
        if set(nets) != set(pins):
            raise ValueError(f"{self.name}.{name}: {symbol} has pins {sorted(pins)}, given {sorted(nets)}")
        text = " ".join(f"{key}={value}" for key, value in {"name": name, **attributes}.items())
        self.parts.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            self.parts.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{len(self.parts)} sig_type=std_logic lab={net}}}")
        if note:
            self.texts.append(f"T {{{note}}} {x + 30} {y + 40} 0 0 0.2 0.2 {{}}")

    def mos(self, name, kind, d, g, s, b, w, l, note, nf=1):
        """kind: nfet_01v8, pfet_01v8, pfet_01v8_hvt, nfet_01v8_lvt and so on."""
        attributes = {"W": f"{w:g}", "L": f"{l:g}", "nf": nf, "mult": 1, **junctions(w, nf),
                      "nrd": f"'0.29/{w:g}'", "nrs": f"'0.29/{w:g}'", "sa": 0, "sb": 0, "sd": 0,
                      "model": kind, "spiceprefix": "X"}
        self.instance(f"sky130_fd_pr/{kind}.sym", name, {"D": d, "G": g, "S": s, "B": b}, note, **attributes)

    def nfet(self, name, d, g, s, w, l, note, b="VSS", kind="nfet_01v8", nf=1):
        self.mos(name, kind, d, g, s, b, w, l, note, nf)

    def pfet(self, name, d, g, s, w, l, note, b="VDD", kind="pfet_01v8", nf=1):
        self.mos(name, kind, d, g, s, b, w, l, note, nf)

    def mim(self, name, top, bottom, w, l, note):
        self.instance("sky130_fd_pr/cap_mim_m3_1.sym", name, {"c0": top, "c1": bottom}, note,
                      W=f"{w:g}", L=f"{l:g}", MF=1, model="cap_mim_m3_1", spiceprefix="X")

    def cell(self, kind, name, nets, note="", power="VDD", ground="VSS"):
        """A kit standard cell, sky130_fd_sc_hd__KIND."""
        self.instance(f"sky130_stdcells/{kind}.sym", name, nets, note, VGND=ground, VNB=ground, VPB=power,
                      VPWR=power, prefix="sky130_fd_sc_hd__")

    def text(self):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        symbols = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
        for at, (port, direction) in enumerate(self.ports):
            lines.append(f"C {{{symbols[direction]}}} -200 {at * 20} 0 0 {{name=p{at + 1} lab={port}}}")
        return "\n".join(lines + self.texts + self.parts) + "\n"

    def write(self, folder=None):
        path = Path(folder or Path(__file__).resolve().parent.parent / "cells") / f"{self.name}.sch"
        path.write_text(self.text())
        return path
