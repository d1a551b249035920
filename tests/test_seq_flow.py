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

SLOW = seq_flow.Slack(setup=9.4002, clocked=38.2295, bound=9.4002, hold=0.3127)
FAST = seq_flow.Slack(setup=9.7538, clocked=39.1653, bound=9.7538, hold=0.1001)


def test_timing_reads_slow_corner():
    assert seq_flow.parse_timing(case("timing_slow.log")) == SLOW


def test_timing_reads_fast_corner():
    assert seq_flow.parse_timing(case("timing_fast.log")) == FAST


def test_timing_keeps_negative_slack():
    text = case("timing_slow.log").replace("worst slack min 0.3127", "worst slack min -0.0420")
    assert seq_flow.parse_timing(text).hold == -0.042


def test_timing_takes_worst_setup_from_clocked_path():
    text = case("timing_slow.log").replace("worst slack max 9.4002", "worst slack max 2.5000")
    text = text.replace("clocked slack max 38.2295", "clocked slack max 2.5000")
    assert seq_flow.parse_timing(text) == SLOW._replace(setup=2.5, clocked=2.5)


@pytest.mark.parametrize("old, new, words", [
    ("worst slack max 9.4002\n", "", "found 0"),
    ("worst slack min 0.3127", "worst slack min 0.3127\nworst slack min 0.5000", "found 2"),
    ("worst slack max 9.4002", "worst slack max 9.4O02", "not a number"),
    ("worst slack max 9.4002", "worst slack max INF", "no path"),
    ("clocked slack max 38.2295\n", "", "found 0"),
    ("bound slack max 9.4002", "bound slack max 12.0000", "neither"),
    ("worst slack max 9.4002", "worst slack max 38.2295", "neither"),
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


# PARASITIC ANNOTATION

def test_annotation_excuses_unconnected_outputs_only():
    assert seq_flow.unannotated_drivers(case("timing_slow.log")) == []


def test_annotation_finds_driver_without_parasitics():
    text = case("timing_slow.log").replace("unconnected output clkload1/Y\n", "")
    assert seq_flow.unannotated_drivers(text) == ["clkload1/Y"]
    with pytest.raises(FlowError, match="1 driven nets have no parasitics: clkload1/Y"):
        seq_flow.parse_timing(text)


def test_annotation_finds_partly_annotated_driver():
    text = case("timing_fast.log").replace(
        "Found 0 partially unannotated drivers.\n",
        "Found 2 partially unannotated drivers.\n _37_/Y\n  pu$_DFF_PN0_/D\n  place18/A\n place18/X\n  ready_q$_DFF_PN0_/RESET_B\n")
    assert seq_flow.unannotated_drivers(text) == ["_37_/Y", "place18/X"]


@pytest.mark.parametrize("old, new, words", [
    ("Found 3 unannotated drivers.", "Found 4 unannotated drivers.", "lists 3 drivers"),
    ("Found 3 unannotated drivers.", "Found 2 unannotated drivers.", "lists 3 drivers"),
    (" clkload1/Y\n", "clkload1/Y\n", "unparsed line"),
    (" clkload1/Y\n", " clkload1/Y extra\n", "unparsed line"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.", "lists 0 drivers"),
    ("Found 0 partially unannotated drivers.\n", "", "missing or garbled"),
    ("Found 3 unannotated drivers.\n", "", "missing or garbled"),
])
def test_annotation_rejects_garbled_report(old, new, words):
    text = case("timing_slow.log")
    assert old in text
    with pytest.raises(FlowError, match=words):
        seq_flow.unannotated_drivers(text.replace(old, new))


def test_annotation_report_twice_fails():
    text = case("timing_slow.log")
    with pytest.raises(FlowError, match="missing or garbled"):
        seq_flow.unannotated_drivers(text + text)


# WORST OVER CORNERS

def test_worst_picks_each_slack_from_its_own_corner():
    assert seq_flow.worst_over_corners({"slow": SLOW, "fast": FAST}) == seq_flow.Slack(9.4002, 38.2295, 9.4002, 0.1001)


def test_worst_does_not_depend_on_corner_order():
    slacks = {"fast": seq_flow.Slack(2.5, 2.5, 8.0, -0.2), "slow": seq_flow.Slack(-1.5, 30.0, -1.5, 0.4)}
    expected = seq_flow.Slack(-1.5, 2.5, -1.5, -0.2)
    assert seq_flow.worst_over_corners(slacks) == expected
    assert seq_flow.worst_over_corners(dict(reversed(slacks.items()))) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        seq_flow.worst_over_corners({})


# RC CORNERS

def test_spread_reads_capacitance_and_resistance():
    capacitance, resistance = seq_flow.rc_spread(case("rcx_nom.rules"), case("rcx_max.rules"))
    assert capacitance == pytest.approx(1.1, abs=1e-9)
    assert resistance == pytest.approx(1.2, abs=1e-9)


def test_spread_in_reverse_is_the_inverse():
    capacitance, resistance = seq_flow.rc_spread(case("rcx_max.rules"), case("rcx_nom.rules"))
    assert capacitance == pytest.approx(1 / 1.1, abs=1e-9)
    assert resistance == pytest.approx(1 / 1.2, abs=1e-9)


@pytest.mark.parametrize("old, new, words", [
    ("Metal 1 OVER 0\n", "Metal 1 UNDER 2\n", "differ at line"),
    ("0.18 0.00011 0.000022 0.00048", "0.18 0.00011 0.00048", "unparsed"),
    ("0.18 0.00011 0.000022 0.00048", "0.36 0.00011 0.000022 0.00048", "unparsed"),
    ("0.18 0.00011 0.000022 0.00048", "0.18 0.00011 0.000O22 0.00048", "unparsed"),
    ("END DIST\n\nEND DensityModel", "END DIST\n\n\nEND DensityModel", "differ in length"),
])
def test_spread_rejects_garbled_rules(old, new, words):
    text = case("rcx_max.rules")
    assert old in text
    with pytest.raises(FlowError, match=words):
        seq_flow.rc_spread(case("rcx_nom.rules"), text.replace(old, new))


def test_spread_without_capacitance_fails():
    text = case("rcx_nom.rules")
    for old in ("0.18 0.0001 0.00002 0.0004", "2.16 0 0.00003 0.0004"):
        text = text.replace(old, old.split()[0] + " 0 0 0.0004")
    with pytest.raises(FlowError, match="no capacitance"):
        seq_flow.rc_spread(text, text)


def test_slow_corner_takes_maximum_rc_and_fast_minimum():
    assert [(corner, library.name, rc) for corner, (library, rc) in seq_flow.CORNERS.items()] == [
        ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
        ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
    ]


SPEF_HEAD = '*DESIGN "sd_seq"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*D_NET net1 0.0031\n'


def test_spef_scales_each_quantity_by_its_own_factor():
    scaled = seq_flow.scale_spef(SPEF_HEAD, 1.1193, 0.829544)
    assert "*C_UNIT 1.1193 PF\n*R_UNIT 0.829544 OHM\n" in scaled
    assert scaled.replace("1.1193 PF", "1 PF").replace("0.829544 OHM", "1 OHM") == SPEF_HEAD


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF\n", ""),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 PF"),
])
def test_spef_with_other_units_fails(old, new):
    with pytest.raises(FlowError, match="cannot be scaled"):
        seq_flow.scale_spef(SPEF_HEAD.replace(old, new), 1.12, 1.17)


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
    markers = seq_flow.drc_markers(case("drc_density.lyrdb"))
    assert sum(markers.values()) == 15
    assert markers["AFil.g/g1"] == 1 and markers["M1.b"] == 0


