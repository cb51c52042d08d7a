"""Writes doc/wire_loads.rst from a `make wires` run: every row at 0.15 fF and 0.3 fF of wire load per net."""

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOADS = (0.15e-15, 0.3e-15)  # the corners' cwire, and the doubled value
HEADER = ["row", "where", "value", "unit", "netlist"]
SIGNOFF_STATUSES = (0, 1)  # 1: some row unmet or unmeasured, which the report shows


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    points: list  # the row's own sweep (at = {...}), one label per combination
    stretch: bool

    def margin(self, value):
        """Distance to the limit on the passing side, negative when missed."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {number(self.minimum)}")
        if self.maximum is not None:
            parts.append(f"at most {number(self.maximum)}")
        return " ".join([", ".join(parts), self.unit]).strip()


@dataclass
class Bench:
    name: str
    swept: bool  # has corners, so has wires


@dataclass
class Project:
    corners: list
    benches: dict
    rows: list
    wires: dict  # each corner's own cwire


@dataclass
class Figure:
    """The worst value of a row at one corner and one wire load, over the row's own sweep."""
    value: float | None = None
    margin: float | None = None
    point: str = ""
    missing: list = field(default_factory=list)  # points of the row's sweep with no value

    @property
    def measured(self):
        return self.value is not None and not self.missing


# CONFIGURATION

def read_configuration(path, root=ROOT):
    """Corners, benches and rows of a configuration, those of its included files first, as signoff lists them."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    corners, benches, rows, wires = [], {}, [], {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_configuration(root / include, root)
        corners += included.corners
        benches.update(included.benches)
        rows += included.rows
        wires.update(included.wires)
    for corner in data.get("corner", []):
        corners.append(corner["name"])
        wires[corner["name"]] = corner.get("params", {}).get("cwire")
    for bench in data.get("bench", []):
        benches[bench["name"]] = Bench(bench["name"], "no_corners" not in bench)
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise ResultsError(f"{path}: row {spec['name']} has no limit")
        bench, _, figure = spec["figure"].partition(".")
        rows.append(Row(name=spec["name"], bench=bench, figure=figure, unit=spec.get("unit", ""),
                        minimum=spec.get("min"), maximum=spec.get("max"), corners=spec.get("corners", []),
                        points=sweep_points(spec.get("at", {})), stretch=spec.get("stretch", False)))
    return Project(corners, benches, rows, wires)


def sweep_points(at):
    names = sorted(key for key in at if key != "cwire")
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [point_label({name: str(value) for name, value in zip(names, combination)})
            for combination in itertools.product(*values)]


def point_label(settings):
    """A label for a point of a row's sweep in which 125 and 125.0 are the same."""
    parts = []
    for name in sorted(settings):
        try:
            value = f"{float(settings[name]):g}"
        except ValueError:
            value = settings[name]
        parts.append(f"{name}={value}")
    return " ".join(parts)


def swept_benches(project):
    return [bench.name for bench in project.benches.values() if bench.swept]


# RESULTS

