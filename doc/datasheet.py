#!/usr/bin/env python3
"""The datasheet, the README's results table and the plots, from the last sign-off run."""

import argparse
import csv
import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "budget"))

SHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
PLOTS = ROOT / "doc" / "plots"
LIMITS = {"lithe-tile": ROOT / "signoff" / "lithe-tile.limits.toml",
          "lithe-tile-ring": ROOT / "signoff" / "lithe-tile-ring.limits.toml"}
# the project's own rows beyond the locked ones
PROJECT_ROWS = ROOT / "signoff" / "lithe-tile.toml"
CORNERS = ("tt", "ss", "ff", "ss_cold", "ss_rc_low")
LOOP_CORNERS = ("tt", "ss", "ff")

BEGIN = "<!-- results: written by doc/datasheet.py (make datasheet) from one sign-off run; do not edit -->"
END = "<!-- end of results -->"

FLOW_FIGURES = ("setup_slack_ns", "hold_slack_ns", "drc_errors", "lvs_errors", "antenna_violations", "power_mw",
                "area_um2")


class Missing(RuntimeError):
    pass


# figure classes, the same as the README's results table has used
CLASSES = (
    ("extracted", "ring_band.sp and ring_drawn.sp simulate the ring's extracted layout",
     ("blocks.ring_fmin_mhz", "blocks.ring_fmax_mhz", "blocks.band_overlap_min_pct", "blocks.ring_band0_v2_mhz",
      "ring.fmax_mhz")),
    ("schematic", "the divider, gate and detector decks hold no ring, so every device is the schematic's",
     ("blocks.mmd_delay_spread_ps", "sweeps.mmd_bad_cycles", "sweeps.div_fmax_mhz", "sweeps.out_min_pulse_pct",
      "pfdcp.spe_ps")),
    ("schematic, extracted", "the prescaler's schematic speed over the extracted ring's top (band 0 at vhi)",
     ("sweeps.presc16_margin",)),
    ("model", "real-number models around the real logic, on tables that the blocks bench took on the drawn ring",
     ("blocks.bw_min_mhz", "blocks.bw_max_mhz", "blocks.pm_min_deg", "blocks.relock_us", "blocks.coldstart_us", "blocks.coldstart_spread_us",
      "blocks.monitor_err_pct", "blocks.monitor_flag_windows", "blocks.request_search_us",
      "blocks.request_gain_us", "blocks.model_failures", "blocks.relock_worst_us", "logic.failures", "logic.reset_unknown_outputs", "logic.line_coverage_pct")),
    ("extracted, model", "sensitivities and device noise of the extracted ring, through the budget's loop",
     ("blocks.jitter_ps",)),
    ("extracted", "the whole core's transistor run, in which the ring is its extracted layout",
     ("loop.spur_dbc", "loop.power_mw", "loop.locked")),
    ("model, extracted", "the model's step response against the transistor run's",
     ("loop.model_error_pct",)),
    ("extracted", "the logic's routed layout from its flow",
     tuple(f"flow.{name}" for name in FLOW_FIGURES) + ("total_power_mw",)),
)

FIGURE_CLASS = {figure: kind for kind, _, figures in CLASSES for figure in figures}


def figure_class(figure):
    if figure not in FIGURE_CLASS:
        raise KeyError(f"figure {figure} has no class (model, schematic or extracted) in doc/datasheet.py")
    return FIGURE_CLASS[figure]


