import shutil

import numpy as np
import pytest

from easematch import icarus, model, waves
from easematch.search import SearchError

VDD = 1.8
NS = 1e-9


def edges(time, events, start=0.0, swing=VDD, width=0.05 * NS):
    """A signal that starts at start and ramps to the other rail at each event, crossing half swing exactly at
    the event's time."""
    volts = np.full_like(time, start)
    level = start
    for at in events:
        target = swing - level
        volts = np.where(time >= at - width / 2, np.interp(time, [at - width / 2, at + width / 2], [level, target]),
                         volts)
        level = target
    return volts


# CURVES
def sense_sweep(trip, inverted=False):
    volts = np.linspace(0, VDD, 181)
    miss = VDD / (1 + np.exp((volts - trip) / 0.02))
    return volts, (VDD - miss if inverted else miss)


@pytest.mark.parametrize("trip", [0.6, 1.2])
def test_trip_of_a_known_sense(trip):
    volts, miss = sense_sweep(trip)
    assert model.trip_voltage(volts, miss, VDD) == pytest.approx(trip, abs=2e-3)


def test_trip_needs_a_falling_miss():
    volts, miss = sense_sweep(0.9, inverted=True)
    with pytest.raises(model.ModelError):
        model.trip_voltage(volts, miss, VDD)


def test_trip_crossed_twice_fails():
    volts, miss = sense_sweep(0.9)
    miss = np.where(volts > 1.5, VDD, miss)
    with pytest.raises(model.ModelError):
        model.trip_voltage(volts, miss, VDD)


def test_means_over_the_swing():
    volts = np.linspace(0, VDD, 181)
    assert model.swing_mean(volts, np.full_like(volts, 5e-6), 0.9, VDD) == pytest.approx(5e-6)
    # A current proportional to the level: its harmonic mean over [0.9, 1.8] is k * 0.9 / ln 2.
    current = 100e-6 * volts
    assert model.swing_mean(volts, current, 0.9, VDD) == pytest.approx(100e-6 * 1.35, rel=1e-3)
    assert model.swing_mean(volts, current, 0.9, VDD, harmonic=True) == pytest.approx(
        100e-6 * 0.9 / np.log(2), rel=1e-3)


def test_harmonic_mean_of_a_reversed_current_fails():
    volts = np.linspace(0, VDD, 181)
    with pytest.raises(model.ModelError):
        model.swing_mean(volts, -100e-6 * volts, 0.9, VDD, harmonic=True)


def test_mean_outside_the_sweep_fails():
    volts = np.linspace(0, 1.5, 151)
    with pytest.raises(model.ModelError):
        model.swing_mean(volts, np.ones_like(volts), 0.9, VDD)


def triangle(capacitance, static, peak=1.05 * VDD):
    time = np.linspace(0, 7 * NS, 7001)
    volts = np.interp(time, [0, 2 * NS, 4 * NS, 5 * NS, 7 * NS], [0, 0, peak, peak, 0])
    current_in = capacitance * np.gradient(volts, time) + static(volts)
    return time, volts, current_in


@pytest.mark.parametrize("capacitance", [30e-15, 60e-15])
def test_capacitance_of_a_triangle_with_static_current(capacitance):
    # A keeper of 6 uA above the trip, and a leak that grows with the level, both cancel.
    time, volts, current_in = triangle(capacitance, lambda v: -6e-6 * (v > 0.9) + 2e-6 * v)
    assert model.ramp_capacitance(time, volts, current_in, 0.9, VDD) == pytest.approx(capacitance, rel=0.01)


def test_capacitance_from_the_source_current_fails():
    time, volts, current_in = triangle(30e-15, lambda v: 0 * v)
    with pytest.raises(model.ModelError):
        model.ramp_capacitance(time, volts, -current_in, 0.9, VDD)


def test_capacitance_of_a_ramp_short_of_the_range_fails():
    time, volts, current_in = triangle(30e-15, lambda v: 0 * v, peak=1.5)
    with pytest.raises(model.ModelError):
        model.ramp_capacitance(time, volts, current_in, 0.9, VDD)