def test_klayout_reads_clean_report():
    markers = seq_flow.drc_markers(case("drc_clean.lyrdb"))
    assert sum(markers.values()) == 0 and "M1.b" in markers


def test_klayout_rejects_truncated_report():
    text = case("drc_density.lyrdb")
    with pytest.raises(FlowError, match="not a report database"):
        seq_flow.drc_markers(text[: len(text) // 2])


def test_klayout_rejects_report_without_rules():
    text = '<?xml version="1.0"?>\n<report-database><categories/><items/></report-database>\n'
    with pytest.raises(FlowError, match="names no rule"):
        seq_flow.drc_markers(text)


def test_klayout_rejects_other_xml():
    with pytest.raises(FlowError, match="lacks"):
        seq_flow.drc_markers('<?xml version="1.0"?>\n<testsuite><items/></testsuite>\n')


def test_klayout_rejects_marker_of_unnamed_rule():
    text = case("drc_density.lyrdb").replace("<category>'GFil.g'</category>", "<category>'GFil.x'</category>")
    with pytest.raises(FlowError, match="does not name"):
        seq_flow.drc_markers(text)


MARKER = "<item><category>'M2.b'</category><cell>sd_seq</cell></item>"


def add_marker(text):
    return text.replace("<items>", "<items>" + MARKER, 1)


def test_density_markers_are_counted_apart():
    with_density = seq_flow.drc_markers(case("drc_density.lyrdb"))
    without_density = seq_flow.drc_markers(case("drc_clean.lyrdb"))
    assert seq_flow.split_density(with_density, without_density) == (0, 15)


def test_other_marker_is_a_violation_beside_density():
    with_density = seq_flow.drc_markers(add_marker(case("drc_density.lyrdb")))
    without_density = seq_flow.drc_markers(add_marker(case("drc_clean.lyrdb")))
    assert seq_flow.split_density(with_density, without_density) == (1, 15)


def test_density_runs_swapped_fail():
    with_density = seq_flow.drc_markers(case("drc_density.lyrdb"))
    without_density = seq_flow.drc_markers(case("drc_clean.lyrdb"))
    with pytest.raises(FlowError, match="no rule of its own"):
        seq_flow.split_density(without_density, with_density)


@pytest.mark.parametrize("with_marker", [True, False])
def test_density_runs_that_disagree_fail(with_marker):
    density_text, clean_text = case("drc_density.lyrdb"), case("drc_clean.lyrdb")
    if with_marker:
        density_text = add_marker(density_text)
    else:
        clean_text = add_marker(clean_text)
    with pytest.raises(FlowError, match="disagree on"):
        seq_flow.split_density(seq_flow.drc_markers(density_text), seq_flow.drc_markers(clean_text))


def test_density_run_missing_a_rule_fails():
    with_density = seq_flow.drc_markers(case("drc_density.lyrdb"))
    without_density = seq_flow.drc_markers(case("drc_clean.lyrdb"))
    del with_density["M1.b"]
    with pytest.raises(FlowError, match="lacks"):
        seq_flow.split_density(with_density, without_density)


# RESET TEST OF THE ROUTED NETLIST

def test_reset_reads_count():
    assert seq_flow.parse_reset(case("reset.txt")) == 0


def test_reset_reads_nonzero_count():
    text = case("reset.txt").replace("unknown_outputs = 0", "unknown_outputs = 3")
    assert seq_flow.parse_reset(text) == 3


@pytest.mark.parametrize("old, new, words", [
    ("unknown_outputs = 0\n", "", "printed 0"),
    ("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 0", "printed 2"),
    ("unknown_outputs = 0", "unknown_outputs = x", "unparsed"),
    ("unknown_outputs = 0", "unknown_outputs = 0\nseq_reset: vvp exited with 1", "unparsed"),
    ("case 5:", "\ncase 5:", "unparsed"),
])
def test_reset_rejects_garbled_output(old, new, words):
    text = case("reset.txt")
    assert old in text
    with pytest.raises(FlowError, match=words):
        seq_flow.parse_reset(text.replace(old, new))


def test_reset_of_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="(?s)exited with 1.*no netlist"):
        seq_flow.run_reset(tmp_path / "6_final.v", tmp_path)


def test_reset_without_cases_fails():
    with pytest.raises(FlowError, match="no case"):
        seq_flow.parse_reset("unknown_outputs = 0\n")
