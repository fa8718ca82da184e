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
    data.update(corner=corner, date="2026-12-25", revision="abc1234")
    data.update(changes)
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


def fake_git(status="", head="abc1234def5678abc1234def5678abc1234def56"):
    def git(*arguments):
        return {"status": status, "rev-parse": head + "\n"}[arguments[0]]
    return git


def test_revision_is_the_commit_checked_out(tmp_path, monkeypatch):
    monkeypatch.setattr(timing_report, "ROOT", tmp_path)
    monkeypatch.setattr(timing_report, "OUT", tmp_path / "doc" / "timing.json")
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(timing_report, "git", fake_git(status=" M doc/timing.json\n"))
    corner_file(tmp_path / "a", "tt", revision="abc1234")
    corner_file(tmp_path / "b", "ff_hot", revision="abc1234def")
    timing_report.main(["make timing", "a", "b"])
    report = json.loads((tmp_path / "doc" / "timing.json").read_text())
    assert report["revision"] == "abc1234"
    assert report["folders"] == ["a", "b"]


@pytest.mark.parametrize("revision", ["def5678", "abc1234 with changed benches or circuits",
                                      "fc3fe0e with the input delay cells of 8aad6b3"])
def test_run_of_another_tree_fails(tmp_path, monkeypatch, revision):
    monkeypatch.setattr(timing_report, "ROOT", tmp_path)
    monkeypatch.setattr(timing_report, "OUT", tmp_path / "timing.json")
    monkeypatch.setattr(timing_report, "git", fake_git())
    corner_file(tmp_path / "a", "tt", revision=revision)
    with pytest.raises(timing_report.TimingReportError, match="not on the commit"):
        timing_report.main(["make timing", "a"])
    assert not (tmp_path / "timing.json").exists()


def test_dirty_tree_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing_report, "ROOT", tmp_path)
    monkeypatch.setattr(timing_report, "OUT", tmp_path / "timing.json")
    monkeypatch.setattr(timing_report, "git", fake_git(status=" M spice/input_stage.sp\n"))
    corner_file(tmp_path / "a", "tt", revision="abc1234")
    with pytest.raises(timing_report.TimingReportError, match="uncommitted"):
        timing_report.main(["make timing", "a"])


@pytest.mark.parametrize("arguments", [["make timing", "/srv/hold/build/analysis/timing"],
                                       ["signoff sim x --out /mnt/timing", "a"]])
def test_absolute_path_fails(tmp_path, monkeypatch, arguments):
    monkeypatch.setattr(timing_report, "ROOT", tmp_path)
    monkeypatch.setattr(timing_report, "OUT", tmp_path / "timing.json")
    monkeypatch.setattr(timing_report, "git", fake_git())
    corner_file(tmp_path / "a", "tt", revision="abc1234")
    with pytest.raises(timing_report.TimingReportError, match="absolute path"):
        timing_report.main(arguments)
