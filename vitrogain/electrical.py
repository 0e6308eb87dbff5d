"""The datasheet's electrical table, from the values of one run and the rows of its configuration."""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from vitrogain.datasheet import (CORNERS, DatasheetError, bandwidth_3db, extracted_cells, netlist_source,
                                 read_curves)

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+))?$")


class TableError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0

    @property
    def bench(self):
        return self.figure.partition(".")[0]


@dataclass
class Line:
    name: str
    about: str
    unit: str
    limit: str = ""
    least: str = ""
    typical: str = ""
    greatest: str = ""
    over: str = "not measured"
    source: str = ""


# CONFIGURATION

def read_config(path):
    """Corner names and rows of a configuration, the included files' rows first."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    corners, rows = [], []
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(include)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in text.get("corner", [])]
    for entry in text.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise TableError(f"{path}: a [[spec]] row without its name or figure")
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        entry.get("corners", []), entry.get("samples", 0)))
    return corners, rows


# VALUES

def read_values(path, corners):
    """{row: [(corner, sample or None, value, unit)]} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise TableError(f"{path}: expected columns {','.join(VALUE_COLUMNS)}, found {header}")
        values = {}
        for number, entry in enumerate(reader, start=2):
            if len(entry) != len(VALUE_COLUMNS):
                raise TableError(f"{path}:{number}: {len(entry)} fields where the header names {len(VALUE_COLUMNS)}")
            name, where, text, unit, _ = entry
            place = WHERE.match(where)
            if not place or place["corner"] not in corners:
                raise TableError(f"{path}:{number}: unknown place {where!r}")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable number {text!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {text} is not a finite number")
            sample = int(place["sample"]) if place["sample"] else None
            values.setdefault(name, []).append((place["corner"], sample, value, unit))
    if not values:
        raise TableError(f"{path}: no values")
    return values


# SUMMARIES

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}"
    else:
        text = ""
    return f"{text} (stretch)" if row.stretch and text else text


def worst(values, minimum=None, maximum=None):
    """Index of the value nearest to failing its limits, or furthest beyond them."""
    if minimum is None and maximum is None:
        raise TableError("a row without limits has no worst value")
    margins = [min(value - minimum if minimum is not None else math.inf,
                   maximum - value if maximum is not None else math.inf) for value in values]
    return margins.index(min(margins))


def summarise(row, entries, lock_corners):
    line = Line(row.name, row.about, row.unit, limit_text(row))
    if not entries:
        return line
    units = {unit for *_, unit in entries}
    if units != {row.unit}:
        raise TableError(f"row {row.name}: values in {', '.join(sorted(units))}, the row is in {row.unit!r}")

    if row.samples:
        samples = sorted((sample, value) for corner, sample, value, _ in entries if sample is not None)
        if len(samples) != len(entries):
            raise TableError(f"row {row.name}: mismatch row with a value that is not a sample")
        values = [value for _, value in samples]
        index = worst(values, row.minimum, row.maximum)
        corner = entries[0][0]
        line.least, line.greatest = number(min(values)), number(max(values))
        line.over = f"{len(values)} samples at {corner}, worst {number(values[index])} (sample {samples[index][0]})"
        return line

    wanted = row.corners or lock_corners
    found = {corner: value for corner, sample, value, _ in entries if sample is None}
    if set(found) - set(wanted):
        raise TableError(f"row {row.name}: values at {', '.join(sorted(set(found) - set(wanted)))}, "
                         f"outside its corners")
    line.least, line.greatest = number(min(found.values())), number(max(found.values()))
    line.typical = number(found["tt"]) if "tt" in found else ""
    missing = [corner for corner in wanted if corner not in found]
    if missing:
        line.over = f"{len(found)} of {len(wanted)} corners, none at {', '.join(missing)}"
    else:
        line.over = "tt only" if wanted == ["tt"] else f"{len(wanted)} corners"
    return line


# The logic and flow benches simulate no netlist, only the controller's RTL.
RTL_BENCHES = {"logic": "RTL", "flow": "RTL, stock flow"}

# ngspice's devices are silent in a transient, and over a short reading the
# detector's own noise is as large as its shifts, so these errors are marked.
NOISELESS_BENCHES = {"testmode", "testmode_open", "testmode_floating", "testmode_sequence"}


