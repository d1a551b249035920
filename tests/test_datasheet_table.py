import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_table"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def build(case):
    corners, lines, report = datasheet_table.build(case / "run", case / "limits.toml", case / "config.toml")
    return corners, {cells[0]: cells[1:] for cells in lines}, report


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER

def test_worst_at_each_corner(case):
    corners, rows, report = build(case)
    assert corners == ["tt", "slow_cold", "fast_hot"]
    assert report["verdict"] == "OPEN"
    assert rows["gain_error"][:4] == ["-0.5 to 0.5 %", "-0.3", "0.4", "-0.45"]
    assert rows["wake"][:4] == ["at most 2 us", "1.5", "1.7", "1.15"]
    assert rows["phase_margin"][:4] == ["at least 55 deg", "60", "58", "62"]
    assert rows["drift (stretch)"][1:4] == ["-2.67", "-1.99", "-4.76"]
    assert rows["iq"][1:4] == ["147.8", "n/a", "n/a"]


def test_project_rows(case):
    rows = build(case)[1]
    assert rows["model_step"] == ["at most 500 ns", "163.7", "151.7", "171", "model"]
    with pytest.raises(TableError, match="model_step"):
        datasheet_table.build(case / "run", case / "limits.toml")


def test_sources(case):
    rows = build(case)[1]
    assert rows["wake"][-1] == "sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven"
    assert rows["iq"][-1] == "sd_core extracted, sd_ls schematic"
    assert rows["phase_margin"][-1] == "sd_core extracted, sd_ls schematic"
    assert rows["startup"][-1] == "schematic (sd_por)"
    assert rows["model_agreement"][-1] == "model"
    assert rows["sequencer_bench"][-1] == "logic bench"


def test_worst_in_both_orders(case):
    values = case / "run" / "spec" / "values.csv"
    edit(values, "wake,tt x4=0,1.2,us,schematic\nwake,tt x4=1,1.5,us,schematic",
         "wake,tt x4=1,1.5,us,schematic\nwake,tt x4=0,1.2,us,schematic")
    edit(values, "phase_margin,slow_cold x4=0,58,deg,schematic\nphase_margin,slow_cold x4=1,66,deg,schematic",
         "phase_margin,slow_cold x4=1,66,deg,schematic\nphase_margin,slow_cold x4=0,58,deg,schematic")
    rows = build(case)[1]
    assert rows["wake"][1] == "1.5"
    assert rows["phase_margin"][2] == "58"


def test_rst_output(case, tmp_path):
    output = tmp_path / "table.rst"
    assert datasheet_table.main(["datasheet_table.py", str(case / "run"), str(output), "--limits", str(case / "limits.toml"),
                                 "--config", str(case / "config.toml")]) == 0
    text = output.read_text()
    assert text.startswith(".. Written by tools/datasheet_table.py")
    assert "\n.. list-table:: " in text
    assert "``signoff run signoff/segue.toml`` (SIGNOFF OPEN)" in text
    assert "   * - gain_error\n     - -0.5 to 0.5 %\n     - -0.3\n     - 0.4\n     - -0.45\n" in text


# BROKEN INPUT

def test_notes_follow_their_rows(case):
    corners, lines, report = datasheet_table.build(case / "run", case / "limits.toml", case / "config.toml",
                                                   ["gain_error=referred to the VCM pin", "wake=from EN"])
    rows = {cells[0]: cells[1:] for cells in lines}
    assert rows["gain_error, referred to the VCM pin"][:2] == ["-0.5 to 0.5 %", "-0.3"]
    assert rows["wake, from EN"][:2] == ["at most 2 us", "1.5"]
    assert "phase_margin" in rows


@pytest.mark.parametrize("notes, words", [
    (["gain_error"], "not ROW=TEXT"),
    (["gain_error= "], "not ROW=TEXT"),
    (["=referred to the VCM pin"], "not ROW=TEXT"),
    (["gain=referred to the VCM pin"], "names no row"),
    (["gain_error=one", "gain_error=two"], "two notes"),
])
def test_garbled_notes_fail(case, notes, words):
    with pytest.raises(TableError, match=words):
        datasheet_table.build(case / "run", case / "limits.toml", case / "config.toml", notes)


