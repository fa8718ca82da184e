import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
ROWS, GOALS, CORNERS = datasheet.load_rows()


def runs(*names):
    return [datasheet.read_run(f"{name} of abc1234={CASES / name}", ROWS, CORNERS) for name in names]


def table_row(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# FOLDERS
def test_where_with_samples_and_conditions():
    assert datasheet.parse_where("ff_hot sample 12", CORNERS) == ("ff_hot", 12, "", None)
    assert datasheet.parse_where("ss_cold vdd=1.62 sample 3", CORNERS) == ("ss_cold", 3, "vdd=1.62", None)
    assert datasheet.parse_where("tt", CORNERS) == ("tt", None, "", None)
    assert datasheet.parse_where("ff_hot vdd=1.62, sigma of 40 samples", CORNERS) == ("ff_hot", None, "vdd=1.62", 40)


@pytest.mark.parametrize("where", ["nokit_hot", "ss_cold sample x", "", "tt; rm", "tt, mean of x samples",
                                   "tt, median of 3 samples"])
def test_garbled_where_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where, CORNERS)


def test_table_spread_and_status():
    lines = datasheet.electrical_table(ROWS, datasheet.gather(runs("run", "sim")))
    search = table_row(lines, "search_time")
    # judged, min, typ, max
    assert search[2:6] == ["2.5", "1.1", "1.3", "2.5"]
    assert search[-1] == "met"
    margin = table_row(lines, "ml_margin_match")
    assert margin[3:6] == ["740", "-", "880"]
    assert margin[7] == "3"
    wake = table_row(lines, "wake_time")
    assert wake[2:6] == ["69.3", "68.2", "68.5", "69.3"]
    assert wake[-1] == "met on the schematic"
    assert table_row(lines, "model_search_time")[-1] == "not met"
    assert table_row(lines, "search_energy")[-1] == "no run"


def test_source_follows_the_extraction(tmp_path):
    rows = {row["name"]: row for row in ROWS}
    plain = datasheet.read_run(f"sim of abc1234={copy_case(tmp_path, 'sim')}", ROWS, CORNERS)
    assert datasheet.source(rows["wake_time"], plain["values"]) == "schematic word and periphery"
    (tmp_path / "sim" / "cells" / "tcam_word").mkdir(parents=True)
    drawn = datasheet.read_run(f"sim of abc1234={tmp_path / 'sim'}", ROWS, CORNERS)
    assert datasheet.source(rows["wake_time"], drawn["values"]) == "extracted word, schematic periphery"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source({"name": "x", "figure": "nokit.figure"}, [])


def test_statistic_row_counts_its_samples(tmp_path):
    folder = copy_case(tmp_path, "sim")
    (folder / "spec" / "values.csv").write_text('row,where,value,unit,netlist\n'
                                                'retention_snm_mean_ss,"ss_cold vdd=1.62, mean of 40 samples",533.4,'
                                                'mV,schematic\n')
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                              "|---|---|---|---|---|---|---|---|\n")
    lines = datasheet.electrical_table(ROWS, datasheet.gather([datasheet.read_run(f"run of abc1234={folder}", ROWS, CORNERS)]))
    row = table_row(lines, "retention_snm_mean_ss (mean)")
    assert row[3:8] == ["533.4", "-", "533.4", "ss_cold vdd=1.62", "40"]


def test_runs_add_up_and_later_value_wins(tmp_path):
    later = copy_case(tmp_path, "sim")
    (later / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                               "wake_time,ss_cold,70.1,ns,schematic\n"
                                               "wake_time,sf_cold,69.9,ns,schematic\n")
    first = runs("sim")[0]
    second = datasheet.read_run(f"late of def5678={later}", ROWS, CORNERS)
    both = datasheet.gather([first, second])["wake_time"]
    values = {value["corner"]: (value["value"], value["run"]) for value in both["values"]}
    assert values == {"tt": (68.5, "sim of abc1234"), "ss_cold": (70.1, "late of def5678"),
                      "ff_hot": (68.2, "sim of abc1234"), "sf_cold": (69.9, "late of def5678")}
    assert both["run"] == "sim of abc1234, late of def5678"