# results table: one line a figure, in the order of the README
Row = namedtuple("Row", "label figures rows digits design unit", defaults=((), 1, None, None))
ROWS = (
    Row("lowest ring frequency, all bands, vlo..vhi of the corner", ("blocks.ring_fmin_mhz",), ("ring_low",)),
    Row("highest ring frequency, all bands", ("blocks.ring_fmax_mhz",), ("ring_high",)),
    Row("highest frequency of the drawn ring, loaded by the dividers", ("ring.fmax_mhz",), ("ring_high_drawn",), 0),
    Row("band 0 at v2", ("blocks.ring_band0_v2_mhz",), (), 0, "design: ≥ 1260 MHz", "MHz"),
    Row("smallest overlap of adjacent bands", ("blocks.band_overlap_min_pct",), ("band_overlap",)),
    Row("divider delay spread, N = 12..24", ("blocks.mmd_delay_spread_ps",), ("divider_delay_spread",), 2),
    Row("divider cycles at a stray ratio, 36 reloads", ("sweeps.mmd_bad_cycles",), ("divider_reload",), 0),
    Row("divider and post-divider speed (MMD to 2 %, post-divider to 6 %)", ("sweeps.div_fmax_mhz",),
        ("divider_speed",), 0),
    Row("prescaler speed over the fastest band, to 6 %", ("sweeps.presc16_margin",), ("prescaler_speed",), 2),
    Row("narrowest output pulse, gating at any phase and select steps across the latch edge",
        ("sweeps.out_min_pulse_pct",), ("gate_glitch",)),
    Row("static phase error, worst of {samples} mismatch samples", ("pfdcp.spe_ps",), ("static_phase_error",)),
    Row("bandwidth after trim, lock inside [v1, v2]", ("blocks.bw_min_mhz", "blocks.bw_max_mhz"),
        ("bw_min", "bw_max", "bw_min_tt"), 2),
    Row("phase margin after trim, lock inside [v1, v2]", ("blocks.pm_min_deg",), ("phase_margin",)),
    Row("relock, in band 23 → 24, to 0.1 %", ("blocks.relock_us",), ("relock",), 2),
    Row("slowest in-band retune over the cases' in-band steps, to 0.1 %", ("blocks.relock_worst_us",),
        ("relock_worst",), 2),
    Row("cold start, to 0.1 %", ("blocks.coldstart_us",), ("cold_start",)),
    Row("slowest cold start over 32 start phases and the ring table scaled by 0.997, 1 and 1.003",
        ("blocks.coldstart_spread_us",), ("coldstart_spread",)),
    Row("jitter at 1.2 GHz, 10 kHz..25 MHz (estimate)", ("blocks.jitter_ps",), ("jitter", "jitter_stretch"), 2),
    Row("monitor reading error, lock inside [v1, v2]", ("blocks.monitor_err_pct",), ("monitor_error",), 3),
    Row("windows from a 1 % step to the flag", ("blocks.monitor_flag_windows",), ("monitor_flag",), 0),
    Row("failed checks in the model's cases around the real logic", ("blocks.model_failures",), ("model_cases",),
        0),
    Row("50 MHz spur at the buffered 1.2 GHz output", ("loop.spur_dbc",), ("spur", "spur_stretch")),
    Row("power of the analog blocks at 1.2 GHz, 200 fF load", ("loop.power_mw",), ("power",), 2),
    Row("locked at N = 24 (settling run, transistor run and lt_ctrl's lock flag)", ("loop.locked",), ("loop_lock_tt", "loop_lock"), 0),
    Row("model against transistors, 200 ps phase step", ("loop.model_error_pct",), ("model_agreement",)),
    Row("request for 24 written during a cold start's band search at 16, to 0.1 % at 1.2 GHz",
        ("blocks.request_search_us",), (), 1, "design: ≤ 30 µs", "µs"),
    Row("the same, written during the gain counts at 23", ("blocks.request_gain_us",), (), 1, "design: ≤ 30 µs",
        "µs"),
    Row("logic bench: failed checks", ("logic.failures",), ("logic_failures",), 0),
    Row("logic bench: unknown outputs after reset", ("logic.reset_unknown_outputs",), ("logic_reset",), 0),
    Row("logic bench: line coverage", ("logic.line_coverage_pct",), ("logic_coverage",)),
    Row("logic flow: worst setup slack, slow and fast libraries", ("flow.setup_slack_ns",), ("flow_setup",), 3),
    Row("logic flow: worst hold slack", ("flow.hold_slack_ns",), ("flow_hold",), 3),
    Row("logic flow: DRC errors", ("flow.drc_errors",), ("flow_drc",), 0),
    Row("logic flow: LVS errors", ("flow.lvs_errors",), ("flow_lvs",), 0),
    Row("logic flow: antenna violations", ("flow.antenna_violations",), ("flow_antenna",), 0),
    Row("power of the logic at 1.2 GHz", ("flow.power_mw",), ("logic_power",), 2),
    Row("power of analog blocks and logic", ("total_power_mw",), (), 2, None, "mW"),
)

UNITS = {"us": "µs", "deg": "°", "ps rms": "ps"}
BARE = ("windows",)

CORE_PORTS = {
    "ref": ("in", "50 MHz reference"),
    "p": ("in", "divider word: N = 8 + p[2:0] with ext = 0 (12..15), N = 16 + p with ext = 1 (16..24)"),
    "ext": ("in", "divider range, see p"),
    "band": ("in", "ring band, 0 fastest"),
    "code": ("in", "pump current code, Icp = code × 5 µA"),
    "en": ("in", "bias and ring enable"),
    "cp_en": ("in", "pump enable"),
    "frc_en": ("in", "forces vctrl and the filter's C2 node to the selected tap"),
    "frc_sel": ("in", "force tap: 00 vmid, 01 v1, 10 v2, 11 vlo"),
    "sel": ("in", "post-divider: 00 ÷1, 01 ÷2, 11 ÷4"),
    "gate": ("in", "1 lets the clock through lt_clkbuf"),
    "clr": ("in", "1 holds lt_postdiv and lt_clkbuf low"),
    "out": ("out", "tile clock, 150 MHz to 1.2 GHz into 200 fF"),
    "ring16": ("out", "ring ÷ 16 from lt_presc16, for the logic's counters"),
    "guard_lo": ("out", "vctrl below v1"),
    "guard_hi": ("out", "vctrl above v2"),
    "edge_lo": ("out", "vctrl below vlo"),
    "edge_hi": ("out", "vctrl above vhi"),
    "slip": ("out", "up or dn was high for more than about 1 ns in the last reference cycle"),
    "vdd": ("supply", "1.8 V"),
    "vss": ("supply", "ground"),
}


# run and its identity

def git(root, *args):
    """Output of a git command in root, or None when it fails."""
    result = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    return result.stdout if result.returncode == 0 else None


