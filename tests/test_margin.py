import numpy as np
import pytest

from easematch import margin, waves

VDD = 1.8
NS = 1e-9
STROBE_AT = 2.0 * NS


STROBE_END = 3.0 * NS


def sense(line, trip, supply=VDD, width=0.01):
    """Static inverter with its output at half the supply exactly where the input equals trip."""
    return supply / (1 + np.exp((line - trip) / width))


def search_waves(match_at_strobe=1.6, miss_at_strobe=0.4, inverted=False, miss_rise_at=1.7 * NS):
    """Both MLs ramp linearly through a strobe pulse, so their level at its rising edge is known. MISS of the
    missing word rises through half the supply at miss_rise_at."""
    time = np.linspace(0, 4 * NS, 4001)
    ml_match = match_at_strobe + 0.05 * (time - STROBE_AT) / NS
    ml_miss = miss_at_strobe - 0.5 * (time - STROBE_AT) / NS
    edge = 0.05 * NS
    pulse = np.interp(time, [STROBE_AT - edge, STROBE_AT + edge, STROBE_END - edge, STROBE_END + edge],
                      [0, VDD, VDD, 0])
    strobe = VDD - pulse if inverted else pulse
    miss = np.interp(time, [miss_rise_at - edge, miss_rise_at + edge], [0, VDD])
    return waves.Waves(time, {"v(vddp)": np.full_like(time, VDD), "v(strobe)": strobe,
                              "v(ml_match)": ml_match, "v(ml_miss)": ml_miss, "v(miss_miss)": miss})


def trip_waves(trip_match=0.93, trip_miss=0.91, lag=0.0, inverting=True, supply=VDD):
    """ML ramped up and down; the sense output lags its input by lag volts on each ramp."""
    time = np.linspace(0, 30 * NS, 30001)
    line = np.interp(time, [0, 15 * NS, 30 * NS], [0.2, 1.6, 0.2])
    heading_up = time < 15 * NS
    columns = {"v(vddp)": np.full_like(time, supply)}
    for word, trip in (("match", trip_match), ("miss", trip_miss)):
        seen = np.where(heading_up, line - lag, line + lag)
        output = sense(seen, trip, supply)
        columns[f"v(ml_{word})"] = line
        columns[f"v(miss_{word})"] = output if inverting else supply - output
    return waves.Waves(time, columns)


def test_margins_of_known_levels():
    match, miss = margin.margins(search_waves(1.6, 0.4), trip_waves(0.93, 0.91))
    assert match == pytest.approx(1.6 - 0.93, abs=1e-3)
    assert miss == pytest.approx(0.91 - 0.4, abs=1e-3)


def test_each_word_takes_its_own_trip():
    match, miss = margin.margins(search_waves(1.2, 0.7), trip_waves(1.0, 0.8))
    assert match == pytest.approx(0.2, abs=1e-3)
    assert miss == pytest.approx(0.1, abs=1e-3)
    match, miss = margin.margins(search_waves(1.2, 0.7), trip_waves(0.8, 1.0))
    assert match == pytest.approx(0.4, abs=1e-3)
    assert miss == pytest.approx(0.3, abs=1e-3)


def test_wrong_side_gives_a_negative_margin():
    match, miss = margin.margins(search_waves(0.8, 1.1), trip_waves(0.93, 0.91))
    assert match == pytest.approx(-0.13, abs=1e-3)
    assert miss == pytest.approx(-0.19, abs=1e-3)


def test_trip_cancels_the_ramp_lag():
    assert margin.trip_voltage(trip_waves(0.93, 0.91, lag=0.03), "match") == pytest.approx(0.93, abs=1e-3)
    assert margin.trip_voltage(trip_waves(0.93, 0.91, lag=0.03), "miss") == pytest.approx(0.91, abs=1e-3)


def test_strobe_instant_is_the_rising_edge():
    assert margin.strobe_time(search_waves()) == pytest.approx(STROBE_AT, abs=1e-12)
    assert margin.strobe_time(search_waves(inverted=True)) == pytest.approx(STROBE_END, abs=1e-12)


def test_margins_at_the_falling_edge_would_differ():
    match, miss = margin.margins(search_waves(1.6, 0.4, inverted=True), trip_waves(0.93, 0.91))
    assert match == pytest.approx(1.6 + 0.05 - 0.93, abs=1e-3)
    assert miss == pytest.approx(0.91 - (0.4 - 0.5), abs=1e-3)