def read_values(path, project):
    """signoff's values.csv as {(row, corner, load index, point): [values]}."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    rows = {row.name: row for row in project.rows}
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise ResultsError(f"{path}: header {header}, expected {HEADER}")
        for line_number, line in enumerate(reader, start=2):
            if len(line) != len(HEADER):
                raise ResultsError(f"{path}:{line_number}: {len(line)} fields, expected {len(HEADER)}")
            name, where, text, unit, _ = line
            row = rows.get(name)
            if row is None:
                raise ResultsError(f"{path}:{line_number}: no row {name!r} in the configuration")
            if unit != row.unit:
                raise ResultsError(f"{path}:{line_number}: unit {unit!r}, the row's is {row.unit!r}")
            corner, load, point = parse_where(where, project, f"{path}:{line_number}")
            if corner in corners_of(row, project) and point not in row.points:
                raise ResultsError(f"{path}:{line_number}: {where!r} is not in the sweep of row {name}")
            try:
                value = float(text)
            except ValueError:
                raise ResultsError(f"{path}:{line_number}: value {text!r} is not a number") from None
            values.setdefault((name, corner, load, point), []).append(value)
    return values


def parse_where(where, project, place):
    words = where.split()
    if not words or words[0] not in project.corners:
        raise ResultsError(f"{place}: {where!r} names no corner of the configuration")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ResultsError(f"{place}: {word!r} in {where!r} is not NAME=VALUE")
        settings[name] = value
    if "cwire" not in settings:
        raise ResultsError(f"{place}: {where!r} has no cwire")
    try:
        load = float(settings.pop("cwire"))
    except ValueError:
        raise ResultsError(f"{place}: cwire in {where!r} is not a number") from None
    matches = [index for index, wire in enumerate(LOADS) if math.isclose(load, wire, rel_tol=1e-9)]
    if not matches:
        raise ResultsError(f"{place}: cwire {load:g} is neither of {', '.join(f'{wire:g}' for wire in LOADS)}")
    return words[0], matches[0], point_label(settings)


def read_status(path):
    """signoff's exit status; 0 and 1 leave a full values.csv, anything else means the run did not finish."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    text = path.read_text().strip()
    try:
        status = int(text)
    except ValueError:
        raise ResultsError(f"{path}: {text!r} is not an exit status") from None
    if status not in SIGNOFF_STATUSES:
        raise ResultsError(f"signoff sim exited with status {status} (see the log beside {path})")
    return status


def read_causes(path, project):
    """Hand-written causes of the misses and the missing figures at doubled wires, keyed ROW/CORNER."""
    path = Path(path)
    if not path.is_file():
        return {}
    with path.open("rb") as handle:
        causes = tomllib.load(handle)
    rows = {row.name: row for row in project.rows}
    for key, cause in causes.items():
        name, _, corner = key.partition("/")
        if name not in rows or corner not in corners_of(rows[name], project):
            raise ResultsError(f"{path}: {key!r} is no row and corner of the configuration")
        if not isinstance(cause, str) or not cause.strip():
            raise ResultsError(f"{path}: the cause of {key!r} is not a sentence")
    return causes


# FIGURES

def corners_of(row, project):
    return row.corners or project.corners


def worst(row, corner, load, values):
    """The value with the least margin over the row's sweep. A nan or inf counts as no value."""
    figure = Figure()
    for point in row.points:
        finite = [value for value in values.get((row.name, corner, load, point), []) if math.isfinite(value)]
        if not finite:
            figure.missing.append(point)
        for value in finite:
            margin = row.margin(value)
            if figure.margin is None or margin < figure.margin:
                figure.value, figure.margin, figure.point = value, margin, point
    return figure


@dataclass
class Entry:
    row: Row
    corner: str
    figures: list  # one Figure per load, empty where the row was not run
    absent: str = ""  # why the row has no figures
    rerun: bool = True  # False for a bench that has no wires to double

    @property
    def change(self):
        if self.figures and all(figure.measured for figure in self.figures):
            return self.figures[1].value - self.figures[0].value
        return None

    def fails_doubled(self):
        figure = self.figures[1] if self.figures else None
        return figure is not None and figure.value is not None and figure.margin < 0

    def unmeasured(self):
        """Loads at which the row was to be measured and was not."""
        if self.absent:
            return []
        return [index for index, figure in enumerate(self.figures) if not figure.measured]


def entries(project, values, benches, corners):
    """One entry per row and corner where the row applies, in the configuration's order."""
    result = []
    for row in project.rows:
        for corner in corners_of(row, project):
            if row.bench not in project.benches:
                result.append(Entry(row, corner, [], f"no bench named {row.bench} in the configuration"))
            elif not project.benches[row.bench].swept:
                result.append(Entry(row, corner, [], f"not rerun: the {row.bench} bench has no corners and no wires",
                                    rerun=False))
            elif row.bench not in benches or corner not in corners:
                result.append(Entry(row, corner, [], "not run in this sweep"))
            else:
                result.append(Entry(row, corner, [worst(row, corner, load, values) for load in range(len(LOADS))]))
    return result


