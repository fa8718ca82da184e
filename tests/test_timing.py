import numpy as np
import pytest

from easematch import timing, waves

NS = 1e-9
VDD = 1.8


def ramp(time, at, rising, width=0.1 * NS):
    share = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def pulse(time, start, stop):
    return np.minimum(ramp(time, start, True), ramp(time, stop, False))


def clock(time):
    level = np.zeros_like(time)
    for edge in timing.EDGES:
        level = np.maximum(level, pulse(time, edge, edge + timing.PERIOD / 2))
    return level


def wave(**columns):
    time = np.linspace(0, timing.STOP, 60001)
    vectors = {"v(clk)": clock(time)}
    for name, function in columns.items():
        vectors[f"v({name.lower()})"] = function(time)
    return waves.Waves(time, vectors)


def ev_after(index, delay, width):
    edge = timing.EDGES[index]
    return lambda time: pulse(time, edge + delay, edge + delay + width)


# PHASES
def test_phase_on_time_passes_and_late_or_short_fails():
    reference = timing.phase_reference(wave(ev=ev_after(2, 0.5 * NS, 1.5 * NS)), "EV", timing.EDGES[2], VDD)
    assert reference["delay"] == pytest.approx(0.5 * NS, abs=5e-12)
    assert reference["width"] == pytest.approx(1.5 * NS, abs=5e-12)
    on_time = wave(ev=ev_after(2, 0.52 * NS, 1.5 * NS))
    late = wave(ev=ev_after(2, 0.6 * NS, 1.5 * NS))
    short = wave(ev=ev_after(2, 0.5 * NS, 0.7 * NS))
    assert timing.judge_phase(on_time, "EV", timing.EDGES[2], "op", reference, VDD)
    assert not timing.judge_phase(late, "EV", timing.EDGES[2], "op", reference, VDD)
    assert not timing.judge_phase(short, "EV", timing.EDGES[2], "op", reference, VDD)


def test_no_operation_fails_on_a_runt():
    quiet = wave(ev=lambda time: np.zeros_like(time))
    runt = wave(ev=lambda time: 0.3 * pulse(time, timing.EDGES[1] + 0.5 * NS, timing.EDGES[1] + 1 * NS))
    assert timing.judge_phase(quiet, "EV", timing.EDGES[1], "none", None, VDD)
    assert not timing.judge_phase(runt, "EV", timing.EDGES[1], "none", None, VDD)


def test_missing_phase_fails():
    with pytest.raises(timing.TimingError):
        timing.phase_reference(wave(ev=lambda time: np.zeros_like(time)), "EV", timing.EDGES[2], VDD)


# LEVELS
def test_level_settled_before_window_passes_and_late_fails():
    window = (timing.EDGES[2] + 0.4 * NS, timing.EDGES[2] + 2 * NS)
    early = wave(keyl0=lambda time: ramp(time, timing.EDGES[2] - 0.2 * NS, True))
    late = wave(keyl0=lambda time: ramp(time, timing.EDGES[2] + 0.5 * NS, True))
    assert timing.judge_levels(early, {"KEYL0": 1}, window, VDD)
    assert not timing.judge_levels(late, {"KEYL0": 1}, window, VDD)
    # the same edge judged for the old value: the late one holds it too briefly, the early one not at all
    assert not timing.judge_levels(early, {"KEYL0": 0}, window, VDD)
    assert not timing.judge_levels(late, {"KEYL0": 0}, window, VDD)


def test_glitch_inside_window_fails():
    window = (timing.EDGES[3] + 0.4 * NS, timing.EDGES[3] + 5 * NS)
    glitch = wave(row3=lambda time: 0.5 * pulse(time, timing.EDGES[3] + 1 * NS, timing.EDGES[3] + 1.2 * NS))
    assert not timing.judge_levels(glitch, {"ROW3": 0}, window, VDD)


def test_missing_node_fails():
    with pytest.raises(waves.WaveError):
        timing.judge_levels(wave(), {"ROW1": 1}, (timing.EDGES[3], timing.EDGES[3] + NS), VDD)


# OFFSETS AND DELAYS
def test_pin_offsets_sign_for_setup_and_hold():
    edge = timing.EDGES[2]
    before = wave(key0=lambda time: ramp(time, edge - 0.3 * NS, True), key1=lambda time: ramp(time, edge - 0.5 * NS, False))
    setup = timing.pin_offsets_of(before, "KEY", [2], "setup", VDD)
    assert setup == pytest.approx(0.5 * NS, abs=5e-12)  # the earlier pin sets the worst setup
    after = wave(key0=lambda time: ramp(time, edge + 0.2 * NS, True), key1=lambda time: ramp(time, edge + 0.1 * NS, False))
    assert timing.pin_offsets_of(after, "KEY", [2], "hold", VDD) == pytest.approx(0.2 * NS, abs=5e-12)
    assert timing.pin_offsets_of(after, "KEY", [2], "setup", VDD) == pytest.approx(-0.1 * NS, abs=5e-12)