class Run:
    """One configuration's sign-off run: its report, its tables and its bench folders."""

    def __init__(self, folder, name):
        self.name = name
        self.folder = Path(folder) / name
        self.report_path = self.folder / "report.json"
        if not self.report_path.is_file():
            raise Missing(f"no sign-off report {self.report_path}")
        try:
            self.report = json.loads(self.report_path.read_text())
        except ValueError as error:
            raise Missing(f"{self.report_path} is not JSON: {error}") from error
        for key in ("verdict", "figures", "checks", "inputs"):
            if key not in self.report:
                raise Missing(f"{self.report_path} has no '{key}'")
        self.root = Path(folder).resolve().parent.parent
        self.values = self.read_values()
        self.commit, self.changed = self.identify()
        stamp = self.report_path.stat().st_mtime
        self.date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        self.logs = {}

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise Missing(f"no values table {path}")
        values = {}
        with open(path, newline="") as table:
            for number, line in enumerate(csv.DictReader(table), 2):
                try:
                    values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
                except (KeyError, TypeError, ValueError) as error:
                    raise Missing(f"{path}:{number}: unreadable line ({error})") from error
        return values

    def identify(self):
        """The commit of the run's project, and the inputs whose recorded digest differs from it."""
        commit = git(self.root, "rev-parse", "--short", "HEAD")
        if commit is None:
            raise Missing(f"{self.root}, the project of {self.folder}, is not a git work tree")
        changed = []
        # build products (the GDS carries its own time stamp) are not in the commit and are left out
        for path, digest in sorted(self.report["inputs"].items()):
            text = git(self.root, "show", f"HEAD:{path}")
            if text is not None and hashlib.sha256(text).hexdigest() != digest:
                changed.append(path)
        return commit.decode().strip(), changed

    def describe(self, short=False):
        """The report's date and the commit checked out at generation, against the inputs the report lists."""
        if not self.changed:
            return f"report of {self.date}, inputs as in commit {self.commit}"
        if short:
            return f"report of {self.date}, {len(self.changed)} inputs differ from commit {self.commit}"
        return f"report of {self.date}, inputs as in commit {self.commit} but for {', '.join(self.changed)}"

    def report_figure(self, name):
        """A figure of the report, by its name alone or under a check's prefix (goals.NAME)."""
        figures = dict(self.report["figures"])
        for check in self.report["checks"].values():
            figures.update({key: entry["value"] for key, entry in check.get("figures", {}).items()})
        found = [value for key, value in figures.items() if key == name or key.endswith(f".{name}")]
        return found[0] if found else None

    def item_status(self, row, check="spec"):
        for item in self.report["checks"].get(check, {}).get("items", []):
            if item.get("name") == row:
                return "open" if item.get("pending") else item.get("status", "")
        return None

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if folder.is_dir():
            return folder
        return None

    def bench_figures(self, bench, corner):
        """Figures that a command bench printed at one corner (its command.log)."""
        key = (bench, corner)
        if key not in self.logs:
            folder = self.bench_folder(bench, corner)
            log = folder / "command.log" if folder else None
            self.logs[key] = parse_figures(log.read_text(), log) if log and log.is_file() else None
        return self.logs[key]


def parse_figures(text, where):
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise Missing(f"{where}: figure line '{line.strip()}' is not a number") from error
    return figures


# limits

def read_limits():
    rows, corners, goals = {}, {}, {}
    for config, path in LIMITS.items():
        if not path.is_file():
            raise Missing(f"no limits file {path}")
        limits = tomllib.loads(path.read_text())
        for corner in limits.get("corner", []):
            corners[corner["name"]] = corner
        for spec in limits.get("spec", []):
            rows[spec["name"]] = dict(spec, config=config)
        for goal in limits.get("goal", []):
            goals[goal["figure"]] = goal
    if not PROJECT_ROWS.is_file():
        raise Missing(f"no configuration {PROJECT_ROWS}")
    for spec in tomllib.loads(PROJECT_ROWS.read_text()).get("spec", []):
        rows.setdefault(spec["name"], dict(spec, config="lithe-tile"))
    return rows, corners, goals


def bound_text(spec):
    unit = UNITS.get(spec.get("unit", ""), spec.get("unit", ""))
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {number(spec['max'], None)}")
    text = " and ".join(parts)
    if unit and unit != "°":
        text += f" {unit}"
    elif unit:
        text += unit
    return text


def limit_text(row, limits, goals):
    if row.design:
        return row.design
    if row.figures[0] in goals:
        return bound_text(dict(goals[row.figures[0]], unit=row.unit))
    # a bound that a wider row of the same line already states is left out (loop_lock_tt beside loop_lock)
    binding = [limits[name] for name in row.rows if not limits[name].get("stretch")]
    texts = []
    for name in row.rows:
        spec = limits[name]
        text = bound_text(spec)
        corners = tuple(spec.get("corners", CORNERS))
        wider = [other for other in binding if other is not spec and bound_text(other) == text
                 and set(corners) < set(other.get("corners", CORNERS))]
        if wider and not spec.get("stretch"):
            continue
        if corners != CORNERS and not no_corner_bench(spec["figure"].partition(".")[0]):
            text += " at " + ", ".join(corners)
        if spec.get("stretch"):
            text = f"stretch {text}"
        if text not in texts:
            texts.append(text)
    return ", ".join(texts)


def number(value, digits):
    if digits is None:
        text = f"{value:g}"
    else:
        text = f"{value:.{digits}f}"
    if text.startswith("-") and float(text) != 0:
        return "−" + text[1:]
    return text.lstrip("-")


# figures of the run

def worst(pairs, spec):
    values = [value for _, value in pairs]
    return min(values) if "min" in spec and "max" not in spec else max(values)


