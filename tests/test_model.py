import shutil

import numpy as np
import pytest

from easematch import model, waves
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


# PATH DELAYS
TRIP = 0.8


def path_waves(first, second, flag_rise=0.4 * NS, flag_fall=0.3 * NS, match_rises_first=True):
    """Two searches at 2 and 12 ns; first and second are (CLK to EV, EV to SL, trip to STROBE) of each.

    The replica ML falls 1 V/ns from the SL edge, and MATCH ramps over 0.2 ns from the strobe plus its delay less
    the 90% part of the ramp.
    """
    time = np.linspace(0, 20 * NS, 20001)
    ev, sl, strobe, ml = [], [], [], np.full_like(time, VDD)
    for clock, (to_ev, to_sl, to_strobe) in zip((2 * NS, 12 * NS), (first, second)):
        ev.append(clock + to_ev)
        sl.append(ev[-1] + to_sl)
        tripped = sl[-1] + (VDD - TRIP) / 1e9
        strobe.append(tripped + to_strobe)
        falling = (time >= sl[-1]) & (time < clock + 5 * NS)
        ml = np.where(falling, np.maximum(VDD - 1e9 * (time - sl[-1]), 0), ml)
    match = np.zeros_like(time)
    for at, delay, rising in ((strobe[0], flag_rise, match_rises_first), (strobe[1], flag_fall, not match_rises_first)):
        begin = at + delay - 0.9 * 0.2 * NS
        low, high = (0, VDD) if rising else (VDD, 0)
        match = np.where(time >= begin, np.interp(time, [begin, begin + 0.2 * NS], [low, high]), match)
    columns = {
        "v(clk)": edges(time, [2 * NS, 7 * NS, 12 * NS, 17 * NS]),
        "v(ev)": edges(time, [ev[0], strobe[0] + 0.1 * NS, ev[1], strobe[1] + 0.1 * NS]),
        "v(sl0)": edges(time, [sl[0], strobe[0] + 0.2 * NS, sl[1], strobe[1] + 0.2 * NS]),
        "v(xtiming.ml)": ml,
        "v(strobe)": edges(time, [strobe[0], 8 * NS, strobe[1], 18 * NS]),
        "v(match)": match,
    }
    return waves.Waves(time, columns)


