"""Model bench: block parameters from transistor runs, the real-number model in Icarus, and a transistor search."""

import re
import sys
from pathlib import Path

import numpy as np

from . import icarus, waves
from .decks import NUMBER, DeckError, deck_text, drawn, environment, run_deck, storage
from .search import SearchError, settle_time

ROOT = Path(__file__).resolve().parent.parent
LINES_DECK = ROOT / "benches" / "model_lines.sp"
PATH_DECK = ROOT / "benches" / "model_path.sp"
SEARCH_DECK = ROOT / "benches" / "model_search.sp"
MODEL_SOURCES = [ROOT / "rtl" / "wake_seq.sv", ROOT / "rtl" / "model" / "easematch_model.sv",
                 ROOT / "benches" / "model_search_tb.sv"]
SEARCH_WORDS = ("xfirst", "xsecond")
LINEAR_POINT = 0.1  # share of VDD across a header device where its conductance is taken


class ModelError(ValueError):
    pass


# CURVES
def trip_voltage(volts, miss, supply):
    """ML at which the sense output crosses half supply in a DC sweep of the ML, where MISS falls once."""
    over = miss - supply / 2
    index = np.flatnonzero((over[:-1] > 0) & (over[1:] <= 0))
    if len(index) != 1 or np.any((over[:-1] <= 0) & (over[1:] > 0)):
        raise ModelError("MISS must fall through half supply exactly once as the ML sweeps up")
    at = index[0]
    return float(volts[at] + over[at] / (over[at] - over[at + 1]) * (volts[at + 1] - volts[at]))


def swing_mean(volts, current, low, high, harmonic=False):
    """Mean of a current over the ML or VDDP range [low, high]; harmonic gives the constant current that moves a
    capacitor across the range in the same time."""
    if not volts[0] <= low < high <= volts[-1]:
        raise ModelError(f"the sweep ({volts[0]:.4g} to {volts[-1]:.4g} V) does not cover {low:.4g} to {high:.4g} V")
    grid = np.linspace(low, high, 201)
    values = np.interp(grid, volts, current)
    if not harmonic:
        return float(np.mean(values))
    if np.any(values <= 0):
        raise ModelError(f"the current is not positive over {low:.4g} to {high:.4g} V")
    return float(1 / np.mean(1 / values))


def ramp_capacitance(time, volts, current_in, low, high):
    """Capacitance from a triangle ramp: the current into the node rising and falling through the same level.

    Static currents depend on the level alone, so the difference of the two currents over the difference of the
    two slopes leaves the capacitance, averaged over [low, high].
    """
    slope = np.gradient(volts, time)
    peak = int(np.argmax(volts))
    rising, falling = slope[:peak] > 0, slope[peak:] < 0
    if not rising.any() or not falling.any():
        raise ModelError("the ramp must rise and then fall")
    grid = np.linspace(low, high, 101)
    up_volts, down_volts = volts[:peak][rising], volts[peak:][falling][::-1]
    if up_volts[0] > low or up_volts[-1] < high or down_volts[0] > low or down_volts[-1] < high:
        raise ModelError(f"the ramp does not cover {low:.4g} to {high:.4g} V both ways")
    up_current = np.interp(grid, up_volts, current_in[:peak][rising])
    down_current = np.interp(grid, down_volts, current_in[peak:][falling][::-1])
    up_slope = np.interp(grid, up_volts, slope[:peak][rising])
    down_slope = np.interp(grid, down_volts, slope[peak:][falling][::-1])
    capacitance = float(np.mean((up_current - down_current) / (up_slope - down_slope)))
    if capacitance <= 0:
        raise ModelError(f"the ramp gives a capacitance of {capacitance:.4g} F; the current is taken the wrong way")
    return capacitance


def device(volts, current, supply, toward):
    """(saturation current, linear conductance) of a header or hold device from its DC curve.

    toward is the rail that the device pulls VDDP to: the saturation current is taken at the other rail, and the
    conductance a tenth of VDD short of its own rail.
    """
    far, near = (0.0, (1 - LINEAR_POINT) * supply) if toward > 0 else (supply, LINEAR_POINT * supply)
    saturation = float(np.interp(far, volts, current))
    conductance = float(np.interp(near, volts, current)) / (LINEAR_POINT * supply)
    if saturation <= 0 or conductance <= 0:
        raise ModelError("a header or hold device pulls VDDP the wrong way")
    return saturation, conductance