def test_trip_is_at_half_the_supply():
    for supply in (1.62, 1.98):
        wave = trip_waves(0.8, 1.1, supply=supply)
        assert margin.trip_voltage(wave, "match") == pytest.approx(0.8, abs=2e-4)
        assert margin.trip_voltage(wave, "miss") == pytest.approx(1.1, abs=2e-4)


def test_strobe_missing_or_repeated_fails():
    flat = search_waves()
    flat.columns["v(strobe)"] = np.zeros_like(flat.time)
    with pytest.raises(margin.MarginError):
        margin.strobe_time(flat)
    twice = search_waves()
    twice.columns["v(strobe)"] = np.where(twice.time > 3.5 * NS, VDD, twice["v(strobe)"])
    with pytest.raises(margin.MarginError):
        margin.strobe_time(twice)


def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    write(tmp_path / margin.SEARCH_FILE, search_waves(1.6, 0.4))
    write(tmp_path / margin.TRIP_FILE, trip_waves(0.93, 0.91))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    margin.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["margin_match_mv"]) == pytest.approx(670, abs=1)
    assert float(printed["margin_miss_mv"]) == pytest.approx(510, abs=1)
    assert float(printed["strobe_lead_ps"]) == pytest.approx(300, abs=0.5)


# STROBE LEAD
def test_lead_of_a_known_edge():
    assert margin.strobe_lead(search_waves(miss_rise_at=1.7 * NS)) == pytest.approx(0.3 * NS, abs=1e-13)
    assert margin.strobe_lead(search_waves(miss_rise_at=1.85 * NS)) == pytest.approx(0.15 * NS, abs=1e-13)


def test_miss_after_the_strobe_gives_a_negative_lead():
    assert margin.strobe_lead(search_waves(miss_rise_at=2.2 * NS)) == pytest.approx(-0.2 * NS, abs=1e-13)


def test_lead_is_taken_at_the_strobe_rising_edge():
    assert margin.strobe_lead(search_waves(miss_rise_at=1.7 * NS, inverted=True)) == pytest.approx(1.3 * NS,
                                                                                                  abs=1e-13)


def test_lead_of_a_falling_miss_fails():
    wave = search_waves()
    wave.columns["v(miss_miss)"] = VDD - wave["v(miss_miss)"]
    with pytest.raises(margin.MarginError):
        margin.strobe_lead(wave)


def test_miss_that_never_rises_or_rises_twice_fails():
    wave = search_waves()
    wave.columns["v(miss_miss)"] = np.zeros_like(wave.time)
    with pytest.raises(margin.MarginError):
        margin.strobe_lead(wave)
    glitch = search_waves()
    glitch.columns["v(miss_miss)"] = np.where((glitch.time > 0.5 * NS) & (glitch.time < 0.6 * NS), VDD,
                                              glitch["v(miss_miss)"])
    with pytest.raises(margin.MarginError):
        margin.strobe_lead(glitch)


# FLAG SETUP
PS = 1e-12


def sweep_log(setup_rise=120 * PS, setup_fall=80 * PS, supply=VDD, step=5 * PS):
    """flag_point lines of a sweep from 400 ps lead down to -200 ps, with the register taking MISS at and above
    each direction's setup, as the pins read: low after a taken rise, high after a taken fall."""
    lines = ["strobe_at = 8.4e-09", "Note: a line that is no point"]
    for lead in np.arange(400 * PS, -200 * PS, -step):
        rise_taken, fall_taken = lead >= setup_rise - 1e-15, lead >= setup_fall - 1e-15
        lines.append(f"flag_point rise {lead:.6e} {0.0 if rise_taken else supply:.4f} {supply}")
        lines.append(f"flag_point fall {lead:.6e} {supply if fall_taken else 0.0:.4f} {supply}")
    return "\n".join(lines) + "\n"


def test_setup_of_known_sweeps():
    rising, falling = margin.flag_setup(sweep_log(120 * PS, 80 * PS))
    assert rising == pytest.approx(120 * PS, abs=0.1 * PS)
    assert falling == pytest.approx(80 * PS, abs=0.1 * PS)
    rising, falling = margin.flag_setup(sweep_log(60 * PS, 240 * PS))
    assert rising == pytest.approx(60 * PS, abs=0.1 * PS)
    assert falling == pytest.approx(240 * PS, abs=0.1 * PS)


