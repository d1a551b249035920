#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
DRC_DECK = FLOW_HOME / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
KIT_RCX = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "librelane" / "openrcx"
RESET_TEST = ROOT / "benches" / "seq" / "seq_reset.sh"

RESULTS = WORK / "results" / "ihp-sg13g2" / "sd_seq" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sd_seq" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sd_seq" / "base"

# Liberty and RC corner of each timing run
CORNERS = {
    "slow": (LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    "fast": (LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
}

Slack = namedtuple("Slack", "setup clocked bound hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT PARSING
def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def one_slack(text, label):
    lines = re.findall(rf"^{label} (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise FlowError(f"expected one '{label}' line, found {len(lines)}")
    try:
        value = float(lines[0])
    except ValueError:
        raise FlowError(f"{label} is not a number: {lines[0]!r}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{label} is {lines[0]!r}, so no path was timed")
    return value


def unannotated_drivers(text):
    """Drivers that have a net but no parasitics, from report_parasitic_annotation and the
    'unconnected output' lines of flow/seq_sta.tcl."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.fullmatch(r"Found \d+ unannotated drivers\.", line)]
    partial_heads = [index for index, line in enumerate(lines)
                     if re.fullmatch(r"Found \d+ partially unannotated drivers\.", line)]
    if len(heads) != 1 or len(partial_heads) != 1 or partial_heads[0] < heads[0]:
        raise FlowError("the parasitic annotation report is missing or garbled")
    head, partial_head = heads[0], partial_heads[0]

    unannotated = []
    for line in lines[head + 1:partial_head]:
        found = re.fullmatch(r" (\S+)", line)
        if not found:
            raise FlowError(f"unparsed line in the annotation report: {line!r}")
        unannotated.append(found[1])
    if len(unannotated) != int(re.search(r"\d+", lines[head])[0]):
        raise FlowError(f"'{lines[head]}' lists {len(unannotated)} drivers")

    # Each partially annotated driver is followed by its loads, indented by two spaces.
    partial = []
    for line in lines[partial_head + 1:]:
        if found := re.fullmatch(r" (\S+)", line):
            partial.append(found[1])
        elif not (partial and re.fullmatch(r"  \S+", line)):
            break
    if len(partial) != int(re.search(r"\d+", lines[partial_head])[0]):
        raise FlowError(f"'{lines[partial_head]}' lists {len(partial)} drivers")

    unconnected = set(re.findall(r"^unconnected output (\S+)$", text, re.MULTILINE))
    return [name for name in unannotated if name not in unconnected] + partial


def parse_timing(text):
    """Slack in ns from the log of flow/seq_sta.tcl, which must have every connected net annotated."""
    if missing := unannotated_drivers(text):
        raise FlowError(f"{len(missing)} driven nets have no parasitics: {', '.join(missing[:5])}")
    checks = re.findall(r"^check_setup (\S+)$", text, re.MULTILINE)
    if checks != ["clean"]:
        raise FlowError(f"constraints not clean: check_setup lines {checks}")
    slack = Slack(
        setup=one_slack(text, "worst slack max"),
        clocked=one_slack(text, "clocked slack max"),
        bound=one_slack(text, "bound slack max"),
        hold=one_slack(text, "worst slack min"),
    )
    # Both are printed to 0.1 ps, so a larger difference means that a kind of path was missed.
    if abs(min(slack.clocked, slack.bound) - slack.setup) > 1.5e-4:
        raise FlowError(f"worst setup slack {slack.setup} is neither the clocked ({slack.clocked}) "
                        f"nor the bound's ({slack.bound})")
    return slack


def parse_route_drc(text):
    """The detailed router's violation count from its metrics file 5_2_route.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics have no violation count (got {count!r})")
    return count


def drc_markers(text):
    """Marker count of each rule in a KLayout report database, rules without markers included."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("DRC report lacks its categories or items")
    rules = [category.findtext("name") for category in categories.findall("category")]
    if not rules:
        raise FlowError("DRC report names no rule, so the deck did not run")
    markers = Counter({rule: 0 for rule in rules})
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in markers:
            raise FlowError(f"DRC marker of a rule the report does not name: {rule!r}")
        markers[rule] += 1
    return markers


def split_density(with_density, without_density):
    """Markers of the other rules and of the density rules, from the deck's two runs. The
    density rules are those that only the run with densityRules=true names."""
    density_rules = with_density.keys() - without_density.keys()
    if not density_rules:
        raise FlowError("the run with density rules names no rule of its own")
    if missing := without_density.keys() - with_density.keys():
        raise FlowError(f"the run with density rules lacks {sorted(missing)[:3]}")
    if changed := sorted(rule for rule in without_density if with_density[rule] != without_density[rule]):
        raise FlowError(f"the two DRC runs disagree on {changed[:3]}")
    return sum(without_density.values()), sum(with_density[rule] for rule in density_rules)


def rc_spread(nominal, corner):
    """Median ratio of a corner's OpenRCX rules to the nominal ones, as (capacitance, resistance).
    Both sets must have the same tables. Coupling and ground capacitance are pooled, and the
    resistance tables (RESOVER) give resistance only."""
    nominal_lines, corner_lines = nominal.splitlines(), corner.splitlines()
    if len(nominal_lines) != len(corner_lines):
        raise FlowError("the RC rule sets differ in length")
    capacitance, resistance = [], []
    table = None
    for number, (line, other) in enumerate(zip(nominal_lines, corner_lines), 1):
        fields, other_fields = line.split(), other.split()
        if not re.fullmatch(NUMBER, (fields or [""])[0]):
            if fields != other_fields:
                raise FlowError(f"the RC rule sets differ at line {number}")
            if fields[:1] == ["Metal"] and len(fields) >= 3:
                table = fields[2]
            continue
        try:
            values, other_values = [float(field) for field in fields], [float(field) for field in other_fields]
        except ValueError:
            raise FlowError(f"unparsed RC rule at line {number}: {line!r} or {other!r}") from None
        if table is None or len(values) != 4 or len(other_values) != 4 or values[0] != other_values[0]:
            raise FlowError(f"unparsed RC rule at line {number}: {line!r} or {other!r}")
        if table != "RESOVER":
            capacitance += [other_values[column] / values[column] for column in (1, 2)
                            if values[column] > 0 and other_values[column] > 0]
        if values[3] > 0 and other_values[3] > 0:
            resistance.append(other_values[3] / values[3])
    if not capacitance or not resistance:
        raise FlowError("the RC rule sets hold no capacitance or no resistance")
    return statistics.median(capacitance), statistics.median(resistance)


def scale_spef(text, capacitance, resistance):
    """The SPEF with every capacitance and resistance scaled, through its unit lines."""
    for key, unit, factor in (("C_UNIT", "PF", capacitance), ("R_UNIT", "OHM", resistance)):
        text, count = re.subn(rf"^\*{key} 1 {unit}$", f"*{key} {factor:.6g} {unit}", text, flags=re.MULTILINE)
        if count != 1:
            raise FlowError(f"SPEF has {count} lines '*{key} 1 {unit}', so it cannot be scaled")
    return text


def parse_reset(text):
    """unknown_outputs from the output of benches/seq/seq_reset.sh."""
    cases, counts = 0, []
    for line in text.splitlines():
        if line.startswith("case "):
            cases += 1
        elif found := re.fullmatch(r"unknown_outputs = (\d+)", line):
            counts.append(int(found[1]))
        else:
            raise FlowError(f"unparsed line from the reset test: {line!r}")
    if not cases:
        raise FlowError("the reset test ran no case")
    if len(counts) != 1:
        raise FlowError(f"the reset test printed {len(counts)} unknown_outputs lines")
    return counts[0]


def worst_over_corners(slacks):
    """Worst of each slack over {corner: Slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return Slack(*(min(values) for values in zip(*slacks.values())))


# TOOLS
def run(command, log_path, env):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        tail = "".join(read_report(log_path).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}\n{tail}")


def tool_env():
    # HOME, XDG_RUNTIME_DIR and the temporary folder are set so that the tools write only below build/.
    # abc can hang with a long TMPDIR, so synthesis gets its own short one under /tmp.
    home = WORK / "home"
    runtime = WORK / "runtime"
    home.mkdir(parents=True)
    runtime.mkdir(mode=0o700)
    env = dict(os.environ)
    env.update({
        "HOME": str(home),
        "XDG_RUNTIME_DIR": str(runtime),
        "TMPDIR": "/tmp",
        "FLOW_HOME": str(FLOW_HOME),
        "PDK_ROOT": str(PDK_ROOT),
    })
    return env


def run_flow(env):
    make = ["make", f"--file={FLOW_HOME / 'Makefile'}", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={WORK}", "NUM_CORES=1"]
    run(make + ["finish"], WORK / "flow.log", env)


def run_drc(env, density):
    name = "6_drc_density" if density else "6_drc"
    report = REPORTS / f"{name}.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={RESULTS / '6_final.gds'}", "-rd", f"report_file={report}",
         "-rd", f"densityRules={'true' if density else 'false'}", "-r", str(DRC_DECK)], LOGS / f"{name}.log", env)
    return drc_markers(read_report(report))


def corner_spef(rc):
    # The flow's extraction rules are nominal only. Each corner scales them by the spread of the
    # kit's own min, nom and max rule sets, about 12% in capacitance and 17% in resistance.
    nominal = read_report(KIT_RCX / "ihp-sg13g2.nom.magic.rules")
    capacitance, resistance = rc_spread(nominal, read_report(KIT_RCX / f"ihp-sg13g2.{rc}.magic.rules"))
    path = WORK / f"6_final_{rc}.spef"
    path.write_text(scale_spef(read_report(RESULTS / "6_final.spef"), capacitance, resistance))
    return path, capacitance, resistance


def run_timing(corner, env):
    library, rc = CORNERS[corner]
    spef, capacitance, resistance = corner_spef(rc)
    env = dict(env, SEQ_LIB=str(library), SEQ_ODB=str(RESULTS / "6_final.odb"),
               SEQ_SPEF=str(spef), SEQ_SDC=str(FLOW_DIR / "sd_seq.sdc"))
    log = WORK / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW_DIR / "seq_sta.tcl")], log, env)
    print(f"{corner}: {rc} RC, C x {capacitance:.4f}, R x {resistance:.4f}", file=sys.stderr)
    return parse_timing(read_report(log))


def run_reset(netlist, work):
    # The flow writes 6_final.v without its physical-only cells (fill), so the netlist goes in unchanged.
    log = work / "reset.log"
    try:
        result = subprocess.run(["bash", str(RESET_TEST), str(netlist), str(work / "reset")], cwd=ROOT,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise FlowError(f"cannot run the reset test: {error.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the reset test exited with {result.returncode}, see {log}\n{result.stderr[-2000:]}")
    return parse_reset(result.stdout)


def cell_count():
    prefix = "finish__design__instance__count__class:"
    metrics = json.loads(read_report(LOGS / "6_report.json"))
    classes = {key[len(prefix):]: value for key, value in metrics.items() if key.startswith(prefix)}
    fill = classes.pop("fill_cell", 0)
    return f"{sum(classes.values())} cells and {fill} fill cells"


# MAIN
def main():
    start = time.monotonic()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = tool_env()

    run_flow(env)
    route_violations = parse_route_drc(read_report(LOGS / "5_2_route.json"))
    drc_violations, density_markers = split_density(run_drc(env, True), run_drc(env, False))
    slacks = {corner: run_timing(corner, env) for corner in CORNERS}
    worst = worst_over_corners(slacks)
    unknown_outputs = run_reset(RESULTS / "6_final.v", WORK)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, slack in slacks.items():
        print(f"{corner}: setup {slack.setup:.4f} ns (clocked {slack.clocked:.4f}, bound {slack.bound:.4f}), "
              f"hold {slack.hold:.4f} ns", file=sys.stderr)
    print(f"router {route_violations}, KLayout {drc_violations} and {density_markers} density; {cell_count()}; "
          f"wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    print(f"violations = {route_violations + drc_violations}")
    print(f"density_markers = {density_markers}")
    print(f"setup_slack_ns = {worst.setup:.4f}")
    print(f"setup_slack_clocked_ns = {worst.clocked:.4f}")
    print(f"setup_slack_bound_ns = {worst.bound:.4f}")
    print(f"hold_slack_ns = {worst.hold:.4f}")
    print(f"reset_unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"seq_flow: {error}")