def corner_value(runs, limits, figure, corner):
    """A figure at one corner: the row's value from values.csv, else the bench's own print. None when the run
    did not take it there."""
    bench, _, name = figure.partition(".")
    run = runs["lithe-tile-ring" if bench == "ring" else "lithe-tile"]
    binding = [spec for spec in limits.values() if spec["figure"] == figure and not spec.get("stretch")]
    for spec in binding:
        pairs = [(where, value) for where, value in run.values.get(spec["name"], [])
                 if re.fullmatch(rf"{corner}([ _]sample[ _]\d+)?", where)]
        if pairs and spec.get("samples") and len(pairs) != spec["samples"]:
            raise Missing(f"{spec['name']} at {corner} has {len(pairs)} mismatch samples in the run, "
                          f"not {spec['samples']}")
        if pairs:
            return worst(pairs, spec)
    printed = run.bench_figures(bench, corner)
    if printed and name in printed:
        return printed[name]
    return None


def expected_corners(limits, figure, no_corners):
    binding = [spec for spec in limits.values() if spec["figure"] == figure and not spec.get("stretch")]
    if no_corners:
        return ("tt",)
    if not binding:
        return CORNERS
    found = set()
    for spec in binding:
        found.update(spec.get("corners", CORNERS))
    return tuple(corner for corner in CORNERS if corner in found)


def no_corner_bench(bench):
    return bench in ("logic", "flow")


def collect(runs, limits, goals):
    """{figure: {corner: value or marker}}, stopping on any figure that the run should hold and does not."""
    missing = []
    table = {}
    for figure in [figure for row in ROWS for figure in row.figures] + ["flow.area_um2"]:
        figure_class(figure)
        bench = figure.partition(".")[0] if "." in figure else "goals"
        values = table.setdefault(figure, {})
        if figure in goals:
            found = runs["lithe-tile"].report_figure(figure)
            if found is None:
                missing.append(f"goal figure {figure} in {runs['lithe-tile'].report_path}")
            else:
                values["tt"] = found
            continue
        wanted = expected_corners(limits, figure, no_corner_bench(bench))
        for corner in ("tt",) if no_corner_bench(bench) else CORNERS:
            value = corner_value(runs, limits, figure, corner)
            if value is not None:
                values[corner] = value
            elif corner in wanted:
                run = runs["lithe-tile-ring" if bench == "ring" else "lithe-tile"]
                missing.append(f"{figure} at {corner} (neither in spec/values.csv nor in "
                               f"spec/{bench}/{corner}/command.log of {run.folder})")
            else:
                values[corner] = "not run"
    if missing:
        raise Missing("figures missing from the run: " + "; ".join(missing))
    return table


def cell_text(row, table, corner, limits):
    parts = []
    for figure in row.figures:
        value = table[figure].get(corner)
        if value is None:
            return ""
        if isinstance(value, str):
            return value
        parts.append(number(value, row.digits))
    return "..".join(parts) + unit_of(row, limits)


def unit_of(row, limits):
    unit = row.unit if row.unit else limits[row.rows[0]].get("unit", "")
    if unit in BARE:
        return ""
    unit = UNITS.get(unit, unit)
    return unit if unit == "°" else (f" {unit}" if unit else "")


def row_status(row, runs, limits, goals):
    if row.figures[0] in goals:
        status = runs["lithe-tile"].item_status(row.figures[0], "goals")
    elif not row.rows:
        return "reported"
    else:
        status = runs[limits[row.rows[0]]["config"]].item_status(row.rows[0])
    if status is None:
        return "not judged in this run"
    return {"pass": "met", "fail": "failed"}.get(status, status)


def bench_label(figure):
    if figure == "total_power_mw":
        return "loop and flow"
    bench = figure.partition(".")[0]
    return "ring (lithe-tile-ring)" if bench == "ring" else bench


def results_table(table, runs, limits, goals):
    lines = ["| figure | kind | bench | " + " | ".join(CORNERS) + " | limit | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in ROWS:
        kinds = []
        for figure in row.figures:
            if figure_class(figure) not in kinds:
                kinds.append(figure_class(figure))
        bench = bench_label(row.figures[0])
        cells = [cell_text(row, table, corner, limits) for corner in CORNERS]
        label = row.label.format(samples=limits[row.rows[0]].get("samples")) if row.rows else row.label
        lines.append(f"| {label} | {', '.join(kinds)} | {bench} | " + " | ".join(cells) +
                     f" | {limit_text(row, limits, goals)} | {row_status(row, runs, limits, goals)} |")
    return lines


def print_figures(table, limits):
    for row in ROWS:
        for figure in row.figures:
            bench = bench_label(figure)
            for corner, value in table[figure].items():
                shown = value if isinstance(value, str) else number(value, row.digits) + unit_of(row, limits)
                print(f"{figure:32s} {corner}  {shown:>18s}  {figure_class(figure):18s} bench {bench}")


# area

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def spice_cards(text):
    cards = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError("continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", card) for card in cards]


def subcircuits(text):
    """{name: (kit devices as (model, params), instances of other subcircuits)} of a SPICE text."""
    found, current = {}, None
    for card in spice_cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([], [])
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x" and current is not None:
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = positional[-1]
            if model.startswith("sky130_fd_pr__"):
                found[current][0].append((model, params))
            else:
                found[current][1].append(model)
    return found


def device_area(model, params):
    """Drawn area of one kit device in µm²: the gate of a fet, the body of a resistor or a MIM capacitor.

    w is the total width over the fingers in this kit's models (layout/ring.py draws w/nf a finger), so nf
    does not multiply."""
    try:
        area = spice_number(params["w"]) * spice_number(params["l"])
    except KeyError as error:
        raise ValueError(f"{model} without {error.args[0]}") from error
    return area * spice_number(params.get("m", params.get("mult", "1")))