def test_header_and_hold_devices():
    volts = np.linspace(0, VDD, 181)
    pull_up = np.minimum(600e-6, 1e-3 * (VDD - volts))
    assert model.device(volts, pull_up, VDD, +1) == pytest.approx((600e-6, 1e-3), rel=1e-3)
    pull_down = np.minimum(150e-6, 0.3e-3 * volts)
    assert model.device(volts, pull_down, VDD, -1) == pytest.approx((150e-6, 0.3e-3), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.device(volts, -pull_up, VDD, +1)


TRIP = 0.8


# STACK, SENSE AND SMALL-SIGNAL FIGURES
@pytest.mark.parametrize("threshold, exponent", [(0.5, 1.3), (0.8, 1.0), (0.3, 2.0)])
def test_alpha_power_law_of_a_known_stack(threshold, exponent):
    volts = np.linspace(0, VDD, 181)
    current = 200e-6 * (np.clip(volts - threshold, 0, None) / (VDD - threshold)) ** exponent
    found = model.alpha_power(volts, current, VDD)
    assert found == pytest.approx((threshold, exponent), rel=0.01, abs=5e-3)


def test_alpha_power_of_a_falling_current_fails():
    volts = np.linspace(0, VDD, 181)
    with pytest.raises(model.ModelError):
        model.alpha_power(volts, 200e-6 * (1 - volts / VDD), VDD)


def test_alpha_power_of_a_dead_stack_fails():
    volts = np.linspace(0, VDD, 181)
    with pytest.raises(model.ModelError):
        model.alpha_power(volts, np.zeros_like(volts), VDD)


@pytest.mark.parametrize("exponent", [1.0, 2.0])
def test_sense_law_of_a_known_sense(exponent):
    volts = np.linspace(0, VDD, 181)
    below = np.clip(TRIP - volts, 0, None)
    current_up = 100e-6 * (below / (TRIP / 2)) ** exponent - 20e-6 * np.clip(volts - TRIP, 0, None)
    assert model.sense_law(volts, current_up, TRIP) == pytest.approx((100e-6, exponent), rel=0.01)


def test_sense_law_of_a_reversed_current_fails():
    volts = np.linspace(0, VDD, 181)
    with pytest.raises(model.ModelError):
        model.sense_law(volts, -100e-6 * np.clip(TRIP - volts, 0, None), TRIP)


def test_printed_values_are_averaged():
    log = "c_sl_on = 2.0e-15,0.000000e+00\nother = 5\nc_sl_on = 4.0e-15,0.000000e+00\n"
    assert model.printed_values(log, "c_sl_on", 2) == pytest.approx(3.0e-15)
    assert model.printed_values(log.replace("c_sl_on = 4.0", "c_sl_on = 6.0"), "c_sl_on", 2) == pytest.approx(4e-15)


@pytest.mark.parametrize("log", ["c_miss = 2e-15\n", "c_miss = 2e-15\nc_miss = -1e-15\n",
                                 "c_miss = nan\nc_miss = 1e-15\n"])
def test_printed_values_missing_or_negative_fail(log):
    with pytest.raises(model.ModelError):
        model.printed_values(log, "c_miss", 2)


# GATE DELAYS
def gate_waves(to_ev=0.2 * NS, to_gate=0.05 * NS, edge=0.04 * NS, chain=(0.3 * NS, 0.3 * NS), flag_rise=0.4 * NS,
               flag_fall=0.45 * NS, match_rises_first=True):
    """CLK rises at 2 ns, the strobe delay's input at 6 and 14 ns, and MATCH ramps over 0.2 ns to settle within
    10% at each flag delay after STROBE. The NAND output falls linearly, from half VDDP to 10% in edge."""
    time = np.linspace(0, 20 * NS, 40001)
    evaluate = 2 * NS + to_ev
    gate = evaluate + to_gate
    slope = 0.4 * VDD / edge
    nand = np.clip(VDD / 2 - slope * (time - gate), 0, VDD)
    strobes = [6 * NS + chain[0], 14 * NS + chain[1]]
    match = np.zeros_like(time)
    for at, delay, rising in ((strobes[0], flag_rise, match_rises_first),
                              (strobes[1], flag_fall, not match_rises_first)):
        begin = at + delay - 0.9 * 0.2 * NS
        low, high = (0, VDD) if rising else (VDD, 0)
        match = np.where(time >= begin, np.interp(time, [begin, begin + 0.2 * NS], [low, high]), match)
    columns = {
        "v(clk)": edges(time, [2 * NS]),
        "v(ev)": edges(time, [evaluate, strobes[0] + 0.1 * NS]),
        "v(xsl0.sl_n)": nand,
        "v(src_miss)": edges(time, [6 * NS, 9 * NS, 14 * NS, 17 * NS]),
        "v(strobe)": edges(time, [strobes[0], 9.3 * NS, strobes[1], 17.3 * NS]),
        "v(match)": match,
    }
    return waves.Waves(time, columns)


def test_gate_delays_of_known_waves():
    delays = model.gate_delays(gate_waves(), VDD)
    expected = {"t_clk_ev": 0.2 * NS, "t_sl_gate": 0.05 * NS, "t_sl_edge": 0.04 * NS, "t_strobe_chain": 0.3 * NS,
                "t_flag_rise": 0.4 * NS, "t_flag_fall": 0.45 * NS}
    assert set(delays) == set(expected)
    for name, value in expected.items():
        assert delays[name] == pytest.approx(value, abs=2e-12), name


@pytest.mark.parametrize("chain", [(0.5 * NS, 0.3 * NS), (0.3 * NS, 0.5 * NS)])
def test_strobe_chain_takes_the_slower_pulse(chain):
    assert model.gate_delays(gate_waves(chain=chain), VDD)["t_strobe_chain"] == pytest.approx(0.5 * NS, abs=2e-12)


def test_flag_delays_keep_their_edges():
    delays = model.gate_delays(gate_waves(flag_rise=0.6 * NS, flag_fall=0.25 * NS), VDD)
    assert delays["t_flag_rise"] == pytest.approx(0.6 * NS, abs=2e-12)
    assert delays["t_flag_fall"] == pytest.approx(0.25 * NS, abs=2e-12)


def test_flag_moving_the_wrong_way_fails():
    with pytest.raises(model.ModelError):
        model.gate_delays(gate_waves(match_rises_first=False), VDD)


def test_gates_without_a_strobe_fail():
    wave = gate_waves()
    wave.columns["v(strobe)"] = np.zeros_like(wave.time)
    with pytest.raises(model.ModelError):
        model.gate_delays(wave, VDD)


# TRANSISTOR SEARCH TIME
def pin_waves(first_rise, first_fall, second_rise, wrong=False):
    """CLK edges at 3 and 13 ns; each MATCH pin ramps over 0.2 ns and settles within 10% at the given delay."""
    time = np.linspace(0, 22 * NS, 22001)

    def pin(events):
        volts = np.zeros_like(time)
        for at, rising in events:
            begin = at - 0.9 * 0.2 * NS
            low, high = (0, VDD) if rising else (VDD, 0)
            volts = np.where(time >= begin, np.interp(time, [begin, begin + 0.2 * NS], [low, high]), volts)
        return volts

    first = pin([(3 * NS + first_rise, True), (13 * NS + first_fall, False)])
    second = pin([] if wrong else [(13 * NS + second_rise, True)])
    return waves.Waves(time, {"v(clk)": edges(time, [3 * NS, 8 * NS, 13 * NS, 18 * NS]),
                              "v(match_first)": first, "v(match_second)": second})


def test_search_time_of_known_pins():
    assert model.search_time(pin_waves(1.2 * NS, 1.0 * NS, 1.1 * NS), VDD) == pytest.approx(1.2 * NS, abs=2e-12)


@pytest.mark.parametrize("worst", ["first_rise", "first_fall", "second_rise"])
def test_search_time_takes_the_slowest_flag(worst):
    delays = {"first_rise": 1.0 * NS, "first_fall": 1.0 * NS, "second_rise": 1.0 * NS}
    delays[worst] = 2.0 * NS
    assert model.search_time(pin_waves(**delays), VDD) == pytest.approx(2.0 * NS, abs=2e-12)


def test_search_with_a_wrong_flag_fails():
    with pytest.raises(model.ModelError):
        model.search_time(pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS, wrong=True), VDD)


