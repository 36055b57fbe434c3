# ---------------------------------------------------------------------------
# rundata.py                     reads sign-off run folders for the plots
# ---------------------------------------------------------------------------

import math
import os
import re


class RunError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise RunError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"{what}: '{text}' is not finite")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
# A sign-off or `signoff sim` output folder holds spec/BENCH/CORNER for a
# nominal run and spec/BENCH/CORNER_sample_N for mismatch draws. The first
# root that has the bench at the corner is used. Its nominal run comes
# first, then the draws in order.

def run_folders(roots, bench, corner):
    if not roots:
        raise RunError("no run folder given")
    notes = []
    for root in roots:
        if not os.path.isdir(root):
            notes.append(f"{root}: no such run folder")
            continue
        if not os.path.isdir(os.path.join(root, "spec")):
            notes.append(f"{root}: not a sign-off run folder (no spec/)")
            continue
        folder = os.path.join(root, "spec", bench)
        if not os.path.isdir(folder):
            continue
        nominal = os.path.join(folder, corner)
        found = [nominal] if os.path.isdir(nominal) else []
        samples = []
        for name in os.listdir(folder):
            match = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", name)
            if match and os.path.isdir(os.path.join(folder, name)):
                samples.append((int(match.group(1)), os.path.join(folder, name)))
        found += [path for _, path in sorted(samples)]
        if found:
            return found
    message = f"no run of bench {bench} at corner {corner} in {' '.join(roots)}"
    raise RunError("; ".join([message] + notes))


def is_sample(folder):
    return re.search(r"_sample_\d+$", os.path.normpath(folder)) is not None


def run_label(folder):
    name = os.path.basename(os.path.normpath(folder))
    match = re.fullmatch(r"(.+)_sample_(\d+)", name)
    if match:
        return f"{match.group(1)}, sample {match.group(2)}"
    return name


# Conditions from the first line of the deck that signoff wrote
def run_conditions(folder):
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        match = re.fullmatch(r"\*\s*run at\s+(.+?)\s*", handle.readline())
    return match.group(1) if match else None


# Which netlists the run simulated: extracted layouts or schematics
def netlist_kinds(root):
    folder = os.path.join(root, "netlists")
    if not os.path.isdir(folder):
        raise RunError(f"{root}: no netlists/ folder")
    kinds = {}
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            kinds[name[:-len(".schematic.spice")]] = "schematic"
        elif name.endswith(".spice"):
            with open(os.path.join(folder, name)) as handle:
                first = handle.readline()
            cell = name[:-len(".spice")]
            kinds[cell] = "extracted" if "extracted" in first else "schematic"
    if not kinds:
        raise RunError(f"{folder}: no netlists")
    return kinds


def netlist_summary(root):
    kinds = netlist_kinds(root)
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    if not extracted:
        return "schematics"
    if len(extracted) == len(kinds):
        return "extracted " + ", ".join(extracted)
    return "extracted " + ", ".join(extracted) + ", other blocks schematic"


def root_of(folder):
    return os.path.dirname(os.path.dirname(os.path.dirname(os.path.normpath(folder))))


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------
# ngspice prints `name = number` for print, and meas adds its window
# after the number, so only the first field after the sign is read.

def figures(text, names, what="run log"):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise RunError(f"{what}: {name} is printed more than once")
        found[name] = number(match.group(2), f"{what}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{what}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


# A deck's output is run.log, a command bench's command.log
def log_path(folder):
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise RunError(f"{folder}: no run.log or command.log")


def read_figures(folder, names):
    path = log_path(folder)
    return figures(read_text(path), names, path)


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------
# Written with wr_singlescale and wr_vecnames: one header line of names, then
# one row of numbers a time point, the scale first.

def table(text, columns, what="table"):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{what}: empty")
    header = lines[0].split()
    if header != list(columns):
        raise RunError(f"{what}: columns are {' '.join(header)}, expected {' '.join(columns)}")
    data = {name: [] for name in columns}
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RunError(f"{what}: line {index} has {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            data[name].append(number(field, f"{what}: line {index}"))
    scale = data[columns[0]]
    if len(scale) < 2:
        raise RunError(f"{what}: fewer than two rows")
    for index in range(1, len(scale)):
        if scale[index] < scale[index - 1]:
            raise RunError(f"{what}: {columns[0]} falls at line {index + 2}")
    return data


def read_table(path, columns):
    return table(read_text(path), columns, path)


# ---------------------------------------------------------------------------
# Model code currents
# ---------------------------------------------------------------------------
# The dnl bench writes a header `code cathodic_ua anodic_ua` and one row for
# every code from 0 to 31, each current a magnitude in uA.

CODES = 32


def code_currents(text, what="code currents"):
    data = table(text, ["code", "cathodic_ua", "anodic_ua"], what)
    if data["code"] != [float(code) for code in range(CODES)]:
        raise RunError(f"{what}: codes must run from 0 to {CODES - 1}, once each")
    for phase in ("cathodic_ua", "anodic_ua"):
        for code, value in enumerate(data[phase]):
            if value < 0:
                raise RunError(f"{what}: {phase} at code {code} is negative")
    return data["cathodic_ua"], data["anodic_ua"]


def read_code_currents(path):
    return code_currents(read_text(path), path)


# End-point LSB, the code-31 current less the code-0 current over 31, as the
# dnl bench computes it. The result's index k is the step from code k to k+1.
def dnl(currents):
    if len(currents) != CODES:
        raise RunError(f"{CODES} code currents needed, {len(currents)} given")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise RunError(f"code {CODES - 1} current {currents[-1]} is not above code 0's")
    return [(currents[code] - currents[code - 1]) / lsb - 1.0 for code in range(1, CODES)]


# ---------------------------------------------------------------------------
# Record of pulses
# ---------------------------------------------------------------------------
# The record bench writes a header `pulse end_s shorted_mv open_mv` and one
# row for every pulse from 1 on: the end of its second phase and the
# electrode's voltage there, with and without shorting.

RECORD_COLUMNS = ["pulse", "end_s", "shorted_mv", "open_mv"]


def record(text, what="record"):
    data = table(text, RECORD_COLUMNS, what)
    if data["pulse"] != [float(pulse) for pulse in range(1, len(data["pulse"]) + 1)]:
        raise RunError(f"{what}: pulses must run from 1 on, once each")
    ends = data["end_s"]
    for index in range(1, len(ends)):
        if ends[index] <= ends[index - 1]:
            raise RunError(f"{what}: pulse {index + 1} does not end after pulse {index}")
    return data


def read_record(path):
    return record(read_text(path), path)


# ---------------------------------------------------------------------------
# Bench figure names
# ---------------------------------------------------------------------------

COMPLIANCE_OFFSETS_MV = list(range(-1200, 1201, 300))


def compliance_name(phase, offset_mv):
    if offset_mv == 0:
        return f"{phase}_0mv_ua"
    side = "plus" if offset_mv > 0 else "minus"
    return f"{phase}_{side}{abs(offset_mv)}mv_ua"


TRIM_CODES = 16


def trim_names():
    return [f"ratio_code{code}" for code in range(TRIM_CODES)]


def trim_map(code):
    return 0.94 + 0.0075 * code