# TIMES
def first_crossing(wave, name, level, rising, after):
    times = [time for time in wave.crossings(name, level, rising) if time > after]
    if not times:
        way = "rises" if rising else "falls"
        raise ModelError(f"{name} never {way} through {level:.4g} V after {after * 1e9:.4g} ns")
    return float(times[0])


def clock_edges(wave, supply, count):
    edges = wave.crossings("v(clk)", supply / 2, rising=True)
    if len(edges) != count:
        raise ModelError(f"CLK rises {len(edges)} times; the bench has {count} searches")
    return [float(edge) for edge in edges]


PINS = ("v(match_first)", "v(match_second)")
EXPECTED = ((1, 0), (0, 1))  # the first search matches the first word, the second search the second word


def windows(wave, supply):
    """(search number, its CLK edge, the end of its cycle) for both searches of a deck."""
    edges = clock_edges(wave, supply, 2)
    ends = edges[1:] + [float(wave.time[-1])]
    return list(zip(range(len(edges)), edges, ends))


def path_delays(path, trip, supply):
    """CLK to EV, EV to a search line at half supply, replica ML at the trip to STROBE (each the worst of two
    searches), and STROBE to MATCH settled, rising in the first search and falling in the second.

    The search line is one of the array's, with its array load. The replica's own line is loaded to match it.
    """
    half = supply / 2
    delays = {"t_clk_ev": 0.0, "t_sl": 0.0, "t_strobe": 0.0}
    for number, edge, stop in windows(path, supply):
        evaluate = first_crossing(path, "v(ev)", half, True, edge)
        line = first_crossing(path, "v(sl0)", half, True, evaluate)
        tripped = first_crossing(path, "v(xtiming.ml)", trip, False, evaluate)
        strobe = first_crossing(path, "v(strobe)", half, True, tripped)
        for name, delay in (("t_clk_ev", evaluate - edge), ("t_sl", line - evaluate), ("t_strobe", strobe - tripped)):
            delays[name] = max(delays[name], delay)
        match = path["v(match)"]
        final = path.at("v(match)", stop)
        if (final > half) != (number == 0):
            raise ModelError(f"MATCH of the flag bench is {final:.3g} V after search {number + 1}")
        delays["t_flag_rise" if number == 0 else "t_flag_fall"] = settle_time(path.time, match, strobe, stop, supply)
    return delays


def wrong_flags(pins, supply):
    """MATCH pins that read other than expected at the end of either search."""
    return sum(int(pins.at(name, stop) > supply / 2) != EXPECTED[number][word]
               for number, _, stop in windows(pins, supply) for word, name in enumerate(PINS))


def search_time(pins, supply):
    """Worst time from CLK at half supply to a MATCH pin settled within 10% of its rail, over the flags that change."""
    previous, worst = (0, 0), None
    for number, edge, stop in windows(pins, supply):
        for word, name in enumerate(PINS):
            final = int(pins.at(name, stop) > supply / 2)
            if final != EXPECTED[number][word]:
                raise ModelError(f"{name} reads {final} after search {number + 1}, not {EXPECTED[number][word]}")
            if final != previous[word]:
                settle = settle_time(pins.time, pins[name], edge, stop, supply)
                worst = settle if worst is None else max(worst, settle)
        previous = EXPECTED[number]
    if worst is None:
        raise ModelError("no MATCH pin moved")
    return worst


