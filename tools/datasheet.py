#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import io
import json
import math
import re
import string
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from PIL import Image

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import counts  # noqa: E402
import periods  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).resolve().with_name("datasheet_template.md")
MACRO_CONFIG = "signoff/isetta.toml"
CORE_CONFIG = "signoff/isetta_core.toml"
PENDING = "signoff/pending"
LAYOUT_PICTURE = "isetta_core_layout.png"

TYPICAL = "tt_027C_1v80"
BLOCK_TOTALS = {"sum of the blocks": "sum", "whole, at the vdd pin": "whole", "difference": "difference"}
FS = 100e6
BAND = 500e3
TRANSITIONS = 14          # restored transitions of one ring a period
SINE_SAMPLES = 16384
SINE_BIN = 27
SINE_LEVEL_DBFS = -1.0
SUPPLY_FRACTION = 0.8     # of full scale, where vf steps vdd
SNDR_TOLERANCE_DB = 0.01  # between the plotted record and the figure that the model printed
PLOT_LIMIT = 60_000       # bytes a PNG
PLOT_DPI = 100
PLOT_COLOURS = 64
WAKE_TAIL = 300e-9        # plotted after valid rises

PLOTS = {
    "vf": "isetta_vf.png",
    "nonlinearity": "isetta_nonlinearity.png",
    "spectrum": "isetta_spectrum.png",
    "wake": "isetta_wake.png",
}

# VIEWS
TRANSISTORS = "extracted core, other blocks schematic"
BENCHES = {
    "vf": ("`vf`", "ngspice", TRANSISTORS),
    "supply": ("`supply`", "ngspice", TRANSISTORS),
    "wake": ("`wake`", "ngspice", TRANSISTORS),
    "wake_low": ("`wake_low`", "ngspice", TRANSISTORS),
    "top": ("`top`", "ngspice", TRANSISTORS),
    "overrange": ("`overrange`", "ngspice", TRANSISTORS),
    "overrange_low": ("`overrange_low`", "ngspice", TRANSISTORS),
    "model": ("`model`", "Verilator, ngspice", "model"),
    "fdc_reset": ("`fdc_reset`", "Icarus", "RTL"),
    "fdc_bench": ("`fdc_bench`", "Verilator", "RTL with the model"),
    "fdc_flow": ("`fdc_flow`", "OpenROAD", "gate level"),
}
# The model's noise comes from .noise of one stage, so every figure that carries it is an estimate.
ESTIMATED = {"sndr_db", "sfdr_db", "noise_floor_dbfs", "period_jitter_ps", "flicker_corner_khz",
             "fd_noise_khz", "agreement_pct"}
FIGURE_VIEWS = {
    ("model", "sndr_db"): "model, jitter estimated",
    ("model", "sfdr_db"): "model, jitter estimated",
    ("model", "agreement_pct"): "model with estimated jitter against extracted core",
}

PARAMETERS = {
    ("isetta", "nl"): "Nonlinearity, % of span, clock stopped",
    ("isetta_core", "nl"): "Nonlinearity of the core alone, % of span",
    ("isetta", "nl_mismatch"): "Nonlinearity under mismatch, % of span, clock stopped",
    ("isetta", "span"): "Differential frequency span",
    ("isetta", "idd_active"): "Active supply current, mid-scale",
    ("isetta", "idd_pd"): "Power-down supply current, clock running",
    ("isetta", "wake"): "Wake-up to valid codes",
    ("isetta", "sndr"): "SNDR, -1 dBFS sine, 500 kHz band",
    ("isetta", "ring_fmax"): "Fastest ring over full scale",
    ("isetta", "ring_fmax_pin"): "Fastest ring with one pin at vss or vdd, the other at 0.6 V, "
                                  "once the floor has closed",
    ("isetta", "overrange_fall"): "Largest fall of the mean code as inn moves out to vss",
    ("isetta", "overrange_fall_low"): "Largest fall of the mean code as inp moves out to vss",
    ("isetta", "zero_offset"): "Offset at zero input, % of span",
    ("isetta", "iin_pd"): "Input pin current in power-down",
    ("isetta", "fdc_reset"): "Unknown outputs after reset",
    ("isetta", "fdc_reset_registers"): "Register checks failed in the reset test",
    ("isetta", "function_tt"): "Count error over the staircase",
    ("isetta", "function"): "Count error after wake-up",
    ("isetta", "startup"): "Ring start-up",
    ("isetta", "agreement"): "Model against transistors at +0.8 of full scale",
    ("isetta", "fdc_bench"): "Failed checks of the logic testbench",
    ("isetta", "fdc_route"): "Routing and DRC violations of the logic",
    ("isetta", "fdc_setup"): "Setup slack of the logic",
    ("isetta", "fdc_hold"): "Hold slack of the logic",
    ("isetta", "sfdr"): "SFDR, -1 dBFS sine",
    ("isetta", "nl_stretch"): "Nonlinearity, stretch, clock stopped",
    ("isetta", "offset_mismatch"): "Offset under mismatch, one sigma",
    ("isetta", "pulse_min"): "Shortest restored high or low time",
    ("isetta", "code_range"): "Full-scale code range after wake-up",
    ("isetta", "code_range_tt"): "Full-scale code range over the staircase",
    ("isetta", "valid_settled"): "Time from fd settled to valid, +0.8 of full scale",
    ("isetta", "valid_settled_low"): "Time from fd settled to valid, -0.8 of full scale",
    ("isetta", "wake_low"): "Wake-up to valid codes, -0.8 of full scale",
    ("isetta", "function_low"): "Count error after wake-up, -0.8 of full scale",
    ("isetta", "code_range_low"): "Full-scale code range after wake-up at -0.8 of full scale",
    ("isetta", "function_low_tt"): "Count error after wake-up, -0.8 of full scale, typical",
    ("isetta", "agreement_tt"): "Model against transistors at +0.8 of full scale, typical",
}
UNITS = {"uA": "µA", "": ""}


class DatasheetError(Exception):
    pass


# NUMBERS

def number(value, digits=4):
    """A figure as printed in the document, never in exponent form."""
    if not math.isfinite(value):
        raise DatasheetError(f"figure {value!r} is not a finite number")
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(digits - 1 - magnitude, 0)
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if float(text) == 0 else text


