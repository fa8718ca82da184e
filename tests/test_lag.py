import numpy as np
import pytest

from easematch import lag, waves

VDDP = 1.62
START = 1e-9
TIME = np.linspace(0, 3e-9, 3001)


def ramp(begin, length):
    return VDDP * np.clip((TIME - begin) / length, 0, 1)


def line_waves(capacitance, length=0.3e-9):
    """Lines that rise as ramps from EV with the charge of a capacitance; the others stay at 0 V."""
    columns = {"v(vddp)": np.full_like(TIME, VDDP), "v(ev)": ramp(START - 25e-12, 50e-12)}
    for name in lag.ARRAY_LINES + ["sld"]:
        farads = capacitance.get(name, 0)
        columns[f"v({name})"] = ramp(START, length) if farads else np.zeros_like(TIME)
        slope = np.where((TIME > START) & (TIME < START + length), VDDP / length, 0)
        columns[f"i(vq_{name})"] = farads * slope
    return waves.Waves(TIME, columns)


def miss_waves(word_times, replica_time):
    columns = {f"v(miss{word})": ramp(at - 25e-12, 50e-12) for word, at in enumerate(word_times)}
    columns["v(missr)"] = ramp(replica_time - 25e-12, 50e-12)
    return waves.Waves(TIME, columns)


def cell_waves(digit_seven=VDDP, others=0.0):
    columns = {}
    for digit in range(8):
        half = "b" if digit == 7 or digit % 2 else "a"
        columns[f"v(xarray.xw0_xd{digit}_x{half}_d)"] = np.full_like(TIME, digit_seven if digit == 7 else others)
    return waves.Waves(TIME, columns)


def all_cells(**levels):
    return {word: cell_waves(**levels) for word in range(lag.WORDS)}


def base_loads():
    return {"sld": 40e-15, "sl0": 30e-15, "slb1": 32e-15, "sl2": 33e-15, "slb7": 36e-15}


def word_times(latest=15, late=1.6e-9):
    times = [1.5e-9] * lag.WORDS
    times[latest] = late
    return times


def test_charges_to_ninety_percent_and_the_lag_are_exact():
    figures, heaviest = lag.measure(line_waves(base_loads()), miss_waves(word_times(), 1.65e-9), all_cells())
    assert heaviest == "slb7"
    assert figures["q_sld_fc"] == pytest.approx(0.9 * 40 * VDDP, rel=2e-3)
    assert figures["q_slb7_fc"] == pytest.approx(0.9 * 36 * VDDP, rel=2e-3)
    assert figures["q_heaviest_fc"] == pytest.approx(figures["q_slb7_fc"])
    assert figures["dummy_over_heaviest_pct"] == pytest.approx(100 * (40 / 36 - 1), abs=0.1)
    assert figures["lag_ps"] == pytest.approx(50, abs=1)
    assert figures["latest_word"] == 15
    assert "q_slb3_fc" not in figures


def test_the_latest_word_is_found_wherever_it_sits():
    for latest in (2, 13):
        figures, _ = lag.measure(line_waves(base_loads()), miss_waves(word_times(latest), 1.62e-9), all_cells())
        assert figures["latest_word"] == latest
        assert figures["lag_ps"] == pytest.approx(20, abs=1)


def test_the_heaviest_run_on_line_is_found_in_either_order():
    loads = base_loads()
    loads["sl2"], loads["slb7"] = 37e-15, 35e-15
    figures, heaviest = lag.measure(line_waves(loads), miss_waves(word_times(), 1.65e-9), all_cells())
    assert heaviest == "sl2"
    assert figures["q_heaviest_fc"] == pytest.approx(0.9 * 37 * VDDP, rel=2e-3)


def test_digit_zero_lines_do_not_count_as_run_on():
    loads = base_loads()
    loads["sl0"] = 50e-15
    figures, heaviest = lag.measure(line_waves(loads), miss_waves(word_times(), 1.65e-9), all_cells())
    assert heaviest == "slb7"
    assert figures["dummy_over_heaviest_pct"] > 0


def test_an_early_replica_and_a_light_dummy_read_negative():
    loads = base_loads()
    loads["sld"] = 18e-15
    figures, _ = lag.measure(line_waves(loads), miss_waves(word_times(), 1.55e-9), all_cells())
    assert figures["lag_ps"] == pytest.approx(-50, abs=1)
    assert figures["dummy_over_heaviest_pct"] == pytest.approx(-50, abs=0.2)


def test_a_word_left_unwritten_fails():
    cells = all_cells()
    cells[7] = cell_waves(digit_seven=0.0)
    with pytest.raises(lag.LagError, match="word 7"):
        lag.measure(line_waves(base_loads()), miss_waves(word_times(), 1.65e-9), cells)
    cells[7] = cell_waves(others=VDDP)
    with pytest.raises(lag.LagError, match="word 7"):
        lag.measure(line_waves(base_loads()), miss_waves(word_times(), 1.65e-9), cells)


def test_a_missing_word_or_flag_fails():
    cells = all_cells()
    del cells[4]
    with pytest.raises(lag.LagError, match="word 4"):
        lag.measure(line_waves(base_loads()), miss_waves(word_times(), 1.65e-9), cells)
    miss = miss_waves(word_times(), 1.65e-9)
    miss.columns["v(miss9)"] = np.zeros_like(TIME)
    with pytest.raises(lag.LagError, match="miss9"):
        lag.measure(line_waves(base_loads()), miss, all_cells())
    miss = miss_waves(word_times(), 1.65e-9)
    del miss.columns["v(missr)"]
    with pytest.raises(waves.WaveError, match="missr"):
        lag.measure(line_waves(base_loads()), miss, all_cells())


def test_a_line_that_stops_half_way_or_a_dummy_that_never_rises_fails():
    lines = line_waves(base_loads())
    lines.columns["v(slb3)"] = 0.5 * ramp(START, 0.3e-9)
    with pytest.raises(lag.LagError, match="slb3"):
        lag.measure(lines, miss_waves(word_times(), 1.65e-9), all_cells())
    lines = line_waves(base_loads())
    lines.columns["v(sld)"] = np.zeros_like(TIME)
    with pytest.raises(lag.LagError, match="sld"):
        lag.measure(lines, miss_waves(word_times(), 1.65e-9), all_cells())


def test_no_run_on_line_or_a_second_search_fails():
    with pytest.raises(lag.LagError, match="runs on"):
        lag.measure(line_waves({"sld": 40e-15, "sl0": 30e-15}), miss_waves(word_times(), 1.65e-9), all_cells())
    lines = line_waves(base_loads())
    lines.columns["v(ev)"] = ramp(START - 25e-12, 50e-12) - ramp(2e-9, 50e-12) + ramp(2.5e-9, 50e-12)
    with pytest.raises(lag.LagError, match="EV rises 2"):
        lag.measure(lines, miss_waves(word_times(), 1.65e-9), all_cells())


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError, match="missing"):
        lag.main()
    (tmp_path / lag.LINES_FILE).write_text("time v(ev)\n0 0\n1e-9 oops\n")
    with pytest.raises(waves.WaveError):
        lag.main()
