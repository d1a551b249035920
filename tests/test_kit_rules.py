import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'tools'))
import kit_rules  # noqa: E402

ACTIV, PSD, NWELL, M1, M2, M3, TM2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('t')
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / 'tools' / 'kit_rules.py'), str(path)],
                          capture_output=True, text=True)


def tie(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.1, -0.1, x + 1.1, 1.1)]


# LATCH-UP
@pytest.mark.parametrize('gap, count', [(18.0, 0), (22.0, 1)])
def test_tie_reach(tmp_path, gap, count):
    gds = draw(tmp_path / 'lu.gds', [(ACTIV, 0, 0, 1, 1)] + tie(1 + gap))
    assert kit_rules.measure(gds)['LU.b'] == count
    assert run(gds).returncode == (1 if count else 0)


def test_far_part_of_a_long_area_counts(tmp_path):
    gds = draw(tmp_path / 'long.gds', [(ACTIV, 0, 0, 40, 1)] + tie(-2))
    assert kit_rules.measure(gds)['LU.b'] == 1


def test_area_in_a_well_is_exempt(tmp_path):
    gds = draw(tmp_path / 'well.gds', [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)] + tie(40))
    assert kit_rules.measure(gds)['LU.b'] == 0


# WIDE METAL
@pytest.mark.parametrize('space, count', [(0.25, 0), (0.20, 1)])
@pytest.mark.parametrize('wide_first', [True, False])
def test_metal1_beside_a_wide_line(tmp_path, space, count, wide_first):
    wide, narrow = (0, 0, 0.5, 5), (0.5 + space, 0, 0.5 + space + 0.2, 5)
    if not wide_first:
        wide, narrow = (0, 0, 0.2, 5), (0.2 + space, 0, 0.2 + space + 0.5, 5)
    gds = draw(tmp_path / 'm1.gds', [(M1, *wide), (M1, *narrow)])
    assert kit_rules.measure(gds)['M1.wide'] == count


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    gds = draw(tmp_path / 'narrow.gds', [(M1, 0, 0, 0.25, 5), (M1, 0.45, 0, 0.65, 5),
                                         (M1, 5, 0, 5.5, 0.8), (M1, 5.7, 0, 5.9, 0.8)])
    figures = kit_rules.measure(gds)
    assert figures['M1.wide'] == 0
    assert run(gds).returncode == 0


@pytest.mark.parametrize('run_length, count', [(0.8, 0), (1.5, 1)])
def test_metal1_run_length(tmp_path, run_length, count):
    gds = draw(tmp_path / 'run.gds', [(M1, 0, 0, 0.5, 5), (M1, 0.7, 0, 0.9, run_length)])
    assert kit_rules.measure(gds)['M1.wide'] == count


@pytest.mark.parametrize('space, count', [(0.25, 0), (0.23, 1)])
def test_metal2_space(tmp_path, space, count):
    gds = draw(tmp_path / 'm2.gds', [(M2, 0, 0, 0.5, 5), (M2, 0.5 + space, 0, 0.7 + space, 5)])
    assert kit_rules.measure(gds)['M2.wide'] == count


@pytest.mark.parametrize('space, count', [(0.65, 0), (0.5, 1)])
def test_metal3_over_ten_microns(tmp_path, space, count):
    gds = draw(tmp_path / 'm3.gds', [(M3, 0, 0, 12, 12), (M3, 12 + space, 0, 12.3 + space, 12)])
    figures = kit_rules.measure(gds)
    assert figures['M3.wide10'] == count
    assert figures['M3.wide'] == 0


@pytest.mark.parametrize('space, count', [(5.5, 0), (4.0, 1)])
def test_top_metal2(tmp_path, space, count):
    gds = draw(tmp_path / 'tm2.gds', [(M1, 0, 0, 1, 1), (TM2, 0, 0, 6, 60), (TM2, 6 + space, 0, 8 + space, 60)])
    assert kit_rules.measure(gds)['TM2.wide'] == count
    assert run(gds).returncode == (1 if count else 0)


# INPUTS
def test_missing_input_fails(tmp_path):
    result = run(tmp_path / 'none.gds')
    assert result.returncode != 0
    assert 'no such file' in result.stderr


def test_garbled_input_fails(tmp_path):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'\x00\x06\x00\x02garbage that is no stream')
    result = run(path)
    assert result.returncode != 0
    assert 'unreadable' in result.stderr


def test_empty_layout_fails(tmp_path):
    gds = draw(tmp_path / 'empty.gds', [])
    assert run(gds).returncode != 0