# RUNS
def measure_blocks(folder, header, netlist, netlist_text, vdd):
    """The model's parameters in SI units, from the line and the path decks."""
    supply = float(vdd)
    run_deck(deck_text(LINES_DECK, header, netlist, netlist_text, [("vdd", vdd)]), folder, "lines")

    stack = waves.read(folder / "model_ml_stack.txt", "v-sweep")
    keeper = waves.read(folder / "model_ml_keeper.txt", "v-sweep")
    precharge = waves.read(folder / "model_ml_precharge.txt", "v-sweep")
    trip = trip_voltage(keeper.time, keeper["v(miss_forced)"], supply)
    keeper_current = keeper["i(vmlsweep)"]
    stack_current = np.interp(keeper.time, stack.time, -stack["i(vmlsweep)"]) + keeper_current
    precharge_current = np.interp(keeper.time, precharge.time, precharge["i(vmlsweep)"]) - keeper_current
    ramps = waves.read(folder / "model_ramps.txt")
    parameters = {
        "i_stack": swing_mean(keeper.time, stack_current, trip, supply, harmonic=True),
        "i_keeper": swing_mean(keeper.time, keeper_current, trip, supply),
        "i_precharge": swing_mean(keeper.time, precharge_current, 0.0, (1 - LINEAR_POINT) * supply, harmonic=True),
        "c_ml": ramp_capacitance(ramps.time, ramps["v(ml_forced)"], -ramps["i(vmlramp)"], trip, supply),
        "v_trip": trip,
    }

    weak = waves.read(folder / "model_header_weak.txt", "v-sweep")
    both = waves.read(folder / "model_header_both.txt", "v-sweep")
    hold = waves.read(folder / "model_header_hold.txt", "v-sweep")
    weak_current = weak["i(vheader)"]
    strong_current = np.interp(weak.time, both.time, both["i(vheader)"]) - weak_current
    parameters["i_weak"], parameters["g_weak"] = device(weak.time, weak_current, supply, +1)
    parameters["i_strong"], parameters["g_strong"] = device(weak.time, strong_current, supply, +1)
    parameters["i_hold"], parameters["g_hold"] = device(hold.time, -hold["i(vheader)"], supply, -1)
    parameters["c_vddp"] = ramp_capacitance(ramps.time, ramps["v(vddp_header)"], -ramps["i(vheader)"],
                                            LINEAR_POINT * supply, (1 - LINEAR_POINT) * supply)

    run_deck(deck_text(PATH_DECK, header, netlist, netlist_text, [("vdd", vdd)]), folder, "path")
    path = waves.read(folder / "model_path.txt")
    parameters.update(path_delays(path, trip, supply))
    return parameters


def model_search_time(parameters, vdd, folder):
    """Search time of the model in Icarus with the block parameters, in seconds."""
    plusargs = [f"+vdd={vdd}"] + [f"+{name}={value:.6e}" for name, value in parameters.items()]
    try:
        output = icarus.run(MODEL_SOURCES, folder, "model", plusargs=plusargs)
    except icarus.IcarusError as error:
        raise ModelError(str(error)) from None
    return parse_model_log(output)


def parse_model_log(text):
    failures = re.findall(r"(?m)^failures = (\d+)\s*$", text)
    found = re.findall(rf"(?m)^t_search_model_ns = ({NUMBER})\s*$", text)
    if len(failures) != 1 or len(found) != 1:
        raise ModelError("the model bench printed no single failure count and search time")
    if int(failures[0]) != 0:
        raise ModelError(f"the model failed {failures[0]} checks of its search sequence")
    value = float(found[0]) * 1e-9
    if not value > 0:
        raise ModelError(f"the model gave a search time of {found[0]} ns")
    return value


def transistor_search_time(folder, header, netlist, netlist_text, vdd):
    flat = drawn(netlist_text)
    rename = {storage(word, digit, cell, node, False): storage(word, digit, cell, node, True)
              for word in SEARCH_WORDS for digit in range(8) for cell in "ab" for node in ("d", "db")} if flat else {}
    text = deck_text(SEARCH_DECK, header, netlist, netlist_text, [("vdd", vdd)], rename=rename)
    run_deck(text, folder, "search")
    pins = waves.read(folder / "model_search.txt")
    wrong = wrong_flags(pins, float(vdd))
    return wrong, (search_time(pins, float(vdd)) if wrong == 0 else None)


def error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise ModelError("search times must be positive")
    return 100 * abs(model - transistor) / transistor


UNITS = {"i": ("ua", 1e6), "g": ("ms", 1e3), "c": ("ff", 1e15), "v": ("v", 1), "t": ("ns", 1e9)}


def main():
    folder, header, netlist, netlist_text, vdd = environment()
    parameters = measure_blocks(folder, header, netlist, netlist_text, vdd)
    for name, value in parameters.items():
        unit, scale = UNITS[name[0]]
        waves.report(f"{name}_{unit}", value * scale)
    model = model_search_time(parameters, vdd, folder)
    waves.report("t_search_model_ns", model * 1e9)

    # The model's figures stand printed when the transistor search fails.
    wrong, transistor = transistor_search_time(folder, header, netlist, netlist_text, vdd)
    waves.report("flags_wrong", wrong)
    if transistor is None:
        # A wrong flag leaves the search time undefined, so the agreement row fails for want of its figure.
        return
    waves.report("t_search_transistor_ns", transistor * 1e9)
    waves.report("t_search_error_pct", error_pct(model, transistor))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, DeckError, SearchError, waves.WaveError) as error:
        print(f"model: {error}")
        sys.exit(1)