def test_match_delays_both_directions():
    e0, e2 = timing.EDGES[0], timing.EDGES[2]
    run = wave(match0=lambda time: np.minimum(ramp(time, e0 + 1.0 * NS, True), ramp(time, e2 + 2.0 * NS, False)),
               match1=lambda time: ramp(time, e2 + 1.5 * NS, True))
    delays = sorted(timing.match_delays(run, "setup", VDD))
    assert delays[0] == (pytest.approx(1.0 * NS, abs=5e-12), "rise")
    assert delays[1] == (pytest.approx(1.5 * NS, abs=5e-12), "rise")
    assert delays[2] == (pytest.approx(2.0 * NS, abs=5e-12), "fall")


def test_match_wrong_value_fails():
    run = wave(match0=lambda time: np.zeros_like(time), match1=lambda time: np.zeros_like(time))
    with pytest.raises(timing.TimingError):
        timing.match_delays(run, "setup", VDD)


# STIMULUS
def test_events_move_with_the_offset():
    offset = {bus: 1 * NS for bus in timing.BUSES}
    setup = timing.events("setup", offset)
    hold = timing.events("hold", offset)
    assert setup["KEY0"][1][0][0] == pytest.approx(timing.EDGES[2] - 1 * NS)
    assert hold["KEY0"][1][-1][0] == pytest.approx(timing.EDGES[1] + 1 * NS)
    assert setup["ADDR0"] == (0, [(pytest.approx(timing.EDGES[3] - 1 * NS), 1)])
    assert setup["ADDR1"] == (1, [(pytest.approx(timing.EDGES[3] - 1 * NS), 0)])


def test_events_out_of_order_fail():
    with pytest.raises(timing.TimingError):
        timing.events("hold", {**{bus: 0 for bus in timing.BUSES}, "KEY": -5 * NS})


def test_pwl_levels():
    text = timing.pwl(0, [(2 * NS, 1), (5 * NS, 0)])
    assert text == "pwl(0 0 2.0000n 0 2.1000n {vdd} 5.0000n {vdd} 5.1000n 0)"


# BISECTION
class FakeRuns:
    """A bench whose every bus passes above its own threshold offset."""

    def __init__(self, thresholds, wide_fails=()):
        self.thresholds, self.wide_fails, self.count = thresholds, wide_fails, 0

    def verdict(self, offset):
        return {bus: offset[bus] >= self.thresholds[bus] and not (bus in self.wide_fails) for bus in timing.BUSES}


def fake_bisect(monkeypatch, runs, steps=12):
    def run(kind, offset):
        runs.count += 1
        return offset

    references = {("EV", 1): {"delay": 0}, ("EV", 2): {"delay": 0}}
    monkeypatch.setattr(timing, "references_of", lambda wave, kind, vdd: references)
    monkeypatch.setattr(timing, "judge", lambda wave, kind, refs, vdd: runs.verdict(wave))
    monkeypatch.setattr(timing, "pin_offsets", lambda wave, kind, vdd: dict(wave))
    monkeypatch.setattr(timing, "match_delays", lambda wave, kind, vdd: [])
    return timing.bisect(run, "setup", VDD, steps)


def test_bisection_finds_each_threshold(monkeypatch):
    thresholds = {"SE": 0.3 * NS, "WE": -0.2 * NS, "KEY": 1.1 * NS, "ADDR": 0.0, "WDATA": 2.0 * NS, "WCARE": 0.7 * NS}
    runs = FakeRuns(thresholds)
    result = fake_bisect(monkeypatch, runs)
    step = (timing.WIDE - timing.NARROW) / 2 ** 12
    for bus, threshold in thresholds.items():
        assert threshold <= result["pass"][bus] <= threshold + step
        assert result["pin"][bus] == result["pass"][bus]
    assert runs.count == 14


def test_bracket_without_boundary_fails(monkeypatch):
    runs = FakeRuns({bus: -10 * NS for bus in timing.BUSES})
    with pytest.raises(timing.TimingError, match="no boundary"):
        fake_bisect(monkeypatch, runs)


def test_reference_that_fails_its_checks_fails(monkeypatch):
    runs = FakeRuns({bus: 0.0 for bus in timing.BUSES}, wide_fails=("KEY",))
    with pytest.raises(timing.TimingError, match="reference"):
        fake_bisect(monkeypatch, runs)