@pytest.mark.parametrize("file, old, new, words", [
    ("spec/values.csv", "iq,tt,147.8,", "iq,tt,14x7.8,", "not a number"),
    ("spec/values.csv", "iq,tt,147.8,uA,schematic", "iq,tt,147.8,uA", "4 fields"),
    ("spec/values.csv", "wake,tt x4=0,", "wake,typical x4=0,", "no known corner"),
    ("spec/values.csv", "iq,tt,", "iq_total,tt,", "not in the limits"),
    ("spec/values.csv", "iq,tt,147.8,uA", "iq,tt,147.8,mA", "unit"),
    ("spec/values.csv", "iq,tt,147.8,uA,schematic", "iq,tt,147.8,uA,drawn", "netlist"),
    ("spec/values.csv", "iq,tt,147.8,uA,schematic\n", "", "iq has no figure"),
    ("spec/values.csv", "wake,slow_cold x4=0,1.7,us,schematic\nwake,slow_cold x4=1,1.3,us,schematic\n", "",
     "no figure at slow_cold"),
    ("spec/values.csv", "sequencer_bench,tt,0,,configured", "sequencer_bench,tt,0,,configured\nsequencer_bench,fast_hot,0,,configured",
     "does not name"),
    ("spec/values.csv", "row,where,value", "row,place,value", "header"),
    ("spec/table.md", "| Quiescent supply current | at most 250 | 147.8 |", "| Quiescent supply current | at most 250 |", "8 cells"),
    ("spec/table.md", "| 1.7 | us | slow_cold x4=0 | 1.1 | 1.7 | met on the schematic |",
     "|  | us |  |  |  | not measured |", "no figure"),
    ("spec/table.md", "| Phase margin at x1 and x4 | at least 55 | 58 |", "| Phase margin at x1 and x4 | at least 55 | 60 |",
     "worst"),
    ("spec/table.md", "| Row | Limit | Worst |", "| Name | Limit | Worst |", "not a signoff spec table"),
    ("report.json", '"verdict": "OPEN",', '"verdict": "OPEN"', "report.json"),
    ("report.json", '"not_run": []', '"not_run": ["spec"]', "not run"),
    ("spec/startup/slow_cold/cells.spice", ".subckt sd_por", ".subckt por", "no cell"),
])
def test_garbled_input_fails(case, file, old, new, words):
    edit(case / "run" / file, old, new)
    with pytest.raises(TableError, match=words):
        build(case)


@pytest.mark.parametrize("file", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_file_fails(case, file):
    (case / "run" / file).unlink()
    with pytest.raises(TableError, match="no such file"):
        build(case)


def test_missing_run_folder_fails(case):
    shutil.rmtree(case / "run" / "spec" / "hold")
    with pytest.raises(TableError, match="no run folder"):
        build(case)


def test_differing_runs_fail(case):
    edit(case / "run" / "spec" / "gain" / "tt_x4_0_sample_1" / "cells.spice", "sd_core, extracted by Magic", "sd_core")
    with pytest.raises(TableError, match="different cells"):
        build(case)


@pytest.mark.parametrize("old, new, source", [
    ("segue_drive_cosim\n+ params", "segue_drive\n+ params", "kit cells schematic"),
    ("xclk clk_buf CLK VDDS VSS sg13g2_buf_1\n", "xclk clk_buf CLK VDDS VSS sg13g2_buf_1\nxinner CLK sd_seq\n",
     "as kit cells and event-driven"),
    ("xdut VDD VDDD 0 VIN VCM OUT IREF EN RANGE CLK READY segue_drive_cosim",
     "xdut VDD VDDD 0 VIN VCM OUT IREF EN RANGE CLK READY segue_drive_cosim\nxkit CLK segue_drive", "as kit cells and event-driven"),
])
def test_sequencer_form_follows_the_top_level(case, old, new, source):
    edit(case / "run" / "spec" / "wake" / "tt_x4_1" / "run.sp", old, new)
    assert build(case)[1]["wake"][-1].endswith(source)


def test_missing_deck_fails(case):
    (case / "run" / "spec" / "iq" / "tt" / "run.sp").unlink()
    with pytest.raises(TableError, match="no such file"):
        build(case)


def test_runs_of_differing_sequencers_fail(case):
    folder = case / "run" / "spec" / "wake" / "tt_x4_0"
    shutil.copytree(case / "run" / "spec" / "wake" / "tt_x4_1", folder)
    edit(folder / "run.sp", "segue_drive_cosim\n+ params", "segue_drive\n+ params")
    with pytest.raises(TableError, match="different forms"):
        build(case)


def test_failure_writes_nothing(case, tmp_path, capsys):
    (case / "run" / "report.json").unlink()
    output = tmp_path / "table.rst"
    assert datasheet_table.main(["datasheet_table.py", str(case / "run"), str(output), "--limits", str(case / "limits.toml")]) == 1
    assert not output.exists()
    assert "no such file" in capsys.readouterr().err


def test_rounded_worst_near_its_limit_agrees():
    # 1.72724 printed as 1.7272 lies 0.27 from a 2.0 limit, where its margin differs by 1.5e-4
    assert datasheet_table.same_figure(1.7272, 1.72724)
    assert datasheet_table.same_figure(-0.084074, -0.0840745)
    assert not datasheet_table.same_figure(1.7272, 1.7372)
    assert not datasheet_table.same_figure(0.084074, -0.084074)