def with_unit(value, unit, digits=4):
    unit = UNITS.get(unit, unit)
    text = number(value, digits)
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# FILES

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise DatasheetError(f"cannot read {path}: {err.strerror}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: {err}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: {err}") from None


# FIGURE LOGS
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
# ngspice prints a measure as "name = value from= ... to= ..." or "... at= ..."
MEASURE_TAIL = re.compile(r"^(\s+[a-z]+=\s*\S+)+\s*$")


def read_figures(path):
    """Every 'name = number' line of a bench log, as a dict. A line that starts like a figure
    but does not hold one number stops the generator."""
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, rest = match.groups()
        where = f"{path}:{line_number}"
        parts = rest.strip().split(maxsplit=1)
        if not parts:
            raise DatasheetError(f"{where}: figure {name} has no value")
        if len(parts) == 2 and not MEASURE_TAIL.match(" " + parts[1]):
            raise DatasheetError(f"{where}: cannot read the figure line {line.strip()!r}")
        value = parse_number(parts[0], where)
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{where}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def labelled_time(path, label):
    """Value of a post-script line such as 'valid rises   663.005 ns'."""
    pattern = re.compile(rf"^{re.escape(label)}\s+(\S+)\s+ns\s*$")
    found = [pattern.match(line.strip()) for line in read_text(path).splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{label} ... ns', one expected")
    return parse_number(found[0].group(1), f"{path}: {label}") * 1e-9


# V-F STEP TABLE
STEP_HEADER = "step input f_A MHz f_B MHz fd MHz dev % span drift % note"
STEP_ROW = re.compile(
    r"^\s*(?P<index>\d+)\s+(?P<label>\S.*?)\s+(?P<fa>\d+\.\d+)\s+(?P<fb>\d+\.\d+)"
    r"\s+(?P<fd>[+-]\d+\.\d+)(?:\s+(?P<dev>[+-]\d+\.\d+))?(?:\s+(?P<drift>\d+\.\d+))?"
    r"(?:\s+(?P<note>[A-Za-z].*))?\s*$")
STEP_INPUT = re.compile(r"^(?P<mv>[+-]?\d+(?:\.\d+)?) mV(?: (?P<extra>\S.*))?$")


@dataclass
class Step:
    index: int
    label: str
    vid: float            # volts, None for the rail steps
    fa: float             # MHz
    fb: float
    fd: float
    deviation: float      # % of span, None where the bench gives none
    drift: float
    note: str

    @property
    def on_line(self):
        """Full-scale and near-zero points, which enter the nonlinearity."""
        return self.deviation is not None


def step_complete(step):
    """Whether a step holds the columns that vf's post script prints for its kind."""
    if step.note in ("", "near"):
        return step.deviation is not None and step.drift is not None
    if step.note.startswith("supply"):
        return step.deviation is None and step.drift is not None
    if step.note == "rail":
        return step.deviation is None and step.drift is None
    return True


def read_steps(path):
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if " ".join(line.split()) == STEP_HEADER]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: {len(starts)} step tables, one expected")
    steps = []
    for offset, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        if not line.strip():
            break
        match = STEP_ROW.match(line)
        if not match:
            raise DatasheetError(f"{path}:{offset}: cannot read the step {line.strip()!r}")
        where = f"{path}:{offset}"
        label = match["label"]
        vid = None
        inputs = STEP_INPUT.match(label)
        if inputs:
            vid = parse_number(inputs["mv"], where) / 1e3
        step = Step(int(match["index"]), label, vid, *(parse_number(match[key], where)
                                                      for key in ("fa", "fb", "fd")),
                    parse_number(match["dev"], where) if match["dev"] else None,
                    parse_number(match["drift"], where) if match["drift"] else None,
                    match["note"] or "")
        if step.on_line and step.vid is None:
            raise DatasheetError(f"{where}: step {label!r} has a deviation but no input in mV")
        if step.index != len(steps):
            raise DatasheetError(f"{where}: step {step.index} follows {len(steps) - 1}")
        if not step_complete(step):
            raise DatasheetError(f"{where}: step {step.index} lacks a column for its kind")
        steps.append(step)
    if sum(step.on_line for step in steps) < 3:
        raise DatasheetError(f"{path}: fewer than three steps on the V-F line")
    return steps


# VALUES AND TABLE

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")
STATISTIC_WHERE = re.compile(r"^(?P<corner>\S+), (?P<statistic>[\w/]+) of (?P<count>\d+) samples$")


@dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    sample: int = None
    statistic: str = None

    @property
    def where(self):
        if self.sample is not None:
            return f"{self.corner} sample {self.sample}"
        if self.statistic is not None:
            return f"{self.corner}, {self.statistic}"
        return self.corner


def read_values(path, corners):
    text = read_text(path)
    reader = csv.reader(io.StringIO(text))
    try:
        header = next(reader)
    except StopIteration:
        raise DatasheetError(f"{path}: file is empty") from None
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
    values = []
    for line_number, fields in enumerate(reader, start=2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, place, text_value, unit, _ = fields
        value = Value(row, place, parse_number(text_value, where), unit)
        sample = SAMPLE_WHERE.match(place)
        statistic = STATISTIC_WHERE.match(place)
        if sample:
            value.corner, value.sample = sample["corner"], int(sample["sample"])
        elif statistic:
            value.corner = statistic["corner"]
            value.statistic = f"{statistic['statistic']} of {statistic['count']} samples"
        if value.corner not in corners:
            raise DatasheetError(f"{where}: {place!r} names no corner of the configuration")
        values.append(value)
    return values


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATES = ("met", "missed", "not measured", "measured")


def read_statuses(path):
    """Status of each row of signoff's table, keyed by the row's description."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    statuses = {}
    for line_number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(row)} cells, "
                                 f"{len(TABLE_HEADER)} expected")
        about, status = row[0], row[-1]
        stretch = status.endswith(" (stretch)")
        status = status.removesuffix(" (stretch)")
        state = next((state for state in STATES
                      if status == state or status.startswith(state + " on ")), None)
        if state is None:
            raise DatasheetError(f"{path}:{line_number}: unknown status {row[-1]!r}")
        statuses[about] = (state, stretch)
    return statuses


def read_pending(path):
    """Rows of the pending list as (pattern, reason), and the project's own keys."""
    rows, own = [], []
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        (rows if ":" in key else own).append((key, reason.strip()))
    return rows, own


def pending_reason(rows, config, check, item):
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) == 2:
            parts.append("*")
        if len(parts) != 3:
            continue
        name, key_check, key_item = parts
        names = fnmatch.fnmatchcase(config, name) or fnmatch.fnmatchcase(config, name + "-*")
        if names and key_check == check and fnmatch.fnmatchcase(item, key_item):
            return reason
    return None