def device_group(model):
    if "fet" in model:
        return "fets"
    if "res" in model:
        return "resistors"
    if "cap" in model:
        return "capacitors"
    raise ValueError(f"{model} is neither a fet, a resistor nor a capacitor")


def block_areas(texts):
    """{subcircuit: {group: µm²}} with every instance of a subcircuit expanded, from SPICE texts."""
    circuits = {}
    for text in texts:
        circuits.update(subcircuits(text))
    totals = {}

    def total(name, path=()):
        if name in path:
            raise ValueError(f"{name} instantiates itself")
        if name not in totals:
            if name not in circuits:
                raise ValueError(f"subcircuit {name} is used but defined in no file")
            devices, children = circuits[name]
            sums = {"fets": 0.0, "resistors": 0.0, "capacitors": 0.0}
            for model, params in devices:
                sums[device_group(model)] += device_area(model, params)
            for child in children:
                for group, value in total(child, path + (name,)).items():
                    sums[group] += value
            totals[name] = sums
        return totals[name]

    for name in circuits:
        total(name)
    return totals, circuits


def area_table(runs, table):
    ring = runs["lithe-tile-ring"]
    root = runs["lithe-tile"].root
    sources = sorted((root / "analog").glob("*.sp"))
    if not sources:
        raise Missing(f"no schematics in {root / 'analog'}")
    changed = [path for path in runs["lithe-tile"].changed if path.startswith("analog/")]
    if changed:
        raise Missing(f"schematics changed since the run: {', '.join(changed)}")
    try:
        totals, circuits = block_areas(path.read_text() for path in sources)
    except ValueError as error:
        raise Missing(f"area of analog/*.sp: {error}") from error
    if "lt_core" not in circuits:
        raise Missing("no subcircuit lt_core in analog/")
    drawn = ring.report_figure("lt_ring.area_um2")
    if drawn is None:
        raise Missing(f"no figure lt_ring.area_um2 in {ring.report_path}")
    lines = ["| block | transistors | resistors | MIM capacitors | total | source |", "|---|---|---|---|---|---|"]
    printed = []
    for name in list(dict.fromkeys(circuits["lt_core"][1])) + ["lt_core"]:
        sums = totals[name]
        whole = sum(sums.values())
        label = "analog core" if name == "lt_core" else name
        note = "schematic, estimate"
        if name == "lt_mmd":
            note += " (its lt_div23 cells included)"
        lines.append(f"| {label} | {sums['fets']:.0f} | {sums['resistors']:.0f} | {sums['capacitors']:.0f} | "
                     f"{whole:.0f} | {note} |")
        printed.append((label, whole, "schematic estimate"))
    lines.append(f"| lt_ring, drawn | | | | {drawn:.0f} | bounding box of the layout in the ring's sign-off run |")
    printed.append(("lt_ring drawn", drawn, "layout, bounding box"))
    logic = table["flow.area_um2"].get("tt")
    shown = logic if isinstance(logic, str) else f"{logic:.0f}"
    lines.append(f"| lt_ctrl, placed and routed | | | | {shown} | logic flow (flow.area_um2) |")
    printed.append(("lt_ctrl", logic, "layout, logic flow"))
    return lines, printed


# plots

def plot_note(figure, text):
    """Footnote naming the run; returns the share of the figure's height that it takes."""
    text = textwrap.fill(text, width=int(figure.get_figwidth() * 19))
    figure.text(0.01, 0.005, text, fontsize=6.5, color="0.3", ha="left", va="bottom")
    return 0.02 + 0.11 * (text.count("\n") + 1) / figure.get_figheight()


def tables_folder(run, corner):
    folder = run.bench_folder("blocks", corner)
    tables = folder / "tables" if folder else None
    if not tables or not (tables / "ring.txt").is_file() or not (tables / "scalars.txt").is_file():
        raise Missing(f"no ring table of the blocks bench at {corner} in {run.folder / 'spec' / 'blocks'}")
    return tables


def read_scalars(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def tuning_plot(plt, measure, run, stamp, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12.5, 3.4), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        tables = tables_folder(run, corner)
        taps = read_scalars(tables / "scalars.txt")
        for band, (volts, freqs) in measure.band_curves(measure.read_table(tables / "ring.txt", 3)).items():
            axis.plot(volts, freqs / 1e6, linewidth=0.9, marker=".", markersize=2, label=str(band))
        axis.axhspan(600, 1200, color="0.92", zorder=0)
        for tap in ("v1", "v2"):
            axis.axvline(taps[tap], color="0.5", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V), vlo..vhi, v1 and v2 dashed", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("ring frequency (MHz)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, title="band", fontsize=6, title_fontsize=6.5, loc="center right")
    figure.suptitle("lt_ring tuning, bands 0..15, extracted (blocks bench, ring_band.sp), 600 MHz to 1.2 GHz shaded",
                    fontsize=9)
    bottom = plot_note(figure, stamp)
    figure.tight_layout(rect=(0, bottom, 0.93, 1))
    figure.savefig(out / "tuning.png")
    plt.close(figure)


