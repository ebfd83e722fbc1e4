import argparse
import ast
import csv
import fnmatch
import json
import math
import operator
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SECTIONS = ("results", "blocks", "noise", "dtc-gain", "power", "pending")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# SOURCES
# A deck's figures are transistors; a command bench says what it runs.
BENCH_SOURCES = {
    "duty": "transistors, duty bench (32 mismatch seeds)",
    "wl2": "transistors, wl2 bench (wire loads doubled)",
    "loop": "transistors, every block, RTL in d_cosim",
    "model": "model, parameters from the block benches at the corner",
    "logic": "RTL in Icarus around the sampled model",
    "flow": "routed logic, OpenROAD flow",
}
FIGURE_SOURCES = {
    "loop.step_err_pct": "settling run against the model",
    "loop.locked": "transistors with behavioural ring and divider, RTL in d_cosim",
    "model.lock_us": "model around the RTL in Icarus",
    "model.rj_ps": "model, from .noise and impulse sensitivity",
    "model.rj_excess_ps": "model, from .noise with NTNOI = 2",
    "model.xcheck_pm_diff_deg": "model against fracpll",
    "model.xcheck_crossover_diff_pct": "model against fracpll",
    "model.xcheck_rj_diff_pct": "model against fracpll",
}

# NOISE BUDGET
# Groups of the model bench's rj parts, with their budgets in ps rms.
NOISE_GROUPS = (
    ("ring devices", ("ring",), 1.5),
    ("tuning path (bias, vtoi, headers, R1)", ("bias", "vtoi", "headers", "filter"), 1.0),
    ("pump", ("pump",), 0.8),
    ("DTC", ("dtc",), 0.8),
)
NOISE_TOTAL_BUDGET = 2.1

# POWER
# (block, bench, printed figure, scale to mW, what the bench measures)
POWER_FIGURES = (
    ("bias", "bias", "bias_power_uw", 1e-3, "bias deck, fast low"),
    ("PFD", "pfd", "pfd_power_uw", 1e-3, "pfd deck, zero-error cycle"),
    ("pump and UGA", "cp", "cp_power_uw", 1e-3, "cp deck, code 63, both currents dumped"),
    ("vtoi, ring, restore", "vco", "power_mw", 1.0, "vco deck, setting nearest 7.98 GHz, with the divider's and obuf's input stages"),
    ("divider", "div", "div_power_mw", 1.0, "div deck, scaled to 8 GHz"),
    ("DTC", "dtc", "dtc_power_mw", 1.0, "dtc deck, code sweep"),
    ("sampler", "sampler", "sampler_power_uw", 1e-3, "sampler deck, trim code 63"),
)


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    temps: list = None
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def kind(self):
        if self.about.startswith("reported:"):
            return "reported"
        if self.stretch:
            return "stretch"
        return "block" if self.own else "binding"

    @property
    def what(self):
        text = re.sub(r"^(reported|stretch):\s*", "", self.about)
        return text.split(";")[0].strip()

    def within(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        sides = [value - self.low if self.low is not None else math.inf,
                 self.high - value if self.high is not None else math.inf]
        return min(sides)

    def worst(self, values):
        return min(values, key=self.margin)

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        return f">= {number(self.low)}" if self.low is not None else f"<= {number(self.high)}"


@dataclass
class Run:
    folders: list
    values: dict = field(default_factory=dict)   # (row, corner, temp) -> [(value, netlist)]
    benches: set = None                          # None: every bench ran
    report: dict = None


# INPUTS
def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(limits, config):
    rows = []
    for source, own in ((limits, False), (config, True)):
        for entry in source.get("spec", []):
            try:
                temps = entry.get("at", {}).get("temp")
                rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                                entry.get("min"), entry.get("max"), bool(entry.get("stretch")),
                                entry.get("corners"), [float(t) for t in temps] if temps else None, own))
            except KeyError as error:
                raise DatasheetError(f"a [[spec]] row lacks {error}: {entry}") from None
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError("a row name appears twice in the limits and the configuration")
    return rows


def read_pending(path):
    entries = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: a pending line without a reason: {line!r}")
        entries[parts[0]] = parts[1].strip()
    return entries


def parse_where(where, corners):
    match = re.fullmatch(r"(\w+)(?: temp=(" + NUMBER + r"))?", where.strip())
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"unknown corner {where!r}")
    return match.group(1), float(match.group(2)) if match.group(2) else None


