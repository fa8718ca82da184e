import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import timing_report  # noqa: E402


def corner_file(folder, corner, **changes):
    path = folder / "spec" / "timing" / corner / "timing.json"
    path.parent.mkdir(parents=True)
    data = {key: 0.1 for key in timing_report.NEEDED}
    data.update(corner=corner, date="2026-12-25", **changes)
    path.write_text(json.dumps(data))


def test_corners_in_order_from_two_folders(tmp_path):
    corner_file(tmp_path / "a", "ff_hot")
    corner_file(tmp_path / "a", "ss_cold")
    corner_file(tmp_path / "b", "tt")
    found = timing_report.corners(tmp_path / "a", tmp_path / "b")
    assert [data["corner"] for data in found] == ["ss_cold", "tt", "ff_hot"]


def test_missing_figure_or_folder_fails(tmp_path):
    corner_file(tmp_path / "a", "tt")
    path = tmp_path / "a" / "spec" / "timing" / "tt" / "timing.json"
    data = json.loads(path.read_text())
    del data["hold_key_ns"]
    path.write_text(json.dumps(data))
    with pytest.raises(timing_report.TimingReportError, match="hold_key_ns"):
        timing_report.corners(tmp_path / "a")
    with pytest.raises(timing_report.TimingReportError):
        timing_report.corners(tmp_path / "none")


def test_corner_twice_fails(tmp_path):
    corner_file(tmp_path / "a", "tt")
    corner_file(tmp_path / "b", "tt")
    with pytest.raises(timing_report.TimingReportError, match="twice"):
        timing_report.corners(tmp_path / "a", tmp_path / "b")


def test_revision_from_the_runs_or_given(tmp_path, monkeypatch):
    monkeypatch.setattr(timing_report, "OUT", tmp_path / "timing.json")
    corner_file(tmp_path / "a", "tt")
    with pytest.raises(timing_report.TimingReportError, match="revision"):
        timing_report.main(["make timing", str(tmp_path / "a")])
    timing_report.main(["--revision", "abc1234", "make timing", str(tmp_path / "a")])
    assert json.loads((tmp_path / "timing.json").read_text())["revision"] == "abc1234"
    corner_file(tmp_path / "b", "ff_hot", revision="def5678")
    timing_report.main(["--revision", "abc1234", "make timing", str(tmp_path / "a"), str(tmp_path / "b")])
    assert json.loads((tmp_path / "timing.json").read_text())["revision"] == "abc1234, def5678"
