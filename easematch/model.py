"""Model bench: block parameters from transistor runs, the real-number model in Icarus, and a transistor search."""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import icarus, waves
from .decks import NUMBER, DeckError, deck_text, drawn, environment, run_deck, storage
from .search import SearchError, settle_time

ROOT = Path(__file__).resolve().parent.parent
WORD_DECK = ROOT / "benches" / "model_word.sp"
LINES_DECK = ROOT / "benches" / "model_lines.sp"
GATES_DECK = ROOT / "benches" / "model_gates.sp"
SEARCH_DECK = ROOT / "benches" / "model_search.sp"
MODEL_SOURCES = [ROOT / "rtl" / "wake_seq.sv", ROOT / "rtl" / "model" / "easematch_model.sv",
                 ROOT / "benches" / "model_search_tb.sv"]
SEARCH_WORDS = ("xfirst", "xsecond")
LINEAR_POINT = 0.1  # share of VDD across a header or driver device where its conductance is taken
WORDS = 16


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


# PARAMETERS
# Name, unit of its printed figure and the scale from SI. The model takes exactly these, each by a plusarg.
PARAMETERS = {
    "i_weak": ("ua", 1e6), "g_weak": ("ms", 1e3), "i_strong": ("ua", 1e6), "g_strong": ("ms", 1e3),
    "i_hold": ("ua", 1e6), "g_hold": ("ms", 1e3), "c_vddp": ("ff", 1e15),
    "i_sl": ("ua", 1e6), "g_sl": ("ms", 1e3), "c_sl_word": ("ff", 1e15), "c_sl_driver": ("ff", 1e15),
    "c_sl_replica": ("ff", 1e15), "c_sl_runon": ("ff", 1e15),
    "i_stack": ("ua", 1e6), "v_stack": ("v", 1), "alpha_stack": ("", 1), "i_keeper": ("ua", 1e6),
    "i_precharge": ("ua", 1e6), "c_ml": ("ff", 1e15), "v_trip": ("v", 1),
    "i_sense": ("ua", 1e6), "alpha_sense": ("", 1), "c_miss": ("ff", 1e15),
    "t_clk_ev": ("ns", 1e9), "t_sl_gate": ("ns", 1e9), "t_sl_edge": ("ns", 1e9), "t_strobe_chain": ("ns", 1e9),
    "t_flag_rise": ("ns", 1e9), "t_flag_fall": ("ns", 1e9),
}
SEGMENTS = ("ev", "sl", "ml", "sense", "strobe", "flag_rise", "flag_fall", "array_sl")


def figure_name(name):
    unit = PARAMETERS[name][0]
    return f"{name}_{unit}" if unit else name


def plusargs(parameters, vdd):
    """The model's plusargs; a parameter missing from the set or not in it is an error."""
    missing = sorted(set(PARAMETERS) - set(parameters))
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if missing or unknown:
        raise ModelError(f"model parameters missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(unknown) or 'none'}")
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is {value}")
    return [f"+vdd={float(vdd):.6g}"] + [f"+{name}={parameters[name]:.6e}" for name in PARAMETERS]