def test_wrong_flags_are_counted():
    assert model.wrong_flags(pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS), VDD) == 0
    assert model.wrong_flags(pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS, wrong=True), VDD) == 1


def test_flags_that_never_move_are_two_wrong():
    wave = pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS)
    wave.columns["v(match_first)"] = np.zeros_like(wave.time)
    wave.columns["v(match_second)"] = np.zeros_like(wave.time)
    assert model.wrong_flags(wave, VDD) == 2


def test_search_with_an_unsettled_flag_fails():
    with pytest.raises(SearchError):
        model.search_time(pin_waves(1.0 * NS, 9.03 * NS, 1.0 * NS), VDD)


def test_search_with_one_clock_edge_fails():
    wave = pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS)
    wave.columns["v(clk)"] = edges(wave.time, [3 * NS, 8 * NS])
    with pytest.raises(model.ModelError):
        model.search_time(wave, VDD)


# TRANSISTOR SEGMENTS
def segment_waves(first, second):
    """pin_waves with the replica and the array line: first and second are (CLK to EV, EV to the replica line,
    line to the ML trip, trip to MISS, MISS to STROBE) of each search; the flags settle 0.4 ns after STROBE."""
    wave = pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS)
    time = wave.time
    ev, line, miss, strobe, array, ml = [], [], [], [], [], np.full_like(time, VDD)
    for clock, (to_ev, to_line, to_trip, to_miss, to_strobe) in zip((3 * NS, 13 * NS), (first, second)):
        ev.append(clock + to_ev)
        line.append(ev[-1] + to_line)
        array.append(ev[-1] + to_line + 0.05 * NS)
        tripped = line[-1] + to_trip
        miss.append(tripped + to_miss)
        strobe.append(miss[-1] + to_strobe)
        falling = (time >= tripped - 0.1 * NS) & (time < clock + 5 * NS)
        ml = np.where(falling, np.maximum(TRIP + (VDD - TRIP) / 2 - 5e9 * (time - tripped + 0.1 * NS), 0), ml)
    settle = [at + 0.4 * NS for at in strobe]
    fresh = pin_waves(settle[0] - 3 * NS, settle[1] - 13 * NS, settle[1] - 13 * NS)
    wave.columns.update(fresh.columns)
    wave.columns.update({
        "v(ev)": edges(time, [ev[0], strobe[0] + 0.1 * NS, ev[1], strobe[1] + 0.1 * NS]),
        "v(xtiming.sl0)": edges(time, [line[0], strobe[0] + 0.2 * NS, line[1], strobe[1] + 0.2 * NS]),
        "v(xtiming.ml)": ml,
        "v(xtiming.miss)": edges(time, [miss[0], 8.5 * NS, miss[1], 18.5 * NS]),
        "v(strobe)": edges(time, [strobe[0], 8.6 * NS, strobe[1], 18.6 * NS]),
        "v(slb7)": edges(time, [array[0], 8.7 * NS]),
        "v(sl7)": edges(time, [array[1], 18.7 * NS]),
    })
    return wave


