import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

NS = 1e-9
VDD = 1.62

SLEEP_LOG = """\
sleep ff_hot temp=85.0 vdd=1.62: i_avg=-4.039e-08, i_sleep_ua=0.04039, vssa_v=0.29688
row sleep_current, met on the schematic: 0.04038976 uA (at most 3) at ff_hot temp=85.0 vdd=1.62
row sleep_current_stretch, missed on the schematic: 1.5 uA (at most 1) at ff_hot temp=85.0 vdd=1.62
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/crossings/ff_85c_1v62/sleep/spec
"""


def strobe_file(path, strobe_at, supply=VDD):
    """A match-line run whose STROBE rises through half VDDP at strobe_at."""
    time = np.linspace(0, 4 * NS, 401)
    strobe = np.interp(time, [strobe_at - 0.05 * NS, strobe_at + 0.05 * NS], [0, supply])
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, np.full_like(time, supply), strobe, np.full_like(time, supply), 0 * time])
    header = "time v(vddp) v(strobe) v(ml_match) v(ml_miss)"
    np.savetxt(path, rows, header=header, comments="")


# SEARCH CROSSINGS
def test_strobe_times_of_the_samples(tmp_path):
    for sample, at in enumerate((2.0, 2.3, 2.1)):
        strobe_file(tmp_path / f"spec/mlmargin/ss_s{sample}/margin_search.txt", at * NS)
    assert crossings.sample_strobes(tmp_path) * 1e9 == pytest.approx([2.0, 2.3, 2.1], abs=1e-3)


def test_missing_strobe_files_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.sample_strobes(tmp_path)


def test_garbled_strobe_file_fails(tmp_path):
    path = tmp_path / "spec/mlmargin/ss/margin_search.txt"
    path.parent.mkdir(parents=True)
    path.write_text("time v(vddp) v(strobe)\n0 1.62 zero\n1e-9 1.62 1.62\n")
    with pytest.raises(crossings.CrossingError):
        crossings.sample_strobes(tmp_path)


def test_slowest_in_both_orders():
    late, early, middle = np.array([2.1, 2.2, 2.3]), np.array([1.0, 1.1]), np.array([1.5, 1.6, 9.0])
    assert crossings.slowest({"late": late, "early": early, "middle": middle}, 2) == ["late", "middle"]
    assert crossings.slowest({"middle": middle, "early": early, "late": late}, 2) == ["late", "middle"]
    assert crossings.slowest({"early": early, "late": late}, 1) == ["late"]
    assert crossings.slowest({"late": late, "early": early}, 1) == ["late"]


def test_slowest_needs_enough_numbers():
    with pytest.raises(crossings.CrossingError):
        crossings.slowest({"only": np.array([1.0])}, 2)
    with pytest.raises(crossings.CrossingError):
        crossings.slowest({"one": np.array([1.0]), "two": np.array([np.nan])}, 2)


# LOGS
def test_log_rows_and_figures():
    rows, figures, notes = crossings.parse_log(SLEEP_LOG, "sleep")
    assert rows["sleep_current"].met and rows["sleep_current"].value == pytest.approx(0.04038976)
    assert not rows["sleep_current_stretch"].met and rows["sleep_current_stretch"].value == 1.5
    assert figures["i_avg"] == -4.039e-08 and figures["vssa_v"] == 0.29688
    assert notes == []


def test_figures_over_samples_and_faults_stay():
    text = ("mlmargin ss_cold temp=-40.0 vdd=1.62 mismatch: margin_match_mv=673.23..764.01(sigma 23.5), "
            "margin_miss_mv=-20..808.57(sigma 31)\n"
            "mlmargin: STROBE rises 0 times in the search\n"
            "row ml_margin_miss, missed on the schematic: -20 mV (at least 100) at ss_cold temp=-40.0 vdd=1.62 "
            "sample 20; 30 values from -20 to 808.57\n")
    rows, figures, notes = crossings.parse_log(text, "mlmargin")
    assert figures["margin_match_mv"] == (673.23, 764.01, 23.5) and figures["margin_miss_mv"][0] == -20
    assert not rows["ml_margin_miss"].met and rows["ml_margin_miss"].value == -20
    assert notes == ["mlmargin: STROBE rises 0 times in the search"]


@pytest.mark.parametrize("line", [
    "row sleep_current, met on the schematic: uA (at most 3)",
    "row sleep_current, perhaps: 0.04 uA (at most 3)",
    "sleep ff_hot temp=85.0 vdd=1.62: i_sleep_ua=, vssa_v=0.3",
    "sleep ff_hot temp=85.0 vdd=1.62 mismatch: i_sleep_ua=0.04, vssa_v=0.3..0.4(sigma 0.01)",
])
def test_garbled_log_lines_fail(line):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(line + "\n", "sleep")


def write_run(folder, exit_code, log):
    folder.mkdir(parents=True, exist_ok=True)
    record = {"exit": exit_code, "finished": "2026-12-25T14:00:00+00:00", "seconds": 60}
    (folder / "sleep.json").write_text(json.dumps(record))
    if log is not None:
        (folder / "sleep.log").write_text(log)