# SMALL-SIGNAL AND GATE FIGURES
def printed_values(log, name, count):
    """Mean of the values that ngspice printed as 'name = value' (an AC capacitance at each bias)."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})", log)
    if len(found) != count:
        raise ModelError(f"ngspice printed {name} {len(found)} times, not {count}")
    values = np.array([float(value) for value in found])
    if np.any(values <= 0):
        raise ModelError(f"{name} is not positive at every bias: {', '.join(found)}")
    return float(np.mean(values))


def alpha_power(volts, current, supply):
    """(threshold, exponent) of I = I_full ((V - V_th) / (VDDP - V_th))^alpha through the points where the stack
    carries a quarter and half of its current at a full search line."""
    full = float(np.interp(supply, volts, current))
    if full <= 0 or np.any(np.diff(current) < -1e-3 * full):
        raise ModelError("the stack current must rise with its search line")
    quarter, half = (float(np.interp(share * full, current, volts)) for share in (0.25, 0.5))
    if not 0 < quarter < half < supply:
        raise ModelError("the stack current does not pass a quarter and half of its full value in the sweep")
    threshold = (quarter * supply - half ** 2) / (quarter + supply - 2 * half)
    if not 0 <= threshold < quarter:
        raise ModelError(f"the stack's threshold comes out at {threshold:.4g} V")
    exponent = -np.log(2) / np.log((half - threshold) / (supply - threshold))
    return float(threshold), float(exponent)


def sense_law(volts, current_up, trip):
    """(current, exponent) of the sense's pull on a MISS held at half VDDP, I = I_sense (dV / (V_trip / 2))^alpha
    for ML dV below the trip, through the points dV = V_trip / 2 and V_trip / 4."""
    full, quarter = (float(np.interp(trip * (1 - share), volts, current_up)) for share in (0.5, 0.25))
    if not 0 < quarter < full:
        raise ModelError("the sense must pull MISS up harder as ML falls below the trip")
    return full, float(np.log2(full / quarter))


def first_crossing(wave, name, level, rising, after):
    times = [time for time in wave.crossings(name, level, rising) if time > after]
    if not times:
        way = "rises" if rising else "falls"
        raise ModelError(f"{name} never {way} through {level:.4g} V after {after * 1e9:.4g} ns")
    return float(times[0])


EDGE_END = 0.1  # share of VDDP at which the NAND's falling output has turned the line's pull-up fully on


def gate_delays(gates, supply):
    """CLK to EV, EV to the driver NAND's output at half VDDP and from there to 10%, the strobe delay's input to
    STROBE (worst of two pulses), and STROBE to MATCH settled, rising at the first strobe and falling at the
    second."""
    half = supply / 2
    clock = first_crossing(gates, "v(clk)", half, True, 0.0)
    evaluate = first_crossing(gates, "v(ev)", half, True, clock)
    gate = first_crossing(gates, "v(xsl0.sl_n)", half, False, evaluate)
    delays = {"t_clk_ev": evaluate - clock, "t_sl_gate": gate - evaluate,
              "t_sl_edge": first_crossing(gates, "v(xsl0.sl_n)", EDGE_END * supply, False, gate) - gate}
    inputs = [float(time) for time in gates.crossings("v(src_miss)", half, True)]
    if len(inputs) != 2:
        raise ModelError(f"the strobe delay's input rises {len(inputs)} times; the deck has two pulses")
    strobes = [first_crossing(gates, "v(strobe)", half, True, edge) for edge in inputs]
    delays["t_strobe_chain"] = max(strobe - edge for strobe, edge in zip(strobes, inputs))
    ends = [inputs[1], float(gates.time[-1])]
    for number, (strobe, stop) in enumerate(zip(strobes, ends)):
        final = gates.at("v(match)", stop)
        if (final > half) != (number == 0):
            raise ModelError(f"MATCH of the flag is {final:.3g} V after strobe {number + 1}")
        name = "t_flag_rise" if number == 0 else "t_flag_fall"
        delays[name] = settle_time(gates.time, gates["v(match)"], strobe, stop, supply)
    return delays


# SEARCHES
def clock_edges(wave, supply, count):
    edges = wave.crossings("v(clk)", supply / 2, rising=True)
    if len(edges) != count:
        raise ModelError(f"CLK rises {len(edges)} times; the bench has {count} searches")
    return [float(edge) for edge in edges]


PINS = ("v(match_first)", "v(match_second)")
EXPECTED = ((1, 0), (0, 1))  # the first search matches the first word, the second search the second word
ARRAY_LINES = ("v(slb7)", "v(sl7)")  # the array line that rises in each search


def windows(wave, supply):
    """(search number, its CLK edge, the end of its cycle) for both searches of a deck."""
    edges = clock_edges(wave, supply, 2)
    ends = edges[1:] + [float(wave.time[-1])]
    return list(zip(range(len(edges)), edges, ends))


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


def transistor_segments(pins, supply, trip):
    """Segments of the transistor search in the model's terms, the worst of its two searches: CLK to EV, EV to the
    replica line at half VDDP, that to the replica ML at the trip, that to the replica MISS at half VDDP, that to
    STROBE, STROBE to the rising and the falling MATCH settled, and EV to the rising array line."""
    half = supply / 2
    segments = dict.fromkeys(SEGMENTS, 0.0)
    for number, edge, stop in windows(pins, supply):
        evaluate = first_crossing(pins, "v(ev)", half, True, edge)
        line = first_crossing(pins, "v(xtiming.sl0)", half, True, evaluate)
        tripped = first_crossing(pins, "v(xtiming.ml)", trip, False, evaluate)
        sensed = first_crossing(pins, "v(xtiming.miss)", half, True, tripped)
        strobe = first_crossing(pins, "v(strobe)", half, True, sensed)
        array = first_crossing(pins, ARRAY_LINES[number], half, True, evaluate)
        times = {"ev": evaluate - edge, "sl": line - evaluate, "ml": tripped - line, "sense": sensed - tripped,
                 "strobe": strobe - sensed, "array_sl": array - evaluate}
        word = EXPECTED[number].index(1)
        flag = "flag_rise" if number == 0 else "flag_fall"
        times[flag] = settle_time(pins.time, pins[PINS[word]], strobe, stop, supply)
        for name, value in times.items():
            segments[name] = max(segments[name], value)
    return segments


# RUNS
def measure_word(folder, header, netlist, netlist_text, vdd):
    """One word's search-line capacitance, the mean of a line over a stack that conducts and one that does not."""
    log = run_deck(deck_text(WORD_DECK, header, netlist, netlist_text, [("vdd", vdd)]), folder, "word")
    return (printed_values(log, "c_sl_on", 5) + printed_values(log, "c_sl_off", 5)) / 2


