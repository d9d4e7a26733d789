"""Sign-off run folders"""
import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/indigo_strobe.toml"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([\w ]+?):")

# The FSM is digital in simulation, so the supply row cannot see its current.
# Its routed block draws about 102 uA at tt with every input held
# (report_power with the typical library on the routed block of the flow
# bench, commit 5eeed01; doc/design_notes.rst, FSM clock power after
# calibration). The tables judge the supply row with it counted.
SUPPLY_ROW = "supply_current"
FSM_CLOCK_UA = 102


def supply_status(value, maximum, status):
    """Status of the supply row with the FSM's clock current counted."""
    if status != "met" or value + FSM_CLOCK_UA <= maximum:
        return status
    return f"missed with the FSM's {FSM_CLOCK_UA} uA (about {value + FSM_CLOCK_UA:.0f}); met without it"


class RunError(Exception):
    """A run folder that cannot be read as a sign-off run."""


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False
    at: dict = field(default_factory=dict)

    def limit(self):
        """Return the limit as the tables show it."""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f">= {self.minimum:g}"
        if self.maximum is not None:
            return f"<= {self.maximum:g}"
        return "reported"


@dataclass
class Value:
    corner: str
    where: str
    sample: int | None
    value: float
    unit: str


def finite(text, what):
    """Return a finite float, or raise RunError naming what was read."""
    try:
        number = float(text)
    except ValueError:
        raise RunError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise RunError(f"{what}: {text!r} is not finite")
    return number


def load_configuration(path=None):
    """Return the corners and the rows of the configuration and what it includes."""
    path = Path(path) if path else ROOT / CONFIGURATION
    documents, pending = [], [path]
    while pending:
        current = pending.pop()
        try:
            with open(current, "rb") as handle:
                document = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"cannot read {current}: {error}") from error
        documents.append(document)
        if "include" in document:
            pending.append(ROOT / document["include"])

    corners = {corner["name"]: corner for document in documents for corner in document.get("corner", [])}
    # List the specification's rows ahead of the macro's own
    rows = []
    for document in reversed(documents):
        for entry in document.get("spec", []):
            bench, _, figure = entry["figure"].partition(".")
            rows.append(Row(
                name=entry["name"], bench=bench, figure=figure, unit=entry.get("unit", ""),
                minimum=entry.get("min"), maximum=entry.get("max"),
                corners=entry.get("corners", list(corners)), samples=entry.get("samples", 0),
                stretch=entry.get("stretch", False), at=entry.get("at", {})))
    if not corners or not rows:
        raise RunError(f"{path} and its includes name no corners or no rows")
    return corners, rows


def parse_where(where, corners):
    """Return the corner and sample of a values.csv 'where' field."""
    words = where.split()
    if not words or words[0] not in corners:
        raise RunError(f"values.csv: {where!r} does not start with a corner")
    sample = None
    if "sample" in words:
        index = words.index("sample")
        if index + 1 >= len(words) or not words[index + 1].isdigit():
            raise RunError(f"values.csv: {where!r} has no sample number")
        sample = int(words[index + 1])
    return words[0], sample


def folder_name(where):
    """Return the name of the folder that holds the run at 'where'."""
    return where.replace(" ", "_").replace("=", "_")