def test_setup_main_prints_the_worse_direction(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for rise, fall, worst in ((150, 70, 150), (70, 150, 150)):
        (tmp_path / margin.SETUP_LOG).write_text(sweep_log(rise * PS, fall * PS))
        margin.setup_main()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(printed["setup_rise_ps"]) == pytest.approx(rise, abs=0.1)
        assert float(printed["setup_fall_ps"]) == pytest.approx(fall, abs=0.1)
        assert float(printed["setup_ps"]) == pytest.approx(worst, abs=0.1)


def test_setup_is_the_edge_of_the_upper_taken_run():
    points = [(400 * PS, True), (300 * PS, True), (200 * PS, False), (100 * PS, True), (0.0, False)]
    assert margin.setup_time(points) == pytest.approx(300 * PS)
    assert margin.setup_time(points[::-1]) == pytest.approx(300 * PS)


def test_setup_reads_the_pins_the_right_way_up():
    text = sweep_log(120 * PS, 80 * PS).replace("flag_point rise", "flag_point tmp")
    text = text.replace("flag_point fall", "flag_point rise").replace("flag_point tmp", "flag_point fall")
    with pytest.raises(margin.MarginError):
        margin.flag_setup(text)


def test_setup_not_bracketed_fails():
    with pytest.raises(margin.MarginError, match="not bracketed"):
        margin.flag_setup(sweep_log(-300 * PS, 80 * PS))
    with pytest.raises(margin.MarginError, match="does not take"):
        margin.flag_setup(sweep_log(120 * PS, 500 * PS))


def test_setup_with_a_missing_direction_or_garbled_point_fails():
    text = sweep_log()
    with pytest.raises(margin.MarginError):
        margin.flag_setup("\n".join(line for line in text.splitlines() if "fall" not in line))
    with pytest.raises(margin.MarginError, match="unreadable"):
        margin.flag_setup(text + "flag_point rise 1e-10 nan-ish 1.8\n")
    with pytest.raises(margin.MarginError, match="no rail"):
        margin.flag_setup(text + "flag_point rise 1e-10 0.9 1.8\n")


def test_setup_with_a_stale_point_fails():
    lines = sweep_log().splitlines()
    points = [index for index, line in enumerate(lines) if line.startswith("flag_point rise")]
    lines[points[5]] = lines[points[4]]
    with pytest.raises(margin.MarginError, match="stale|does not fall"):
        margin.flag_setup("\n".join(lines) + "\n")


def test_setup_without_its_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(margin.MarginError, match="missing"):
        margin.setup_main()


def test_non_inverting_sense_fails():
    with pytest.raises(margin.MarginError):
        margin.trip_voltage(trip_waves(inverting=False), "match")


def test_sense_that_never_trips_fails():
    flat = trip_waves()
    flat.columns["v(miss_miss)"] = np.full_like(flat.time, VDD)
    with pytest.raises(margin.MarginError):
        margin.trip_voltage(flat, "miss")


def test_moving_supply_fails():
    search = search_waves()
    search.columns["v(vddp)"] = np.linspace(VDD, 0.8 * VDD, len(search.time))
    with pytest.raises(margin.MarginError):
        margin.margins(search, trip_waves())


def test_missing_file_fails(tmp_path, monkeypatch):
    write(tmp_path / margin.SEARCH_FILE, search_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError):
        margin.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    write(tmp_path / margin.SEARCH_FILE, search_waves())
    (tmp_path / margin.TRIP_FILE).write_text(" time v(vddp) v(ml_match)\n 0 1.8 nan-ish\n 1e-9 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError):
        margin.main()


@pytest.mark.parametrize("vector", ["v(ml_miss)", "v(miss_miss)"])
def test_missing_vector_fails(tmp_path, monkeypatch, vector):
    search = search_waves()
    del search.columns[vector]
    write(tmp_path / margin.SEARCH_FILE, search)
    write(tmp_path / margin.TRIP_FILE, trip_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError):
        margin.main()


def write(path, wave):
    """As ngspice's wrdata writes it, with wr_singlescale and wr_vecnames."""
    names = list(wave.columns)
    rows = [" time " + " ".join(names)]
    for index, at in enumerate(wave.time):
        rows.append(f" {at:.10e} " + " ".join(f"{wave.columns[name][index]:.10e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
