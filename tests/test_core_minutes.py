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


# TWO-CORE PROJECTION
def test_overlapping_runs_cover_their_union():
    assert core_minutes.covered_seconds([(0, 100), (50, 150), (300, 400), (310, 320)]) == pytest.approx(250.0)
    assert core_minutes.covered_seconds([(300, 400), (0, 100)]) == pytest.approx(200.0)


def test_projection_halves_the_simulations_and_adds_the_serial_steps(tmp_path, capsys):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 1000, 1900)
    run(report, "search", "ss_cold", 1000, 1900)
    run(report, "wake", "tt", 1900, 2200)
    idle = core_minutes.idle_seconds(report, 1500)
    assert idle == pytest.approx(300.0)
    minutes = core_minutes.projection(35.0, 120, {"easematch": idle})
    assert minutes == pytest.approx(35.0 / 2 + 2 + 5)
    core_minutes.main([str(report), "--serial", "120", "--wall", f"{report}=1500"])
    last = capsys.readouterr().out.strip().split("\n")[-1]
    assert last.startswith("two cores: 35.0 / 2 + 2.0 outside the sign-offs + 5.0 in them")
    assert last.endswith("= 24.5 minutes")


def test_without_times_only_the_core_minutes_are_printed(tmp_path, capsys):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    core_minutes.main([str(report)])
    assert "two cores" not in capsys.readouterr().out


@pytest.mark.parametrize("extra", [["--serial", "60"], ["--wall", "{report}=900"],
                                   ["--serial", "60", "--wall", "{report}=900", "--wall", "{other}=900"],
                                   ["--serial", "-5", "--wall", "{report}=900"],
                                   ["--serial", "60", "--wall", "{report}=300"]])
def test_an_incomplete_or_impossible_projection_fails(tmp_path, extra):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    arguments = [word.format(report=report, other=tmp_path / "word") for word in extra]
    with pytest.raises(core_minutes.CostError):
        core_minutes.main([str(report)] + arguments)


@pytest.mark.parametrize("text", ["build/signoff/easematch", "build/signoff/easematch=ten", "=60"])
def test_a_garbled_wall_time_fails(tmp_path, text):
    report = tmp_path / "easematch"
    run(report, "search", "tt", 0, 600)
    with pytest.raises(SystemExit):
        core_minutes.main([str(report), "--serial", "60", "--wall", text])


def test_a_projection_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(core_minutes.CostError):
        core_minutes.main([str(tmp_path / "absent"), "--serial", "60", "--wall", f"{tmp_path / 'absent'}=60"])