def test_path_delays_of_known_waves():
    delays = model.path_delays(path_waves((0.3 * NS, 0.2 * NS, 0.5 * NS), (0.3 * NS, 0.2 * NS, 0.5 * NS)), TRIP, VDD)
    assert delays["t_clk_ev"] == pytest.approx(0.3 * NS, abs=2e-12)
    assert delays["t_sl"] == pytest.approx(0.2 * NS, abs=2e-12)
    assert delays["t_strobe"] == pytest.approx(0.5 * NS, abs=2e-12)
    assert delays["t_flag_rise"] == pytest.approx(0.4 * NS, abs=2e-12)
    assert delays["t_flag_fall"] == pytest.approx(0.3 * NS, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_path_delays_take_the_worst_search(order):
    slow, fast = (0.4 * NS, 0.25 * NS, 0.6 * NS), (0.2 * NS, 0.1 * NS, 0.3 * NS)
    first, second = (slow, fast) if order == 0 else (fast, slow)
    delays = model.path_delays(path_waves(first, second), TRIP, VDD)
    assert delays["t_clk_ev"] == pytest.approx(0.4 * NS, abs=2e-12)
    assert delays["t_sl"] == pytest.approx(0.25 * NS, abs=2e-12)
    assert delays["t_strobe"] == pytest.approx(0.6 * NS, abs=2e-12)


def test_flag_delays_keep_their_edges():
    delays = model.path_delays(path_waves((0.3 * NS,) * 3, (0.3 * NS,) * 3, 0.5 * NS, 0.25 * NS), TRIP, VDD)
    assert delays["t_flag_rise"] == pytest.approx(0.5 * NS, abs=2e-12)
    assert delays["t_flag_fall"] == pytest.approx(0.25 * NS, abs=2e-12)


def test_flag_moving_the_wrong_way_fails():
    with pytest.raises(model.ModelError):
        model.path_delays(path_waves((0.3 * NS,) * 3, (0.3 * NS,) * 3, match_rises_first=False), TRIP, VDD)


def test_path_without_a_strobe_fails():
    wave = path_waves((0.3 * NS,) * 3, (0.3 * NS,) * 3)
    wave.columns["v(strobe)"] = np.zeros_like(wave.time)
    with pytest.raises(model.ModelError):
        model.path_delays(wave, TRIP, VDD)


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


# MODEL OUTPUT AND ERROR
def test_model_log():
    assert model.parse_model_log("failures = 0\nt_search_model_ns = 1.5\n") == pytest.approx(1.5e-9)


@pytest.mark.parametrize("text", [
    "failures = 2\nt_search_model_ns = 1.5\n",
    "failures = 0\n",
    "failures = 0\nt_search_model_ns = 1.5\nt_search_model_ns = 1.6\n",
    "failures = 0\nt_search_model_ns = fast\n",
    "failures = 0\nt_search_model_ns = 0\n",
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


# MODEL IN ICARUS
PARAMETERS = {
    "i_stack": 200e-6, "i_keeper": 5e-6, "i_precharge": 120e-6, "c_ml": 39e-15, "v_trip": 0.8,
    "i_weak": 600e-6, "g_weak": 1e-3, "i_strong": 25e-3, "g_strong": 40e-3, "i_hold": 170e-6, "g_hold": 0.3e-3,
    "c_vddp": 1.9e-12, "t_clk_ev": 0.3e-9, "t_sl": 0.2e-9, "t_strobe": 0.4e-9, "t_flag_rise": 0.5e-9,
    "t_flag_fall": 0.45e-9,
}


def expected_search(parameters, vdd=VDD):
    fall = parameters["c_ml"] * (vdd - parameters["v_trip"]) / (parameters["i_stack"] - parameters["i_keeper"])
    return (parameters["t_clk_ev"] + parameters["t_sl"] + fall + parameters["t_strobe"]
            + max(parameters["t_flag_rise"], parameters["t_flag_fall"]))


def test_model_search_time_follows_its_equations(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the model"
    assert model.model_search_time(PARAMETERS, VDD, tmp_path) == pytest.approx(expected_search(PARAMETERS), rel=1e-4)


def test_model_with_twice_the_stack_current(tmp_path):
    faster = dict(PARAMETERS, i_stack=2 * PARAMETERS["i_stack"] - PARAMETERS["i_keeper"])
    slow = model.model_search_time(PARAMETERS, VDD, tmp_path)
    fast = model.model_search_time(faster, VDD, tmp_path)
    fall = PARAMETERS["c_ml"] * (VDD - 0.8) / (PARAMETERS["i_stack"] - PARAMETERS["i_keeper"])
    assert slow - fast == pytest.approx(fall / 2, rel=1e-3)


def test_model_takes_the_slower_flag_edge(tmp_path):
    swapped = dict(PARAMETERS, t_flag_rise=PARAMETERS["t_flag_fall"], t_flag_fall=PARAMETERS["t_flag_rise"])
    assert model.model_search_time(swapped, VDD, tmp_path) == pytest.approx(expected_search(PARAMETERS), rel=1e-4)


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


# BLOCK FILES TO PARAMETERS
def write_columns(path, scale, columns, name="v-sweep"):
    names = list(columns)
    rows = np.column_stack([scale] + [columns[name] for name in names])
    lines = [" ".join([name] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def block_files(folder):
    """Files of the line and path decks as ngspice writes them, for currents and delays of known size.

    Source currents follow ngspice: positive into the source's positive node, so a device that pulls its node up
    pushes a positive current into the bench source that holds the node.
    """
    volts = np.linspace(0, VDD, 181)
    miss = sense_sweep(TRIP)[1]
    keeper = np.full_like(volts, 6e-6)
    write_columns(folder / "model_ml_keeper.txt", volts, {"v(miss_forced)": miss, "i(vmlsweep)": keeper})
    write_columns(folder / "model_ml_stack.txt", volts, {"v(miss_forced)": miss, "i(vmlsweep)": keeper - 200e-6})
    write_columns(folder / "model_ml_precharge.txt", volts, {"v(miss_forced)": miss, "i(vmlsweep)": keeper + 150e-6})
    weak = np.minimum(600e-6, 1e-3 * (VDD - volts))
    write_columns(folder / "model_header_weak.txt", volts, {"i(vheader)": weak})
    write_columns(folder / "model_header_both.txt", volts, {"i(vheader)": weak + np.minimum(25e-3, 40e-3 * (VDD - volts))})
    write_columns(folder / "model_header_hold.txt", volts, {"i(vheader)": -np.minimum(170e-6, 0.3e-3 * volts)})
    time, line, line_in = triangle(36e-15, lambda v: 6e-6 + 0 * v)
    _, supply, supply_in = triangle(1.9e-12, lambda v: -np.minimum(170e-6, 0.3e-3 * v))
    write_columns(folder / "model_ramps.txt", time, {"v(ml_forced)": line, "i(vmlramp)": -line_in,
                                                    "v(vddp_header)": supply, "i(vheader)": -supply_in}, "time")
    path = path_waves((0.3 * NS, 0.2 * NS, 0.5 * NS), (0.3 * NS, 0.2 * NS, 0.5 * NS))
    write_columns(folder / "model_path.txt", path.time, path.columns, "time")


def test_block_files_give_the_parameters(tmp_path, monkeypatch):
    block_files(tmp_path)
    monkeypatch.setattr(model, "run_deck", lambda text, folder, name: "")
    monkeypatch.setattr(model, "deck_text", lambda *arguments, **options: "")
    found = model.measure_blocks(tmp_path, "header", "netlist", "", str(VDD))
    expected = {
        "i_stack": 200e-6, "i_keeper": 6e-6, "i_precharge": 150e-6, "c_ml": 36e-15, "v_trip": TRIP,
        "i_weak": 600e-6, "g_weak": 1e-3, "i_strong": 25e-3, "g_strong": 40e-3, "i_hold": 170e-6, "g_hold": 0.3e-3,
        "c_vddp": 1.9e-12, "t_clk_ev": 0.3 * NS, "t_sl": 0.2 * NS, "t_strobe": 0.5 * NS, "t_flag_rise": 0.4 * NS,
        "t_flag_fall": 0.3 * NS,
    }
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_block_files_with_a_missing_sweep_fail(tmp_path, monkeypatch):
    block_files(tmp_path)
    (tmp_path / "model_header_hold.txt").unlink()
    monkeypatch.setattr(model, "run_deck", lambda text, folder, name: "")
    monkeypatch.setattr(model, "deck_text", lambda *arguments, **options: "")
    with pytest.raises(waves.WaveError):
        model.measure_blocks(tmp_path, "header", "netlist", "", str(VDD))
