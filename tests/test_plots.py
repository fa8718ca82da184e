import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def test_arguments_read():
    chosen = plots.parse(["wake=build/a:tt, run of abc1234", "margin=build/b:ff_hot, run of def5678"])
    assert chosen == {"wake": ("build/a", "tt, run of abc1234"), "margin": ("build/b", "ff_hot, run of def5678")}


@pytest.mark.parametrize("argument", ["nokit=build/a:tt abc1234", "wake=build/a", "wake=:tt abc1234", "build/a",
                                      "wake=/srv/ci/easematch:tt, run of abc1234", "wake=../other:tt abc1234",
                                      "wake=build/a:tt, CI run"])
def test_garbled_argument_fails(argument):
    with pytest.raises(SystemExit):
        plots.parse([argument])


def test_wake_plot_without_match_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    time = np.linspace(0, 1e-7, 50)
    rows = "\n".join(f"{t:.6e} 0 0 0 0" for t in time)
    (tmp_path / "wake_pins.txt").write_text("time v(CLK) v(WAKE) v(xdut.xcore.vddp) v(READY)\n" + rows + "\n")
    with pytest.raises(plots.waves.WaveError):
        plots.wake_plot(tmp_path, "tt")


def test_date_of_the_newest_file(tmp_path):
    (tmp_path / "run.log").write_text("x")
    assert plots.written(tmp_path).startswith("20")
    with pytest.raises(plots.waves.WaveError):
        plots.written(tmp_path / "none")