def read_values(path, rows, corners, values):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    known = {row.name for row in rows}
    for count, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}:{count}: {len(line)} fields where {len(HEADER)} are due")
        name, where, text, _, netlist = line
        if name not in known:
            raise DatasheetError(f"{path}:{count}: row {name!r} is in neither the limits nor the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{count}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{count}: {text!r} is not a finite number")
        try:
            corner, temp = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{count}: {error}") from None
        values.setdefault((name, corner, temp), []).append((value, netlist))


def read_run(folders, rows, corners):
    run = Run([Path(folder) for folder in folders])
    if not run.folders:
        raise DatasheetError("no run folder given")
    benches = set()
    for folder in run.folders:
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such run folder")
        report = folder / "report.json"
        if report.exists():
            if len(run.folders) > 1:
                raise DatasheetError(f"{folder} is a whole run, to be read alone")
            try:
                run.report = json.loads(report.read_text())
            except ValueError as error:
                raise DatasheetError(f"{report}: {error}") from None
            if not isinstance(run.report, dict) or "verdict" not in run.report:
                raise DatasheetError(f"{report}: no verdict")
            benches = None
        else:
            match = re.search(r"\.sim\.([\w+-]+)$", folder.name)
            if not match:
                raise DatasheetError(f"{folder}: neither report.json nor a signoff sim folder's name")
            benches.update(match.group(1).split("+"))
        read_values(folder / "spec" / "values.csv", rows, corners, run.values)
    run.benches = benches
    return run


# FIGURES
def cell(row, run, corner):
    def one(temp):
        found = [value for value, _ in run.values.get((row.name, corner, temp), [])]
        return row.worst(found) if found else None

    if row.temps:
        return [(temp, one(temp)) for temp in row.temps]
    return [(None, one(None))]


def where_text(corner, temp):
    return corner if temp is None else f"{corner} {number(temp)} C"


def row_corners(row, corners):
    return [corner for corner in corners if row.corners is None or corner in row.corners]


def pending_reason(row, pending, name):
    for key, reason in pending.items():
        if fnmatch.fnmatch(f"{name}:spec:{row.name}", key) or key == f"stretch-{row.name}":
            return reason
    return None


def source_text(row, run):
    if row.figure in FIGURE_SOURCES:
        text = FIGURE_SOURCES[row.figure]
    elif row.bench in BENCH_SOURCES:
        text = BENCH_SOURCES[row.bench]
    else:
        text = f"transistors, {row.bench} deck"
    netlists = {netlist for key, found in run.values.items() if key[0] == row.name for _, netlist in found}
    if text.startswith("transistors") and "layout" in netlists:
        text += ", extracted layout"
    elif text.startswith("transistors"):
        text += ", schematic"
    return text


def judge(row, run, corners, pending, name):
    """Cells for the run's corners and the row's status."""
    cells, missed, absent, found = [], [], [], 0
    for corner in corners:
        if corner not in row_corners(row, corners):
            cells.append("")
            continue
        parts = []
        for temp, value in cell(row, run, corner):
            if value is None:
                parts.append("not run")
                absent.append(where_text(corner, temp))
                continue
            found += 1
            parts.append(number(value))
            if not row.within(value):
                missed.append(where_text(corner, temp))
        cells.append(" / ".join(parts))
    reason = pending_reason(row, pending, name)
    ran = run.benches is None or row.bench in run.benches
    if not found:
        if reason:
            return cells, f"pending: {reason}"
        if not ran:
            return cells, f"not run: no {row.bench} bench in this run"
        raise DatasheetError(f"row {row.name} has no figure in the run and no pending line")
    if len(missed) == found:
        words = ["missed everywhere"]
    else:
        words = [f"missed at {', '.join(missed)}" if missed else "met"]
    if absent:
        words.append(f"not run at {', '.join(absent)}")
    if reason:
        words.append(f"pending: {reason}")
    return cells, "; ".join(words)


def goal_value(formula, rows, run):
    by_name = {row.name: row for row in rows}

    def worst(name):
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"goal names an unknown row spec.{name}")
        found = [value for key, values in run.values.items() if key[0] == name for value, _ in values]
        return row.worst(found) if found else None

    tree = ast.parse(re.sub(r"\bspec\.(\w+)", r"\1", formula), mode="eval")
    operations = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

    def evaluate(node):
        if isinstance(node, ast.BinOp) and type(node.op) in operations:
            left, right = evaluate(node.left), evaluate(node.right)
            return None if left is None or right is None else operations[type(node.op)](left, right)
        if isinstance(node, ast.Name):
            return worst(node.id)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        raise DatasheetError(f"goal formula {formula!r} is not a sum or product of rows")

    return evaluate(tree.body)


