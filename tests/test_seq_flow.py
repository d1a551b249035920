import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import seq_flow  # noqa: E402
from seq_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq_flow"


def case(name):
    return seq_flow.read_report(CASES / name)


# TIMING

def test_timing_reads_slow_corner():
    assert seq_flow.parse_timing(case("timing_slow.log")) == (9.4037, 0.3105)


def test_timing_reads_fast_corner():
    assert seq_flow.parse_timing(case("timing_fast.log")) == (9.7523, 0.1011)


def test_timing_keeps_negative_slack():
    text = case("timing_slow.log").replace("worst slack min 0.3105", "worst slack min -0.0420")
    assert seq_flow.parse_timing(text) == (9.4037, -0.042)


@pytest.mark.parametrize("old, new, words", [
    ("worst slack max 9.4037\n", "", "found 0"),
    ("worst slack min 0.3105", "worst slack min 0.3105\nworst slack min 0.5000", "found 2"),
    ("worst slack max 9.4037", "worst slack max 9.4O37", "not a number"),
    ("worst slack max 9.4037", "worst slack max INF", "no path"),
    ("check_setup clean", "check_setup failed", "not clean"),
    ("check_setup clean\n", "", "not clean"),
])
def test_timing_rejects_garbled_log(old, new, words):
    text = case("timing_slow.log")
    assert old in text
    with pytest.raises(FlowError, match=words):
        seq_flow.parse_timing(text.replace(old, new))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        seq_flow.read_report(tmp_path / "timing_slow.log")


# WORST OVER CORNERS

def test_worst_picks_each_slack_from_its_own_corner():
    slacks = {"slow": (9.4037, 0.3105), "fast": (9.7523, 0.1011)}
    assert seq_flow.worst_over_corners(slacks) == (9.4037, 0.1011)


def test_worst_does_not_depend_on_corner_order():
    slacks = {"fast": (2.5, -0.2), "slow": (-1.5, 0.4)}
    assert seq_flow.worst_over_corners(slacks) == (-1.5, -0.2)
    assert seq_flow.worst_over_corners(dict(reversed(slacks.items()))) == (-1.5, -0.2)


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        seq_flow.worst_over_corners({})


# ROUTER

def test_route_takes_final_count_not_first_iteration():
    assert seq_flow.parse_route_drc(case("route.json")) == 0


def test_route_reads_nonzero_count():
    text = case("route.json").replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 7')
    assert seq_flow.parse_route_drc(text) == 7


@pytest.mark.parametrize("text, words", [
    ('{"detailedroute__route__drc_errors__iter:0": 16}', "no violation count"),
    ('{"detailedroute__route__drc_errors": "3"}', "no violation count"),
    ('{"detailedroute__route__drc_errors": -1}', "no violation count"),
    ('[0]', "no violation count"),
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
    ('', "not JSON"),
])
def test_route_rejects_garbled_metrics(text, words):
    with pytest.raises(FlowError, match=words):
        seq_flow.parse_route_drc(text)


# KLAYOUT DRC

def test_klayout_counts_every_marker():
    assert seq_flow.parse_klayout_drc(case("drc_density.lyrdb")) == 15


def test_klayout_reads_clean_report():
    assert seq_flow.parse_klayout_drc(case("drc_clean.lyrdb")) == 0


def test_klayout_rejects_truncated_report():
    text = case("drc_density.lyrdb")
    with pytest.raises(FlowError, match="not a report database"):
        seq_flow.parse_klayout_drc(text[: len(text) // 2])


def test_klayout_rejects_report_without_rules():
    text = '<?xml version="1.0"?>\n<report-database><categories/><items/></report-database>\n'
    with pytest.raises(FlowError, match="names no rule"):
        seq_flow.parse_klayout_drc(text)


def test_klayout_rejects_other_xml():
    with pytest.raises(FlowError, match="lacks"):
        seq_flow.parse_klayout_drc('<?xml version="1.0"?>\n<testsuite><items/></testsuite>\n')
