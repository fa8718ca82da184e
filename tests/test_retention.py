import pytest

from easematch import retention


def test_vssa_read_once():
    log = "Doing analysis\nvssa_solved = 6.9146491483e-01\nvddp_solved = 1.8e-02\n"
    assert retention.solved_vssa(log) == pytest.approx(0.69146491483)


def test_vssa_not_confused_with_other_lines():
    log = "vddp_solved = 1.8e-02\nvssa_solved = 5.1e-01\ncell_d = 1.62\n"
    assert retention.solved_vssa(log) == pytest.approx(0.51)


@pytest.mark.parametrize("log", ["", "vssa_solved = 0.5\nvssa_solved = 0.6\n", "vssa_solved = nan\n"])
def test_vssa_missing_twice_or_garbled_fails(log):
    with pytest.raises(retention.RetentionError):
        retention.solved_vssa(log)


def test_deck_text_orders_models_includes_and_params(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    deck = tmp_path / "benches" / "one.sp"
    deck.write_text("* title\n.include ../spice/word.sp\n.param vssa=0\nv1 a 0 {vssa}\n.control\nop\n.endc\n.end\n")
    text = retention.deck_text(deck, "/run/header.spice", "/run/cells.spice", [("vssa", "0.61")]).split("\n")
    assert text[0] == "* title"
    assert text[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert f".include {(tmp_path / 'spice' / 'word.sp').resolve()}" in text
    # the override comes after the deck's own value, just before .end, and .endc is left alone
    assert text.index(".param vssa=0.61") > text.index(".param vssa=0")
    assert text[-2:] == [".param vssa=0.61", ".end"]
    assert ".endc" in text


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("* title\nv1 a 0 1\n")
    with pytest.raises(retention.RetentionError):
        retention.deck_text(deck, "h", "n")