def measure_lines(folder, header, netlist, netlist_text, vdd):
    """The word's and the header's parameters in SI units, from the line deck."""
    supply = float(vdd)
    log = run_deck(deck_text(LINES_DECK, header, netlist, netlist_text, [("vdd", vdd)]), folder, "lines")

    stack = waves.read_ramp(folder / "model_ml_stack.txt", "v(ml_sweep)")
    keeper = waves.read_ramp(folder / "model_ml_keeper.txt", "v(ml_sweep)")
    precharge = waves.read_ramp(folder / "model_ml_precharge.txt", "v(ml_sweep)")
    trip = trip_voltage(keeper.time, keeper["v(miss_forced)"], supply)
    keeper_current = keeper["i(vmlsweep)"]
    stack_current = np.interp(keeper.time, stack.time, -stack["i(vmlsweep)"]) + keeper_current
    precharge_current = np.interp(keeper.time, precharge.time, precharge["i(vmlsweep)"]) - keeper_current
    parameters = {
        "v_trip": trip,
        "i_stack": swing_mean(keeper.time, stack_current, trip, supply, harmonic=True),
        "i_keeper": swing_mean(keeper.time, keeper_current, trip, supply),
        "i_precharge": swing_mean(keeper.time, precharge_current, 0.0, (1 - LINEAR_POINT) * supply, harmonic=True),
    }

    # The keeper's current at SL = 0 is taken off, which leaves the stack alone.
    line = waves.read_ramp(folder / "model_sl_stack.txt", "v(sl_forced)")
    line_current = -line["i(vmlsweep)"]
    parameters["v_stack"], parameters["alpha_stack"] = alpha_power(line.time, line_current - line_current[0],
                                                                   supply)

    sense = waves.read_ramp(folder / "model_sense.txt", "v(ml_held)")
    parameters["i_sense"], parameters["alpha_sense"] = sense_law(sense.time, sense["i(vmissheld)"], trip)
    parameters["c_miss"] = printed_values(log, "c_miss", 3)

    ramps = waves.read(folder / "model_ramps.txt")
    parameters["c_ml"] = ramp_capacitance(ramps.time, ramps["v(ml_forced)"], -ramps["i(vmlramp)"], trip, supply)

    weak = waves.read_ramp(folder / "model_header_weak.txt", "v(vddp_header)")
    both = waves.read_ramp(folder / "model_header_both.txt", "v(vddp_header)")
    hold = waves.read_ramp(folder / "model_header_hold.txt", "v(vddp_header)")
    weak_current = weak["i(vheader)"]
    strong_current = np.interp(weak.time, both.time, both["i(vheader)"]) - weak_current
    parameters["i_weak"], parameters["g_weak"] = device(weak.time, weak_current, supply, +1)
    parameters["i_strong"], parameters["g_strong"] = device(weak.time, strong_current, supply, +1)
    parameters["i_hold"], parameters["g_hold"] = device(hold.time, -hold["i(vheader)"], supply, -1)
    parameters["c_vddp"] = ramp_capacitance(ramps.time, ramps["v(vddp_header)"], -ramps["i(vheader)"],
                                            LINEAR_POINT * supply, (1 - LINEAR_POINT) * supply)

    return parameters


