import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import core_minutes  # noqa: E402


def run(report, bench, name, start, stop, marker="run.log.cmd"):
    folder = report / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / marker).write_text("cd x && ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / marker, (start, start))
    os.utime(folder / "run.log", (stop, stop))


def test_minutes_add_up_by_bench(tmp_path):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 1000, 1600)
    run(report, "search", "ss_cold", 2000, 3200)
    run(report, "retention", "ss_cold_sample_1", 5000, 5030, marker="command.log.cmd")
    totals = core_minutes.minutes_by_bench([report])
    assert totals == {"easematch:search": pytest.approx(30.0), "easematch:retention": pytest.approx(0.5)}


def test_runs_under_a_fault_copy_count_too(tmp_path):
    report = tmp_path / "word"
    run(report / "faults" / "keeper", "mlfall", "tt", 0, 120)
    assert core_minutes.minutes_by_bench([report]) == {"word:mlfall": pytest.approx(2.0)}


def fault_wrapper(report, name, marker, start, stop):
    folder = report / "faults" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / marker).write_text("cd x && signoff run\n")
    log = folder / marker.removesuffix(".cmd")
    log.write_text("done\n")
    os.utime(folder / marker, (start, start))
    os.utime(log, (stop, stop))
    return folder


def test_a_bench_fault_counts_its_simulations_once(tmp_path):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    run(report / "faults" / "swapped" / "run", "mlmargin", "ss_cold_sample_1", 100, 160)
    run(report / "faults" / "swapped" / "run", "mlmargin", "ss_cold_sample_2", 100, 220)
    fault_wrapper(report, "swapped", "run.log.cmd", 90, 900)
    assert core_minutes.minutes_by_bench([report]) == {"easematch:search": pytest.approx(10.0),
                                                       "easematch:mlmargin": pytest.approx(3.0)}


def test_a_command_fault_counts_its_own_log(tmp_path):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    folder = fault_wrapper(report, "gate", "command.log.cmd", 1000, 1030)
    (folder / "patch.log").write_text("later\n")
    os.utime(folder / "patch.log", (5000, 5000))
    totals = core_minutes.minutes_by_bench([report])
    assert totals["easematch:faults/gate"] == pytest.approx(0.5)


def test_a_fault_judged_by_layout_checks_adds_nothing(tmp_path):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    fault_wrapper(report, "read_stack", "run.log.cmd", 90, 900)
    assert core_minutes.minutes_by_bench([report]) == {"easematch:search": pytest.approx(10.0)}


def test_a_command_fault_without_its_log_fails(tmp_path):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    folder = fault_wrapper(report, "gate", "command.log.cmd", 1000, 1030)
    (folder / "command.log").unlink()
    with pytest.raises(core_minutes.CostError):
        core_minutes.minutes_by_bench([report])


def test_no_runs_or_no_folder_fail(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(core_minutes.CostError):
        core_minutes.minutes_by_bench([tmp_path / "empty"])
    with pytest.raises(core_minutes.CostError):
        core_minutes.minutes_by_bench([tmp_path / "absent"])


def test_a_run_outside_a_spec_folder_fails(tmp_path):
    folder = tmp_path / "report" / "stray"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(core_minutes.CostError):
        core_minutes.minutes_by_bench([tmp_path / "report"])
