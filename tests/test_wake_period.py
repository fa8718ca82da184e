import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wake_period  # noqa: E402

RUN = "CI run of 1a2b3c4, 2026-12-26"


# EDGE COUNT
def test_formula_at_70_and_100_mhz():
    # WAKE 0.5 ns after a falling edge waits the rest of the low time, then four periods and the search
    assert wake_period.formula_ns(1e3 / 70, 2.45) == pytest.approx(9.7857 + 57.1429 + 2.45, abs=1e-3)
    assert wake_period.formula_ns(10.0, 2.0, 5.0) == pytest.approx(4.5 + 40.0 + 2.0)


def test_slowest_period_closed_form():
    period = wake_period.formula_slowest_period(2.45, 76.0)
    assert period == pytest.approx((76.0 + 4.5 - 2.45) / 5)
    assert wake_period.formula_ns(period, 2.45) == pytest.approx(76.0)
    assert wake_period.formula_slowest_period(3.45, 76.0) == pytest.approx(period - 0.2)


def test_high_time_below_pin_table_fails():
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.formula_ns(10.0, 2.0, 3.0)
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.formula_ns(7.0, 2.0, 4.0)


# BISECTION
def test_bisection_of_a_monotone_wake():
    calls = []

    def wake(period):
        calls.append(period)
        return 5 * period

    slowest = wake_period.slowest_period(wake, 10.0, 40.0, 80.0, steps=12)
    assert 16.0 - 30.0 / 2 ** 12 <= slowest <= 16.0
    assert len(calls) == 14
    assert wake_period.slowest_period(wake, 10.0, 40.0, 76.0) == pytest.approx(15.2, abs=0.01)


def test_bisection_without_bracket_fails():
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.slowest_period(lambda period: 100.0, 10.0, 40.0, 80.0)
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.slowest_period(lambda period: 10.0, 10.0, 40.0, 80.0)


# MARGIN AGAINST THE TRANSISTOR WAKE BENCH
def test_anchor_within_margin_passes():
    wake_period.check_anchor(69.0, 70.5, 15.5)
    wake_period.check_anchor(70.5, 69.0, 15.5)


@pytest.mark.parametrize("model, transistor", [(65.0, 70.0), (70.0, 65.0)])
def test_anchor_outside_margin_fails(model, transistor):
    with pytest.raises(wake_period.WakePeriodError, match="margin"):
        wake_period.check_anchor(model, transistor, 15.5)


def test_anchor_slower_than_the_margin_allows_fails():
    with pytest.raises(wake_period.WakePeriodError, match="70 MHz"):
        wake_period.check_anchor(69.0, 69.0, 14.0)


# BENCH OUTPUT
@pytest.mark.parametrize("text, code", [("wake_ns = 69.2\n", 1), ("", 0), ("wake_ns = x\n", 0),
                                        ("wake_ns = 1\nwake_ns = 2\n", 0), ("FATAL: no match\nwake_ns = 3\n", 0)])
def test_garbled_bench_output_fails(text, code):
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.parse_wake(text, code)


def test_bench_output_read():
    assert wake_period.parse_wake("VCD info\nwake_ns = 69.2031\n", 0) == pytest.approx(69.2031)


# RUN NAMES AND FOLDERS
@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(wake_period, "ROOT", tmp_path)
    (tmp_path / "build" / "run").mkdir(parents=True)
    return tmp_path


def test_named_run_is_relative(project):
    name, folder = wake_period.named_run(f"{RUN}=build/run")
    assert name == RUN
    assert folder == Path("build/run")
    assert not folder.is_absolute()


def test_absolute_folder_fails(project):
    with pytest.raises(wake_period.WakePeriodError, match="absolute"):
        wake_period.named_run(f"{RUN}={project / 'build' / 'run'}")


def test_folder_outside_the_project_fails(project):
    with pytest.raises(wake_period.WakePeriodError, match="outside"):
        wake_period.named_run(f"{RUN}=../elsewhere")


@pytest.mark.parametrize("argument", ["build/run", "CI run, 2026-12-26=build/run", "CI run of 1a2b3c4=build/run",
                                      f"{RUN}=build/none"])
def test_run_without_revision_date_or_folder_fails(project, argument):
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.named_run(argument)


def values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + text)


def test_wake_and_search_figures_from_values(project):
    values(project / "build" / "run", "wake_time,ss_cold,69.3,ns,layout\nwake_time,tt,68.5,ns,layout\n"
                                      "search_time,tt,1.56,ns,layout\nsearch_time,ss_cold,2.44,ns,layout\n"
                                      "search_time,ff_hot,1.10,ns,layout\n")
    assert wake_period.row_figures(Path("build/run"), "wake_time") == {"ss_cold": 69.3, "tt": 68.5}
    assert wake_period.slowest_search(Path("build/run")) == ("ss_cold", 2.44)