def lock_plot(plt, measure, blocks, run, stamp, supplies, out):
    figure, axes = plt.subplots(2, 3, figsize=(9, 5), dpi=90)
    for column, corner in enumerate(LOOP_CORNERS):
        bench = run.bench_folder("loop", corner)
        if bench is None:
            raise Missing(f"no loop bench folder at {corner} in {run.folder / 'spec' / 'loop'}")
        try:
            settle = measure.read_wrdata(bench / "loop_settle" / "settle_wave.txt",
                                         ["ref", "fb", "vctrl", "c2", "phase"])
            step = measure.read_wrdata(bench / "loop" / "loop_wave.txt", blocks.LOOP_TRACES)
            model = measure.read_table(bench / "model_step" / "step.txt", 3)
        except measure.MeasureError as error:
            raise Missing(f"loop bench at {corner}: {error}") from error
        top, bottom = axes[0][column], axes[1][column]

        times, errors = blocks.phase_track(settle, supplies[corner], 4)
        top.plot(times * 1e6, errors * 1e12, linewidth=0.9, marker=".", markersize=2)
        top.set_xlabel("time (µs)", fontsize=8)
        top.set_title(f"{corner}: settling run", fontsize=8)

        # both step responses are counted in reference cycles from the first, as the agreement figure is
        _, errors = blocks.phase_track(step, supplies[corner], 4)
        count = min(len(errors), model.shape[0])
        bottom.plot(range(len(errors)), errors * 1e12, linewidth=0.9, marker=".", markersize=3,
                    label="transistor run (extracted)")
        bottom.plot(model[:count, 0], model[:count, 1] * 1e12, linewidth=0.9, label="model")
        bottom.set_xlabel("reference cycle", fontsize=8)
        bottom.set_title(f"{corner}: 200 ps reference step", fontsize=8)
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("phase error (ps)", fontsize=8)
    axes[1][0].set_ylabel("phase error (ps)", fontsize=8)
    axes[1][-1].legend(fontsize=6.5)
    figure.suptitle("lock at N = 24, 1.2 GHz (loop bench): settling run of the schematic bias, detector, pump and "
                    "filter around a fitted ring,\nthen the transistor run with the extracted ring and the model, "
                    "both after a 200 ps reference step", fontsize=8.5)
    bottom = plot_note(figure, stamp)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(out / "lock.png")
    plt.close(figure)