def test_transistor_segments_of_known_waves():
    times = (0.3 * NS, 0.15 * NS, 0.2 * NS, 0.1 * NS, 0.35 * NS)
    found = model.transistor_segments(segment_waves(times, times), VDD, TRIP)
    for name, value in zip(("ev", "sl", "ml", "sense", "strobe"), times):
        assert found[name] == pytest.approx(value, abs=3e-12), name
    assert found["array_sl"] == pytest.approx(0.2 * NS, abs=3e-12)
    assert found["flag_rise"] == pytest.approx(0.4 * NS, abs=3e-12)
    assert found["flag_fall"] == pytest.approx(0.4 * NS, abs=3e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_transistor_segments_take_the_worst_search(order):
    slow = (0.4 * NS, 0.25 * NS, 0.3 * NS, 0.2 * NS, 0.5 * NS)
    fast = (0.2 * NS, 0.1 * NS, 0.1 * NS, 0.05 * NS, 0.3 * NS)
    first, second = (slow, fast) if order == 0 else (fast, slow)
    found = model.transistor_segments(segment_waves(first, second), VDD, TRIP)
    for name, value in zip(("ev", "sl", "ml", "sense", "strobe"), slow):
        assert found[name] == pytest.approx(value, abs=3e-12), name


def test_transistor_segments_without_a_replica_miss_fail():
    times = (0.3 * NS, 0.15 * NS, 0.2 * NS, 0.1 * NS, 0.35 * NS)
    wave = segment_waves(times, times)
    wave.columns["v(xtiming.miss)"] = np.zeros_like(wave.time)
    with pytest.raises(model.ModelError):
        model.transistor_segments(wave, VDD, TRIP)


# MODEL OUTPUT AND ERROR
SEGMENT_TEXT = "".join(f"model_{name}_ns = 0.1\n" for name in model.SEGMENTS)


def test_model_log():
    value, segments = model.parse_model_log("failures = 0\nt_search_model_ns = 1.5\n" + SEGMENT_TEXT)
    assert value == pytest.approx(1.5e-9)
    assert segments == pytest.approx(dict.fromkeys(model.SEGMENTS, 0.1e-9))


@pytest.mark.parametrize("text", [
    "failures = 2\nt_search_model_ns = 1.5\n" + SEGMENT_TEXT,
    "failures = 0\n" + SEGMENT_TEXT,
    "failures = 0\nt_search_model_ns = 1.5\nt_search_model_ns = 1.6\n" + SEGMENT_TEXT,
    "failures = 0\nt_search_model_ns = fast\n" + SEGMENT_TEXT,
    "failures = 0\nt_search_model_ns = 0\n" + SEGMENT_TEXT,
    "failures = 0\nt_search_model_ns = 1.5\n" + SEGMENT_TEXT.replace("model_sense_ns", "model_sens_ns"),
    "",
])
def test_model_log_that_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_model_log(text)


def test_error_is_absolute_and_relative_to_the_transistors():
    assert model.error_pct(2.2e-9, 2.0e-9) == pytest.approx(10.0)
    assert model.error_pct(1.8e-9, 2.0e-9) == pytest.approx(10.0)
    assert model.error_pct(1.0e-9, 2.0e-9) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0e-9, 0.0)