def bench_source(run, bench):
    if bench == "model":
        return "model"
    if bench in RTL_BENCHES:
        return RTL_BENCHES[bench]
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise TableError(f"{Path(run) / 'spec' / bench}: no run folders for the bench's values")
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) > 1:
        raise TableError(f"bench {bench} mixes {' and '.join(sorted(sources))} netlists")
    source = sources.pop()
    return f"{source}, noiseless transient" if bench in NOISELESS_BENCHES else source


def bandwidth_line(run, corners):
    found = {}
    for corner in corners:
        folder = Path(run) / "spec" / "ac" / corner
        frequency, gain, _ = read_curves(folder / "ac_curves.txt")
        found[corner] = bandwidth_3db(frequency, gain) / 1e6
    return Line("bandwidth", "-3 dB bandwidth of the pin gain, against its 100 MHz value", "MHz",
                least=number(min(found.values())), typical=number(found["tt"]),
                greatest=number(max(found.values())), over=f"{len(corners)} corners",
                source=bench_source(run, "ac"))


def lines_of(run, config):
    corners, rows = read_config(config)
    if list(corners) != list(CORNERS):
        raise TableError(f"{config}: corners {', '.join(corners)}, the datasheet is drawn for {', '.join(CORNERS)}")
    values = read_values(Path(run) / "spec" / "values.csv", corners)
    names = {row.name for row in rows}
    if unknown := sorted(set(values) - names):
        raise TableError(f"values.csv holds rows that {config} has not: {', '.join(unknown)}")

    lines = []
    for row in rows:
        line = summarise(row, values.get(row.name, []), corners)
        if row.name in values or row.bench == "model":
            line.source = bench_source(run, row.bench)
        lines.append(line)
        if row.name == "peaking":
            lines.append(bandwidth_line(run, corners))
    if not any(line.name == "bandwidth" for line in lines):
        lines.append(bandwidth_line(run, corners))
    return lines


# DOCUMENT

def run_identity(run):
    values = Path(run) / "spec" / "values.csv"
    digest = hashlib.sha256(values.read_bytes()).hexdigest()[:12]
    report = Path(run) / "report.json"
    if report.is_file():
        try:
            content = json.loads(report.read_text())
            kind = f"signoff run (signoff {content['version']}, verdict {content['verdict']})"
        except (ValueError, KeyError):
            raise TableError(f"{report}: unreadable report") from None
    else:
        kind = "signoff sim, with no report"
    return f"{kind}, values.csv sha256 {digest}"


def escaped(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def list_table(lines):
    header = ["Row", "Parameter", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Over", "Source"]
    text = [".. list-table::", "   :header-rows: 1", "   :widths: 12 30 7 7 7 12 6 20 12", ""]
    for cells in [header] + [[line.name, line.about, line.least, line.typical, line.greatest,
                              line.limit, line.unit, line.over, line.source] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {escaped(cell)}" if cell else "     -" for cell in cells[1:]]
    return text


def extracted_text(run):
    cells = sorted({cell for folder in (Path(run) / "spec").glob("*/*")
                    if folder.is_dir() and folder.parent.name not in RTL_BENCHES
                    for cell in extracted_cells(folder)})
    if not cells:
        return "No block of this run comes from its layout."
    names = " and ".join([", ".join(cells[:-1]), cells[-1]] if len(cells) > 1 else cells)
    return (f"Extracted layout means {names} from the extracted layout and every other "
            f"block from its schematic.")


def document(run, config, command):
    lines = lines_of(run, config)
    text = [
        ".. Generated by the command below from the run in",
        f"   {run}, {run_identity(run)}.",
        "   Do not edit it by hand.",
        "",
        f"   {command}",
        "",
        "Min and max are taken over the corners that each row names, or over its "
        "mismatch samples, and Typ is the value at tt. " + extracted_text(run) + " "
        "A stretch row gates nothing.",
        "",
    ]
    return "\n".join(text + list_table(lines)) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/frontamp", help="folder that holds spec/values.csv")
    parser.add_argument("--config", default="signoff/frontamp.toml")
    parser.add_argument("--out", default="doc/electrical.rst")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m vitrogain.electrical", *argv])
    try:
        text = document(args.run, args.config, command)
    except (TableError, DatasheetError) as error:
        sys.exit(f"electrical: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"electrical: {args.out}")


if __name__ == "__main__":
    main()