# WORST VALUE

def margin(value, minimum, maximum):
    """Distance to the nearest limit, negative outside. A row without limits has none, and its
    largest magnitude is taken as worst."""
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    return min(distances) if distances else -abs(value)


def worst(values, minimum, maximum):
    """The value with the least margin; the first of equals."""
    if not values:
        raise DatasheetError("no value to pick the worst from")
    return min(values, key=lambda value: margin(value.value, minimum, maximum))


# CONFIGURATIONS

@dataclass
class Row:
    config: str
    name: str
    bench: str
    figure: str
    minimum: float
    maximum: float
    unit: str
    about: str
    corners: list
    samples: int
    statistic: str
    stretch: bool
    project: bool = False  # a row of the project's own, not of the specification
    values: list = field(default_factory=list)
    state: str = ""
    pending: str = None

    @property
    def parameter(self):
        text = PARAMETERS.get((self.config, self.name), self.about)
        return f"{text} (project row)" if self.project else text

    @property
    def view(self):
        if self.bench not in BENCHES:
            raise DatasheetError(f"row {self.name}: bench {self.bench} has no view in the "
                                 "datasheet")
        return FIGURE_VIEWS.get((self.bench, self.figure), BENCHES[self.bench][2])

    @property
    def failing(self):
        return self.state in ("missed", "not measured")

    def expected(self):
        if self.statistic:
            return 1
        return self.samples if self.samples else len(self.corners)


class Configuration:
    def __init__(self, config_path, folder, pending_rows):
        self.folder = Path(folder)
        config = read_toml(config_path)
        include = config.get("include")
        limits = read_toml(ROOT / include) if include else {}
        self.name = config.get("name", Path(config_path).stem)
        corners = limits.get("corner", []) + config.get("corner", [])
        self.corners = {corner["name"]: corner for corner in corners}
        if TYPICAL not in self.corners:
            raise DatasheetError(f"{config_path}: no corner {TYPICAL}")
        self.benches = {bench["name"]: bench for bench in config.get("bench", [])}
        self.report = read_json(self.folder / "report.json")
        self.verdict = self.report.get("verdict")
        if self.verdict not in ("PASS", "OPEN", "FAIL"):
            raise DatasheetError(f"{self.folder / 'report.json'}: verdict {self.verdict!r}")
        self._figures = {}
        self.own_pending = []

        values = read_values(self.folder / "spec/values.csv", self.corners)
        statuses = read_statuses(self.folder / "spec/table.md")
        self.rows = []
        specs = [(spec, False) for spec in limits.get("spec", [])]
        specs += [(spec, True) for spec in config.get("spec", [])]
        for spec, project in specs:
            bench, _, name = spec["figure"].partition(".")
            corners = spec.get("corners", list(self.corners))
            row = Row(self.name, spec["name"], bench, name, spec.get("min"), spec.get("max"),
                      spec.get("unit", ""), spec.get("about", spec["name"]), corners,
                      spec.get("samples", 0), spec.get("statistic"), spec.get("stretch", False),
                      project)
            row.values = [value for value in values if value.row == row.name]
            if row.about not in statuses:
                raise DatasheetError(f"{self.folder / 'spec/table.md'}: no line for row {row.name}")
            row.state, stretch = statuses[row.about]
            if stretch != row.stretch:
                raise DatasheetError(f"{self.folder / 'spec/table.md'}: row {row.name} is "
                                     f"{'' if stretch else 'not '}a stretch row there")
            self._check_values(row)
            if row.failing:
                row.pending = pending_reason(pending_rows, self.name, "spec", row.name)
            self.rows.append(row)

    def _check_values(self, row):
        if row.state == "not measured":
            if row.values:
                raise DatasheetError(f"row {row.name} is not measured but has values")
            return
        if len(row.values) != row.expected():
            raise DatasheetError(f"{self.folder / 'spec/values.csv'}: row {row.name} has "
                                 f"{len(row.values)} values, {row.expected()} expected")
        if row.samples and not row.statistic and any(value.sample is None for value in row.values):
            raise DatasheetError(f"row {row.name}: a mismatch row holds a value without its sample")
        if not row.samples and {value.corner for value in row.values} != set(row.corners):
            found = sorted(value.corner for value in row.values)
            raise DatasheetError(f"row {row.name}: values at {found}, corners "
                                 f"{sorted(row.corners)} expected")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.name}: no row {name}")

    def log_path(self, bench, corner):
        if bench not in self.benches:
            raise DatasheetError(f"{self.name}: no bench {bench}")
        definition = self.benches[bench]
        if "command" in definition:
            name = "command.log"
        elif definition.get("post"):
            name = "post.log"
        else:
            name = "run.log"
        return self.folder / "spec" / bench / corner / name

    def figures(self, bench, corner):
        path = self.log_path(bench, corner)
        if path not in self._figures:
            self._figures[path] = read_figures(path)
        return self._figures[path], path

    def figure(self, bench, corner, name):
        figures, path = self.figures(bench, corner)
        return figure(figures, name, path)

    def corner_label(self, corner, sample=None):
        details = self.corners[corner]
        text = f"{details['process']}, {details['vdd']:.2f} V, {details['temp']} °C"
        return text if sample is None else f"{text}, sample {sample}"

    def short_label(self, value):
        details = self.corners[value.corner]
        text = f"{details['process']} {details['temp']} °C"
        if value.sample is not None:
            return f"{text}, sample {value.sample}"
        if value.statistic is not None:
            return f"{text}, {value.statistic}"
        return text


# TABLES

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header) or any(cell == "" for cell in row):
            raise DatasheetError(f"table row {row} is incomplete")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def limit_text(value, unit):
    return "none" if value is None else with_unit(value, unit)