def test_runs_read_from_their_records(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    crossing, bench = crossings.CROSSINGS[0], crossings.Bench("sleep")
    assert crossings.read_run(crossing, bench).reason == "no run was made"
    (tmp_path / crossing.name).mkdir()
    (tmp_path / crossing.name / "sleep.log").write_text("")
    assert "not finished" in crossings.read_run(crossing, bench).reason

    write_run(tmp_path / crossing.name, 0, SLEEP_LOG)
    run = crossings.read_run(crossing, bench)
    assert run.state == "ran" and run.seconds == 60 and run.finished == "2026-12-25"

    write_run(tmp_path / crossing.name, 1, "ngspice: timestep too small\n")
    run = crossings.read_run(crossing, bench)
    assert run.state == "failed" and "timestep too small" in run.reason


@pytest.mark.parametrize("exit_code, log", [(0, "Not a sign-off.\n"), (0, None)])
def test_a_run_without_verdicts_fails(tmp_path, monkeypatch, exit_code, log):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    write_run(tmp_path / crossings.CROSSINGS[0].name, exit_code, log)
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(crossings.CROSSINGS[0], crossings.Bench("sleep"))


# LIMITS AND RESULTS
def test_limits_come_through_the_includes(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows, goals = crossings.spec_rows(crossings.CONFIG)
    assert rows["ml_margin_match"]["min"] == 100 and rows["sleep_current"]["max"] == 3
    assert crossings.bound(rows["wake_time"]) == "at most 80 ns"
    assert any(goal["figure"] == "retention_snm_m4s_ss_mv" for goal in goals)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.spec_rows(tmp_path / "absent.toml")


RETENTION_ROWS = {
    "mean": {"name": "mean", "figure": "retention.snm_mv", "statistic": "mean", "min": 60, "unit": "mV"},
    "sigma": {"name": "sigma", "figure": "retention.snm_mv", "statistic": "sigma", "max": 187.5, "unit": "mV"},
}
GOAL = {"figure": "snm_m4s_mv", "value": "spec.mean - 4 * spec.sigma", "min": 60}


def verdicts(mean, sigma):
    return {"mean": crossings.Verdict(True, "met", mean, ""), "sigma": crossings.Verdict(True, "met", sigma, "")}


def test_goal_is_mean_less_four_sigma():
    (goal, value, met), = crossings.goal_values(RETENTION_ROWS, [GOAL], verdicts(500.0, 20.0))
    assert value == pytest.approx(420.0) and met
    (goal, value, met), = crossings.goal_values(RETENTION_ROWS, [GOAL], verdicts(100.0, 20.0))
    assert value == pytest.approx(20.0) and not met


def test_missed_rows_name_the_row_in_either_order():
    rows = {"low": {"name": "low", "figure": "b.x", "min": 5, "unit": "mV"},
            "high": {"name": "high", "figure": "b.y", "max": 9, "unit": "mV"}}
    for order in (["low", "high"], ["high", "low"]):
        run = crossings.Run("c", "b", "ran", rows={name: crossings.Verdict(name == "high", "", 1.0, "")
                                                   for name in order}, figures={}, notes=[])
        figures, result = crossings.run_line(run, rows, [])
        assert result == "missed: low"
        assert "low 1 mV (at least 5 mV)" in figures


def test_a_row_stated_at_two_corners_is_shown_once():
    rows = {"mean_ss": {"figure": "r.s", "statistic": "mean", "min": 60},
            "mean_ff": {"figure": "r.s", "statistic": "mean", "min": 60},
            "sigma_ss": {"figure": "r.s", "statistic": "sigma", "max": 187.5}}
    assert crossings.distinct_rows(["mean_ss", "mean_ff", "sigma_ss"], rows) == ["mean_ss", "sigma_ss"]
    with pytest.raises(crossings.CrossingError):
        crossings.distinct_rows(["unknown"], rows)


def test_command_runs_one_crossing_in_its_own_folder():
    crossing = crossings.Crossing("ss_85c_1v62", "ss_cold", 85, 1.62, "")
    words = crossings.command(crossing, crossings.Bench("retention", 10))
    assert words[:4] == ["signoff", "sim", "signoff/crossings/easematch.toml", "retention"]
    assert "--corner ss_cold --at temp=85 --at vdd=1.62 -j 1" in " ".join(words)
    assert words[-4:] == ["--out", "build/crossings/ss_85c_1v62/retention", "--samples", "10"]


# CONDITIONS
def deck(folder, first_line):
    path = folder / "spec/sleep/ss_cold_temp_85.0_vdd_1.62/run.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(first_line + "\nvdd VDD 0 1.62\n.end\n")


def test_a_run_at_the_crossing_passes(tmp_path):
    crossing = crossings.Crossing("ss_85c_1v62", "ss_cold", 85, 1.62, "")
    corner = {"process": "ss", "res": "high", "cap": "high"}
    deck(tmp_path, "* run at ss, 1.62 V, 85 C, res high, cap high")
    crossings.check_conditions(crossing, corner, tmp_path)


@pytest.mark.parametrize("first_line", [
    "* run at ss, 1.62 V, -40 C, res high, cap high",
    "* run at ss, 1.98 V, 85 C, res high, cap high",
    "* run at ss, 1.62 V, 85 C, res low, cap low",
    "* run at ff, 1.62 V, 85 C, res high, cap high",
    "* easematch sleep bench",
])
def test_a_run_elsewhere_fails(tmp_path, first_line):
    crossing = crossings.Crossing("ss_85c_1v62", "ss_cold", 85, 1.62, "")
    corner = {"process": "ss", "res": "high", "cap": "high"}
    deck(tmp_path, first_line)
    with pytest.raises(crossings.CrossingError):
        crossings.check_conditions(crossing, corner, tmp_path)


def header(folder, corner="ss", temp="85.0", vdd="1.62", rescap="res_high__cap_high"):
    path = folder / "spec/retention/ss_cold_temp_85.0_vdd_1.62_sample_1/header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* ss_cold temp=85.0 vdd=1.62 sample 1\n"
                    f".include /kit/combined/corners/{corner}.spice\n"
                    f".include /kit/combined/corners/{corner}/specialized_cells.spice\n"
                    f".include /kit/combined/rescap/{rescap}.spice\n"
                    f".include /kit/combined/rescap/{rescap}__lin.spice\n"
                    f".temp {temp}\n.param vdd={vdd}\n")


def test_a_command_run_at_the_crossing_passes(tmp_path):
    crossing = crossings.Crossing("ss_85c_1v62", "ss_cold", 85, 1.62, "")
    header(tmp_path)
    crossings.check_conditions(crossing, {"process": "ss", "res": "high", "cap": "high"}, tmp_path)


def test_a_command_run_at_typical_res_and_cap_passes(tmp_path):
    crossing = crossings.Crossing("fs_m40c_1v62", "fs_hot", -40, 1.62, "")
    header(tmp_path, corner="fs", temp="-40.0", rescap="res_typical__cap_typical")
    crossings.check_conditions(crossing, {"process": "fs"}, tmp_path)


@pytest.mark.parametrize("change", [{"temp": "-40.0"}, {"vdd": "1.98"}, {"corner": "ff"},
                                    {"rescap": "res_low__cap_low"}])
def test_a_command_run_elsewhere_fails(tmp_path, change):
    crossing = crossings.Crossing("ss_85c_1v62", "ss_cold", 85, 1.62, "")
    header(tmp_path, **change)
    with pytest.raises(crossings.CrossingError):
        crossings.check_conditions(crossing, {"process": "ss", "res": "high", "cap": "high"}, tmp_path)


def test_a_header_without_its_temperature_fails(tmp_path):
    header(tmp_path)
    path = next(tmp_path.rglob("header.spice"))
    path.write_text(path.read_text().replace(".temp 85.0\n", ""))
    with pytest.raises(crossings.CrossingError):
        crossings.run_conditions(tmp_path)


def test_faults_printed_by_a_post_are_kept_once(tmp_path):
    for sample in (1, 2):
        log = tmp_path / f"spec/wake/tt_sample_{sample}/post.log"
        log.parent.mkdir(parents=True)
        log.write_text("t_wake_ns = 46.5\nwake: 1 strobes came before the first edge with READY high\n")
    assert crossings.post_remarks(tmp_path, "wake") == ["wake: 1 strobes came before the first edge with READY high"]
    assert crossings.post_remarks(tmp_path, "sleep") == []


# QUEUE
def test_queue_runs_short_benches_first_and_search_at_the_slowest(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings, "revision", lambda: "abc1234")
    monkeypatch.setattr(crossings, "command", lambda crossing, bench: [sys.executable, "-c", "print('ran')"])
    strobes = {crossing.name: np.array([2.0]) for crossing in crossings.CROSSINGS}
    strobes["ss_85c_1v62"], strobes["fs_m40c_1v62"] = np.array([2.6]), np.array([2.5])
    monkeypatch.setattr(crossings, "all_strobes", lambda: strobes)
    started, run_one = [], crossings.run_one

    def logged(crossing, bench):
        started.append((bench.name, crossing.name))
        run_one(crossing, bench)

    monkeypatch.setattr(crossings, "run_one", logged)
    crossings.run_all()

    benches = [bench for bench, _ in started]
    assert benches[:8] == ["sleep"] * 8 and benches[-2:] == ["search", "search"]
    assert max(i for i, name in enumerate(benches) if name == "mlmargin") < benches.index("search")
    assert sorted(crossing for bench, crossing in started if bench == "search") == ["fs_m40c_1v62", "ss_85c_1v62"]
    assert len(list(tmp_path.glob("*/*.json"))) == 34
    assert (tmp_path / "revision.txt").read_text() == "abc1234\n"
