from pathlib import Path

import numpy as np
import pytest

from easematch import patterns, reference, wake, waves

VDD = 1.8
NS = 1e-9
ROOT = Path(__file__).resolve().parent.parent
EXPECTED = reference.flags(wake.PATTERN, wake.KEY)
WAKE_DECKS = ["benches/wake.sp", "benches/wake_latched.sp", "benches/wake_early.sp"]
# The wake benches start from the powered-down operating point; these from the reset state.
RESET_START_DECKS = ["benches/energy.sp", "benches/search.sp"]


def step(time, at, low, high, width=0.1 * NS):
    return np.interp(time, [at, at + width], [low, high])


def pulse(time, at, width, low=0.0, high=VDD):
    return step(time, at, low, high) + step(time, at + width, 0, low - high)


def level(time, rise, fall):
    """High from rise to fall, with 0.1 ns edges starting at those times."""
    return step(time, rise, 0, VDD) + step(time, fall, 0, -VDD)


def run(wake_on=25.5, ready_edge=60, strobe_delay=2.0, flag_delay=3.0, flags=None, early_match=None,
        early_strobe=None, wake_off=95.5, sleep_steps=None, clamp_current=50e-6, dips=((52, 0.03, 1.3e-3),)):
    """Pins of a wake run on a 0.01 ns grid, times in ns, CLK edges at 10, 20, ... ns."""
    time = np.arange(0, 160, 0.01) * NS
    clock = np.zeros_like(time)
    for edge in range(10, 160, 10):
        clock += pulse(time, edge * NS, 5 * NS)
    steps = {"ready": 110, "clamp": 120, "strong": 130, "weak": 130.5}
    steps.update(sleep_steps or {})
    search = (ready_edge + 10) * NS
    rise = ready_edge * NS + 0.3 * NS
    columns = {
        "v(clk)": clock,
        "v(wake)": level(time, wake_on * NS, wake_off * NS),
        "v(ready)": level(time, rise, steps["ready"] * NS),
        "v(xdut.clamp)": VDD - level(time, rise, steps["clamp"] * NS),
        "v(xdut.strong_on)": level(time, rise - 10 * NS, steps["strong"] * NS),
        "v(xdut.weak_on)": level(time, wake_on * NS + 0.3 * NS, steps["weak"] * NS),
        "v(xdut.xcore.vddp)": np.clip((time - wake_on * NS) / (10 * NS), 0, 1) * VDD,
        "v(xdut.xcore.vssa)": np.where(time < wake_on * NS + 1 * NS, 0.3, 0.0),
        "v(xdut.xcore.strobe)": pulse(time, search + strobe_delay * NS, 0.5 * NS),
        "v(xdut.xcore.wph)": 0 * time,
        "v(xdut.xcore.wel)": 0 * time,
    }
    if early_strobe:
        columns["v(xdut.xcore.strobe)"] += pulse(time, early_strobe * NS, 0.5 * NS)
    for word, want in enumerate(flags if flags is not None else EXPECTED):
        volts = level(time, search + flag_delay * NS, steps["clamp"] * NS) if want else 0 * time
        if early_match == word:
            volts = volts + pulse(time, 40 * NS, 1 * NS)
        columns[f"v(match{word})"] = volts
    inside = (time > steps["clamp"] * NS) & (time < steps["strong"] * NS + 0.1 * NS)
    columns["i(vdd)"] = -np.where(inside, clamp_current, 1e-6)
    # supply dips and current peaks, each 2 ns wide: (time in ns, dip in V, current in A)
    columns["v(vdd)"] = np.full_like(time, VDD)
    for at, dip, current in dips:
        columns["v(vdd)"] -= pulse(time, at * NS, 2 * NS, high=dip)
        columns["i(vdd)"] -= pulse(time, at * NS, 2 * NS, high=current)
    return waves.Waves(time, columns)


# PATTERN AND DECKS
def test_pattern_has_matches_mismatches_and_every_digit():
    assert 0 < sum(EXPECTED) < reference.WORDS
    codes = {bits for value, care in wake.PATTERN for bits in reference.encode(value, care)}
    assert codes == {(1, 0), (0, 1), (0, 0)}


