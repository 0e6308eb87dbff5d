"""Noise share of each device and strap current, on schematic stages with the drawn heads and straps written in."""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vitrogain import noise
from vitrogain.wrdata import read_named

STAGES = ("vg_stage1", "vg_stage2")
STAGE_PATHS = {"vg_stage1": "xc.xs1", "vg_stage2": "xc.xs2"}   # instance paths under the bench's xdut
SUPPLY = "vdd"
CONFIG_FILE = "frontamp_breakdown.toml"
OP_DECK = "breakdown_op.sp"
OP_FILE = "op_currents.txt"
VARIANTS = ("with_straps", "without_straps")
NOISE_POINT_HZ = 400e6


class BreakdownError(ValueError):
    pass


@dataclass
class Series:
    device: str
    pin: int
    ohm: float
    what: str

    @property
    def name(self):
        return f"rs_{self.device}_{self.pin}"


# PARASITICS FILE

def read_parasitics(path):
    """(heads, series) from a CELL.parasitics.json; heads is {instance: factor of rcp1}."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"{path}: no such parasitics file")
    try:
        content = json.loads(path.read_text())
    except ValueError as error:
        raise BreakdownError(f"{path}: {error}") from None
    if not isinstance(content, dict) or not {"heads", "series"} <= set(content):
        raise BreakdownError(f"{path}: expected the keys heads and series")

    heads = {}
    for instance, head in content["heads"].items():
        try:
            factor = float(head["factor"])
            arrangement = head["arrangement"]
            contacts = head["contacts"]
        except (KeyError, TypeError, ValueError):
            raise BreakdownError(f"{path}: head of {instance} needs a numeric factor, "
                                 f"its arrangement and contacts") from None
        if not math.isfinite(factor) or factor <= 0:
            raise BreakdownError(f"{path}: head of {instance} has factor {factor}")
        if arrangement not in ("series", "parallel") or not contacts:
            raise BreakdownError(f"{path}: head of {instance} has arrangement {arrangement!r} "
                                 f"and contacts {contacts!r}")
        heads[instance.lower()] = factor

    series = []
    for number, entry in enumerate(content["series"]):
        try:
            one = Series(str(entry["device"]).lower(), int(entry["pin"]), float(entry["ohm"]),
                         str(entry.get("what", "")))
        except (KeyError, TypeError, ValueError):
            raise BreakdownError(f"{path}: series entry {number} needs device, pin and ohm") from None
        if not math.isfinite(one.ohm) or one.ohm <= 0 or one.pin < 0:
            raise BreakdownError(f"{path}: series entry {number} has pin {one.pin} and {one.ohm} ohm")
        series.append(one)
    return heads, series


# NETLIST

def logical_lines(text):
    """Lines with continuations joined and end-of-line comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def node_count(words):
    """Nodes of an instance line: the words before its first parameter, less the subcircuit name."""
    for index, word in enumerate(words):
        if "=" in word:
            return index - 2
    return len(words) - 2


def stage_copy(text, cell, heads, series):
    """The cell's subcircuit with a 0 V supply probe, each series entry and each head written in."""
    lines = logical_lines(text)
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"(?i)^\.subckt\s+{cell}\b", line)), None)
    if start is None:
        raise BreakdownError(f"no subcircuit {cell}")
    end = next((number for number in range(start, len(lines))
                if re.match(r"(?i)^\.ends\b", lines[number])), None)
    if end is None:
        raise BreakdownError(f"subcircuit {cell} has no .ends")
    if SUPPLY not in lines[start].split()[2:]:
        raise BreakdownError(f"subcircuit {cell} has no {SUPPLY} port")

    instances = {}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() in "xmr":
            words = [SUPPLY + "_stage" if word == SUPPLY and 0 < index <= node_count(words) else word
                     for index, word in enumerate(words)]
            instances[words[0].lower()] = len(body)
        body.append(words if words and words[0][0].lower() in "xmr" else line)

    added = [f"vsupply {SUPPLY} {SUPPLY}_stage 0"]
    for entry in series:
        if entry.device not in instances:
            raise BreakdownError(f"{cell}: series entry names {entry.device}, which is not in the schematic")
        words = body[instances[entry.device]]
        if entry.pin >= node_count(words):
            raise BreakdownError(f"{cell}: {entry.device} has {node_count(words)} nodes, no pin {entry.pin}")
        net = words[entry.pin + 1]
        words[entry.pin + 1] = f"{net}_{entry.name}"
        added.append(f"{entry.name} {net}_{entry.name} {net} {entry.ohm:.6g}")
    for instance, factor in heads.items():
        if instance not in instances:
            raise BreakdownError(f"{cell}: head of {instance}, which is not in the schematic")
        words = body[instances[instance]]
        if node_count(words) < 2 or "res" not in words[node_count(words) + 1].lower():
            raise BreakdownError(f"{cell}: {instance} is not a resistor")
        for end_index in (0, 1):
            net = words[end_index + 1]
            inner = f"{instance}_head{end_index}"
            words[end_index + 1] = inner
            added.append(f"rh_{instance}_{end_index} {net} {inner} mrcp1 r={{{factor / 2:.6g}*rcp1}}")

    text_lines = [lines[start]]
    text_lines += [" ".join(line) if isinstance(line, list) else line for line in body]
    text_lines += ["", "* DRAWN HEADS AND STRAPS"] + added + [lines[end]]
    return "\n".join(text_lines) + "\n"