# PLUSARGS
# Lines that reach their rail within one integration step, so the stacks carry their full current from the first
# picosecond after the NAND, and MISS rises as (I_sense / C_miss) (r t)^2 / (2 V_trip / 2) for ML falling at r.
PARAMETERS = {
    "i_weak": 600e-6, "g_weak": 1e-3, "i_strong": 25e-3, "g_strong": 40e-3, "i_hold": 170e-6, "g_hold": 0.3e-3,
    "c_vddp": 1.9e-12, "i_sl": 1.0, "g_sl": 17e-3, "c_sl_word": 1e-15, "c_sl_driver": 1e-15, "c_sl_replica": 17e-15,
    "c_sl_runon": 2e-15,
    "i_stack": 200e-6, "v_stack": 0.5, "alpha_stack": 1.3, "i_keeper": 5e-6, "i_precharge": 120e-6, "c_ml": 39e-15,
    "v_trip": 0.8, "i_sense": 100e-6, "alpha_sense": 1.0, "c_miss": 6e-15, "t_clk_ev": 0.3e-9, "t_sl_gate": 0.05e-9,
    "t_sl_edge": 0.1e-12, "t_strobe_chain": 0.4e-9, "t_flag_rise": 0.5e-9, "t_flag_fall": 0.45e-9,
}
STEP = 1e-12


def expected_search(parameters, vdd=VDD):
    rate = (parameters["i_stack"] - parameters["i_keeper"]) / parameters["c_ml"]
    fall = (vdd - parameters["v_trip"]) / rate
    gain = parameters["i_sense"] / parameters["c_miss"] / (parameters["v_trip"] / 2)
    sense = np.sqrt(vdd / (gain * rate))
    return (parameters["t_clk_ev"] + parameters["t_sl_gate"] + STEP + fall + sense + parameters["t_strobe_chain"]
            + max(parameters["t_flag_rise"], parameters["t_flag_fall"]))


def test_plusargs_name_every_parameter_once():
    arguments = model.plusargs(PARAMETERS, "1.8")
    assert arguments[0] == "+vdd=1.8"
    assert len(arguments) == 1 + len(model.PARAMETERS)
    assert "+c_ml=3.900000e-14" in arguments


def test_plusargs_with_a_missing_parameter_fail():
    short = dict(PARAMETERS)
    del short["c_ml"]
    with pytest.raises(model.ModelError, match="missing: c_ml"):
        model.plusargs(short, "1.8")


def test_plusargs_with_a_misnamed_parameter_fail():
    renamed = dict(PARAMETERS)
    renamed["c_mll"] = renamed.pop("c_ml")
    with pytest.raises(model.ModelError, match="unknown: c_mll"):
        model.plusargs(renamed, "1.8")


# MODEL IN ICARUS
def icarus_needed():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the model"


def test_model_search_time_follows_its_equations(tmp_path):
    icarus_needed()
    value, segments = model.model_search(PARAMETERS, VDD, tmp_path)
    assert value == pytest.approx(expected_search(PARAMETERS), abs=4e-12)
    assert segments["ev"] == pytest.approx(0.3e-9, abs=1e-13)
    assert segments["strobe"] == pytest.approx(0.4e-9, abs=1e-13)