def test_ic_lines_read_back():
    text = "\n".join(patterns.ic_lines(wake.PATTERN))
    assert wake.read_ic(text) == wake.stored_bits(wake.PATTERN)


def test_ic_lines_force_the_high_node(monkeypatch):
    monkeypatch.setattr(patterns, "FLAT_WORD", False)
    lines = patterns.ic_lines([(0x01, 0x03)] + [(0, 0)] * 15)
    assert lines[0] == ".ic v(xdut.xcore.xarray.xw0.xd0.xa.db)={vdd}"
    assert lines[1] == ".ic v(xdut.xcore.xarray.xw0.xd0.xb.d)={vdd}"
    assert lines[2] == ".ic v(xdut.xcore.xarray.xw0.xd1.xa.d)={vdd}"


def test_extracted_word_names_reach_every_include(monkeypatch):
    monkeypatch.setattr(patterns, "FLAT_WORD", True)
    lines = patterns.ic_lines([(0x01, 0x03)] + [(0, 0)] * 15)
    assert lines[0] == ".ic v(xdut.xcore.xarray.xw0.xd0_xa_db)={vdd}"
    assert patterns.replica_lines()[0] == ".ic v(xdut.xcore.xtiming.xw.xd0_xa_d)={vdd}"
    assert "v(xdut.xcore.xarray.xw15.xd7_xb_db)" in patterns.cell_vectors()
    assert wake.cell_names(3, 5, "b") == ("v(xdut.xcore.xarray.xw3.xd5_xb_d)", "v(xdut.xcore.xarray.xw3.xd5_xb_db)")
    assert wake.read_ic("\n".join(lines)) == wake.stored_bits([(0x01, 0x03)] + [(0, 0)] * 15)


def test_word_is_drawn_follows_the_configured_leaf(tmp_path):
    drawn, schematic = tmp_path / "drawn.toml", tmp_path / "schematic.toml"
    drawn.write_text('[library]\ncells = ["strobe_delay", "tcam_word"]\n')
    schematic.write_text('[library]\ncells = ["tcam_cell8t", "ml_sense", "strobe_delay"]\n')
    assert patterns.word_is_drawn(drawn) is True
    assert patterns.word_is_drawn(schematic) is False