# REPORT

def number(value):
    return f"{value:.5g}"


def signed(value):
    return "0" if value == 0 else f"{value:+.4g}"


def figure_text(figure, row):
    if figure.value is None:
        return "not measured"
    text = number(figure.value)
    if len(row.points) > 1:
        text += f" ({figure.point})"
    if figure.missing:
        text += f", not measured at {', '.join(figure.missing)}"
    return text


def margin_text(figure):
    if figure.value is None:
        return ""
    return signed(figure.margin) + ("" if figure.measured else " (part)")


def status_text(entry):
    if entry.absent:
        return entry.absent
    first, second = entry.figures
    if entry.unmeasured():
        status = "not measured at " + " and ".join(f"{LOADS[index] * 1e15:g} fF" for index in entry.unmeasured())
        if entry.fails_doubled():
            status = "fails at doubled wires, " + status
    elif second.margin < 0:
        status = "fails at doubled wires" + (" and at 0.15 fF" if first.margin < 0 else "")
    elif first.margin < 0:
        status = "fails at 0.15 fF, met at doubled wires"
    else:
        status = "met at both"
    return status + (" (stretch)" if entry.row.stretch else "")


def not_rerun(benches):
    if not benches:
        return ""
    names = " and ".join([", ".join(benches[:-1]), benches[-1]] if len(benches) > 1 else benches)
    if len(benches) == 1:
        return (f"The {names} bench is not rerun, because it has no corners and no analog wires. Its rows are "
                "listed below without figures.")
    return (f"The {names} benches are not rerun, because they have no corners and no analog wires. Their rows "
            "are listed below without figures.")


def row_title(row):
    return row.name + (" (stretch)" if row.stretch else "")


def report(project, values, causes, run, commit, status, benches, corners):
    table = entries(project, values, benches, corners)
    loads = " and ".join(f"{load * 1e15:g} fF" for load in LOADS)
    not_swept = [bench.name for bench in project.benches.values() if not bench.swept]
    lines = [
        f".. Generated by doc/wire_loads.py from the run folder {run}, made at commit {commit}; "
        "edit the generator or doc/wire_causes.toml, not this file.",
        "",
        "Doubled wire loads",
        "==================",
        "",
        "No analog block of Nasrel is drawn on ASAP7, so there is no extracted wiring. Every local net carries an",
        "ideal capacitor to ground of ``{cwire}``, 0.15 fF at every corner. This report stands in for a layout.",
        f"``make wires`` runs every bench that has corners with cwire at {loads}, on the schematic, and each",
        "row is compared at both. The margin is the distance to the limit on the passing side, in the row's unit,",
        "and is negative where the row is missed. Where a row sweeps temperature or another setting, its worst",
        "point at each load is given, as signoff judges it. The change is the figure at 0.3 fF less the figure at",
        "0.15 fF.",
        "",
        f"Benches run here: {', '.join(benches)}. Corners: {', '.join(corners)}. ``signoff sim`` exited with status "
        f"{status}. {not_rerun(not_swept)}",
        "",
    ]

    # MISSES AT DOUBLED WIRES
    lines += ["Rows that fail at doubled wires", "-------------------------------", ""]
    failing = [entry for entry in table if entry.fails_doubled()]
    unmeasured = [entry for entry in table if entry.rerun and (entry.absent or entry.unmeasured())]
    explained = {f"{entry.row.name}/{entry.corner}" for entry in failing + unmeasured}
    for key in sorted(set(causes) - explained):
        print(f"wire_loads: {key} has a cause but neither fails nor lacks a figure at doubled wires",
              file=sys.stderr)
    if failing:
        for entry in failing:
            cause = causes.get(f"{entry.row.name}/{entry.corner}", "cause not yet written")
            figure, before = entry.figures[1], entry.figures[0]
            also = " It fails at 0.15 fF too." if before.value is not None and before.margin < 0 else ""
            where = f" at {figure.point}" if len(entry.row.points) > 1 else ""
            lines.append(f"- {row_title(entry.row)} at {entry.corner}{where}: {number(figure.value)} {entry.row.unit} "
                         f"against {entry.row.limit()}, margin {signed(figure.margin)}.{also} Cause: {cause}")
    else:
        lines.append("No measured row fails at 0.3 fF.")
    lines.append("")

    # UNMEASURED
    lines += ["Rows not measured", "-----------------", ""]
    if unmeasured:
        lines.append("These rows have no figure at one load or both, and none of them counts as met. A bench that")
        lines.append("ran and printed no figure has its log under the run folder.")
        lines.append("")
        for entry in unmeasured:
            cause = causes.get(f"{entry.row.name}/{entry.corner}")
            lines.append(f"- {row_title(entry.row)} at {entry.corner}: {status_text(entry)}"
                         + (f". Cause: {cause}" if cause else ""))
    else:
        lines.append("Every row was measured at both loads.")
    lines.append("")

    # TABLE
    lines += ["All rows", "--------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - row", "     - corner", "     - limit", "     - 0.15 fF", "     - margin",
              "     - 0.3 fF", "     - margin", "     - change", "     - status"]
    for entry in table:
        if entry.absent:
            cells = ["", "", "", "", ""]
        else:
            first, second = entry.figures
            change = entry.change
            cells = [figure_text(first, entry.row), margin_text(first), figure_text(second, entry.row),
                     margin_text(second), "" if change is None else signed(change)]
        lines.append(f"   * - {row_title(entry.row)}")
        for cell in [entry.corner, entry.row.limit(), *cells, status_text(entry)]:
            lines.append(f"     - {cell}")
    lines.append("")
    return "\n".join(lines)