def typical_text(row):
    if row.state == "not measured":
        return "not measured"
    typical = [value for value in row.values if value.corner == TYPICAL]
    if row.samples and not row.statistic:
        return f"mean {with_unit(float(np.mean([value.value for value in typical])), row.unit)}"
    if len(typical) != 1:
        return "not run at typical"
    return with_unit(typical[0].value, row.unit)


def status_text(row, notes):
    if row.state == "met":
        text = "met"
    elif row.state == "measured":
        text = "reported"
    elif row.stretch:
        text = row.state
    else:
        text = "**fail**" if row.state == "missed" else "**fail**, not measured"
        reason = row.pending or "not in the pending list"
        notes.append(f"{row.parameter}: {reason}")
        text += f" ({'pending, ' if row.pending else ''}note {len(notes)})"
    return f"{text}, stretch" if row.stretch else text


def results_table(configuration, core):
    rows = list(configuration.rows)
    names = [row.name for row in rows]
    position = names.index("nl") + 1 if "nl" in names else len(rows)
    rows[position:position] = core.rows
    notes, lines = [], []
    for row in rows:
        owner = configuration if row.config == configuration.name else core
        bench, tool, _ = BENCHES[row.bench]
        if row.config == core.name:
            bench = f"{bench} of the core"
        if row.state == "not measured":
            worst_text = "not measured"
        else:
            chosen = worst(row.values, row.minimum, row.maximum)
            worst_text = f"{with_unit(chosen.value, row.unit)} at {owner.short_label(chosen)}"
        lines.append([row.parameter, f"{bench} ({tool})", row.view,
                      limit_text(row.minimum, row.unit), typical_text(row),
                      limit_text(row.maximum, row.unit), worst_text, status_text(row, notes)])
    table = markdown_table(["Parameter", "Bench (tool)", "View", "Min limit", "Typical",
                            "Max limit", "Worst", "Status"], lines)
    if notes:
        table += "\n\nNotes on the failing rows:\n\n" + "\n".join(
            f"{index}. {note}" for index, note in enumerate(notes, start=1))
    return table, sum(row.failing and not row.stretch for row in rows)


# RUN DATA

@dataclass
class Sheet:
    macro: Configuration
    core: Configuration
    steps: dict = field(default_factory=dict)    # corner to its V-F steps
    wake_times: dict = field(default_factory=dict)
    spectrum_corner: str = ""
    spectrum_codes: np.ndarray = None
    wake_run: periods.RawPlot = None


def corner_names(configuration):
    return list(configuration.corners)


def load(folder, pending_path):
    folder = Path(folder)
    for part in ("isetta", "isetta_core"):
        if not (folder / part).is_dir():
            raise DatasheetError(f"{folder / part} is missing: the datasheet needs a whole run "
                                 "of both configurations")
    pending_rows, own = read_pending(pending_path)
    macro = Configuration(ROOT / MACRO_CONFIG, folder / "isetta", pending_rows)
    core = Configuration(ROOT / CORE_CONFIG, folder / "isetta_core", pending_rows)
    macro.own_pending = own

    # The view tags claim an extracted core in every transistor bench of the macro.
    netlists = folder / "isetta/netlists"
    extracted = (netlists / "isetta_core.spice").is_file()
    if not extracted or (netlists / "isetta_core.schematic.spice").exists():
        raise DatasheetError(f"{netlists}: the run did not simulate the extracted core")

    sheet = Sheet(macro, core)
    for corner in corner_names(macro):
        sheet.steps[corner] = read_steps(macro.log_path("vf", corner))
        post = macro.log_path("wake", corner)
        sheet.wake_times[corner] = (labelled_time(post, "en rises"),
                                    labelled_time(post, "valid rises"))

    sndr = macro.row("sndr")
    if sndr.state == "not measured":
        raise DatasheetError("row sndr was not measured, so the spectrum cannot be drawn")
    sheet.spectrum_corner = worst(sndr.values, sndr.minimum, sndr.maximum).corner
    sheet.spectrum_codes = read_codes(macro.folder / "spec/model" / sheet.spectrum_corner
                                      / "spectrum_codes.txt")
    analysis = spectrum.analyse(sheet.spectrum_codes, SINE_BIN, BAND, FS, SINE_LEVEL_DBFS)
    printed = macro.figure("model", sheet.spectrum_corner, "sndr_db")
    if abs(analysis.sndr_db - printed) > SNDR_TOLERANCE_DB:
        raise DatasheetError(f"the spectrum record gives {analysis.sndr_db:.3f} dB, the model "
                             f"printed {printed:.3f} dB at {sheet.spectrum_corner}")

    wake_raw = macro.folder / "spec/wake" / TYPICAL / "wake.raw"
    sheet.wake_run = periods.read_raw(wake_raw)
    return sheet


def read_codes(path):
    codes = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: {line!r} is not a code") from None
    if len(codes) != SINE_SAMPLES:
        raise DatasheetError(f"{path}: {len(codes)} codes, {SINE_SAMPLES} expected")
    return np.array(codes, dtype=float)


# PLOTS

def finish(figure_handle, name):
    rendered = io.BytesIO()
    figure_handle.tight_layout()
    figure_handle.savefig(rendered, format="png", dpi=PLOT_DPI)
    plt.close(figure_handle)

    # A palette of 64 colours keeps a line plot at a third of its RGBA size.
    rendered.seek(0)
    packed = io.BytesIO()
    with Image.open(rendered) as picture:
        picture.convert("RGB").quantize(colors=PLOT_COLOURS).save(packed, format="PNG",
                                                                  optimize=True)
    data = packed.getvalue()
    if len(data) > PLOT_LIMIT:
        raise DatasheetError(f"plot {name} takes {len(data)} bytes, more than {PLOT_LIMIT}")
    return data


def corner_colours(names):
    palette = plt.get_cmap("tab10")
    return {name: palette(index) for index, name in enumerate(names)}