def generated_line(sources):
    return f"* Generated by python3 -m vitrogain.breakdown from {', '.join(sources)}. Do not edit it by hand."


def configuration(text, source, copies):
    """The models configuration with each stage's schematic replaced by its copy and its layout dropped."""
    try:
        parsed = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BreakdownError(f"{source}: {error}") from None
    names = [cell["name"] for cell in parsed.get("cell", [])]
    if missing := [cell for cell in copies if cell not in names]:
        raise BreakdownError(f"{source}: no cell {', '.join(missing)}")

    lines, cell = [], None
    for line in text.splitlines():
        if re.match(r"^\s*\[\[?[\w.]+\]\]?", line):
            cell = None
        elif match := re.match(r'^\s*name\s*=\s*"(\w+)"', line):
            cell = cell if cell else match[1]
        if cell in copies and re.match(r"^\s*layout\s*=", line):
            continue
        if cell in copies and re.match(r"^\s*schematic\s*=", line):
            line = "schematic = " + json.dumps(copies[cell])
        lines.append(line)
    result = "\n".join([f"# {generated_line([source])[2:]}"] + lines) + "\n"
    for entry in tomllib.loads(result).get("cell", []):
        if entry["name"] in copies and ("layout" in entry or entry["schematic"] != copies[entry["name"]]):
            raise BreakdownError(f"{source}: cell {entry['name']} was not rewritten")
    return result


def op_deck(series_by_stage, sources):
    """Operating point with every stage's supply current and each series resistance's current."""
    lines = [
        f"Generated by python3 -m vitrogain.breakdown from {', '.join(sources)}: operating point of the "
        "schematic stages with the drawn heads and straps",
        ".include $ROOT/cells/vg_core.spice",
        ".include $ROOT/cells/vg_frontamp.spice",
        ".param amp=0",
        ".include $ROOT/benches/fixture.inc",
        ".control",
        "set num_threads=1",
        "op",
    ]
    names = []
    for stage, series in series_by_stage.items():
        path = STAGE_PATHS[stage]
        lines.append(f"let supply_{stage} = v.xdut.{path}.vsupply#branch")
        names.append(f"supply_{stage}")
        for entry in series:
            lines.append(f"let current_{stage}_{entry.name} = @r.xdut.{path}.{entry.name}[i]")
            names.append(f"current_{stage}_{entry.name}")
    for number, name in enumerate(names):
        lines.append(f'echo "{name} = $&{name}" {">>" if number else ">"} {OP_FILE}')
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_inputs(config, gds):
    """{stage: (its schematic files, its own file, heads, series)} from the configuration and the parasitics files."""
    if not Path(config).is_file():
        raise BreakdownError(f"{config}: no such configuration")
    parsed = tomllib.loads(Path(config).read_text())
    cells = {cell["name"]: cell for cell in parsed.get("cell", [])}
    found = {}
    for stage in STAGES:
        if stage not in cells:
            raise BreakdownError(f"{config}: no cell {stage}")
        schematics = cells[stage]["schematic"]
        schematics = [schematics] if isinstance(schematics, str) else schematics
        own = next((path for path in schematics if Path(path).stem == stage), None)
        if own is None:
            raise BreakdownError(f"{config}: no schematic file of {stage}")
        heads, series = read_parasitics(Path(gds) / f"{stage}.parasitics.json")
        found[stage] = (schematics, own, heads, series)
    return found