class RunFolder:
    """A sign-off run's build/signoff/indigo_strobe folder."""

    def __init__(self, path, configuration=None):
        self.path = Path(path)
        if not self.path.is_dir():
            raise RunError(f"{self.path} is not a folder")
        self.corners, self.rows = load_configuration(configuration)
        self.report = self._read_report()
        self.values = self._read_values()
        self.status = self._read_status()

    def _read_report(self):
        path = self.path / "report.json"
        try:
            report = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise RunError(f"cannot read {path}: {error}") from error
        if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
            raise RunError(f"{path} has no verdict or no spec check")
        return report

    def _read_values(self):
        path = self.path / "spec" / "values.csv"
        try:
            with open(path, newline="") as handle:
                records = list(csv.reader(handle))
        except OSError as error:
            raise RunError(f"cannot read {path}: {error}") from error
        if not records or records[0] != VALUES_HEADER:
            raise RunError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")

        known = {row.name for row in self.rows}
        values = {}
        for number, record in enumerate(records[1:], 2):
            if len(record) != len(VALUES_HEADER):
                raise RunError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(record)}")
            name, where, text, unit, _ = record
            if name not in known:
                raise RunError(f"{path}:{number}: row {name!r} is not in the configuration")
            corner, sample = parse_where(where, self.corners)
            value = finite(text, f"{path}:{number}")
            values.setdefault(name, []).append(Value(corner, where, sample, value, unit))
        if not values:
            raise RunError(f"{path} holds no values")
        return values

    def _read_status(self):
        spec = self.report["checks"]["spec"]
        status = {}
        for item in spec.get("items", []):
            if item.get("status") == "pass":
                status[item["name"]] = "met"
            elif "pending" in item:
                status[item["name"]] = "open"
            elif item.get("status") == "fail":
                status[item["name"]] = "missed"
            else:
                status[item["name"]] = str(item.get("status"))
        for note in spec.get("notes", []):
            found = STRETCH_NOTE.match(note)
            if found:
                status[found.group(1)] = found.group(2)
        for row in self.rows:
            if row.name not in status:
                raise RunError(f"report.json gives no status for row {row.name}")
        return status

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise RunError(f"no row {name} in the configuration")

    def row_values(self, name, corner=None):
        """Return the values of one row, at one corner if given."""
        self.row(name)
        found = self.values.get(name, [])
        return [value for value in found if corner is None or value.corner == corner]

    def single(self, name, corner):
        """Return the one value of a row at a corner."""
        found = self.row_values(name, corner)
        if len(found) != 1:
            raise RunError(f"row {name} has {len(found)} values at {corner}, one expected")
        return found[0].value

    def run_folder(self, bench, where):
        path = self.path / "spec" / bench / folder_name(where)
        if not path.is_dir():
            raise RunError(f"{path} is missing")
        return path


def read_figures(*paths):
    """Return every 'name = number' line of the given logs.

    A name printed twice with different values is kept as None, so that
    asking for it fails.
    """
    figures = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise RunError(f"cannot read {path}: {error}") from error
        for line in lines:
            found = FIGURE_LINE.match(line)
            if not found:
                continue
            name, text = found.groups()
            try:
                value = float(text)
            except ValueError:
                continue
            if name in figures and figures[name] != value:
                figures[name] = None
            else:
                figures[name] = value
    return figures


def figure(figures, name, where):
    """Return one finite figure, or raise RunError."""
    if name not in figures:
        raise RunError(f"{where}: {name} was not printed")
    value = figures[name]
    if value is None:
        raise RunError(f"{where}: {name} was printed with different values")
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} is not finite")
    return value


def estimator_figures(folder):
    """Return the estimator's figures at one corner, with its probability as printed."""
    log = Path(folder) / "command.log"
    figures = read_figures(log)
    try:
        found = re.findall(r"^pfail = (\S+)\s*$", log.read_text(), re.M)
    except OSError as error:
        raise RunError(f"cannot read {log}: {error}") from error
    if len(found) != 1:
        raise RunError(f"{log}: pfail was printed {len(found)} times, once expected")
    text = found[0]
    if not re.fullmatch(r"[0-9.]+(e[-+]?[0-9]+)?", text, re.I):
        raise RunError(f"{log}: pfail {text!r} is not a number")
    result = {name: figure(figures, name, log) for name in
              ("design_point_sigma", "pfail_log10", "interval_ratio", "simulations", "offset_sigma_mv", "bitline_nominal_mv")}
    result["pfail_text"] = text
    return result