def plot_vf(sheet):
    name = PLOTS["vf"]
    macro = sheet.macro
    colours = corner_colours(corner_names(macro))
    figure_handle, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, steps in sheet.steps.items():
        points = sorted((step for step in steps if step.on_line), key=lambda step: step.vid)
        vid = [step.vid * 1e3 for step in points]
        colour = colours[corner]
        axes.plot(vid, [step.fd for step in points], "-", color=colour, lw=1.4,
                  label=macro.corner_label(corner))
        axes.plot(vid, [step.fa for step in points], "--", color=colour, lw=0.9)
        axes.plot(vid, [step.fb for step in points], ":", color=colour, lw=0.9)
    axes.set_xlabel("vid (mV)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("f_A (dashed), f_B (dotted) and fd (solid) at the five corners", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center right")
    return finish(figure_handle, name)


def plot_nonlinearity(sheet):
    name = PLOTS["nonlinearity"]
    macro = sheet.macro
    colours = corner_colours(corner_names(macro))
    figure_handle, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, steps in sheet.steps.items():
        points = sorted((step for step in steps if step.on_line), key=lambda step: step.vid)
        full = [step for step in points if not step.note]
        axes.plot([step.vid * 1e3 for step in full], [step.deviation for step in full], "-",
                  lw=1, color=colours[corner], label=macro.corner_label(corner))
        axes.plot([step.vid * 1e3 for step in points], [step.deviation for step in points], "o",
                  ms=3, color=colours[corner])
    limit = macro.row("nl").maximum
    for sign in (-1, 1):
        axes.axhline(sign * limit, color="0.4", lw=0.8, ls="--")
    axes.set_xlabel("vid (mV)")
    axes.set_ylabel("deviation of fd (% of span)")
    axes.set_title(f"Deviation from the best-fit line at the five corners, "
                   f"limit ±{number(limit)}% dashed", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    return finish(figure_handle, name)


def power_spectrum(codes):
    """Hann-windowed power per bin in dBFS, scaled so that the sine's bins hold its level."""
    samples = len(codes)
    window = np.hanning(samples + 1)[:samples]
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    width = spectrum.SIGNAL_HALF_WIDTH
    signal = power[SINE_BIN - width:SINE_BIN + width + 1].sum()
    frequency = np.arange(len(power)) * FS / samples
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / signal) + SINE_LEVEL_DBFS


def plot_spectrum(sheet):
    name = PLOTS["spectrum"]
    macro = sheet.macro
    corner = sheet.spectrum_corner
    frequency, level = power_spectrum(sheet.spectrum_codes)
    sndr = macro.figure("model", corner, "sndr_db")
    figure_handle, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.semilogx(frequency[1:], level[1:], lw=0.5, color="tab:blue")
    axes.axvline(BAND, color="tab:red", lw=1, ls="--")
    axes.text(BAND * 1.08, -10, "500 kHz band edge", color="tab:red", fontsize=8)
    axes.set_xlim(frequency[1], FS / 2)
    band = frequency <= BAND
    floor = max(math.floor(level[1:][band[1:]].min() / 10) * 10 - 10, -160)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"Model at {macro.corner_label(corner)}, the worst SNDR corner, "
                   f"SNDR {number(sndr, 3)} dB (estimate)\n{SINE_SAMPLES} samples at "
                   f"{number(FS / 1e6)} MS/s, Hann window, sine in bin {SINE_BIN} at "
                   f"{number(SINE_LEVEL_DBFS)} dBFS", fontsize=9)
    axes.grid(alpha=0.3, which="both", lw=0.4)
    return finish(figure_handle, name)


def wake_trace(sheet):
    """Times and vectors of the typical wake-up run up to a little after valid rises."""
    plot = sheet.wake_run
    vdd = sheet.macro.corners[TYPICAL]["vdd"]
    time = plot.time
    valid_rises = counts.rising_edges(time, plot.vector(counts.VALID), vdd)
    if len(valid_rises) == 0:
        raise DatasheetError("valid never rises in the typical wake-up run")
    stop = min(valid_rises[0] + WAKE_TAIL, time[-1])
    clock = counts.rising_edges(time, plot.vector(counts.CLOCK), vdd)
    words = counts.read_words(time, [plot.vector(name) for name in counts.CODE],
                              plot.vector(counts.VALID), clock, vdd)
    if np.any(words.bits[words.times <= stop] == -1):
        raise DatasheetError("a code bit of the typical wake-up run is between logic levels")
    start_bits = np.array([[counts.levels(time, plot.vector(name), time[:1], vdd)[0]
                            for name in counts.CODE]])
    if np.any(start_bits == -1):
        raise DatasheetError("a code bit is between logic levels at the start of the wake-up run")
    start_code = counts.Words(time[:1], start_bits, np.zeros(1)).code[0]
    keep = words.times <= stop
    code_times = np.concatenate([[time[0]], words.times[keep]])
    codes = np.concatenate([[start_code], words.code[keep]])
    return time <= stop, code_times, codes, vdd


def plot_wake(sheet):
    name = PLOTS["wake"]
    plot = sheet.wake_run
    chosen, code_times, codes, vdd = wake_trace(sheet)
    time = plot.time[chosen] * 1e9
    figure_handle, (logic, rings, code) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                                       gridspec_kw={"height_ratios": [1, 1.3, 1]})
    logic.plot(time, plot.vector(counts.ENABLE)[chosen], color="tab:blue", lw=1, label="en")
    logic.plot(time, plot.vector(counts.VALID)[chosen], color="tab:orange", lw=1, label="valid")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    rings.plot(time, plot.vector(counts.RINGS["A"][0])[chosen], color="tab:green", lw=0.6,
               label="ring A, restored phase 1")
    rings.plot(time, plot.vector(counts.RINGS["B"][0])[chosen] + 1.2 * vdd, color="tab:purple",
               lw=0.6, label=f"ring B, restored phase 1 (offset by {number(1.2 * vdd, 3)} V)")
    rings.set_ylabel("V")
    rings.legend(fontsize=7, loc="upper left")
    code.step(code_times * 1e9, codes, where="post", color="black", lw=0.8)
    code.set_ylabel("code (counts)")
    code.set_xlabel("time (ns)")
    code.set_xlim(time[0], time[-1])
    for axes in (logic, rings, code):
        axes.grid(alpha=0.3)
    logic.set_title(f"Wake-up at {sheet.macro.corner_label(TYPICAL)}, vid = +0.8 of full scale",
                    fontsize=10)
    return finish(figure_handle, name)


