"""Match-line margin: the ML at the flag strobe against the sense trip of the same sample."""

import numpy as np

from . import waves

SEARCH_FILE = "margin_search.txt"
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


def margins(search, trip):
    """(match margin, miss margin) in volts; positive is on the correct side of the trip."""
    when = strobe_time(search)
    match = search.at("v(ml_match)", when) - trip_voltage(trip, "match")
    miss = trip_voltage(trip, "miss") - search.at("v(ml_miss)", when)
    return match, miss


def main():
    folder = waves.run_folder()
    search = waves.read(folder / SEARCH_FILE)
    trip = waves.read(folder / TRIP_FILE)
    match, miss = margins(search, trip)
    waves.report("margin_match_mv", match * 1e3)
    waves.report("margin_miss_mv", miss * 1e3)


if __name__ == "__main__":
    main()
