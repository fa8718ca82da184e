import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_seq.sv"
BENCH = ROOT / "tests" / "logic" / "wake_pulse_tb.sv"
BUG = ROOT / "tests" / "logic" / "clock_gate_without_synchronizer.patch"


def simulate(rtl, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the sequencer test"
    program = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(rtl), str(BENCH)], check=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"(?m)^failures = (-?\d+)$", output)
    assert len(found) == 1, f"the bench gave no failure count:\n{output}"
    return int(found[0]), output


def test_short_wake_pulses_complete_the_sequence(tmp_path):
    failures, output = simulate(RTL, tmp_path)
    assert failures == 0, output


def test_clock_gate_without_synchronizer_is_caught(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(RTL, copy / "wake_seq.sv")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(BUG)], check=True)
    failures, output = simulate(copy / "wake_seq.sv", tmp_path)
    assert failures > 0, output
    assert "synchronizer clear after a 18 ns pulse" in output
    assert "strong step" in output