# SECTIONS

def verdict_text(configuration):
    return f"SIGNOFF {configuration.verdict}"


def source(*benches):
    """The line under a table that names its benches and their view."""
    views = {BENCHES[bench][2] for bench in benches}
    if len(views) != 1:
        raise DatasheetError(f"benches {benches} differ in view")
    names = " and ".join(BENCHES[bench][0] for bench in benches)
    return f"From {names} ({views.pop()})."


def per_corner(configuration, columns):
    """One row a corner, each column a (heading, bench, figure, unit, digits)."""
    rows = []
    for corner in corner_names(configuration):
        cells = [configuration.corner_label(corner)]
        for _, bench, name, unit, digits in columns:
            cells.append(with_unit(configuration.figure(bench, corner, name), unit, digits))
        rows.append(cells)
    benches = list(dict.fromkeys(column[1] for column in columns))
    return (markdown_table(["Corner"] + [column[0] for column in columns], rows) + "\n\n"
            + source(*benches))


def mismatch_section(macro):
    row = macro.row("nl_mismatch")
    if row.state == "not measured":
        raise DatasheetError("row nl_mismatch was not measured")
    names = [("nl_pct", "nonlinearity"), ("offset_pct", "offset"), ("nl_even_pct", "even bow"),
             ("span_mhz", "span")]
    samples = sorted(value.sample for value in row.values)
    table = {name: [] for name, _ in names}
    lines = []
    for sample in samples:
        folder = f"{TYPICAL}_sample_{sample}"
        cells = [str(sample)]
        for name, _ in names:
            value = macro.figure("vf", folder, name)
            table[name].append(value)
            cells.append(with_unit(value, "MHz" if name == "span_mhz" else "%"))
        lines.append(cells)
    for label, function in (("mean", np.mean), ("sigma", lambda data: np.std(data, ddof=1)),
                            ("least", np.min), ("greatest", np.max)):
        lines.append([label] + [with_unit(float(function(table[name])),
                                          "MHz" if name == "span_mhz" else "%")
                                for name, _ in names])
    header = ["Sample", "Nonlinearity", "Offset at zero input", "Even bow", "Span"]
    return markdown_table(header, lines) + "\n\n" + source("vf"), len(samples)


def wake_table(sheet):
    macro = sheet.macro
    rows = []
    for corner in corner_names(macro):
        enable, valid = sheet.wake_times[corner]
        rows.append([macro.corner_label(corner), with_unit((valid - enable) * 1e9, "ns"),
                     with_unit(macro.figure("wake", corner, "wake_ns"), "ns"),
                     with_unit(macro.figure("wake", corner, "valid_margin_ns"), "ns"),
                     with_unit(macro.figure("wake_low", corner, "valid_margin_ns"), "ns"),
                     with_unit(macro.figure("wake", corner, "start_ns"), "ns"),
                     with_unit(macro.figure("wake", corner, "count_error_pct"), "%")])
    table = markdown_table(["Corner", "en to valid", "Wake-up (fd settled and valid)",
                            "fd settled before valid, +0.8 FS", "fd settled before valid, -0.8 FS",
                            "Ring start-up", "Count error after valid"], rows)
    return table + "\n\n" + source("wake", "wake_low")


def code_table(macro):
    rows = []
    for corner in corner_names(macro):
        span = macro.figure("vf", corner, "span_mhz")
        rows.append([macro.corner_label(corner),
                     with_unit(macro.figure("vf", corner, "fa0_mhz"), "MHz"),
                     with_unit(span, "MHz"),
                     number(TRANSITIONS * span * 1e6 / FS),
                     number(macro.figure("wake", corner, "code_range")),
                     with_unit(macro.figure("vf", corner, "offset_pct"), "%")])
    table = markdown_table(["Corner", "f_A at zero input", "Span", "Code range, 14 span / fs",
                            "Code range measured after wake-up", "Offset, % of span"], rows)
    return table + "\n\n" + source("vf", "wake")


def range_table(sheet):
    macro = sheet.macro
    rows = []
    for corner in corner_names(macro):
        steps = sheet.steps[corner]
        at_vdd = []
        for step in steps:
            words = step.label.split()
            if words[:1] == ["inp"] and len(words) == 4:
                pins = {"B": words[1], "A": words[3]}  # ring B runs from inp, ring A from inn
                for ring, level in pins.items():
                    if level == "vdd":
                        at_vdd.append(step.fa if ring == "A" else step.fb)
        if len(at_vdd) != 2:
            raise DatasheetError(f"vf at {corner}: {len(at_vdd)} rings with a pin at vdd in the "
                                 "rail steps, 2 expected")
        fastest = max(at_vdd)
        rows.append([macro.corner_label(corner),
                     with_unit(macro.figure("vf", corner, "fmax_mhz"), "MHz"),
                     with_unit(macro.figure("vf", corner, "fmax_rail_mhz"), "MHz"),
                     "stalled" if fastest == 0 else f"runs at up to {with_unit(fastest, 'MHz')}"])
    table = markdown_table(["Corner", "Fastest ring over full scale",
                            "Fastest ring with a pin at a rail", "Ring whose pin is at vdd"], rows)
    return table + "\n\n" + source("vf")


def rail_note(macro, limit):
    over = [corner for corner in corner_names(macro)
            if macro.figure("vf", corner, "fmax_rail_mhz") > limit]
    if not over:
        return (f"Once the floor has closed, the fastest ring with one pin at a rail and the other "
                f"at 0.6 V stays below {with_unit(limit, 'MHz')} at every corner, so an over-range "
                "input then saturates the code.")
    names = " and at ".join(macro.corner_label(corner) for corner in over)
    return (f"Once the floor has closed, the fastest ring with one pin at a rail and the other "
            f"at 0.6 V still runs above "
            f"{with_unit(limit, 'MHz')} at "
            f"{names}. There an input driven well beyond full scale towards vss "
            "can make a phase toggle twice in one clock, and the code is then wrong, so the "
            "inputs must be kept inside their range.")