def test_model_with_twice_the_stack_current(tmp_path):
    icarus_needed()
    faster = dict(PARAMETERS, i_stack=2 * PARAMETERS["i_stack"] - PARAMETERS["i_keeper"])
    slow = model.model_search(PARAMETERS, VDD, tmp_path)[0]
    fast = model.model_search(faster, VDD, tmp_path)[0]
    assert slow - fast == pytest.approx(expected_search(PARAMETERS) - expected_search(faster), abs=4e-12)
    assert slow - fast > 0.1e-9


def test_model_without_a_match_line_is_fast(tmp_path):
    icarus_needed()
    bare = dict(PARAMETERS, c_ml=1e-18)
    assert model.model_search(PARAMETERS, VDD, tmp_path)[0] - model.model_search(bare, VDD, tmp_path)[0] > 0.15e-9


def test_model_takes_the_slower_flag_edge(tmp_path):
    icarus_needed()
    swapped = dict(PARAMETERS, t_flag_rise=PARAMETERS["t_flag_fall"], t_flag_fall=PARAMETERS["t_flag_rise"])
    assert model.model_search(swapped, VDD, tmp_path)[0] == pytest.approx(expected_search(PARAMETERS), abs=4e-12)


@pytest.mark.parametrize("change", ["missing", "misnamed"])
def test_model_in_icarus_without_a_parameter_fails(tmp_path, change):
    icarus_needed()
    arguments = [argument for argument in model.plusargs(PARAMETERS, VDD) if not argument.startswith("+c_ml=")]
    if change == "misnamed":
        arguments.append("+c_mll=3.9e-14")
    with pytest.raises(icarus.IcarusError):
        icarus.run(model.MODEL_SOURCES, tmp_path, "model", plusargs=arguments)
    assert "model: no +c_ml" in (tmp_path / "model.log").read_text()


# DC SWEEP FILES
def test_sweep_file_reads_against_its_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(miss_forced) i(vmlsweep)\n0 1.8 -1e-6\n0.9 0.9 -3e-6\n1.8 0 -5e-6\n")
    sweep = waves.read(path, "v-sweep")
    assert list(sweep.time) == [0, 0.9, 1.8]
    assert sweep["i(vmlsweep)"][2] == pytest.approx(-5e-6)
    with pytest.raises(waves.WaveError):
        waves.read(path)


@pytest.mark.parametrize("text", [
    "v-sweep i(vheader)\n0 1e-3\n0.9 nan\n1.8 0\n",
    "v-sweep i(vheader)\n0 1e-3\n0.9\n",
    "v-sweep i(vheader)\n0.9 1e-3\n0 2e-3\n",
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path, "v-sweep")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "model_ml_stack.txt", "v-sweep")


