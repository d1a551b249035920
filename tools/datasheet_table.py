import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"seq_tb", "seq_reset", "seq_flow"}
KIT_CELL = re.compile(r"sg13g2_\w+")
NETLISTS = {"schematic", "configured", "layout"}
CELL_HEADER = re.compile(r"\* (\w+)(, extracted by .+)?")


class TableError(Exception):
    pass


# LIMITS

class Row:
    def __init__(self, entry, corners):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about") or self.name
        self.stretch = entry.get("stretch", False)
        self.corners = entry.get("corners") or corners
        self.bench = self.figure.rpartition(".")[0]
        if self.minimum is None and self.maximum is None:
            raise TableError(f"row {self.name} has no limit")
        if unknown := [corner for corner in self.corners if corner not in corners]:
            raise TableError(f"row {self.name} names a corner that is not defined: {', '.join(unknown)}")

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None)

    def worst(self, values):
        return min(values, key=self.margin)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return f"at least {self.minimum:g}{unit}"


def same_figure(printed, value):
    """True where table.md's figure, rounded to five digits, is the value that values.csv gives."""
    return math.isclose(printed, value, rel_tol=1e-4, abs_tol=1e-12)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_limits(path):
    path, limits = read_toml(path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    try:
        rows = [Row(entry, corners) for entry in limits.get("spec", [])]
    except KeyError as error:
        raise TableError(f"{path}: a [[spec]] entry lacks {error}") from None
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return corners, rows


def read_project_rows(path, corners):
    """The configuration's own [[spec]] rows, which add to the locked ones."""
    path, config = read_toml(path)
    try:
        return [Row(entry, corners) for entry in config.get("spec", [])]
    except KeyError as error:
        raise TableError(f"{path}: a [[spec]] entry lacks {error}") from None


# RUN RESULTS

def read_values(path, rows, corners):
    """{row name: {corner: [values]}} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    by_name = {row.name: row for row in rows}
    found = {row.name: {} for row in rows}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}:1: the header is not row,where,value,unit,netlist")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 5:
            raise TableError(f"{path}:{number}: {len(words)} fields where 5 are needed")
        name, where, text, unit, netlist = words
        if name not in by_name:
            raise TableError(f"{path}:{number}: row {name} is not in the limits")
        corner = re.match(r"[^\s,]+", where)
        if not corner or corner[0] not in corners:
            raise TableError(f"{path}:{number}: '{where}' names no known corner")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: the value is not finite")
        if unit != by_name[name].unit:
            raise TableError(f"{path}:{number}: unit '{unit}' where the limits give '{by_name[name].unit}'")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: netlist '{netlist}' is none of {', '.join(sorted(NETLISTS))}")
        found[name].setdefault(corner[0], []).append(value)
    return found


def read_summary(path, rows):
    """{row name: worst value} from signoff's table.md, keyed by each row's about text."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    by_about = {row.about.replace("|", r"\|"): row for row in rows}
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |") or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise TableError(f"{path}:1: not a signoff spec table")
    worst = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if not line.startswith("|") or not line.endswith("|") or len(cells) != 8:
            raise TableError(f"{path}:{number}: not a row of 8 cells")
        row = by_about.get(cells[0])
        if row is None:
            raise TableError(f"{path}:{number}: '{cells[0]}' is no row of the limits")
        if cells[7].startswith("not measured") or not cells[2]:
            raise TableError(f"{path}:{number}: row {row.name} has no figure ({cells[7]})")
        try:
            worst[row.name] = float(cells[2])
        except ValueError:
            raise TableError(f"{path}:{number}: worst value {cells[2]} is not a number") from None
    return worst


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise TableError(f"{path}: no verdict, or no spec check")
    if "spec" in report.get("not_run", []):
        raise TableError(f"{path}: the spec check was not run")
    return report


def cells_of(run_file):
    """Cells of one run's cells.spice, as (extracted, schematic, kit) name lists."""
    lines = run_file.read_text().splitlines()
    extracted, schematic, kit = [], [], []
    for line, following in zip(lines, lines[1:]):
        header = CELL_HEADER.fullmatch(line.strip())
        if not header or not following.lower().startswith(f".subckt {header[1].lower()} "):
            continue
        if header[2]:
            extracted.append(header[1])
        elif KIT_CELL.fullmatch(header[1]):
            kit.append(header[1])
        else:
            schematic.append(header[1])
    if not (extracted or schematic or kit):
        raise TableError(f"{run_file}: no cell found")
    return tuple(sorted(extracted)), tuple(sorted(schematic)), bool(kit)


def reached(deck):
    """Subcircuits that a run's deck instantiates from its top level, by lower-case name."""
    if not deck.is_file():
        raise TableError(f"{deck}: no such file")
    uses, inside = {"": []}, [""]
    for line in deck.read_text().replace("\n+", " ").lower().splitlines():
        words = [word for word in line.split("params:")[0].split() if "=" not in word]
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside.append(words[1])
        elif words[0] == ".ends" and len(inside) > 1:
            inside.pop()
        elif words[0].startswith("x") and len(words) > 1:
            uses.setdefault(inside[-1], []).append(words[-1])
    found, todo = set(), list(uses[""])
    while todo:
        name = todo.pop()
        if name not in found:
            found.add(name)
            todo += uses.get(name, [])
    return found


def sequencer_of(runs):
    """How the runs simulated sd_seq: as kit cells, event-driven in Icarus, both or not at all."""
    forms = set()
    for run in runs:
        names = reached(run.with_name("run.sp"))
        forms.add(("sd_seq" in names, "sd_seq_cosim" in names))
    if len(forms) != 1:
        raise TableError(f"{runs[0].parent.parent.name}: its runs simulated the sequencer in different forms")
    return {(False, True): "sd_seq event-driven", (True, True): "sd_seq as kit cells and event-driven"}.get(forms.pop())


def source_of(spec_folder, row):
    """Where a row's figure comes from, read from the cells that its bench's runs simulated."""
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench in LOGIC_BENCHES:
        return "logic bench"
    runs = sorted(Path(spec_folder, row.bench).glob("*/cells.spice"))
    if not runs:
        raise TableError(f"{Path(spec_folder, row.bench)}: no run folder with a cells.spice")
    kinds = {cells_of(run) for run in runs}
    if len(kinds) != 1:
        raise TableError(f"bench {row.bench}: its runs simulated different cells")
    extracted, schematic, kit = kinds.pop()
    sequencer = sequencer_of(runs)
    plain = [*schematic] + ["kit cells"] * kit
    if not extracted:
        words = f"schematic ({', '.join(plain)})"
    else:
        words = f"{', '.join(extracted)} extracted"
        if plain:
            words += f", {', '.join(plain[:-1]) + ' and ' * (len(plain) > 1) + plain[-1]} schematic"
    return words + f", {sequencer}" * bool(sequencer)


# TABLE

def figure_text(value):
    return f"{value:.4g}"


def read_notes(texts, rows):
    """{row name: note} from NAME=TEXT arguments, each naming a row of the table once."""
    names = {row.name for row in rows}
    notes = {}
    for text in texts:
        name, equals, note = text.partition("=")
        if not equals or not name or not note.strip():
            raise TableError(f"note '{text}' is not ROW=TEXT")
        if name not in names:
            raise TableError(f"note '{text}' names no row of the table")
        if name in notes:
            raise TableError(f"row {name} has two notes")
        notes[name] = note.strip()
    return notes


def build(run_folder, limits_path, config_path=None, notes=()):
    run_folder = Path(run_folder)
    corners, rows = read_limits(limits_path)
    if config_path:
        rows += read_project_rows(config_path, corners)
    notes = read_notes(notes, rows)
    report = read_report(run_folder / "report.json")
    values = read_values(run_folder / "spec" / "values.csv", rows, corners)
    summary = read_summary(run_folder / "spec" / "table.md", rows)
    lines = []
    for row in rows:
        if row.name not in summary:
            raise TableError(f"row {row.name} is not in table.md")
        if not values[row.name]:
            raise TableError(f"row {row.name} has no figure in values.csv")
        if missing := [corner for corner in row.corners if corner not in values[row.name]]:
            raise TableError(f"row {row.name} has no figure at {', '.join(missing)}")
        if extra := [corner for corner in values[row.name] if corner not in row.corners]:
            raise TableError(f"row {row.name} has figures at {', '.join(extra)}, which it does not name")
        worst = {corner: row.worst(found) for corner, found in values[row.name].items()}
        overall = row.worst(worst.values())
        if not same_figure(summary[row.name], overall):
            raise TableError(f"row {row.name}: table.md gives {summary[row.name]:g} as worst, values.csv {overall:g}")
        label = row.name + " (stretch)" * row.stretch + (f", {notes[row.name]}" if row.name in notes else "")
        cells = [label, row.limit_text()]
        cells += [figure_text(worst[corner]) if corner in worst else "n/a" for corner in corners]
        cells.append(source_of(run_folder / "spec", row))
        lines.append(cells)
    return corners, lines, report


def rst(corners, lines, report):
    name = report.get("name", "")
    caption = (f"Worst figure at each corner over samples and conditions, from ``signoff run signoff/{name}.toml``"
               f" (SIGNOFF {report['verdict']})")
    text = [".. Written by tools/datasheet_table.py (make datasheet-table) from a signoff run.", "",
            f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [["Row", "Limit", *corners, "Source"], *lines]:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_table.py")
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/segue")
    parser.add_argument("output", help="the reStructuredText file to write")
    parser.add_argument("--limits", default="signoff/segue.limits.toml")
    parser.add_argument("--config", help="a configuration whose own [[spec]] rows are added, such as signoff/segue.toml")
    parser.add_argument("--note", action="append", default=[], metavar="ROW=TEXT",
                        help="words added to a row's name in the table, such as the point that its figure is referred to")
    args = parser.parse_args(argv[1:])
    try:
        table = rst(*build(args.run, args.limits, args.config, args.note))
    except TableError as error:
        print(f"datasheet_table.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(table)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