def overrange_note(macro):
    sides = []
    for name, pin in (("overrange_fall", "inn"), ("overrange_fall_low", "inp")):
        row = macro.row(name)
        if not row.values:
            raise DatasheetError(f"row {name} has no values")
        falls = " and ".join(f"{with_unit(value.value, 'counts')} at {macro.corner_label(value.corner)}"
                             for value in sorted(row.values, key=lambda value: value.corner))
        sides.append(f"{falls} as {pin} moves (row {name}, at most 0)")
    return ("The `overrange` and `overrange_low` benches move one pin from the edge of the range "
            "to vss, inn and inp in turn, with the other at 0.6 V, through the whole circuit and "
            "its logic. The largest fall of the mean code as the pin moves further out is "
            f"{sides[0]}, and {sides[1]}.")


def supply_effects(macro, corner):
    """Gain change per volt of vdd, and the in-band ripple amplitude that costs 1 dB of SNDR.

    Opposite changes of fd at +-0.8 of full scale scale the gain, and their mean shifts the
    offset. A ripple of amplitude v on vdd modulates a full-scale sine of amplitude A (in fd)
    into sidebands of relative power (g v)^2 / 2 and adds a tone of relative power (o v / A)^2.
    1 dB of SNDR allows (10^0.1 - 1) times the error power that the model's SNDR leaves.
    """
    span = macro.figure("vf", corner, "span_mhz")
    positive = macro.figure("vf", corner, "fd_vdd_pos_mhz_v")
    negative = macro.figure("vf", corner, "fd_vdd_neg_mhz_v")
    gain = (positive - negative) / (2 * SUPPLY_FRACTION * span / 2)   # per volt
    offset = (positive + negative) / 2                                # MHz per volt
    amplitude = 10 ** (SINE_LEVEL_DBFS / 20) * span / 2               # MHz
    allowed = (10 ** 0.1 - 1) * 10 ** (-macro.figure("model", corner, "sndr_db") / 10)
    ripple = math.sqrt(allowed / (gain ** 2 / 2 + (offset / amplitude) ** 2))
    return gain * 100, ripple * 1e3


def supply_table(macro):
    rows = []
    for corner in corner_names(macro):
        gain_pct, ripple_mv = supply_effects(macro, corner)
        rows.append([macro.corner_label(corner)]
                    + [with_unit(macro.figure("vf", corner, name), unit, 3)
                       for name, unit in (("fd_vdd_pos_mhz_v", "MHz/V"),
                                          ("fd_vdd_neg_mhz_v", "MHz/V"),
                                          ("vin_vdd_pos_mv_v", "mV/V"),
                                          ("vin_vdd_neg_mv_v", "mV/V"))]
                    + [with_unit(gain_pct, "%/V", 3), with_unit(ripple_mv, "mV", 3)])
    table = markdown_table(["Corner", "fd per V of vdd, +0.8 FS", "fd per V of vdd, -0.8 FS",
                            "input-referred, +0.8 FS", "input-referred, -0.8 FS",
                            "Gain change per V of vdd", "In-band ripple for 1 dB of SNDR"], rows)
    return table + "\n\n" + source("vf") + " The ripple column also takes the model's SNDR."


def read_block_table(path):
    """The supply bench's active current by block: (block, uA) pairs, then the sum, the whole at
    the vdd pin and their difference."""
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == ["block"]]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: {len(starts)} block tables, one expected")
    blocks, totals = [], {}
    for offset, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        label, _, value = line.rstrip().rpartition(" ")
        label = label.strip()
        if not label:
            raise DatasheetError(f"{path}:{offset}: the block table ends before its difference")
        number = parse_number(value, f"{path}:{offset}")
        if label in BLOCK_TOTALS:
            totals[BLOCK_TOTALS[label]] = number
            if label == "difference":
                break
        else:
            blocks.append((label, number))
    if len(totals) != len(BLOCK_TOTALS) or not blocks:
        raise DatasheetError(f"{path}: the block table lacks its blocks or totals")
    return blocks, totals


def power_table(macro):
    typical = [
        ("Active supply current, mid-scale", "idd_active_ua", "uA", 4),
        ("Power-down supply current, clock running", "idd_pd_na", "nA", 3),
    ]
    rows = [[heading, with_unit(macro.figure("supply", TYPICAL, name), unit, digits)]
            for heading, name, unit, digits in typical]
    blocks, totals = read_block_table(macro.log_path("supply", TYPICAL))
    block_rows = [[label[0].upper() + label[1:], with_unit(value, "uA", 4)] for label, value in blocks]
    block_rows.append(["Sum of the blocks", with_unit(totals["sum"], "uA", 4)])
    return (markdown_table(["At typical", "Current"], rows) + "\n\n"
            + "The active current by block, from the same run, is:\n\n"
            + markdown_table(["Block", "Active current"], block_rows) + "\n\n"
            + f"The blocks sum to the current at the vdd pin within "
            + f"{with_unit(max(abs(totals['difference']) * 1e3, 1.0), 'nA', 3)}.\n\n"
            + per_corner(macro, [("Input pin current in power-down", "supply", "iin_pd_na", "nA", 3)]))


def dynamic_table(macro):
    columns = [("SNDR", "sndr_db", "dB", 3), ("SNDR without jitter", "sndr_nojitter_db", "dB", 3),
               ("SFDR", "sfdr_db", "dB", 3), ("Noise floor", "noise_floor_dbfs", "dBFS", 3),
               ("Period jitter", "period_jitter_ps", "ps", 3),
               ("In-band fd noise", "fd_noise_khz", "kHz rms", 3),
               ("Model against transistors", "agreement_pct", "%", 2)]
    return per_corner(macro, [
        (f"{heading} (estimate)" if name in ESTIMATED else heading, "model", name, unit, digits)
        for heading, name, unit, digits in columns])


def figure_of_merit(macro):
    sndr = [value for value in macro.row("sndr").values if value.corner == TYPICAL]
    current = [value for value in macro.row("idd_active").values if value.corner == TYPICAL]
    if len(sndr) != 1 or len(current) != 1:
        raise DatasheetError("the figure of merit needs SNDR and active current at typical")
    vdd = macro.corners[TYPICAL]["vdd"]
    power = current[0].value * 1e-6 * vdd
    return sndr[0].value, power, sndr[0].value + 10 * math.log10(BAND / power)