# TABLES
def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(part).replace("|", "\\|") for part in line) + " |" for line in lines]
    return out


def run_corners(run, corners):
    present = {corner for _, corner, _ in run.values}
    return [corner for corner in corners if corner in present]


def results_section(rows, run, corners, pending, name, goals, own):
    shown = run_corners(run, corners)
    lines = []
    for row in rows:
        if row.own != own:
            continue
        cells, status = judge(row, run, shown, pending, name)
        lines.append([f"`{row.name}`: {row.what}", row.kind, row.limit_text(), *cells, row.unit,
                      source_text(row, run), status])
    if not own:
        for goal in goals:
            value = goal_value(goal["value"], rows, run)
            limit = Row(goal["figure"], "", "", "", goal.get("min"), goal.get("max"))
            key = f"{name}:goals:{goal['figure']}"
            reason = next((text for pattern, text in pending.items() if fnmatch.fnmatch(key, pattern)), None)
            if value is None:
                status = f"pending: {reason}" if reason else "not run: a row of its formula has no figure"
                shown_value = ""
            else:
                status = "met" if limit.within(value) else "missed"
                status += f"; pending: {reason}" if reason else ""
                shown_value = number(value)
            cells = [shown_value if corner == "tt" else "" for corner in shown]
            lines.append([f"`{goal['figure']}`: {goal['value']}", "goal", limit.limit_text(), *cells, "",
                          "sum of the rows", status])
    return table(["Row", "Kind", "Limit", *shown, "Unit", "Source", "Status"], lines)


def bench_folders(run, bench, corner):
    """The run folders of one bench at one corner, by temperature (None for
    the corner's own), from every folder of the run."""
    found = {}
    for folder in run.folders:
        base = folder / "spec" / bench
        if (base / corner).is_dir():
            found[None] = base / corner
        for path in sorted(base.glob(f"{corner}_temp_*")):
            match = re.fullmatch(re.escape(corner) + r"_temp_(" + NUMBER + ")", path.name)
            if match:
                found[float(match.group(1))] = path
    return found


