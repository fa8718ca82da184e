import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wake_period  # noqa: E402


def test_formula_at_70_and_100_mhz():
    # WAKE just after a falling edge waits the low time, then four periods and the search
    assert wake_period.formula_ns(1e3 / 70, 4.0, 2.45) == pytest.approx(10.2857 + 57.1429 + 2.45, abs=1e-3)
    assert wake_period.formula_ns(10.0, 5.0, 2.0) == pytest.approx(5.0 + 40.0 + 2.0)


def test_slowest_period_closed_form():
    period = wake_period.formula_slowest_period(4.0, 2.45, 80.0)
    assert period == pytest.approx(16.31)
    assert wake_period.formula_ns(period, 4.0, 2.45) == pytest.approx(80.0)


def test_high_time_below_pin_table_fails():
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.formula_ns(10.0, 3.0)
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.formula_ns(7.0, 4.0)


def test_bisection_of_a_monotone_wake():
    calls = []

    def wake(period):
        calls.append(period)
        return 5 * period

    slowest = wake_period.slowest_period(wake, 10.0, 40.0, steps=12)
    assert 16.0 - 30.0 / 2 ** 12 <= slowest <= 16.0
    assert len(calls) == 14


def test_bisection_without_bracket_fails():
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.slowest_period(lambda period: 100.0, 10.0, 40.0)
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.slowest_period(lambda period: 10.0, 10.0, 40.0)


@pytest.mark.parametrize("text, code", [("wake_ns = 69.2\n", 1), ("", 0), ("wake_ns = x\n", 0),
                                        ("wake_ns = 1\nwake_ns = 2\n", 0), ("FATAL: no match\nwake_ns = 3\n", 0)])
def test_garbled_bench_output_fails(text, code):
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.parse_wake(text, code)


def test_bench_output_read():
    assert wake_period.parse_wake("VCD info\nwake_ns = 69.2031\n", 0) == pytest.approx(69.2031)


def test_anchor_from_values(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nwake_time,ss_cold,69.3,ns,layout\n"
                                                  "wake_time,tt,68.5,ns,layout\nwake_bits_kept,tt,256,bits,layout\n")
    assert wake_period.anchor_figure(tmp_path) == {"ss_cold": 69.3, "tt": 68.5}
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.anchor_figure(tmp_path / "none")


def test_model_bench_counts_periods(tmp_path):
    # five periods a period, and the WAKE phase waits the whole low time
    model = wake_period.Model(tmp_path)
    at_10, at_20 = model(10.0, 4.0), model(20.0, 4.0)
    assert at_20 - at_10 == pytest.approx(50.0, abs=0.01)
    assert model(20.0, 4.0) - model(20.0, 10.0) == pytest.approx(6.0, abs=0.01)


MODEL_LOG = """t_search_model_ns = 1.93826
t_search_error_pct = 3.1765
i_stack_ua = 166.461
i_keeper_ua = 4.15918
i_precharge_ua = 73.2446
c_ml_ff = 37.0057
v_trip_v = 0.786168
i_weak_ua = 341.009
g_weak_ms = 0.755585
i_strong_ua = 13461.8
g_strong_ms = 31.0133
i_hold_ua = 116.921
g_hold_ms = 0.287176
c_vddp_ff = 2113.02
t_clk_ev_ns = 0.312092
t_sl_ns = 0.198559
t_strobe_ns = 0.535491
t_flag_rise_ns = 0.652728
t_flag_fall_ns = 0.702011
failures = 0
"""


def model_run(tmp_path, log=MODEL_LOG):
    run = tmp_path / "spec" / "model" / "ss_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    (run / "header.spice").write_text("* ss_cold\n.temp -40\n.param vdd=1.62\n")
    return tmp_path


def test_model_parameters_in_si_units(tmp_path):
    plusargs = wake_period.model_parameters(model_run(tmp_path), "ss_cold")
    assert plusargs[0] == "+vdd=1.62"
    assert "+i_stack=0.000166461" in plusargs
    assert "+c_ml=3.70057e-14" in plusargs
    assert "+t_clk_ev=3.12092e-10" in plusargs
    assert "+g_strong=0.0310133" in plusargs
    assert "+v_trip=0.786168" in plusargs
    assert len(plusargs) == 1 + len(wake_period.PARAMETERS)


def test_model_parameter_missing_fails(tmp_path):
    with pytest.raises(wake_period.WakePeriodError, match="c_vddp"):
        wake_period.model_parameters(model_run(tmp_path, MODEL_LOG.replace("c_vddp_ff", "c_other_ff")), "ss_cold")
    with pytest.raises(wake_period.WakePeriodError):
        wake_period.model_parameters(tmp_path, "tt")