def read_phase_noise(run, jitter_ps):
    folder = run.bench_folder("blocks", "ss")
    path = folder / "jitter" / "phase_noise.txt" if folder else None
    if not path or not path.is_file():
        raise Missing(f"no phase noise table blocks/ss/jitter/phase_noise.txt in {run.folder / 'spec'} "
                      "(budget/jitter.py writes it in its run)")
    lines = path.read_text().splitlines()
    header = re.search(r"jitter_ps (\S+)", lines[0]) if lines else None
    names = lines[1].lstrip("# ").split() if len(lines) > 1 else []
    if not header or not names or names[0] != "freq_hz":
        raise Missing(f"{path}: no header")
    if abs(float(header.group(1)) - jitter_ps) > 0.01:
        raise Missing(f"{path} gives {header.group(1)} ps, the run's blocks.jitter_ps at ss is {jitter_ps:.3g}")
    rows = [[float(word) for word in line.split()] for line in lines[2:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise Missing(f"{path}: short or long lines")
    late = path.stat().st_mtime > run.report_path.stat().st_mtime
    return names, list(zip(*rows)), late


def phase_noise_plot(plt, run, stamp, jitter_ps, out):
    import jitter

    names, columns, late = read_phase_noise(run, jitter_ps)
    if late:
        stamp += "; this table was written after the report, and its jitter equals the report's"
    freq = columns[0]
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, column in zip(names[1:], columns[1:]):
        if name == "total":
            axis.semilogx(freq, column, color="black", linewidth=2, label="total")
        else:
            axis.semilogx(freq, column, linewidth=1.1, label=jitter.LABELS.get(name, name))
    axis.set_ylim(max(min(columns[-1]) - 40, -180), max(columns[-1]) + 10)
    axis.set_xlabel("offset frequency (Hz)", fontsize=8)
    axis.set_ylabel("phase noise at 1.2 GHz (dBc/Hz)", fontsize=8)
    axis.set_title(f"phase noise by source at ss: {jitter_ps:.2f} ps rms, 10 kHz..25 MHz\n"
                   "estimate, extracted ring through the loop model (blocks bench, budget/jitter.py)", fontsize=8.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6.5, loc="lower left")
    bottom = plot_note(figure, stamp)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(out / "phase_noise_ss.png")
    plt.close(figure)
    return late


def layout_plot(plt, ring, stamp, out):
    gds = ring.folder / "cells" / "lt_ring" / "flat.gds"
    if not gds.is_file():
        raise Missing(f"no extracted layout {gds}")
    with tempfile.TemporaryDirectory() as scratch:
        drawn = Path(scratch) / "layout.png"
        result = subprocess.run([sys.executable, str(PLOTS / "layout_plot.py"), str(gds), str(drawn)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not drawn.is_file():
            raise Missing(f"doc/plots/layout_plot.py failed on {gds}: {result.stderr.strip()[-300:]}")
        image = plt.imread(drawn)
    height, width = image.shape[:2]
    strip = 30
    figure = plt.figure(figsize=(width / 100, (height + strip) / 100), dpi=100)
    axis = figure.add_axes((0, strip / (height + strip), 1, height / (height + strip)))
    axis.imshow(image)
    axis.axis("off")
    figure.text(0.01, 0.3 * strip / (height + strip),
                f"lt_ring, the layout that the ring's sign-off run checked and extracted ({stamp})",
                fontsize=9, color="0.3")
    figure.savefig(out / "layout_ring.png")
    plt.close(figure)


def make_plots(runs, table, limits_corners, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    import blocks
    import measure

    run, ring = runs["lithe-tile"], runs["lithe-tile-ring"]
    stamp = f"sign-off run: {run.describe(short=True)}"
    supplies = {corner: float(limits_corners[corner]["vdd"]) for corner in LOOP_CORNERS}
    try:
        tuning_plot(plt, measure, run, stamp, out)
        lock_plot(plt, measure, blocks, run, stamp, supplies, out)
    except measure.MeasureError as error:
        raise Missing(str(error)) from error
    late = phase_noise_plot(plt, run, stamp, table["blocks.jitter_ps"]["ss"], out)
    layout_plot(plt, ring, ring.describe(short=True), out)
    return ["tuning.png", "lock.png", "phase_noise_ss.png", "layout_ring.png"], late


# documents

def readme_parts(text):
    """The README's opening paragraph and its block diagram."""
    fence = text.index("```")
    body = text[:fence].split("\n", 1)[1].strip()
    diagram = text[fence: text.index("```", fence + 3) + 3]
    return body, diagram


def section(text, heading):
    """Body of a level-2 section of a markdown text."""
    found = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise Missing(f"no section '{heading}' in doc/lt_ctrl.md")
    return found.group(1).strip()


def first_table(text):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        raise Missing("no table where one was expected in doc/lt_ctrl.md")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return lines[start:end]


def core_ports(text):
    cards = spice_cards(text)
    header = next((card for card in cards if card.lower().startswith(".subckt lt_core ")), None)
    if header is None:
        raise Missing("no .subckt lt_core in analog/lt_core.sp")
    groups = {}
    for port in header.split()[2:]:
        found = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        base = found.group(1) if found and found.group(1) in CORE_PORTS else port
        groups.setdefault(base, []).append(int(found.group(2)) if base != port else None)
    lines = ["| port | dir | width | description |", "|---|---|---|---|"]
    for base, bits in groups.items():
        if base not in CORE_PORTS:
            raise Missing(f"lt_core port {base} has no description in doc/datasheet.py")
        direction, what = CORE_PORTS[base]
        name = f"{base}[{max(bits)}:{min(bits)}]" if bits[0] is not None else base
        lines.append(f"| {name} | {direction} | {len(bits)} | {what} |")
    return lines


OPERATION = """\
### Cold start

Setting CTRL.enable starts the core. lt_bias gets 50 reference cycles to settle, the force holds vctrl and
the filter's C2 node at vmid, and a binary search over the four band bits counts ring16 for 128 reference
cycles a trial and keeps, of the two bands either side of 8 N, the slower only where 8 N lies within 0.4 of
the step between their counts from its count. Counts at v1 and v2 give the band's gain, from
which lt_trim sets the pump code for the predicted lock point. The force is then released with the pump on,
and lock qualifies on the first 16-cycle window that is in frequency with no slip. The requested P is applied
and the output opens: clr falls, and gate rises 4 cycles later.

### In-band retune

A TARGET write whose new N has its predicted lock voltage inside [v1, v2] of the band in use is served in
band. p and ext load at once, the pump code is recomputed for the new lock point, lock detection is blanked for
200 cycles, and the output stays open. While N changes, the post-divider uses the larger of the old and new P
(÷2 for a new P of 1 with N rising), so the tile's clock stays under the higher of its two targets. The
requested P is applied when lock qualifies again.

### P change

A write with the same N and a new P changes sel at once and leaves N, band and code as they are.

### Cross-band retune

A new N outside the window of the band in use closes the gate first. Counted from the decision, gate falls on
cycle 2, the force returns to vmid on cycle 4, and N and P load on cycle 5. The search, the gain counts, the
release and the lock then follow as in a cold start without the bias wait, and the output opens at the
requested P.

### Errors

| event | flag | action |
|---|---|---|
| TARGET with n outside 12..24 or p not 1, 2 or 4, TRIM outside 17..277 | err_range | write refused (pslverr), nothing else changes |
| dead ring, vmid count outside 6 N..10 N, flat or falling gain, no lock within 10 µs of release | cal_fail | halted (state 8), output gated; a TARGET write starts a new calibration |
| no band holds the target | no_band | at a cold start halted as above; on a later request the last good N, P, band, code and counts are restored and the request dropped |
| slip for 4 cycles, or a lock window out of frequency | lock_lost | gate closed, search again at the present N |
| vctrl beyond vlo or vhi for 64 cycles | reband | gate closed, search again, unless CTRL.reband_mask; a second trip within 1024 cycles of that lock sets no_band instead |
| a 1024-cycle monitor window off by more than MON_CFG / 4096 | mon_flag | reported only |

Clearing CTRL.enable powers the core down in the order gate, clr (4 cycles later), en (one cycle after clr).
The sequencer's states, the request rules and the counters are described in `doc/lt_ctrl.md`."""


def paragraph(text):
    return textwrap.fill(text, width=118, break_long_words=False, break_on_hyphens=False)


def results_block(table_lines, runs, table):
    run, ring = runs["lithe-tile"], runs["lithe-tile-ring"]
    text = (f"The figures come from the sign-off run of `signoff/lithe-tile.toml` ({run.describe()}) and the "
            f"ring's own run of `signoff/lithe-tile-ring.toml` ({ring.describe()}), whose verdicts were "
            f"{run.report['verdict']} and {ring.report['verdict']}. "
            "\"Extracted\" marks a transistor run in which the ring is its extracted layout (capacitance only) and "
            "every other block its schematic, with kit devices, junction areas and estimated routes between blocks. "
            "\"Schematic\" marks decks of schematic blocks alone, and \"model\" the real-number models around the "
            "real logic, on the tables that the blocks bench took on the drawn ring at the same corner. The jitter "
            "is an estimate from simulated sensitivities and device noise.")
    cells = [value for values in table.values() for value in values.values()]
    if "not run" in cells:
        text += (" \"Not run\" marks a corner at which the row does not bind, so that sign-off leaves the figure "
                 "out there.")
    return [paragraph(text), ""] + table_lines


def replace_marked(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise Missing(f"README.md must hold the lines '{BEGIN}' and '{END}' once each")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + "\n".join(block) + "\n" + END + tail


def sheet_text(runs, table, table_lines, area_lines, plots, late):
    readme = README.read_text()
    body, diagram = readme_parts(readme)
    control = (ROOT / "doc" / "lt_ctrl.md").read_text()
    core = (runs["lithe-tile"].root / "analog" / "lt_core.sp").read_text()
    run, ring = runs["lithe-tile"], runs["lithe-tile-ring"]
    lines = [
        "# lithe-tile datasheet", "",
        paragraph(f"This file is generated by `doc/datasheet.py` (`make datasheet`) from the sign-off run of "
                  f"`signoff/lithe-tile.toml` ({run.describe()}) and that of `signoff/lithe-tile-ring.toml` "
                  f"({ring.describe()}). Do not edit it: change the generator or the design and run "
                  "`make datasheet` again."), "",
        body, "", diagram, "",
        "## Ports", "",
        "The analog core `lt_core` (`analog/lt_core.sp`):", "",
        *core_ports(core), "",
        "The control logic `lt_ctrl`, which drives the core's inputs and reads its outputs:", "",
        *first_table(section(control, "Ports")), "",
        "## Registers", "",
        section(control, "Registers").replace(", see below)", ")"), "",
        "## Operation", "",
        OPERATION, "",
        "## Results", "",
        *results_block(table_lines, runs, table), "",
        "## Area", "",
        paragraph("Area is reported, not bound. The schematic blocks' figures are estimates of active device area, "
                  "the sum of w × l (times m) of every transistor, resistor and MIM capacitor in `analog/*.sp`, "
                  "with no wiring, spacing or wells. The drawn ring's is the bounding box of its layout. Areas are "
                  "in µm²."), "",
        *area_lines, "",
        "## Plots", "",
    ]
    captions = {
        "tuning.png": "Tuning curves of the extracted ring at every corner, from the blocks bench's ring table.",
        "lock.png": "Lock at N = 24: the settling run (schematic bias, detector, pump and filter around the fitted "
                    "ring), the transistor run with a 200 ps reference step (extracted ring) and the model's step.",
        "phase_noise_ss.png": "Phase noise by source at ss, from the jitter estimate of the blocks bench." + (
            " The table was written after the run's report, and its integrated jitter equals the report's."
            if late else ""),
        "layout_ring.png": "The drawn ring as checked and extracted in its sign-off run.",
    }
    for plot in plots:
        lines += [f"![{plot}](plots/{plot})", "", paragraph(captions[plot]), ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="datasheet, README results and plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff", help="folder of the sign-off runs (default build/signoff)")
    parser.add_argument("--ring-run", help="folder of the ring's sign-off run (default the same)")
    args = parser.parse_args()

    try:
        limits, corners, goals = read_limits()
        folder = Path(args.run) if Path(args.run).is_absolute() else ROOT / args.run
        ring_folder = Path(args.ring_run or args.run)
        ring_folder = ring_folder if ring_folder.is_absolute() else ROOT / ring_folder
        runs = {"lithe-tile": Run(folder, "lithe-tile"), "lithe-tile-ring": Run(ring_folder, "lithe-tile-ring")}
        for name, run in runs.items():
            print(f"{name}: {run.folder}, {run.describe()}, verdict {run.report['verdict']}")
        table = collect(runs, limits, goals)
        print_figures(table, limits)
        table_lines = results_table(table, runs, limits, goals)
        area_lines, area_printed = area_table(runs, table)
        for label, value, kind in area_printed:
            shown = value if isinstance(value, str) else f"{value:.0f} µm²"
            print(f"area {label:24s} {shown:>16s}  {kind}")
        readme = replace_marked(README.read_text(), results_block(table_lines, runs, table))

        # plots go to a scratch folder first, so that a stop leaves the committed ones as they were
        with tempfile.TemporaryDirectory() as scratch:
            plots, late = make_plots(runs, table, corners, Path(scratch))
            sheet = sheet_text(runs, table, table_lines, area_lines, plots, late)
            PLOTS.mkdir(parents=True, exist_ok=True)
            for plot in plots:
                shutil.copyfile(Path(scratch) / plot, PLOTS / plot)
                print(f"wrote doc/plots/{plot}")
    except Missing as error:
        sys.exit(f"datasheet: {error}")
    SHEET.write_text(sheet)
    README.write_text(readme)
    print("wrote doc/datasheet.md and the results in README.md")


if __name__ == "__main__":
    main()