def names(text):
    return [name for name in re.split(r"[,\s]+", text or "") if name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="signoff sim's --out folder")
    parser.add_argument("--config", default=ROOT / "signoff" / "nasrel.toml")
    parser.add_argument("--benches", help="benches that were run, with commas (default: every bench with corners)")
    parser.add_argument("--corners", help="corners that were run, with commas (default: every corner)")
    parser.add_argument("--causes", default=ROOT / "doc" / "wire_causes.toml")
    parser.add_argument("--out", default=ROOT / "doc" / "wire_loads.rst")
    parser.add_argument("--list-benches", action="store_true", help="print the benches to rerun and stop")
    parser.add_argument("--list-corners", action="store_true", help="print the corners, with commas, and stop")
    arguments = parser.parse_args(argv)
    try:
        project = read_configuration(arguments.config)
        if arguments.list_benches:
            print(" ".join(swept_benches(project)))
            return 0
        if arguments.list_corners:
            print(",".join(project.corners))
            return 0
        if not arguments.run:
            parser.error("the run folder is needed")
        run = Path(arguments.run)
        benches = names(arguments.benches) or swept_benches(project)
        corners = names(arguments.corners) or project.corners
        for bench in benches:
            if bench not in project.benches or not project.benches[bench].swept:
                raise ResultsError(f"{bench} is no bench with corners in {arguments.config}")
        for corner in corners:
            if corner not in project.corners:
                raise ResultsError(f"{corner} is no corner of {arguments.config}")
            if project.wires[corner] is None or not math.isclose(project.wires[corner], LOADS[0], rel_tol=1e-9):
                raise ResultsError(f"corner {corner} sets cwire = {project.wires[corner]}, and the report compares "
                                   f"against {LOADS[0]:g}")
        status = read_status(run.with_name(run.name + ".status"))
        commit_file = run.with_name(run.name + ".commit")
        if not commit_file.is_file() or not commit_file.read_text().strip():
            raise ResultsError(f"{commit_file} does not name the run's commit")
        values = read_values(run / "spec" / "values.csv", project)
        causes = read_causes(arguments.causes, project)
        text = report(project, values, causes, arguments.run, commit_file.read_text().strip(), status, benches, corners)
    except ResultsError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