def test_goal_read_from_the_report():
    lines = datasheet.goal_table(GOALS, runs("run"))
    assert table_row(lines, "retention_snm_m4s_ss_mv")[2] == "456"
    assert table_row(lines, "retention_snm_m4s_ff_mv")[2] == "no run"


def test_model_table_without_run():
    lines = datasheet.model_table(datasheet.gather(runs("run")), CORNERS)
    assert "no run" in lines[-1]


def copy_case(tmp_path, name):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def test_missing_values_fail(tmp_path):
    folder = copy_case(tmp_path, "run")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_run(f"run of abc1234={folder}", ROWS, CORNERS)


def test_garbled_value_fails(tmp_path):
    folder = copy_case(tmp_path, "sim")
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("68.5", "sixty"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_run(f"run of abc1234={folder}", ROWS, CORNERS)


def test_report_without_spec_fails(tmp_path):
    folder = copy_case(tmp_path, "run")
    (folder / "report.json").write_text(json.dumps({"figures": {}, "checks": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(f"run of abc1234={folder}", ROWS, CORNERS)


def test_table_row_of_unknown_about_fails(tmp_path):
    folder = copy_case(tmp_path, "sim")
    path = folder / "spec" / "table.md"
    path.write_text(path.read_text().replace("Wake pin", "Sleep pin"))
    with pytest.raises(datasheet.DatasheetError, match="no row is about"):
        datasheet.read_run(f"run of abc1234={folder}", ROWS, CORNERS)


# BLOCKS
def test_block_replaced_once():
    text = "a\n<!-- x begin -->\nold\n<!-- x end -->\nb\n"
    assert datasheet.replace_block(text, "x", ["new"], "doc") == "a\n<!-- x begin -->\nnew\n<!-- x end -->\nb\n"


@pytest.mark.parametrize("text", ["a\n", "<!-- x end -->\n<!-- x begin -->\n", "<!-- x begin -->\n" * 2 + "<!-- x end -->"])
def test_block_markers_missing_or_twisted_fail(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(text, "x", ["new"], "doc")


# AREA
def test_area_estimate_parts():
    cells = {"easematch": [("tcam_words", {}), ("tcam_word", {}), ("tcam_dummy", {}), ("periphery", {}),
                           ("sky130_fd_sc_hd__inv_1", {})],
             "tcam_words": [("tcam_word", {})] * 16,
             "periphery": [("sky130_fd_pr__nfet_01v8", {}), ("sky130_fd_pr__pfet_01v8", {}),
                           ("sky130_fd_pr__cap_mim_m3_1", {"w": "30", "l": "20"})],
             "tcam_word": [("sky130_fd_pr__nfet_01v8", {})] * 4}
    total, parts = datasheet.area_estimate(3400.0, 100.0, cells, {"sky130_fd_sc_hd__inv_1": 3.75}, 4)
    assert parts == {"array": 3400.0, "kit cells": 3.75, "MIM": 600.0, "devices": 50.0}
    assert total == pytest.approx(4053.75)


def test_area_estimate_needs_the_array_words():
    cells = {"easematch": [("tcam_words", {}), ("tcam_word", {})], "tcam_words": [("tcam_word", {})] * 8,
             "tcam_word": [("sky130_fd_pr__nfet_01v8", {})]}
    with pytest.raises(datasheet.DatasheetError, match="9 words"):
        datasheet.area_estimate(3400.0, 100.0, cells, {}, 1)


def test_area_unknown_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="no netlist"):
        datasheet.area_estimate(3400.0, 100.0, {"easematch": [("nokit_cell", {})]}, {}, 4)


def drawn_run(tmp_path, config, figures, name=None):
    folder = tmp_path / (name or config)
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (folder / "report.json").write_text(json.dumps({"name": config, "figures": figures,
                                                    "checks": {"spec": {"status": "pass", "items": []}}}))
    return datasheet.read_run(f"CI run of abc1234, {config}={folder}", ROWS, CORNERS)


WORD_FIGURES = {"tcam_word.area_um2": 205.1, "tcam_word_stack.area_um2": 603.9}


def test_area_takes_the_word_and_the_array_from_their_runs(tmp_path):
    word = drawn_run(tmp_path, "word", WORD_FIGURES)
    array = drawn_run(tmp_path, "array", {"tcam_array.area_um2": 3612.5})
    assert datasheet.run_of([word, array], "array") is array
    assert datasheet.drawn_figure(array, "tcam_array.area_um2") == 3612.5
    assert datasheet.drawn_figure(word, "tcam_word.area_um2") == 205.1


def test_an_array_run_without_its_area_fails(tmp_path):
    word = drawn_run(tmp_path, "word", WORD_FIGURES)
    array = drawn_run(tmp_path, "array", {"tcam_word.area_um2": 205.1})
    with pytest.raises(datasheet.DatasheetError, match="holds no tcam_array.area_um2"):
        datasheet.area_lines([word, array], "")


@pytest.mark.parametrize("configs", [["word"], ["word", "array", "array"], ["array"]])
def test_area_without_exactly_one_run_of_each_drawing_fails(tmp_path, configs):
    given = [drawn_run(tmp_path, config, {**WORD_FIGURES, "tcam_array.area_um2": 3612.5}, name=f"{config}{index}")
             for index, config in enumerate(configs)]
    with pytest.raises(datasheet.DatasheetError, match="exactly one"):
        datasheet.area_lines(given, "")


def test_lef_sizes():
    text = "MACRO a\n  SIZE 1.0 BY 2.5 ;\nEND a\nMACRO b\n  SIZE 0.46 BY 2.72 ;\n"
    assert datasheet.lef_sizes(text) == {"a": 2.5, "b": pytest.approx(1.2512)}


# TIMING AND WAKE FILES
def timing_corner(name, hold):
    figures = {f"{kind}_{bus}_ns": 0.1 for kind in ("setup", "hold") for bus in ("se", "we", "key", "addr", "wdata",
                                                                                   "wcare")}
    figures["hold_key_ns"] = hold
    figures.update({key: 1.0 for key in ("clk_match_rise_min_ns", "clk_match_rise_max_ns", "clk_match_fall_min_ns",
                                         "clk_match_fall_max_ns")})
    return {"corner": name, "date": "2026-12-25", "runs": 20, "steps": 8, "resolution_ns": 0.0137,
            "simulation_s": 600.0, **figures}


def test_timing_lines_order_of_corners(tmp_path):
    path = tmp_path / "timing.json"
    path.write_text(json.dumps({"command": "make timing", "revision": "abc1234",
                                "corners": [timing_corner("ss_cold", 0.45), timing_corner("ff_hot", 0.2)]}))
    lines = datasheet.timing_lines(path)
    assert table_row(lines, "KEY")[3:5] == ["0.450", "0.200"]
    assert lines[0].endswith("on revision abc1234.")


@pytest.mark.parametrize("revision", ["fc3fe0e with the input delay cells of 8aad6b3", "", "abc"])
def test_timing_without_a_commit_fails(tmp_path, revision):
    path = tmp_path / "timing.json"
    path.write_text(json.dumps({"command": "make timing", "revision": revision,
                                "corners": [timing_corner("ss_cold", 0.45)]}))
    with pytest.raises(datasheet.DatasheetError, match="names no commit"):
        datasheet.timing_lines(path)


def test_timing_missing_figure_fails(tmp_path):
    corner = timing_corner("ss_cold", 0.45)
    del corner["hold_wcare_ns"]
    path = tmp_path / "timing.json"
    path.write_text(json.dumps({"corners": [corner]}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.timing_lines(path)


def test_wake_lines_mark_the_limit(tmp_path):
    path = tmp_path / "wake.json"
    points = [{"period_ns": 14.286, "formula_ns": 69.9, "model_ns": 69.0},
              {"period_ns": 15.5, "formula_ns": 75.5, "model_ns": 76.5},
              {"period_ns": 15.6, "formula_ns": 76.5, "model_ns": 75.5},
              {"period_ns": 20.0, "formula_ns": 98.5, "model_ns": None}]
    path.write_text(json.dumps({"points": points, "limit_ns": 80, "margin_ns": 4, "slowest_mhz": 61.3,
                                "slowest_from": "the edge count"}))
    lines = datasheet.wake_lines(path)
    assert lines[0].endswith("| Within 76 ns |")
    assert lines[2].endswith("| 69.0 | yes |")
    assert lines[3].endswith("| 76.5 | no |")
    assert lines[4].endswith("| 75.5 | no |")
    assert lines[5].endswith("| no run | no |")
    assert "meets 80 ns with 4 ns of margin: 61.3 MHz" in lines[7]


def test_wake_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_lines(tmp_path / "none.json")


def test_plot_sources(tmp_path):
    path = tmp_path / "sources.json"
    path.write_text(json.dumps({"wake.png": {"folder": "build/x", "label": "tt, run of abc1234",
                                             "date": "2026-12-25"}}))
    assert datasheet.plot_lines(path) == ["- plots/wake.png: tt, run of abc1234, drawn from files written 2026-12-25"]
    path.write_text(json.dumps({"wake.png": {"label": "tt"}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_lines(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_lines(tmp_path / "none.json")


def test_model_table_per_corner(tmp_path):
    folder = copy_case(tmp_path, "sim")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                "model_search_time,ss_cold,3.2,%,schematic\n"
                                                "model_search_time,tt,-4.5,%,schematic\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                              "|---|---|---|---|---|---|---|---|\n")
    lines = datasheet.model_table(datasheet.gather([datasheet.read_run(f"m of abc1234={folder}", ROWS, CORNERS)]),
                                  CORNERS)
    assert table_row(lines, "tt")[1] == "-4.5 %"
    assert table_row(lines, "ss_cold")[1] == "3.2 %"
    assert table_row(lines, "tt")[3] == "m of abc1234"


@pytest.mark.parametrize("worst, status", [(2.9, "met (stretch, gates nothing)"), (3.1, "not met (stretch, gates nothing)")])
def test_stretch_row_held_to_its_limit(worst, status):
    row = {"name": "search_time_stretch", "figure": "search.t_search_ns", "max": 3, "unit": "ns", "stretch": True}
    values = [{"corner": corner, "sample": None, "conditions": "", "value": value, "extracted": True, "run": "run"}
              for corner, value in (("tt", 1.2), ("ss_cold", worst))]
    by_row = {"search_time_stretch": {"values": values, "run": "run", "status": None}}
    cells = table_row(datasheet.electrical_table([row], by_row), "search_time_stretch")
    assert cells[2] == str(worst)
    assert cells[-1] == status


def test_readme_stretch_row_held_to_its_limit():
    row = {"name": "sleep_current_stretch", "figure": "sleep.i_sleep_ua", "max": 1, "unit": "uA", "stretch": True}
    values = [{"corner": "ff_hot", "sample": None, "conditions": "", "value": 0.37, "extracted": True, "run": "run"}]
    by_row = {"sleep_current_stretch": {"values": values, "run": "run", "status": None}}
    cells = table_row(datasheet.readme_table([row], by_row), "sleep_current_stretch")
    assert cells[2] == "0.37"
    assert cells[-1] == "met (stretch, gates nothing)"


# RUN NAMES AND PATHS
@pytest.mark.parametrize("argument", ["{folder}", "=1{folder}", "CI run={folder}",
                                      "nokit run of abc1234, /srv/x={folder}"])
def test_run_without_revision_or_with_a_path_fails(tmp_path, argument):
    folder = copy_case(tmp_path, "run")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(argument.format(folder=folder), ROWS, CORNERS)


def test_runs_list_names_the_run_and_not_its_folder(tmp_path):
    folder = copy_case(tmp_path, "run")
    lines = datasheet.runs_list([datasheet.read_run(f"CI run of abc1234={folder}", ROWS, CORNERS)])
    assert lines[0].startswith("- CI run of abc1234: `signoff run`, values written 20")
    assert str(tmp_path) not in lines[0]


@pytest.mark.parametrize("text", ["from /srv/reports/easematch", "(/mnt/x)", "/srv/a/b", "folder=/mnt/x"])
def test_absolute_path_refused(text):
    with pytest.raises(datasheet.DatasheetError, match="absolute path"):
        datasheet.refuse_absolute(f"- plots/a.png: {text}", "the plots block")


@pytest.mark.parametrize("text", ["build/signoff/easematch", "VDD/2", "at most 3 uA/um", "sigma/mean"])
def test_relative_text_passes(text):
    datasheet.refuse_absolute(f"- {text}", "the plots block")


# CELL SIZE
def test_cell_size_is_read_from_the_layout_script(tmp_path):
    path = tmp_path / "cell.tcl"
    path.write_text("drc off\nset row 4.41\nset pitch 2.52\nset c [expr {$pitch / 2.0}]\n")
    assert datasheet.cell_size(path) == (2.52, 4.41)
    assert datasheet.cell_size() == pytest.approx((2.52, 4.41))


def test_word_pitch_is_sixteen_cells_and_the_sense(tmp_path):
    path = tmp_path / "cell.tcl"
    path.write_text("set row 4.41\nset pitch 2.52\nset sense 4.70\n")
    assert datasheet.word_pitch(path) == pytest.approx((45.02, 4.41))
    path.write_text("set row 2.0\nset pitch 1.0\nset sense 3.0\n")
    assert datasheet.word_pitch(path) == pytest.approx((19.0, 2.0))
    path.write_text("set row 4.41\nset pitch 2.52\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.word_pitch(path)
    width, height = datasheet.word_pitch()
    assert width * height == pytest.approx(198.5, abs=0.05)


@pytest.mark.parametrize("text", ["set pitch 2.52\n", "set row 4.41\nset pitch wide\n", ""])
def test_cell_size_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "cell.tcl"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_size(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_size(tmp_path / "none.tcl")


# PREVIOUS RELEASE
PREVIOUS = """release = "Release 0.4"

[[figure]]
label = "search time, worst corner"
figure = "search.t_search_ns"
worst = "max"
unit = "ns"
value = 2.46
where = "ss_cold"
run = "CI run of daf7750"

[[figure]]
label = "strobe lead, least"
figure = "mlmargin.margin_miss_mv"
worst = "min"
unit = "mV"
value = 700
where = "ss_cold"
run = "signoff sim of daf7750"
"""


def test_previous_release_is_read(tmp_path):
    path = tmp_path / "previous.toml"
    path.write_text(PREVIOUS)
    release, figures = datasheet.load_previous(path)
    assert release == "Release 0.4"
    assert [entry["value"] for entry in figures] == [2.46, 700]


@pytest.mark.parametrize("old, new", [('value = 2.46\n', ''), ('worst = "max"', 'worst = "median"'),
                                      ('value = 2.46', 'value = "2.46"'), ('run = "CI run of daf7750"', 'run = "CI run"'),
                                      ('release = "Release 0.4"', ''), ('value = 2.46', 'value = 2.46 2')])
def test_previous_release_missing_or_garbled_fails(tmp_path, old, new):
    path = tmp_path / "previous.toml"
    path.write_text(PREVIOUS.replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_previous(path)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_previous(tmp_path / "none.toml")


def values_of(row, pairs):
    return {row: {"values": [{"corner": corner, "sample": None, "conditions": "", "value": value, "run": run}
                             for corner, value, run in pairs], "run": "", "status": None}}


@pytest.mark.parametrize("order", [1, -1])
def test_previous_lines_take_the_worst_of_this_release(tmp_path, order):
    path = tmp_path / "previous.toml"
    path.write_text(PREVIOUS)
    search = [("ss_cold", 2.31, "CI run of abc1234"), ("tt", 1.25, "CI run of abc1234")][::order]
    margin = [("ss_cold", 650.0, "CI run of abc1234"), ("sf_cold", 612.5, "CI run of def5678")][::order]
    by_row = {**values_of("search_time", search), **values_of("ml_margin_miss", margin)}
    lines = datasheet.previous_lines(ROWS, by_row, datasheet.load_previous(path))
    assert lines[0] == "| Figure | Release 0.4 | Run | This release | Run |"
    assert table_row(lines, "search time, worst corner")[1:] == ["2.46 ns (ss_cold)", "CI run of daf7750",
                                                                  "2.31 ns (ss_cold)", "CI run of abc1234"]
    assert table_row(lines, "strobe lead, least")[3:] == ["612.5 mV (sf_cold)", "CI run of def5678"]


def test_previous_figure_without_a_row_or_a_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.worst_value(ROWS, {}, "nokit.figure", "max")
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.worst_value(ROWS, {}, "search.t_search_ns", "max")


def test_previous_release_file_of_the_project_is_complete():
    release, figures = datasheet.load_previous()
    assert {entry["figure"] for entry in figures} >= {"search.t_search_ns", "energy.e_search_pj"}


# CONFIGURATIONS
def test_every_configuration_is_read_after_its_include():
    order = datasheet.included(datasheet.CONFIGS)
    names = [path.name for path in order]
    assert names[:2] == ["easematch.limits.toml", "easematch.toml"]
    assert "word.toml" in names and names.count("easematch.limits.toml") == 1
    assert {row["config"] for row in ROWS} >= {"easematch", "word"}


# CORNERS OF THE RUNS
def test_rows_are_judged_at_their_configured_corners():
    rows = {row["name"]: row for row in ROWS}
    assert rows["function"]["judged_at"] == CORNERS
    assert rows["function_tt"]["judged_at"] == ["tt"]
    assert rows["ml_margin_miss_all"]["judged_at"] == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert rows["logic_bench"]["judged_at"] == ["tt"]
    assert rows["ml_miss_fall"]["judged_at"] == ["tt", "ss_cold", "ff_hot"]
    assert datasheet.configured_corners({"figure": "x.y", "samples": 30}, CORNERS, set()) == ["tt"]


def test_rows_at_fewer_corners_than_configured_fail():
    rows = {row["name"]: row for row in ROWS}
    full = values_of("ml_margin_miss_all", [(corner, 700.0 + index, "CI run of abc1234")
                                            for index, corner in enumerate(CORNERS)])
    datasheet.check_corners([rows["ml_margin_miss_all"]], full)
    typical = values_of("ml_margin_miss_all", [("tt", 828.3, "CI run of daf7750")])
    with pytest.raises(datasheet.DatasheetError, match="judged at tt in"):
        datasheet.check_corners([rows["ml_margin_miss_all"]], typical)
    datasheet.check_corners([rows["function_tt"]], values_of("function_tt", [("tt", 256, "CI run of abc1234")]))


def test_a_figure_of_a_drawn_cell_has_no_corners_to_check():
    row = {"name": "array_area", "figure": "tcam_array.area_um2", "config": "array"}
    datasheet.check_corners([row], values_of("array_area", [("tt", 3600.0, "CI run of abc1234")]))