def test_word_is_drawn_without_a_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        patterns.word_is_drawn(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = \n")
    with pytest.raises(patterns.tomllib.TOMLDecodeError):
        patterns.word_is_drawn(garbled)
    bare = tmp_path / "bare.toml"
    bare.write_text('kind = "models"\n')
    with pytest.raises(KeyError):
        patterns.word_is_drawn(bare)


def test_replica_holds_a_zero_in_digit_zero_and_x_elsewhere(monkeypatch):
    monkeypatch.setattr(patterns, "FLAT_WORD", False)
    lines = patterns.replica_lines()
    assert len(lines) == 16
    assert ".ic v(xdut.xcore.xtiming.xw.xd0.xa.d)={vdd}" in lines
    assert ".ic v(xdut.xcore.xtiming.xw.xd0.xb.db)={vdd}" in lines
    assert ".ic v(xdut.xcore.xtiming.xw.xd3.xa.db)={vdd}" in lines


def test_a_cell_set_twice_fails():
    lines = patterns.ic_lines(wake.PATTERN)
    with pytest.raises(ValueError):
        wake.read_ic("\n".join(lines + [lines[0].replace(".db)", ".d)")]))


def deck_lines(deck):
    """The deck's lines with the benches' own includes (not the circuit's, under ../) written out in place."""
    path = ROOT / deck
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and not words[1].startswith(".."):
            lines += deck_lines(str((path.parent / words[1]).relative_to(ROOT)))
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("deck", WAKE_DECKS)
def test_wake_decks_store_the_pattern(deck):
    assert wake.read_ic("\n".join(deck_lines(deck))) == wake.stored_bits(wake.PATTERN)


@pytest.mark.parametrize("deck", WAKE_DECKS)
def test_wake_decks_save_every_cell(deck):
    text = "\n".join(deck_lines(deck)).lower()
    for vector in patterns.cell_vectors():
        assert vector.lower() in text
    assert f"wrdata {wake.CELLS_FILE}" in text and f"wrdata {wake.PINS_FILE}" in text


@pytest.mark.parametrize("deck", RESET_START_DECKS)
def test_reset_decks_start_without_an_operating_point(deck):
    lines = [line.lower().split() for line in deck_lines(deck) if not line.startswith("*")]
    tran = [line for line in lines if line and line[0] == ".tran"]
    assert len(tran) == 1 and tran[0][-1] == "uic"
    assert [".ic", "v(vdd)={vdd}"] in lines
    # the replica word is held, and nothing holds VDDP or VSSA away from 0 V
    assert any(".xtiming.xw." in word for line in lines if line and line[0] == ".ic" for word in line)
    assert not any("xdut.xcore.vssa" in word or "xdut.xcore.vddp" in word for line in lines for word in line
                   if line and line[0] in (".ic", ".nodeset"))


@pytest.mark.parametrize("deck", WAKE_DECKS)
def test_wake_decks_start_from_the_operating_point(deck):
    lines = [line.lower().split() for line in deck_lines(deck) if not line.startswith("*")]
    tran = [line for line in lines if line and line[0] == ".tran"]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert any(line[:2] == [".option", "gmin=1e-15"] for line in lines)
    assert [".ic", "v(xdut.xcore.vddp)=0"] in lines
    assert not any("xdut.xcore.vssa" in word or "vssa_down" in word for line in lines for word in line
                   if line and line[0] in (".ic", ".param"))


# WAKE-UP
def test_wake_time_from_wake_to_last_flag():
    figures, faults, withheld, search, period = wake.judge_wake(run(), VDD)
    assert not faults and not withheld
    assert search == pytest.approx(70.05 * NS, abs=0.01 * NS)
    assert period == pytest.approx(10 * NS, abs=0.02 * NS)
    # flags ramp 0.1 ns from 73 ns and pass 90% at 73.09 ns
    assert figures["t_wake_ns"] == pytest.approx(73.09 - 25.55, abs=0.02)
    assert figures["vssa_at_wake_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["vddp_at_wake_v"] == pytest.approx(0.0, abs=0.01)
    assert figures["t_vddp90_ns"] == pytest.approx(8.95, abs=0.01)
    assert figures["first_search_flags_correct"] == reference.WORDS
    assert figures["match_early_flags"] == 0 and figures["early_strobes"] == 0
    assert figures["wph_peak_pct"] == 0


def test_strong_step_gives_peak_current_and_lowest_vdd():
    figures, faults, withheld, _, _ = wake.judge_wake(run(), VDD)
    assert not faults and not withheld
    assert figures["i_strong_peak_ma"] == pytest.approx(1.301, abs=1e-4)
    assert figures["vdd_min_strong_v"] == pytest.approx(VDD - 0.03, abs=1e-6)
    assert figures["vdd_min_strong_pct"] == pytest.approx((VDD - 0.03) / VDD * 100, abs=1e-6)


@pytest.mark.parametrize("dips", [((52, 0.02, 0.8e-3), (57, 0.05, 2.0e-3)), ((52, 0.05, 2.0e-3), (57, 0.02, 0.8e-3))])
def test_strong_step_takes_the_worst_in_either_order(dips):
    figures = wake.judge_wake(run(dips=dips), VDD)[0]
    assert figures["i_strong_peak_ma"] == pytest.approx(2.001, abs=1e-4)
    assert figures["vdd_min_strong_v"] == pytest.approx(VDD - 0.05, abs=1e-6)


def test_peak_current_is_a_one_nanosecond_mean():
    pins = run()
    # a 0.2 ns spike of 4 mA carries 0.8 pC, a 0.8 mA mean over 1 ns, below the 2 ns dip of 1.3 mA
    spike = (pins.time >= 57 * NS) & (pins.time < 57.2 * NS)
    pins.columns["i(vdd)"] = np.where(spike, -4e-3, pins.columns["i(vdd)"])
    assert wake.judge_wake(pins, VDD)[0]["i_strong_peak_ma"] == pytest.approx(1.301, abs=2e-3)
    # 0.7 ns of 4 mA: a 2.8 mA mean, which is the peak
    spike = (pins.time >= 57 * NS) & (pins.time < 57.7 * NS)
    pins.columns["i(vdd)"] = np.where(spike, -4e-3, pins.columns["i(vdd)"])
    assert wake.judge_wake(pins, VDD)[0]["i_strong_peak_ma"] == pytest.approx(2.8 + 0.3e-3, abs=0.03)


def test_peak_mean_of_a_span_shorter_than_its_window_is_none():
    time = np.linspace(0, 2e-9, 201)
    assert wake.peak_mean(time, np.ones_like(time), 0.5e-9, 1.2e-9) is None
    assert wake.peak_mean(time, np.ones_like(time), 0.5e-9, 1.6e-9) == pytest.approx(1.0)


def test_dips_outside_the_strong_step_are_not_counted():
    # the weak step (before 50.3 ns) and the first search (after READY at 60.3 ns) lie outside
    figures = wake.judge_wake(run(dips=((40, 0.2, 9e-3), (52, 0.01, 0.5e-3), (70, 0.2, 9e-3))), VDD)[0]
    assert figures["i_strong_peak_ma"] == pytest.approx(0.501, abs=1e-4)
    assert figures["vdd_min_strong_v"] == pytest.approx(VDD - 0.01, abs=1e-6)


def test_strong_step_without_ready_is_withheld():
    pins = run()
    pins.columns["v(ready)"] = np.zeros_like(pins.time)
    figures, _, withheld, _, _ = wake.judge_wake(pins, VDD)
    assert "i_strong_peak_ma" not in figures and "vdd_min_strong_pct" in withheld


def test_missing_supply_vector_fails():
    pins = run()
    del pins.columns["v(vdd)"]
    with pytest.raises(waves.WaveError):
        wake.judge_wake(pins, VDD)


def test_wake_time_follows_a_later_ready():
    early = wake.judge_wake(run(ready_edge=60), VDD)[0]
    late = wake.judge_wake(run(ready_edge=70), VDD)[0]
    assert late["t_wake_ns"] - early["t_wake_ns"] == pytest.approx(10, abs=0.02)


def test_wake_time_follows_a_later_wake():
    early = wake.judge_wake(run(wake_on=25.5), VDD)[0]
    late = wake.judge_wake(run(wake_on=27.5), VDD)[0]
    assert early["t_wake_ns"] - late["t_wake_ns"] == pytest.approx(2, abs=0.02)


@pytest.mark.parametrize("late", [0, -1])
def test_wake_time_takes_the_latest_flag(late):
    word = [index for index, want in enumerate(EXPECTED) if want][late]
    pins = run()
    pins.columns[f"v(match{word})"] = np.roll(pins.columns[f"v(match{word})"], 150)
    assert wake.judge_wake(pins, VDD)[0]["t_wake_ns"] == pytest.approx(73.09 + 1.5 - 25.55, abs=0.02)


def test_wrong_flag_withholds_the_wake_time():
    flags = list(EXPECTED)
    flags[flags.index(0)] = 1
    figures, faults, withheld, _, _ = wake.judge_wake(run(flags=flags), VDD)
    assert "t_wake_ns" not in figures and "t_wake_ns" in withheld
    assert figures["first_search_flags_correct"] == reference.WORDS - 1
    assert figures["match_early_flags"] == 0
    assert any("wrong" in fault for fault in faults)


def test_missing_flag_withholds_the_wake_time():
    flags = list(EXPECTED)
    flags[flags.index(1)] = 0
    figures, faults, withheld, _, _ = wake.judge_wake(run(flags=flags), VDD)
    assert "t_wake_ns" not in figures and "t_wake_ns" in withheld and faults


def test_unsettled_flag_withholds_the_wake_time():
    # a matching flag that stops at 1.0 V is read high but never settles
    pins = run()
    name = f"v(match{EXPECTED.index(1)})"
    pins.columns[name] = pins.columns[name] * (1.0 / VDD)
    figures, faults, withheld, _, _ = wake.judge_wake(pins, VDD)
    assert figures["first_search_flags_correct"] == reference.WORDS
    assert "t_wake_ns" not in figures and "t_wake_ns" in withheld
    assert any("settled" in fault for fault in faults)


def test_early_match_is_counted():
    word = EXPECTED.index(0)
    figures, faults, withheld, _, _ = wake.judge_wake(run(early_match=word), VDD)
    assert figures["match_early_flags"] == 1
    assert "t_wake_ns" not in figures and "t_wake_ns" in withheld
    assert any("before the first search" in fault for fault in faults)


def test_flags_after_the_strobe_are_not_early():
    # the strobe at 72 ns comes 1 ns before the flags rise, and with 3.5 ns it comes after them
    before = wake.judge_wake(run(strobe_delay=2.0), VDD)[0]
    after = wake.judge_wake(run(strobe_delay=3.5), VDD)[0]
    assert before["match_early_flags"] == 0
    assert after["match_early_flags"] == sum(EXPECTED)


def test_early_strobe_is_counted():
    figures, faults, withheld, _, _ = wake.judge_wake(run(early_strobe=62), VDD)
    assert figures["early_strobes"] == 1
    assert any("strobes" in fault for fault in faults)
    assert figures["t_wake_ns"] == pytest.approx(73.09 - 25.55, abs=0.02)


def test_missing_strobe_withholds_the_wake_time():
    pins = run()
    pins.columns["v(xdut.xcore.strobe)"] = np.zeros_like(pins.time)
    figures, faults, withheld, _, _ = wake.judge_wake(pins, VDD)
    assert "t_wake_ns" not in figures and "t_wake_ns" in withheld
    assert any("no strobe" in fault for fault in faults)


@pytest.mark.parametrize("high, percent", [(1.2, 66.667), (0.6, 33.333)])
def test_write_phase_peak_is_a_share_of_vdd(high, percent):
    pins = run()
    pins.columns["v(xdut.xcore.wph)"] = pulse(pins.time, 30 * NS, 2 * NS, high=high)
    pins.columns["v(xdut.xcore.wel)"] = pulse(pins.time, 28 * NS, 5 * NS, high=1.5)
    figures, faults, _, _, _ = wake.judge_wake(pins, VDD)
    assert figures["wph_peak_pct"] == pytest.approx(percent, abs=1e-3)
    assert figures["wel_peak_v"] == pytest.approx(1.5)
    assert any("write phase" in fault for fault in faults) == (percent > 50)


def test_write_phase_before_wake_is_not_counted():
    pins = run()
    pins.columns["v(xdut.xcore.wph)"] = pulse(pins.time, 10 * NS, 2 * NS, high=1.2)
    assert wake.judge_wake(pins, VDD)[0]["wph_peak_pct"] == 0


def test_write_phase_below_ground_reads_zero():
    pins = run()
    pins.columns["v(xdut.xcore.wph)"] = np.full_like(pins.time, -2e-5)
    assert wake.judge_wake(pins, VDD)[0]["wph_peak_pct"] == 0


def test_no_ready_withholds_the_wake_time():
    pins = run()
    pins.columns["v(ready)"] = np.zeros_like(pins.time)
    figures, faults, withheld, search, _ = wake.judge_wake(pins, VDD)
    assert search is None and "t_wake_ns" in withheld
    assert any("READY" in fault for fault in faults)
    # with no search the flags are watched until WAKE falls, which includes those of the 70 ns edge
    assert figures["match_early_flags"] == sum(EXPECTED)


def test_no_wake_fails():
    pins = run()
    pins.columns["v(wake)"] = np.zeros_like(pins.time)
    with pytest.raises(wake.WakeError):
        wake.judge_wake(pins, VDD)


def test_missing_write_phase_vector_fails():
    pins = run()
    del pins.columns["v(xdut.xcore.wph)"]
    with pytest.raises(waves.WaveError):
        wake.judge_wake(pins, VDD)


# POWER-DOWN
def test_sleep_time_is_the_last_step():
    figures, faults, withheld = wake.judge_sleep(run(), VDD, 70 * NS)
    assert not faults and not withheld
    assert figures["t_sleep_ns"] == pytest.approx(130.55 - 95.55, abs=0.02)
    assert figures["match_sleep_flags"] == 0


@pytest.mark.parametrize("steps, last", [({"strong": 130, "weak": 134}, 134.05), ({"strong": 136, "weak": 131}, 136.05)])
def test_sleep_time_takes_the_latest_in_either_order(steps, last):
    figures, faults, _ = wake.judge_sleep(run(sleep_steps=steps), VDD, 70 * NS)
    assert not faults
    assert figures["t_sleep_ns"] == pytest.approx(last - 95.55, abs=0.02)


@pytest.mark.parametrize("current", [80e-6, 40e-6])
def test_clamp_current_is_averaged_over_the_clamp_step(current):
    figures, _, _ = wake.judge_sleep(run(clamp_current=current), VDD, 70 * NS)
    assert figures["i_clamp_step_ua"] == pytest.approx(current * 1e6, rel=0.02)
    assert figures["i_clamp_peak_ua"] == pytest.approx(current * 1e6, rel=1e-3)


def test_clamp_current_peak_and_average_differ_with_a_spike():
    pins = run(clamp_current=80e-6)
    spike = (pins.time >= 124 * NS) & (pins.time < 125 * NS)
    pins.columns["i(vdd)"] = np.where(spike, -200e-6, pins.columns["i(vdd)"])
    figures, _, _ = wake.judge_sleep(pins, VDD, 70 * NS)
    # 80 uA over the 10 ns step plus 120 uA more for 1 ns of it
    assert figures["i_clamp_step_ua"] == pytest.approx(92, rel=0.02)
    # the spike fills the 1 ns window of the peak, bar the half sample at each of its edges
    assert figures["i_clamp_peak_ua"] == pytest.approx(200, abs=1)


def test_ready_stuck_high_fails_the_sleep():
    pins = run()
    pins.columns["v(ready)"] = np.where(pins.time > 61 * NS, VDD, 0.0)
    figures, faults, withheld = wake.judge_sleep(pins, VDD, 70 * NS)
    assert "t_sleep_ns" not in figures and "t_sleep_ns" in withheld
    assert any("READY low" in fault for fault in faults)
    assert figures["match_sleep_flags"] == 0


def test_clamps_never_on_withhold_the_clamp_current():
    pins = run()
    pins.columns["v(xdut.clamp)"] = np.where(pins.time > 61 * NS, 0.0, VDD)
    figures, faults, withheld = wake.judge_sleep(pins, VDD, 70 * NS)
    assert "i_clamp_step_ua" not in figures and "i_clamp_peak_ua" in withheld
    assert any("CLAMP high" in fault for fault in faults)


def test_match_rising_after_wake_falls_is_counted():
    pins = run()
    name = f"v(match{EXPECTED.index(0)})"
    pins.columns[name] = pins.columns[name] + pulse(pins.time, 125 * NS, 1 * NS)
    figures, faults, _ = wake.judge_sleep(pins, VDD, 70 * NS)
    assert figures["match_sleep_flags"] == 1 and faults


def test_match_left_high_after_the_steps_is_counted():
    pins = run()
    name = f"v(match{EXPECTED.index(1)})"
    pins.columns[name] = np.where(pins.time > 73 * NS, VDD, 0.0)
    figures, faults, _ = wake.judge_sleep(pins, VDD, 70 * NS)
    assert figures["match_sleep_flags"] == 1 and faults


def test_no_wake_fall_fails():
    pins = run()
    pins.columns["v(wake)"] = step(pins.time, 25.5 * NS, 0, VDD)
    with pytest.raises(wake.WakeError):
        wake.judge_sleep(pins, VDD, 25 * NS)


# CELLS
CELL_TIMES = np.array([0.0, 50, 100, 160]) * NS


def cells_of(bits, flipped=None, at=None):
    columns = {}
    for key, bit in bits.items():
        d, db = (np.full(4, VDD if bit else 0.0), np.full(4, 0.0 if bit else VDD))
        if key == flipped:
            d[at:], db[at:] = db[at:].copy(), d[at:].copy()
        names = wake.cell_names(*key)
        columns[names[0].lower()], columns[names[1].lower()] = d, db
    return waves.Waves(CELL_TIMES, columns)


def test_bits_kept_counts_every_cell():
    bits = wake.stored_bits(wake.PATTERN)
    assert len(bits) == 256
    assert wake.judge_cells(cells_of(bits), bits, [50 * NS, 100 * NS]) == 256


@pytest.mark.parametrize("at", [1, 2])
def test_flipped_bit_is_lost_whenever_it_flips(at):
    bits = wake.stored_bits(wake.PATTERN)
    cells = cells_of(bits, flipped=(3, 5, "b"), at=at)
    assert wake.judge_cells(cells, bits, [50 * NS, 100 * NS]) == 255


def test_missing_cell_vector_fails():
    bits = wake.stored_bits(wake.PATTERN)
    cells = cells_of(bits)
    del cells.columns[wake.cell_names(0, 0, "a")[0].lower()]
    with pytest.raises(waves.WaveError):
        wake.judge_cells(cells, bits, [50 * NS])


def test_wrong_start_pattern_fails():
    bits = wake.stored_bits(wake.PATTERN)
    with pytest.raises(wake.WakeError):
        wake.judge(run(), cells_of(bits, flipped=(0, 0, "a"), at=0), VDD)


def test_every_fault_is_counted():
    bits = wake.stored_bits(wake.PATTERN)
    clean = wake.judge(run(), cells_of(bits), VDD)
    assert clean[0]["faults"] == 0 and not clean[1]
    figures, faults, _ = wake.judge(run(early_strobe=62), cells_of(bits, flipped=(7, 2, "a"), at=3), VDD)
    assert figures["faults"] == len(faults) == 2


def test_bit_flipped_after_the_search_is_lost():
    bits = wake.stored_bits(wake.PATTERN)
    figures, faults, _ = wake.judge(run(), cells_of(bits, flipped=(7, 2, "a"), at=3), VDD)
    assert figures["bits_kept"] == 255
    assert any("stored bits" in fault for fault in faults)


# POST SCRIPT
def write_waves(path, wave):
    names = ["time"] + list(wave.columns)
    rows = np.column_stack([wave.time] + [wave.columns[name] for name in wave.columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def post(tmp_path, monkeypatch, capsys, pins=None, cells=None, arguments=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bits = wake.stored_bits(wake.PATTERN)
    write_waves(tmp_path / wake.PINS_FILE, pins if pins is not None else run())
    write_waves(tmp_path / wake.CELLS_FILE, cells if cells is not None else cells_of(bits))
    wake.main(list(arguments))
    printed = capsys.readouterr().out
    return dict(line.split(" = ") for line in printed.splitlines() if " = " in line), printed


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    figures, printed = post(tmp_path, monkeypatch, capsys)
    assert float(figures["t_wake_ns"]) == pytest.approx(73.09 - 25.55, abs=0.02)
    assert float(figures["bits_kept"]) == 256
    assert float(figures["t_sleep_ns"]) == pytest.approx(130.55 - 95.55, abs=0.02)
    assert float(figures["faults"]) == 0
    for name in ("wph_peak_pct", "match_early_flags", "match_sleep_flags", "vddp_at_wake_v", "vssa_at_wake_v",
                 "i_clamp_step_ua", "early_strobes", "i_strong_peak_ma", "vdd_min_strong_pct"):
        assert name in figures
    assert "not given" not in printed


def test_post_leaves_out_the_wake_time_and_says_why(tmp_path, monkeypatch, capsys):
    flags = list(EXPECTED)
    flags[flags.index(0)] = 1
    figures, printed = post(tmp_path, monkeypatch, capsys, pins=run(flags=flags))
    assert "t_wake_ns" not in figures and "bits_kept" in figures
    assert "t_wake_ns is not given" in printed


def test_post_counts_a_printed_fault(tmp_path, monkeypatch, capsys):
    figures, printed = post(tmp_path, monkeypatch, capsys, pins=run(early_strobe=62))
    assert float(figures["faults"]) == 1 and float(figures["early_strobes"]) == 1
    assert "wake: 1 strobes came before" in printed


def test_wake_only_run_withholds_the_power_down(tmp_path, monkeypatch, capsys):
    pins = run()
    pins.columns["v(wake)"] = step(pins.time, 25.5 * NS, 0, VDD)
    figures, printed = post(tmp_path, monkeypatch, capsys, pins=pins, arguments=[wake.WAKE_ONLY])
    assert float(figures["t_wake_ns"]) == pytest.approx(73.09 - 25.55, abs=0.02)
    assert float(figures["bits_kept"]) == 256 and float(figures["faults"]) == 0
    for name in wake.SLEEP_FIGURES:
        assert name not in figures and f"{name} is not given" in printed


def test_wake_only_run_still_loses_a_flipped_bit():
    pins = run()
    pins.columns["v(wake)"] = step(pins.time, 25.5 * NS, 0, VDD)
    bits = wake.stored_bits(wake.PATTERN)
    figures, faults, _ = wake.judge(pins, cells_of(bits, flipped=(7, 2, "a"), at=3), VDD, sleep=False)
    assert figures["bits_kept"] == 255 and figures["faults"] == 1


def test_wake_falling_in_a_wake_only_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bits = wake.stored_bits(wake.PATTERN)
    write_waves(tmp_path / wake.PINS_FILE, run())
    write_waves(tmp_path / wake.CELLS_FILE, cells_of(bits))
    with pytest.raises(SystemExit) as stop:
        wake.main([wake.WAKE_ONLY])
    assert stop.value.code != 0 and "WAKE falls" in capsys.readouterr().out


def test_unknown_post_argument_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wake.main(["--sleep-only"])
    assert stop.value.code != 0 and "unknown arguments" in capsys.readouterr().out


def test_missing_pins_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wake.main([])
    assert stop.value.code != 0


def test_garbled_pins_file_fails(tmp_path, monkeypatch, capsys):
    bits = wake.stored_bits(wake.PATTERN)
    write_waves(tmp_path / wake.CELLS_FILE, cells_of(bits))
    write_waves(tmp_path / wake.PINS_FILE, run())
    text = (tmp_path / wake.PINS_FILE).read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / wake.PINS_FILE).write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wake.main([])
    assert stop.value.code != 0


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    pins = run()
    del pins.columns["v(xdut.clamp)"]
    with pytest.raises(SystemExit) as stop:
        post(tmp_path, monkeypatch, capsys, pins=pins)
    assert stop.value.code != 0


# LATCHED WAKE STIMULUS
def source_pwl(deck, name):
    """(time in s, level as a share of vdd) of a PWL source of a deck, continuation lines joined."""
    text = " ".join(line[1:] if line.startswith("+") else "\n" + line
                    for line in (ROOT / deck).read_text().split("\n"))
    found = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(found) == 1, name
    words = found[0][found[0].index("pwl(") + 4:found[0].rindex(")")].split()
    times = [float(word.rstrip("n")) * (NS if word.endswith("n") else 1) for word in words[0::2]]
    levels = [1.0 if word == "{vdd}" else float(word) for word in words[1::2]]
    return np.array(times), np.array(levels)


def edges_of(times, levels, rising):
    return [float(np.interp(0.5, levels[index:index + 2] if rising else levels[index:index + 2][::-1],
                            times[index:index + 2] if rising else times[index:index + 2][::-1]))
            for index in range(len(levels) - 1) if (levels[index] < 0.5 <= levels[index + 1]) == rising
            and (levels[index] < 0.5) != (levels[index + 1] < 0.5)]


def test_latched_wake_holds_clk_high_through_the_ramp_and_ends_after_the_first_search():
    times, levels = source_pwl("benches/wake_latched.sp", "vsrc_clk")
    rises, falls = edges_of(times, levels, True), edges_of(times, levels, False)
    wake_times, wake_levels = source_pwl("benches/wake_latched.sp", "vsrc_wake")
    wake_on = edges_of(wake_times, wake_levels, True)[0]
    # WAKE just after the first edge, and CLK high for at least 40 ns from it
    assert rises[0] < wake_on < rises[0] + 1 * NS
    assert falls[0] - rises[0] >= 40 * NS
    # early edge, second synchronizer stage, strong step, READY, first search, and one edge after it
    assert len(rises) >= 6
    stop = [line.split() for line in (ROOT / "benches/wake_latched.sp").read_text().split("\n")
            if line.startswith(".tran")][0][2]
    assert float(stop.rstrip("n")) * NS > rises[5]


def test_edges_of_a_pwl_in_either_direction():
    times = np.array([0, 1, 1.1, 5, 5.1, 9]) * NS
    levels = np.array([0, 0, 1, 1, 0, 0])
    assert edges_of(times, levels, True) == pytest.approx([1.05 * NS])
    assert edges_of(times, levels, False) == pytest.approx([5.05 * NS])
