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


def test_deck_text_orders_models_levels_and_params(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "word.sp").write_text(".subckt word a\nr1 a 0 1k\n.ends word\n")
    deck = tmp_path / "benches" / "one.sp"
    deck.write_text("* title\n.include ../spice/word.sp\n.param vssa=0\nv1 a 0 {vssa}\n.control\nop\n.endc\n.end\n")
    text = retention.deck_text(deck, "/run/header.spice", "/run/cells.spice", "", [("vssa", "0.61")],
                               [".ic v(a)=1"]).split("\n")
    assert text[0] == "* title"
    assert text[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".subckt word a" in text
    # the override comes after the deck's own value, then the extra lines, just before .end
    assert text.index(".param vssa=0.61") > text.index(".param vssa=0")
    assert text[-3:] == [".param vssa=0.61", ".ic v(a)=1", ".end"]
    assert ".endc" in text


def test_levels_that_the_netlist_defines_are_left_out(tmp_path):
    (tmp_path / "word.sp").write_text(".include digit.sp\n.subckt tcam_word a\nx1 a digit\n.ends\n")
    (tmp_path / "digit.sp").write_text(".subckt digit a\nr1 a 0 1k\n.ends\n")
    deck = tmp_path / "one.sp"
    deck.write_text("* title\n.include word.sp\n.include digit.sp\nxw n tcam_word\n.end\n")
    text = retention.deck_text(deck, "h", "n", ".SUBCKT tcam_word a\nr9 a 0 1\n.ends\n")
    assert text.count(".subckt digit a") == 1
    assert ".subckt tcam_word" not in text and "x1 a digit" not in text
    assert "xw n tcam_word" in text


def test_unclosed_level_fails(tmp_path):
    (tmp_path / "word.sp").write_text(".subckt tcam_word a\nr1 a 0 1\n")
    deck = tmp_path / "one.sp"
    deck.write_text("* title\n.include word.sp\n.end\n")
    with pytest.raises(retention.RetentionError):
        retention.deck_text(deck, "h", "n", ".subckt tcam_word a\n.ends\n")


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("* title\nv1 a 0 1\n")
    with pytest.raises(retention.RetentionError):
        retention.deck_text(deck, "h", "n", "")


def test_storage_names_follow_the_drawn_word():
    assert retention.storage("xret", 0, "a", "db", False) == "xret.xd0.xa.db"
    assert retention.storage("xret", 0, "a", "db", True) == "xret.xd0_xa_db"
    assert not retention.drawn(".subckt tcam_cell8t WL BL\n.ends\n")
    assert retention.drawn(".subckt tcam_word WL\n.ends\n")


def test_pattern_holds_one_node_of_every_latch():
    lines = retention.pattern(False)
    names = [word.split(")")[0][2:] for line in lines for word in line.split()[1:]]
    assert len(names) == 16 * 16 + 16 == len(set(names))
    # word 0 digit 0 stores 0 (cell A holds d high), digit 1 stores 1, digit 2 stores X
    assert {"xarray.xw0.xd0.xa.d", "xarray.xw0.xd0.xb.db", "xarray.xw0.xd1.xa.db", "xarray.xw0.xd1.xb.d",
            "xarray.xw0.xd2.xa.db", "xarray.xw0.xd2.xb.db"} <= set(names)
    # word 1 shifts the pattern by one digit
    assert {"xarray.xw1.xd0.xa.db", "xarray.xw1.xd0.xb.d"} <= set(names)
    assert "xtiming.xw.xd0.xa.d" in names and "xtiming.xw.xd1.xa.db" in names
    assert all(line.endswith("={vdd}") for line in lines)
    assert "xarray.xw0.xd0_xa_d" in " ".join(retention.pattern(True))
