#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
DRC_DECK = FLOW_HOME / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"

RESULTS = WORK / "results" / "ihp-sg13g2" / "sd_seq" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sd_seq" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sd_seq" / "base"

CORNERS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# REPORT PARSING
def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def parse_timing(text):
    """Worst setup and hold slack in ns from the log of flow/seq_sta.tcl."""
    checks = re.findall(r"^check_setup (\S+)$", text, re.MULTILINE)
    if checks != ["clean"]:
        raise FlowError(f"constraints not clean: check_setup lines {checks}")
    slack = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {lines[0]!r}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"worst slack {kind} is {lines[0]!r}, so no path was timed")
        slack[kind] = value
    return slack["max"], slack["min"]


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


def parse_klayout_drc(text):
    """Marker count of a KLayout report database, with at least one rule in it."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("DRC report lacks its categories or items")
    if not categories.findall("category"):
        raise FlowError("DRC report names no rule, so the deck did not run")
    return len(items.findall("item"))


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(pair[0] for pair in slacks.values())
    hold = min(pair[1] for pair in slacks.values())
    return setup, hold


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


def run_drc(env):
    # The deck's global density rules are left out, because the chip's fill meets them
    # and a 93 um block alone cannot.
    report = REPORTS / "6_drc.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={RESULTS / '6_final.gds'}", "-rd", f"report_file={report}",
         "-rd", "densityRules=false", "-r", str(DRC_DECK)], LOGS / "6_drc.log", env)
    return parse_klayout_drc(read_report(report))


def run_timing(corner, env):
    env = dict(env, SEQ_LIB=str(CORNERS[corner]), SEQ_ODB=str(RESULTS / "6_final.odb"),
               SEQ_SPEF=str(RESULTS / "6_final.spef"), SEQ_SDC=str(FLOW_DIR / "sd_seq.sdc"))
    log = WORK / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW_DIR / "seq_sta.tcl")], log, env)
    return parse_timing(read_report(log))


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
    drc_violations = run_drc(env)
    slacks = {corner: run_timing(corner, env) for corner in CORNERS}
    setup, hold = worst_over_corners(slacks)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"router {route_violations}, KLayout {drc_violations}; {cell_count()}; "
          f"wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    print(f"violations = {route_violations + drc_violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"seq_flow: {error}")
