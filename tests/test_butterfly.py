import numpy as np
import pytest

from easematch import butterfly

CELL = butterfly.CELL
SWEEP = np.linspace(0.0, 1.0, 1001)


def step(level, edge=1e-6):
    """Ideal inverter on a 1 V supply, switching at level."""
    return np.interp(SWEEP, [level - edge, level + edge], [1.0, 0.0])


def ramp(low, high):
    """Inverter on a 1 V supply whose output falls linearly from 1 V at low to 0 V at high."""
    return np.interp(SWEEP, [low, high], [1.0, 0.0])


def curves(first, second):
    """Sweep of d through inverter first (db = first(d)), then of db through second (d = second(db))."""
    return (SWEEP, first), (second, SWEEP)


def write(path, d, db, names=None):
    names = names or ["v-sweep", f"v({CELL}.d)", f"v({CELL}.db)"]
    rows = "\n".join(f"{x:.6e} {a:.6e} {b:.6e}" for x, a, b in zip(SWEEP, d, db))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


# IDEAL INVERTERS
def test_matched_steps_give_half_the_supply():
    assert butterfly.snm(*curves(step(0.5), step(0.5))) == pytest.approx(0.5, abs=2e-3)


def test_step_against_ramp_by_hand():
    # d steps at 0.4 V; db's inverter falls from 1 V at 0.3 V to 0 V at 0.7 V. The upper left square meets
    # the ramp where 0.4 - s = 2.5 s - 0.75, the lower right one where 0.4 + s = 1.75 - 2.5 s.
    upper_left, lower_right = butterfly.lobes(*curves(step(0.4), ramp(0.3, 0.7)))
    assert upper_left == pytest.approx(1.15 / 3.5, abs=2e-3)
    assert lower_right == pytest.approx(1.35 / 3.5, abs=2e-3)
    assert butterfly.snm(*curves(step(0.4), ramp(0.3, 0.7))) == pytest.approx(1.15 / 3.5, abs=2e-3)


# THE SMALLER LOBE, IN BOTH ORDERS
@pytest.mark.parametrize("first, second, smaller", [(0.3, 0.5, 0.3), (0.7, 0.5, 0.3), (0.5, 0.2, 0.2),
                                                    (0.5, 0.8, 0.2)])
def test_smaller_lobe_wins(first, second, smaller):
    assert butterfly.snm(*curves(step(first), step(second))) == pytest.approx(smaller, abs=2e-3)


def test_lobes_swap_with_the_trip_point():
    left_low = butterfly.lobes(*curves(step(0.3), step(0.5)))
    left_high = butterfly.lobes(*curves(step(0.7), step(0.5)))
    assert left_low == pytest.approx((0.3, 0.5), abs=2e-3)
    assert left_high == pytest.approx((0.5, 0.3), abs=2e-3)


def test_cell_with_one_state_has_no_margin():
    # Below unit gain the curves cross once, at the only stable point.
    weak = np.interp(SWEEP, [0.0, 1.0], [0.8, 0.2])
    assert butterfly.lobes(*curves(weak, weak)) == (0.0, 0.0)


def test_noise_at_the_rails_is_ignored():
    noisy = step(0.3) + np.where(SWEEP > 0.9, 1e-4 * np.sin(SWEEP * 2000), 0)
    assert butterfly.snm(*curves(noisy, step(0.5))) == pytest.approx(0.3, abs=2e-3)


# FILES
def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    (d_one, db_one), (d_two, db_two) = curves(step(0.4), ramp(0.3, 0.7))
    write(tmp_path / butterfly.FORCED_D, d_one, db_one)
    write(tmp_path / butterfly.FORCED_DB, d_two, db_two)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    butterfly.main()
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "snm_mv"
    assert float(value) == pytest.approx(1150 / 3.5, abs=2)


def test_missing_file_fails(tmp_path, monkeypatch):
    (d_one, db_one), _ = curves(step(0.5), step(0.5))
    write(tmp_path / butterfly.FORCED_D, d_one, db_one)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(butterfly.ButterflyError):
        butterfly.main()


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(f"v-sweep v({CELL}.d) v({CELL}.db)\n0 0 1\n0.5 nonsense 0.5\n1 1 0\n")
    with pytest.raises(butterfly.ButterflyError):
        butterfly.read_curve(path)


def test_wrong_column_fails(tmp_path):
    (d_one, db_one), _ = curves(step(0.5), step(0.5))
    path = tmp_path / "curve.txt"
    write(path, d_one, db_one, names=["v-sweep", "v(xother.d)", "v(xother.db)"])
    with pytest.raises(butterfly.ButterflyError):
        butterfly.read_curve(path)


def test_curve_that_turns_back_fails():
    d = np.array([0.0, 0.5, 0.2, 1.0])
    db = np.array([1.0, 0.0, 1.0, 0.0])
    with pytest.raises(butterfly.ButterflyError):
        butterfly.snm((d, db), (d, db))
