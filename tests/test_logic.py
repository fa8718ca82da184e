import shutil
import subprocess
from pathlib import Path

import pytest

from easematch import logic

ROOT = Path(__file__).resolve().parent.parent
BUG = ROOT / "tests" / "logic" / "clock_gate_without_synchronizer.patch"


# PARSING
def test_bench_counts_are_read():
    output = "failed: READY before the strong step (x, 20.000 ns)\nchecks = 12\nfailures = 1\n"
    assert logic.bench_counts(output) == 1
    assert logic.bench_counts("checks = 900\nfailures = 0\n") == 0


@pytest.mark.parametrize("output", [
    "checks = 12\n",
    "failures = 0\n",
    "checks = 12\nfailures = x\n",
    "checks = 12\nfailures = -1\n",
    "checks = 12\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 12\nfailures = 0\nfailed: a check\n",
    "failed: time-out in WAKE pulses\nchecks = 40\nfailures = 1\n",
    "",
])
def test_missing_or_garbled_bench_output_fails(output):
    with pytest.raises(logic.LogicError):
        logic.bench_counts(output)


def test_unknown_outputs_are_read():
    assert logic.unknown_outputs("unknown READY after reset, CLK stopped\nunknown_outputs = 1\n") == 1
    for output in ("", "unknown_outputs = ?\n", "unknown_outputs = 0\nunknown_outputs = 0\n"):
        with pytest.raises(logic.LogicError):
            logic.unknown_outputs(output)


# BENCHES
def run(tmp_path, *arguments):
    assert shutil.which("iverilog"), "Icarus Verilog is needed for the logic bench"
    assert logic.GATES.is_file(), "the sequencer's gate netlist is made by make sequencer"
    return logic.main(["--out", str(tmp_path / "run"), *arguments])


def test_sequencer_passes_both_benches(tmp_path, capsys):
    assert run(tmp_path) == 0
    output = capsys.readouterr().out
    assert "failures = 0" in output.splitlines()
    assert "unknown_outputs = 0" in output.splitlines()


def test_clock_gate_fault_fails_the_bench(tmp_path, capsys):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("model"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(BUG)], check=True)
    assert run(tmp_path, "--rtl", str(tmp_path / "rtl" / "wake_seq.sv")) == 0
    output = capsys.readouterr().out
    assert logic.bench_counts(output) > 0
    assert "less than one period" in output


def test_register_left_out_of_reset_is_counted(tmp_path, capsys):
    source = (ROOT / "rtl" / "wake_seq.sv").read_text()
    line = "      CLAMP     <= 1'b1;\n"
    assert source.count(line) == 1
    copy = tmp_path / "wake_seq.sv"
    copy.write_text(source.replace(line, ""))
    assert run(tmp_path, "--rtl", str(copy)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "unknown_outputs_rtl = 4" in lines


def test_missing_netlist_fails(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path), "--gates", str(tmp_path / "none.v")]) == 1
    assert "missing gate netlist" in capsys.readouterr().out


# MODEL TIMING OF THE LOGIC BENCH
def test_model_timing_gives_every_parameter_of_the_model():
    from easematch import model
    names = {argument[1:].split("=")[0] for argument in logic.model_timing(logic.TIMING)}
    assert names == set(model.PARAMETERS) | {"vdd"}


def test_model_timing_reads_values(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("# comment\n+vdd=1.8\n\n+c_ml=36.7e-15\n")
    assert logic.model_timing(path) == ["+vdd=1.8", "+c_ml=36.7e-15"]


@pytest.mark.parametrize("text", ["+vdd=1.8\nc_ml=36.7e-15\n", "+vdd=1.8\n+c_ml=fast\n", "# nothing\n", ""])
def test_garbled_or_empty_model_timing_fails(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.model_timing(path)