# SLOW RAMPS READ AS SWEEPS
def test_ramp_file_reads_against_its_source(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(ml_sweep) i(vmlsweep)\n0 0 -1e-6\n5e-5 0.9 -3e-6\n1e-4 1.8 -5e-6\n")
    sweep = waves.read_ramp(path, "v(ml_sweep)")
    assert list(sweep.time) == [0, 0.9, 1.8]
    assert list(sweep["i(vmlsweep)"]) == [-1e-6, -3e-6, -5e-6]
    assert "v(ml_sweep)" not in sweep


@pytest.mark.parametrize("text", [
    "time v(ml_sweep) i(vmlsweep)\n0 1.8 -1e-6\n5e-5 0.9 -3e-6\n1e-4 0 -5e-6\n",
    "time v(ml_sweep) i(vmlsweep)\n0 0.9 -1e-6\n5e-5 0.9 -3e-6\n1e-4 0.9 -5e-6\n",
    "time v(ml_held) i(vmlsweep)\n0 0 -1e-6\n5e-5 0.9 -3e-6\n1e-4 1.8 -5e-6\n",
    "v-sweep v(ml_sweep) i(vmlsweep)\n0 0 -1e-6\n0.9 0.9 -3e-6\n1.8 1.8 -5e-6\n",
])
def test_ramp_that_falls_stands_or_is_missing_fails(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_ramp(path, "v(ml_sweep)")


# BLOCK FILES TO PARAMETERS
def write_columns(path, scale, columns, name="time"):
    names = list(columns)
    rows = np.column_stack([scale] + [columns[name] for name in names])
    lines = [" ".join([name] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_ramp(path, source, volts, columns):
    """A slow ramp as the line and gate decks write it: time, the ramped source's voltage, then the vectors."""
    write_columns(path, volts / VDD * 1e-4, {source: volts, **columns})


WORD_LOG = "c_sl_on = 2.2e-15\n" * 5 + "c_sl_off = 1.8e-15\n" * 5
LINES_LOG = "c_miss = 6e-15\n" * 3
GATES_LOG = "c_sl_driver = 5e-15\n" * 5 + "c_sl_replica = 40e-15\n" * 5 + "c_sl_runon = 4e-15\n" * 5


def block_files(folder):
    """Files of the line and gate decks as ngspice writes them, for currents, capacitances and delays of known size.

    Source currents follow ngspice: positive into the source's positive node, so a device that pulls its node up
    pushes a positive current into the bench source that holds the node.
    """
    volts = np.linspace(0, VDD, 181)
    miss = sense_sweep(TRIP)[1]
    keeper = np.full_like(volts, 6e-6)
    ml = "v(ml_sweep)"
    write_ramp(folder / "model_ml_keeper.txt", ml, volts, {"v(miss_forced)": miss, "i(vmlsweep)": keeper})
    write_ramp(folder / "model_ml_stack.txt", ml, volts, {"v(miss_forced)": miss, "i(vmlsweep)": keeper - 200e-6})
    write_ramp(folder / "model_ml_precharge.txt", ml, volts, {"v(miss_forced)": miss, "i(vmlsweep)": keeper + 150e-6})
    stack = 200e-6 * (np.clip(volts - 0.6, 0, None) / (VDD - 0.6)) ** 1.2
    write_ramp(folder / "model_sl_stack.txt", "v(sl_forced)", volts, {"i(vmlsweep)": keeper - stack})
    sense = 80e-6 * (np.clip(TRIP - volts, 0, None) / (TRIP / 2)) ** 1.5 - 30e-6 * np.clip(volts - TRIP, 0, None)
    write_ramp(folder / "model_sense.txt", "v(ml_held)", volts, {"i(vmissheld)": sense})
    weak = np.minimum(600e-6, 1e-3 * (VDD - volts))
    header = "v(vddp_header)"
    write_ramp(folder / "model_header_weak.txt", header, volts, {"i(vheader)": weak})
    both = weak + np.minimum(25e-3, 40e-3 * (VDD - volts))
    write_ramp(folder / "model_header_both.txt", header, volts, {"i(vheader)": both})
    write_ramp(folder / "model_header_hold.txt", header, volts, {"i(vheader)": -np.minimum(170e-6, 0.3e-3 * volts)})
    write_ramp(folder / "model_sl_pull.txt", "v(pull_sl)", volts,
               {"i(vpull_sl)": np.minimum(700e-6, 1e-3 * (VDD - volts))})
    time, line, line_in = triangle(36e-15, lambda v: 6e-6 + 0 * v)
    _, supply, supply_in = triangle(1.9e-12, lambda v: -np.minimum(170e-6, 0.3e-3 * v))
    write_columns(folder / "model_ramps.txt", time, {"v(ml_forced)": line, "i(vmlramp)": -line_in,
                                                    "v(vddp_header)": supply, "i(vheader)": -supply_in})
    gates = gate_waves()
    write_columns(folder / "model_gates.txt", gates.time, gates.columns)


def measured(folder, monkeypatch, logs=None):
    logs = logs or {"word": WORD_LOG, "lines": LINES_LOG, "gates": GATES_LOG}
    decks = []
    monkeypatch.setattr(model, "run_deck", lambda text, folder, name: logs[name])
    monkeypatch.setattr(model, "deck_text", lambda *arguments, **options: decks.append(arguments[4]) or "")
    return model.measure_blocks(folder, "header", "netlist", "", str(VDD)), decks


def test_block_files_give_the_parameters(tmp_path, monkeypatch):
    block_files(tmp_path)
    found, decks = measured(tmp_path, monkeypatch)
    expected = {
        "i_stack": 200e-6, "i_keeper": 6e-6, "i_precharge": 150e-6, "c_ml": 36e-15, "v_trip": TRIP,
        "v_stack": 0.6, "alpha_stack": 1.2, "i_sense": 80e-6, "alpha_sense": 1.5, "c_miss": 6e-15,
        "c_sl_word": 2e-15, "c_sl_driver": 5e-15, "c_sl_replica": 40e-15, "c_sl_runon": 4e-15, "i_sl": 700e-6, "g_sl": 1e-3,
        "i_weak": 600e-6, "g_weak": 1e-3, "i_strong": 25e-3, "g_strong": 40e-3, "i_hold": 170e-6, "g_hold": 0.3e-3,
        "c_vddp": 1.9e-12, "t_clk_ev": 0.2 * NS, "t_sl_gate": 0.05 * NS, "t_sl_edge": 0.04 * NS,
        "t_strobe_chain": 0.3 * NS, "t_flag_rise": 0.4 * NS, "t_flag_fall": 0.45 * NS,
    }
    assert set(found) == set(expected) == set(model.PARAMETERS)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01, abs=2e-12 if name.startswith("t_") else 0), name
    # The gate deck's array line carries 16 words of the word just measured.
    assert ("c_sl_array", "3.200000e-14") in decks[2]


def test_block_files_with_a_missing_sweep_fail(tmp_path, monkeypatch):
    block_files(tmp_path)
    (tmp_path / "model_sense.txt").unlink()
    with pytest.raises(waves.WaveError):
        measured(tmp_path, monkeypatch)


def test_block_log_without_the_replica_line_fails(tmp_path, monkeypatch):
    block_files(tmp_path)
    with pytest.raises(model.ModelError, match="c_sl_replica"):
        measured(tmp_path, monkeypatch, {"word": WORD_LOG, "lines": LINES_LOG, "gates": "c_sl_driver = 5e-15\n" * 5})


def test_block_log_without_the_run_on_line_fails(tmp_path, monkeypatch):
    block_files(tmp_path)
    gates = "c_sl_driver = 5e-15\n" * 5 + "c_sl_replica = 40e-15\n" * 5 + "c_sl_runon = 4e-15\n" * 4
    with pytest.raises(model.ModelError, match="c_sl_runon"):
        measured(tmp_path, monkeypatch, {"word": WORD_LOG, "lines": LINES_LOG, "gates": gates})


# RERUN ON A FINISHED RUN
def run_log(parameters=PARAMETERS, transistor=1.5):
    lines = [f"{model.figure_name(name)} = {value * model.PARAMETERS[name][1]:.6g}"
             for name, value in parameters.items()]
    return "flags_wrong = 0\n" + "\n".join(lines) + f"\nt_search_transistor_ns = {transistor}\n"


def test_logged_parameters_in_si_units():
    found = model.logged_parameters(run_log())
    assert found == pytest.approx(PARAMETERS, rel=1e-5)


@pytest.mark.parametrize("change", [("c_ml_ff", "c_mll_ff"), ("alpha_sense = 1", "alpha_sense = one"),
                                    ("i_sl_ua = 1e+06", "i_sl_ua = 1e+06\ni_sl_ua = 2e+06")])
def test_garbled_log_fails(change):
    assert change[0] in run_log()
    with pytest.raises(model.ModelError, match=change[0].split()[0]):
        model.logged_parameters(run_log().replace(*change))


def test_rerun_scales_a_parameter(tmp_path):
    icarus_needed()
    (tmp_path / "command.log").write_text(run_log())
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=1.8\n")
    plain, transistor = model.rerun(tmp_path, {}, tmp_path)
    slower, _ = model.rerun(tmp_path, {"i_stack": 0.5}, tmp_path)
    assert transistor == pytest.approx(1.5e-9)
    assert plain == pytest.approx(expected_search(PARAMETERS), abs=4e-12)
    halved = dict(PARAMETERS, i_stack=PARAMETERS["i_stack"] / 2)
    assert slower == pytest.approx(expected_search(halved), abs=4e-12)
    with pytest.raises(model.ModelError):
        model.rerun(tmp_path, {"i_stak": 0.5}, tmp_path)


def test_transistor_search_loads_its_lines_with_the_other_words(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(model, "deck_text", lambda *arguments, **options: decks.append(arguments[4]) or "")
    monkeypatch.setattr(model, "run_deck", lambda text, folder, name: "")
    wave = pin_waves(1.0 * NS, 1.0 * NS, 1.0 * NS)
    write_columns(tmp_path / "model_search.txt", wave.time, wave.columns, "time")
    pins, failure = model.transistor_search(tmp_path, "header", "netlist", "", "1.8", 2e-15)
    assert failure is None
    assert model.wrong_flags(pins, VDD) == 0
    assert ("c_sl_others", "2.800000e-14") in decks[0]


def test_word_log_with_a_line_missing_fails(tmp_path, monkeypatch):
    block_files(tmp_path)
    with pytest.raises(model.ModelError, match="c_sl_off"):
        measured(tmp_path, monkeypatch, {"word": "c_sl_on = 2.2e-15\n" * 5, "lines": LINES_LOG, "gates": GATES_LOG})