def write_inputs(config, gds, out):
    """Stage copies, op deck and configuration of each variant, with and without the series straps."""
    stages = stage_inputs(config, gds)
    paths = []
    for variant in VARIANTS:
        folder = Path(out) / variant
        folder.mkdir(parents=True, exist_ok=True)
        copies, series_by_stage = {}, {}
        for stage, (schematics, own, heads, series) in stages.items():
            series = series if variant == "with_straps" else []
            parasitics = (Path(gds) / f"{stage}.parasitics.json").as_posix()
            copy = folder / f"{stage}.spice"
            copy.write_text(generated_line([own, parasitics]) + "\n" + stage_copy(Path(own).read_text(), stage,
                                                                                   heads, series))
            copies[stage] = [copy.as_posix() if path == own else path for path in schematics]
            series_by_stage[stage] = series
            paths.append(copy)
        deck = folder / OP_DECK
        deck.write_text(op_deck(series_by_stage, [Path(gds).as_posix()]))
        text = configuration(Path(config).read_text(), config, copies)
        text += f'\n[[bench]]\nname = "breakdown_op"\ndeck = "{deck.as_posix()}"\n'
        (folder / CONFIG_FILE).write_text(text)
        paths += [deck, folder / CONFIG_FILE]
    return paths


# REPORT

def stage_of(path):
    if re.match(r"^r[sn]$|^rs[pn]$", path):
        return "source"
    for stage, prefix in STAGE_PATHS.items():
        if path.startswith(prefix + "."):
            return stage
    return "bias and test mode" if re.match(r"^xc\.x[bt]\.", path) else "other"


def shares_by_stage(total, devices):
    """{group: [(device, share)]}, largest first in each group."""
    grouped = {}
    for path, power in devices.items():
        grouped.setdefault(stage_of(path), []).append((path, power / total))
    return {group: sorted(entries, key=lambda entry: -entry[1]) for group, entries in grouped.items()}


def noise_report(folder):
    total, devices = noise.read_contributions(Path(folder) / "noise_contributions.txt")
    temperature = noise.run_temperature(folder)
    figure = noise.noise_figure_db(noise.group_shares(total, devices), temperature)
    lines = [f"Noise at 400 MHz, {Path(folder).name}: NF {figure:.3f} dB"]
    grouped = shares_by_stage(total, devices)
    for group in ("source", *STAGES, "bias and test mode", "other"):
        if group not in grouped:
            continue
        entries = grouped[group]
        lines.append(f"  {group}: {100 * sum(share for _, share in entries):.1f} %")
        lines += [f"    {path:32s} {100 * share:6.2f} %" for path, share in entries if share >= 1e-4]
    return lines


def op_report(with_straps, without_straps, series_by_stage):
    """Current and drop of each series resistance, and each stage's supply current with and without them."""
    wanted = [f"supply_{stage}" for stage in series_by_stage]
    straps = [f"current_{stage}_{entry.name}" for stage, series in series_by_stage.items() for entry in series]
    plain = {Path(folder).name: folder for folder in without_straps}
    lines = []
    for folder in with_straps:
        corner = Path(folder).name
        if corner not in plain:
            raise BreakdownError(f"{corner}: no op run without the straps")
        found = read_named(Path(folder) / OP_FILE, "operating point", BreakdownError, wanted + straps)
        bare = read_named(Path(plain[corner]) / OP_FILE, "operating point", BreakdownError, wanted)
        lines.append(f"Operating point at {corner}")
        for stage, series in series_by_stage.items():
            supplied, unstrapped = found[f"supply_{stage}"], bare[f"supply_{stage}"]
            lines.append(f"  {stage}: supply {1000 * supplied:.3f} mA with the straps, {1000 * unstrapped:.3f} mA "
                         f"without, {1000 * (unstrapped - supplied):+.3f} mA lost")
            for entry in series:
                current = found[f"current_{stage}_{entry.name}"]
                lines.append(f"    {entry.device} pin {entry.pin}, {entry.ohm:.4g} ohm ({entry.what}): "
                             f"{1000 * current:+.3f} mA, {1000 * current * entry.ohm:+.3f} mV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the stage copies, op decks and configurations")
    report = commands.add_parser("report", help="print the noise shares and the operating points")
    for command in (write, report):
        command.add_argument("--config", default="signoff/frontamp.toml")
        command.add_argument("--gds", default="build/gds", help="folder of the CELL.parasitics.json files")
    write.add_argument("--out", default="build/breakdown")
    report.add_argument("--noise", nargs="+", required=True, help="noise run folders")
    report.add_argument("--with-straps", nargs="+", required=True, help="op run folders with the straps")
    report.add_argument("--without-straps", nargs="+", required=True, help="op run folders without them")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            for path in write_inputs(args.config, args.gds, args.out):
                print(f"breakdown: {path}")
            return
        series_by_stage = {stage: found[3] for stage, found in stage_inputs(args.config, args.gds).items()}
        lines = []
        for folder in args.noise:
            lines += noise_report(folder) + [""]
        lines += op_report(args.with_straps, args.without_straps, series_by_stage)
    except (BreakdownError, noise.NoiseFileError, OSError) as error:
        sys.exit(f"breakdown: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