def test_slowest_search_in_either_order(project):
    values(project / "build" / "run", "search_time,ss_cold,2.44,ns,layout\nsearch_time,sf_cold,2.61,ns,layout\n")
    assert wake_period.slowest_search(Path("build/run")) == ("sf_cold", 2.61)
    values(project / "build" / "run", "search_time,sf_cold,2.61,ns,layout\nsearch_time,ss_cold,2.44,ns,layout\n")
    assert wake_period.slowest_search(Path("build/run")) == ("sf_cold", 2.61)


@pytest.mark.parametrize("text", ["wake_time,tt,68.5,ns,layout\n", "search_time,tt,fast,ns,layout\n"])
def test_missing_or_garbled_search_fails(project, text):
    values(project / "build" / "run", text)
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.slowest_search(Path("build/run"))


def test_missing_values_fail(project):
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.row_figures(Path("build/run"), "wake_time")


# MODEL PARAMETERS
FIGURES = {
    "i_weak_ua": 341.009, "g_weak_ms": 0.755585, "i_strong_ua": 13461.8, "g_strong_ms": 31.0133,
    "i_hold_ua": 116.921, "g_hold_ms": 0.287176, "c_vddp_ff": 2113.02, "i_sl_ua": 400.215, "g_sl_ms": 0.7476,
    "c_sl_word_ff": 2.09215, "c_sl_driver_ff": 5.83732, "c_sl_replica_ff": 39.8097, "c_sl_runon_ff": 4.1,
    "i_stack_ua": 166.461,
    "v_stack_v": 0.867857, "alpha_stack": 1.02658, "i_keeper_ua": 4.15918, "i_precharge_ua": 73.2446,
    "c_ml_ff": 37.0057, "v_trip_v": 0.786168, "i_sense_ua": 44.757, "alpha_sense": 2.1868, "c_miss_ff": 6.60736,
    "t_clk_ev_ns": 0.317333, "t_sl_gate_ns": 0.0707, "t_sl_edge_ns": 0.0425, "t_strobe_chain_ns": 0.377133,
    "t_flag_rise_ns": 0.649134, "t_flag_fall_ns": 0.696419,
}
MODEL_LOG = "flags_wrong = 0\n" + "".join(f"{name} = {value}\n" for name, value in FIGURES.items()) + \
    "t_search_model_ns = 1.9605\nmodel_sl_ns = 0.17\n"


def model_run(root, log=MODEL_LOG):
    run = root / "build" / "run" / "spec" / "model" / "ss_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    (run / "header.spice").write_text("* ss_cold\n.temp -40\n.param vdd=1.62\n")
    return Path("build/run")


def test_model_parameters_in_si_units(project):
    plusargs = wake_period.model_parameters(model_run(project), "ss_cold")
    assert plusargs[0] == "+vdd=1.62"
    assert "+i_stack=1.664610e-04" in plusargs
    assert "+c_ml=3.700570e-14" in plusargs
    assert "+t_clk_ev=3.173330e-10" in plusargs
    assert "+g_strong=3.101330e-02" in plusargs
    assert "+alpha_sense=2.186800e+00" in plusargs
    assert "+v_trip=7.861680e-01" in plusargs
    assert len(plusargs) == 1 + len(FIGURES)


@pytest.mark.parametrize("change", [("c_vddp_ff", "c_other_ff"), ("alpha_sense = 2.1868", "alpha_sense = wide"),
                                    ("i_sl_ua = 400.215\n", "i_sl_ua = 400.215\ni_sl_ua = 401\n")])
def test_model_parameter_missing_or_garbled_fails(project, change):
    with pytest.raises(wake_period.WakePeriodError, match=change[0].split()[0]):
        wake_period.model_parameters(model_run(project, MODEL_LOG.replace(*change)), "ss_cold")


def test_model_run_at_another_corner_fails(project):
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.model_parameters(model_run(project), "tt")


# MODEL IN ICARUS
def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.Model(tmp_path, [])


def test_model_bench_counts_periods(tmp_path, project):
    # five periods a period, and the WAKE phase waits the rest of the low time
    plusargs = wake_period.model_parameters(model_run(project), "ss_cold")
    model = wake_period.Model(tmp_path, plusargs)
    at_10, at_20 = model(10.0, 4.0), model(20.0, 4.0)
    assert at_20 - at_10 == pytest.approx(50.0, abs=0.01)
    assert model(20.0, 4.0) - model(20.0, 10.0) == pytest.approx(6.0, abs=0.01)
    assert model(1e3 / 70, 4.0) == pytest.approx(wake_period.formula_ns(1e3 / 70, 1.96), abs=0.1)


def test_model_bench_with_a_parameter_left_out_fails(tmp_path, project):
    plusargs = [argument for argument in wake_period.model_parameters(model_run(project), "ss_cold")
                if not argument.startswith("+c_ml=")]
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.Model(tmp_path, plusargs)(20.0, 4.0)