def printed(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (" + NUMBER + r")\s*$", text, re.M)}


def model_figures(run, corner):
    folder = bench_folders(run, "model", corner).get(None)
    if folder is None:
        return None
    path = folder / "figures.json"
    try:
        figures = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: not a table of figures")
    return figures


def need(figures, key, where):
    value = figures.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{where}: no figure {key}")
    return float(value)


def noise_section(run, corners):
    shown = [corner for corner in run_corners(run, corners) if model_figures(run, corner) is not None]
    if not shown:
        return ["The run holds no model bench, so no noise figure is given."]
    figures = {corner: model_figures(run, corner) for corner in shown}
    lines = []
    for label, prefix in (("kit's cards", "rj"), ("NTNOI = 2", "rj_excess")):
        for group, parts, budget in NOISE_GROUPS:
            cells = []
            for corner in shown:
                where = f"model figures at {corner}"
                cells.append(number(math.sqrt(sum(need(figures[corner], f"{prefix}_{part}_ps", where) ** 2
                                                  for part in parts))))
            lines.append([f"{group}, {label}", number(budget), *cells])
        lines.append([f"total, {label}", number(NOISE_TOTAL_BUDGET),
                      *[number(need(figures[corner], f"{prefix}_ps", f"model figures at {corner}"))
                        for corner in shown]])
    lines.append(["ring figure of merit (dB), kit's cards", "",
                  *[number(need(figures[corner], "noise_ring_fom_db", corner)) for corner in shown]])
    lines.append(["ring figure of merit (dB), NTNOI = 2", "",
                  *[number(need(figures[corner], "noise_ring_fom_excess_db", corner)) for corner in shown]])
    lines.append(["DTC jitter an edge (ps rms)", "1",
                  *[number(need(figures[corner], "noise_dtc_jitter_ps", corner)) for corner in shown]])
    return table(["Source (ps rms)", "Budget", *shown], lines)


def dtc_gain_section(run, corners):
    shown = [corner for corner in run_corners(run, corners) if model_figures(run, corner) is not None]
    if not shown:
        return ["The run holds no model bench, so no DTC gain figure is given."]
    figures = {corner: model_figures(run, corner) for corner in shown}
    lines = [
        ["ideal gain at 7.98 GHz (codes a VCO period)", *[number(need(figures[c], "gain_ideal", c)) for c in shown]],
        ["DTC LSB (ps)", *[number(need(figures[c], "dtc_lsb_ps", c)) for c in shown]],
        ["gain error at LMS start (%)", *[number(need(figures[c], "dtc_gain_err_pre_pct", c)) for c in shown]],
        ["gain error after LMS, worst of 8 seeds (%)",
         *[number(need(figures[c], "dtc_gain_err_post_pct", c)) for c in shown]],
        ["fractional spur at a = 1/64, worst of 8 seeds (dBc)",
         *[number(need(figures[c], "spur_dbc", c)) for c in shown]],
        ["the same, worst of 8 mismatch seeds of the DTC (dBc)",
         *[number(need(figures[c], "dtc_seeds_spur_dbc", c)) for c in shown]],
    ]
    return table(["Figure", *shown], lines)


def power_section(run, corners):
    shown = run_corners(run, corners)
    lines = []
    for block, bench, key, scale, how in POWER_FIGURES:
        cells, seen = [], False
        for corner in shown:
            parts = []
            folders = bench_folders(run, bench, corner)
            for temp in sorted(folders, key=lambda t: -math.inf if t is None else t):
                value = printed(folders[temp] / "run.log").get(key)
                if value is not None:
                    parts.append(number(value * scale))
                    seen = True
            cells.append(" / ".join(parts) if parts else "not run")
        if seen:
            lines.append([block, how, *cells])
    cells = []
    for corner in shown:
        folder = bench_folders(run, "loop", corner).get(None)
        value = printed(folder / "command.log").get("power_mw") if folder else None
        cells.append(number(value) if value is not None else "not run")
    lines.append(["every analog block", "loop bench, paired transistor runs, SSC on, at the bench's own ring setting", *cells])
    return table(["Block", "Measured by", *[f"{corner} (mW)" for corner in shown]], lines)


def pending_section(pending):
    return table(["Key", "Best figure and reason"], [[f"`{key}`", reason] for key, reason in pending.items()])


def sections(rows, run, corners, pending, name, goals, description):
    verdict = f", verdict {run.report['verdict']}" if run.report else ""
    head = [f"Generated by `benches/datasheet.py` from {description}{verdict}.", ""]
    return {
        "results": head + results_section(rows, run, corners, pending, name, goals, own=False),
        "blocks": head + results_section(rows, run, corners, pending, name, goals, own=True),
        "noise": head + noise_section(run, corners),
        "dtc-gain": head + dtc_gain_section(run, corners),
        "power": head + power_section(run, corners),
        "pending": head + pending_section(pending),
    }


# OUTPUT
def marker(name, end=False):
    return f"<!-- {'end of' if end else 'generated'} {name} -->"


def replace_sections(text, parts):
    for name, lines in parts.items():
        begin, end = marker(name), marker(name, end=True)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"the datasheet lacks one pair of markers {begin} ... {end}")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n" + "\n".join(lines) + "\n" + end + tail
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's tables from a sign-off run")
    parser.add_argument("folders", nargs="+", help="a check run's folder, or signoff sim folders")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--run", required=True, help="the run, with its commit and date")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--datasheet", help="rewrite the generated sections of this file")
    target.add_argument("--out", help="write the sections to this new file")
    args = parser.parse_args(argv)
    try:
        limits, config = load_toml(args.limits), load_toml(args.config)
        corners = [corner["name"] for corner in limits.get("corner", [])]
        if not corners:
            raise DatasheetError(f"{args.limits}: no [[corner]]")
        rows = read_rows(limits, config)
        name = config.get("name", Path(args.config).stem)
        run = read_run(args.folders, rows, corners)
        if not run.values:
            raise DatasheetError("the run holds no figure")
        parts = sections(rows, run, corners, read_pending(args.pending), name,
                         limits.get("goal", []) + config.get("goal", []), args.run)
        if args.datasheet:
            path = Path(args.datasheet)
            path.write_text(replace_sections(path.read_text(), parts))
        else:
            out = [f"# Results of {args.run}", ""]
            for key, lines in parts.items():
                out += [marker(key), *lines, marker(key, end=True), ""]
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text("\n".join(out))
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(rows)} rows from {', '.join(map(str, run.folders))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