def measure_gates(folder, header, netlist, netlist_text, vdd, parameters):
    """The gates' and drivers' parameters in SI units, from the gate deck, with the word's already measured."""
    supply = float(vdd)

    # The NAND of the driver sees the array line's load, from the word.
    load = WORDS * parameters["c_sl_word"]
    log = run_deck(deck_text(GATES_DECK, header, netlist, netlist_text, [("vdd", vdd), ("c_sl_array", f"{load:.6e}")]),
                   folder, "gates")
    pull = waves.read_ramp(folder / "model_sl_pull.txt", "v(pull_sl)")
    parameters_sl = device(pull.time, pull["i(vpull_sl)"], supply, +1)
    driver = printed_values(log, "c_sl_driver", 5)
    replica = printed_values(log, "c_sl_replica", 5)
    runon = printed_values(log, "c_sl_runon", 5)
    found = gate_delays(waves.read(folder / "model_gates.txt"), supply)
    found.update({"i_sl": parameters_sl[0], "g_sl": parameters_sl[1], "c_sl_driver": driver, "c_sl_replica": replica,
                  "c_sl_runon": runon})
    return found


def measure_blocks(folder, header, netlist, netlist_text, vdd):
    """The model's parameters in SI units, from the word, line and gate decks."""
    parameters = {"c_sl_word": measure_word(folder, header, netlist, netlist_text, vdd)}
    parameters.update(measure_lines(folder, header, netlist, netlist_text, vdd))
    parameters.update(measure_gates(folder, header, netlist, netlist_text, vdd, parameters))
    return parameters


def parse_model_log(text):
    """(search time, segments) in seconds from the model bench's output."""
    failures = re.findall(r"(?m)^failures = (\d+)\s*$", text)
    found = re.findall(rf"(?m)^t_search_model_ns = ({NUMBER})\s*$", text)
    if len(failures) != 1 or len(found) != 1:
        raise ModelError("the model bench printed no single failure count and search time")
    if int(failures[0]) != 0:
        raise ModelError(f"the model failed {failures[0]} checks of its search sequence")
    value = float(found[0]) * 1e-9
    if not value > 0:
        raise ModelError(f"the model gave a search time of {found[0]} ns")
    segments = {}
    for name in SEGMENTS:
        printed = re.findall(rf"(?m)^model_{name}_ns = ({NUMBER})\s*$", text)
        if len(printed) != 1:
            raise ModelError(f"the model printed its {name} segment {len(printed)} times")
        segments[name] = float(printed[0]) * 1e-9
    return value, segments


def model_search(parameters, vdd, folder, name="model"):
    """Search time and segments of the model in Icarus with the block parameters, in seconds."""
    try:
        output = icarus.run(MODEL_SOURCES, folder, name, plusargs=plusargs(parameters, vdd))
    except icarus.IcarusError as error:
        raise ModelError(str(error)) from None
    return parse_model_log(output)


def transistor_search(folder, header, netlist, netlist_text, vdd, word_line):
    """The pins of the transistor search, and the error of its deck if any: the pins are written first, so a missing
    probe of the replica leaves them readable. word_line is the search-line capacitance of one word."""
    flat = drawn(netlist_text)
    rename = {storage(word, digit, cell, node, False): storage(word, digit, cell, node, True)
              for word in SEARCH_WORDS for digit in range(8) for cell in "ab" for node in ("d", "db")} if flat else {}
    others = (WORDS - len(SEARCH_WORDS)) * word_line
    text = deck_text(SEARCH_DECK, header, netlist, netlist_text, [("vdd", vdd), ("c_sl_others", f"{others:.6e}")],
                     rename=rename)
    try:
        run_deck(text, folder, "search")
    except DeckError as error:
        return waves.read(folder / "model_search.txt"), error
    return waves.read(folder / "model_search.txt"), None


def error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise ModelError("search times must be positive")
    return 100 * abs(model - transistor) / transistor