def logic_text(macro):
    def value(bench, name):
        return number(macro.figure(bench, TYPICAL, name))

    def slack(name):
        return with_unit(macro.figure("fdc_flow", TYPICAL, name), "ns")

    return markdown_table(["Bench (tool)", "View", "Checked", "Result"], [
        ["`fdc_reset` (Icarus)", "RTL",
         f"{value('fdc_reset', 'outputs_checked')} output reads, "
         f"{value('fdc_reset', 'registers_checked')} register reads",
         f"{value('fdc_reset', 'unknown_outputs')} unknown outputs, "
         f"{value('fdc_reset', 'register_failures')} register failures"],
        ["`fdc_bench` (Verilator)", "RTL with the model",
         f"{value('fdc_bench', 'words_checked')} words",
         f"{value('fdc_bench', 'failures')} failures"],
        ["`fdc_flow` (OpenROAD)", "gate level", "the routed logic at its slow and fast corners",
         f"{value('fdc_flow', 'route_violations')} violations, setup slack "
         f"{slack('setup_slack_ns')}, hold slack {slack('hold_slack_ns')}"],
    ])


def layout_table(core):
    checks = core.report.get("checks", {})
    rows = []
    for check in ("drc", "lvs", "pex"):
        if check not in checks or not checks[check].get("items"):
            raise DatasheetError(f"{core.folder / 'report.json'}: no {check} check")
        for item in checks[check]["items"]:
            rows.append([check.upper(), item["name"], item["status"], item["text"]])
    area = core.report.get("figures", {}).get("isetta_core.area_um2")
    if area is None:
        raise DatasheetError(f"{core.folder / 'report.json'}: no figure isetta_core.area_um2")
    return markdown_table(["Check", "Cell", "Status", "Result"], rows), area


def faults_text(configuration):
    faults = configuration.report.get("checks", {}).get("faults")
    if not faults or not faults.get("items"):
        raise DatasheetError(f"{configuration.folder / 'report.json'}: no faults check")
    return "\n".join(f"- `{item['name']}`: {item['status']}, {item['text']}"
                     for item in faults["items"])


def open_items(macro):
    if not macro.own_pending:
        return "No other item stands in the pending list."
    return "\n".join(f"- `{key}`: {reason}" for key, reason in macro.own_pending)


def only_value(row):
    if len(row.values) != 1:
        raise DatasheetError(f"row {row.name} has {len(row.values)} values, one expected")
    return row.values[0].value


def failing_text(failing):
    if failing == 0:
        return "No binding row fails."
    if failing == 1:
        return "One binding row fails and is shown as failing in the table."
    return f"{failing} binding rows fail and are shown as failing in the table."


def render(sheet, run_name):
    macro, core = sheet.macro, sheet.core
    results, failing = results_table(macro, core)
    mismatch, samples = mismatch_section(macro)
    layout, area = layout_table(core)
    sndr, power, merit = figure_of_merit(macro)
    worst_wake = worst(macro.row("wake").values, None, macro.row("wake").maximum)
    valid_delays = [valid - enable for enable, valid in sheet.wake_times.values()]
    ring_limit = macro.row("ring_fmax").maximum
    fields = {
        "run": run_name,
        "macro_verdict": verdict_text(macro),
        "core_verdict": verdict_text(core),
        "failing_rows": failing_text(failing),
        "results_table": results,
        "mismatch_samples": str(samples),
        "mismatch_table": mismatch,
        "offset_sigma": with_unit(only_value(macro.row("offset_mismatch")), "%"),
        "valid_least": with_unit(min(valid_delays) * 1e9, "ns"),
        "valid_greatest": with_unit(max(valid_delays) * 1e9, "ns"),
        "wake_worst": with_unit(worst_wake.value, "ns"),
        "wake_worst_corner": macro.corner_label(worst_wake.corner),
        "wake_table": wake_table(sheet),
        "code_table": code_table(macro),
        "range_table": range_table(sheet),
        "ring_limit": with_unit(ring_limit, "MHz"),
        "rail_note": rail_note(macro, ring_limit),
        "overrange_note": overrange_note(macro),
        "supply_table": supply_table(macro),
        "power_table": power_table(macro),
        "fom_sndr": number(sndr, 3),
        "fom_power": with_unit(power * 1e6, "µW", 4),
        "fom": number(merit, 4),
        "spectrum_corner": macro.corner_label(sheet.spectrum_corner),
        "dynamic_table": dynamic_table(macro),
        "logic_table": logic_text(macro),
        "layout_table": layout,
        "core_area": number(area, 5),
        "faults": faults_text(macro) + "\n" + faults_text(core),
        "open_items": open_items(macro),
        "layout_picture": LAYOUT_PICTURE,
        **{f"plot_{name}": file_name for name, file_name in PLOTS.items()},
    }
    template = string.Template(read_text(TEMPLATE))
    try:
        return template.substitute(fields)
    except (KeyError, ValueError) as err:
        raise DatasheetError(f"{TEMPLATE}: placeholder {err} has no value") from None


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a "
                                     "whole sign-off run.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/signoff"),
                        help="folder holding isetta/ and isetta_core/ (default: build/signoff)")
    parser.add_argument("--run", required=True, help="the run's name, such as its commit and date")
    parser.add_argument("--out", default=str(ROOT / "doc"),
                        help="folder for the document and plots (default: doc)")
    parser.add_argument("--pending", default=str(ROOT / PENDING), help="the pending list")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    try:
        out = Path(args.out)
        if not (out / LAYOUT_PICTURE).is_file():
            raise DatasheetError(f"{out / LAYOUT_PICTURE} is missing: "
                                 f"make doc/{LAYOUT_PICTURE}")
        sheet = load(args.folder, args.pending)
        files = {
            PLOTS["vf"]: plot_vf(sheet),
            PLOTS["nonlinearity"]: plot_nonlinearity(sheet),
            PLOTS["spectrum"]: plot_spectrum(sheet),
            PLOTS["wake"]: plot_wake(sheet),
            "datasheet.md": render(sheet, args.run.strip()).encode(),
        }
    except (DatasheetError, periods.MeasureError, spectrum.SpectrumError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1

    # Nothing is written until every part has been made, so a failed run leaves the old document.
    for name, data in files.items():
        (out / name).write_bytes(data)
        print(f"wrote {out / name} ({len(data)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
