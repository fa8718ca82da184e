"""Match-line margin: the ML at the flag strobe against the sense trip of the same sample."""

import re
import sys

import numpy as np

from . import waves

SEARCH_FILE = "margin_search.txt"
SETUP_LOG = "run.log"
TRIP_FILE = "margin_trip.txt"
WORDS = ("match", "miss")


class MarginError(ValueError):
    pass


def supply(wave):
    """VDDP of the run, which must hold still: every level here is a share of it."""
    volts = wave["v(vddp)"]
    level = float(np.median(volts))
    if level <= 0 or np.ptp(volts) > 0.01 * level:
        raise MarginError(f"VDDP is not a steady supply ({volts.min():.4g} to {volts.max():.4g} V)")
    return level


def strobe_time(search):
    """The one rising crossing of STROBE at half VDDP."""
    edges = search.crossings("v(strobe)", supply(search) / 2, rising=True)
    if len(edges) != 1:
        raise MarginError(f"STROBE rises {len(edges)} times in the search; one strobe is expected")
    return float(edges[0])


def trip_voltage(trip, word):
    """ML where the sense output crosses half VDDP, mean of the rising and the falling ML ramp.

    The ML rising drives MISS down and the ML falling drives it up. The sense output lags its input by about the
    same amount either way, so the mean of the two ML levels is the static trip.
    """
    half = supply(trip) / 2
    line, output = f"v(ml_{word})", f"v(miss_{word})"
    step = 1e-3 * (trip.time[-1] - trip.time[0])
    levels = []
    for rising_output in (False, True):
        way = "rises" if rising_output else "falls"
        times = trip.crossings(output, half, rising=rising_output)
        if len(times) != 1:
            raise MarginError(f"{output} {way} through half VDDP {len(times)} times in the trip ramp; once is expected")
        before, after = max(times[0] - step, trip.time[0]), min(times[0] + step, trip.time[-1])
        moving = trip.at(line, after) - trip.at(line, before)
        if (moving < 0) != rising_output or moving == 0:
            raise MarginError(f"{output} {way} while {line} does not move the other way, so it is no inverter output")
        levels.append(trip.at(line, float(times[0])))
    return sum(levels) / 2


def strobe_lead(search):
    """STROBE at half VDDP less the one rise of the missing word's MISS through half VDDP, in seconds.

    A MISS that falls or rises twice in the search is no clean one-digit miss, so it stops the measurement.
    """
    half = supply(search) / 2
    rises = search.crossings("v(miss_miss)", half, rising=True)
    falls = search.crossings("v(miss_miss)", half, rising=False)
    if len(rises) != 1 or len(falls) != 0:
        raise MarginError(f"MISS of the missing word rises {len(rises)} and falls {len(falls)} times through half "
                          "VDDP in the search; one rise is expected")
    return strobe_time(search) - float(rises[0])


def margins(search, trip):
    """(match margin, miss margin) in volts; positive is on the correct side of the trip."""
    when = strobe_time(search)
    match = search.at("v(ml_match)", when) - trip_voltage(trip, "match")
    miss = trip_voltage(trip, "miss") - search.at("v(ml_miss)", when)
    return match, miss


# FLAG SETUP
POINT = re.compile(r"^flag_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
DIRECTIONS = ("rise", "fall")


def setup_points(text):
    """{direction: [(lead of the MISS edge over STROBE in s, taken)]} from the flag_point lines of a setup sweep.

    The pin is NOR(flag, CLAMP), so a register that took a rising MISS has its MATCH pin low, and one that took a
    falling MISS has it high.
    """
    points = {direction: [] for direction in DIRECTIONS}
    for line in text.splitlines():
        if not line.startswith("flag_point"):
            continue
        found = POINT.match(line.strip())
        if not found or found.group(1) not in points:
            raise MarginError(f"unreadable setup point: {line.strip()!r}")
        try:
            lead, pin, supply_level = (float(found.group(index)) for index in (2, 3, 4))
        except ValueError:
            raise MarginError(f"unreadable setup point: {line.strip()!r}") from None
        if not all(np.isfinite((lead, pin, supply_level))) or supply_level <= 0:
            raise MarginError(f"unreadable setup point: {line.strip()!r}")
        if 0.1 * supply_level < pin < 0.9 * supply_level:
            raise MarginError(f"MATCH at {pin:.3g} V of {supply_level:.3g} V is no rail at lead {lead * 1e12:.1f} ps")
        high = pin > supply_level / 2
        direction = points[found.group(1)]
        # A measure that fails in ngspice keeps its last value, so a lead that does not fall is a stale point.
        if direction and lead >= direction[-1][0]:
            raise MarginError(f"the {found.group(1)} lead does not fall from point to point ({lead * 1e12:.1f} ps "
                              f"after {direction[-1][0] * 1e12:.1f} ps), so a measure failed")
        direction.append((lead, high if found.group(1) == "fall" else not high))
    return points


def setup_time(points):
    """The least lead at which the register takes the new MISS, at that lead and at every greater one, in s.

    The sweep must hold a lead that is taken and, below it, one that is not, so the setup is bracketed.
    """
    if len(points) < 2:
        raise MarginError(f"the setup sweep holds {len(points)} points; at least two are needed")
    ordered = sorted(points, reverse=True)
    if not ordered[0][1]:
        raise MarginError(f"the register does not take MISS even {ordered[0][0] * 1e12:.1f} ps before STROBE")
    latest = ordered[0][0]
    for lead, taken in ordered[1:]:
        if not taken:
            return latest
        latest = lead
    raise MarginError(f"the register still takes MISS {latest * 1e12:.1f} ps before STROBE, the last point of the "
                      "sweep, so the setup is not bracketed")


def flag_setup(text):
    """(rising, falling) setup times in s from a setup sweep's log."""
    points = setup_points(text)
    return tuple(setup_time(points[direction]) for direction in DIRECTIONS)


def setup_main():
    path = waves.run_folder() / SETUP_LOG
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    rising, falling = flag_setup(path.read_text())
    waves.report("setup_rise_ps", rising * 1e12)
    waves.report("setup_fall_ps", falling * 1e12)
    waves.report("setup_ps", max(rising, falling) * 1e12)


def main():
    folder = waves.run_folder()
    search = waves.read(folder / SEARCH_FILE)
    trip = waves.read(folder / TRIP_FILE)
    match, miss = margins(search, trip)
    waves.report("margin_match_mv", match * 1e3)
    waves.report("margin_miss_mv", miss * 1e3)
    waves.report("strobe_lead_ps", strobe_lead(search) * 1e12)


if __name__ == "__main__":
    if sys.argv[1:] == ["--flag-setup"]:
        setup_main()
    elif sys.argv[1:]:
        raise SystemExit(f"margin: unknown arguments {' '.join(sys.argv[1:])}")
    else:
        main()