def logged_parameters(text):
    """The parameters in SI units from a model bench's log, each printed exactly once."""
    parameters = {}
    for name, (_, scale) in PARAMETERS.items():
        found = re.findall(rf"(?m)^{figure_name(name)} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ModelError(f"the model bench's log gives {figure_name(name)} {len(found)} times")
        try:
            parameters[name] = float(found[0]) / scale
        except ValueError:
            raise ModelError(f"{figure_name(name)} = {found[0]} is not a number") from None
    return parameters


def rerun(folder, scales, work):
    """The model again on the parameters of a finished model bench run, some scaled: (model, transistors) in s.

    folder holds that run's command.log and header.spice; scales maps parameter names to factors.
    """
    log, header = Path(folder) / "command.log", Path(folder) / "header.spice"
    if not log.is_file() or not header.is_file():
        raise ModelError(f"{folder} holds no command.log and header.spice of the model bench")
    text = log.read_text()
    parameters = logged_parameters(text)
    for name, factor in scales.items():
        if name not in parameters:
            raise ModelError(f"{name} is no parameter of the model")
        parameters[name] *= factor
    vdd = re.findall(rf"(?m)^\.param vdd=({NUMBER})\s*$", header.read_text())
    transistor = re.findall(rf"(?m)^t_search_transistor_ns = ({NUMBER})\s*$", text)
    if len(vdd) != 1 or len(transistor) != 1:
        raise ModelError(f"{folder} gives no single supply and transistor search time")
    return model_search(parameters, vdd[0], Path(work))[0], float(transistor[0]) * 1e-9


def main():
    folder, header, netlist, netlist_text, vdd = environment()
    supply = float(vdd)

    # The transistor search's flags stand printed when its replica probes, a block run or the model fail. A wrong
    # flag leaves the search time undefined, so the agreement row fails for want of its figure.
    parameters = {"c_sl_word": measure_word(folder, header, netlist, netlist_text, vdd)}
    pins, failure = transistor_search(folder, header, netlist, netlist_text, vdd, parameters["c_sl_word"])
    wrong = wrong_flags(pins, supply)
    waves.report("flags_wrong", wrong)
    if wrong:
        print(f"model: {wrong} wrong flags; the model was not run" + (f" ({failure})" if failure else ""))
        return
    if failure:
        raise failure

    parameters.update(measure_lines(folder, header, netlist, netlist_text, vdd))
    parameters.update(measure_gates(folder, header, netlist, netlist_text, vdd, parameters))
    for name, value in parameters.items():
        waves.report(figure_name(name), value * PARAMETERS[name][1])
    model, modelled = model_search(parameters, vdd, folder)
    waves.report("t_search_model_ns", model * 1e9)
    for name, value in modelled.items():
        waves.report(f"model_{name}_ns", value * 1e9)
    replica = waves.read(folder / "model_replica.txt")
    for name, value in transistor_segments(replica, supply, parameters["v_trip"]).items():
        waves.report(f"transistor_{name}_ns", value * 1e9)
    transistor = search_time(pins, supply)
    waves.report("t_search_transistor_ns", transistor * 1e9)
    waves.report("t_search_error_pct", error_pct(model, transistor))


def rerun_main(arguments):
    """python3 -m easematch.model --rerun RUN_FOLDER [NAME=FACTOR ...]: the model on a run's parameters, scaled."""
    if not arguments:
        raise ModelError("--rerun needs the folder of a model bench run")
    scales = {}
    for argument in arguments[1:]:
        name, _, factor = argument.partition("=")
        try:
            scales[name] = float(factor)
        except ValueError:
            raise ModelError(f"{argument!r} is not NAME=FACTOR") from None
    with tempfile.TemporaryDirectory() as work:
        model, transistor = rerun(arguments[0], scales, work)
    print(f"t_search_model_ns = {model * 1e9:.4f}")
    print(f"t_search_transistor_ns = {transistor * 1e9:.4f}")
    print(f"t_search_error_pct = {error_pct(model, transistor):.2f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--rerun"]:
            rerun_main(sys.argv[2:])
        else:
            main()
    except (ModelError, DeckError, SearchError, waves.WaveError) as error:
        print(f"model: {error}")
        sys.exit(1)
