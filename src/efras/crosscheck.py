"""Second simulations of bench figures."""

import csv
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODEL_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
RUN_TIMEOUT_SECONDS = 300

# A crossing measure prints 'targ= trig=' after its value, an integral 'from= to=' and a peak 'at='
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)"
                     r"(?:\s+targ=\s*\S+\s+trig=\s*\S+|\s+from=\s*\S+\s+to=\s*\S+|\s+at=\s*\S+)?\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\bfailed!|\bnot available\b|\binvalid\b", re.I)


class CrossCheckError(RuntimeError):
    """A second simulation or its bench figure can't be read or compared."""


@dataclass(frozen=True)
class Conditions:
    process: str
    temp: float
    params: dict = field(default_factory=dict)


def read_values(path):
    """Bench figures of a sign-off run, by (row, where)."""
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"values file missing: {path}")
    try:
        records = list(csv.DictReader(path.read_text().splitlines()))
    except (UnicodeDecodeError, csv.Error) as error:
        raise CrossCheckError(f"{path} is not a readable CSV file: {error}") from None
    values = {}
    for number, record in enumerate(records, start=2):
        missing = {"row", "where", "value"} - {key for key, text in record.items() if key and text}
        if missing:
            raise CrossCheckError(f"{path} line {number} has no {', '.join(sorted(missing))}")
        key = (record["row"], record["where"])
        if key in values:
            raise CrossCheckError(f"{path} line {number} repeats {key[0]} at '{key[1]}'")
        values[key] = _number(record["value"], f"{path} line {number}")
    if not values:
        raise CrossCheckError(f"{path} holds no figures")
    return values


def bench_value(values, row, where):
    try:
        return values[(row, where)]
    except KeyError:
        raise CrossCheckError(f"the sign-off run left no figure for {row} at '{where}'") from None


def read_corners(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise CrossCheckError(f"limits file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossCheckError(f"{path} is not valid TOML: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        missing = {"name", "process", "vdd", "temp"} - set(entry)
        if missing:
            raise CrossCheckError(f"a [[corner]] of {path} has no {', '.join(sorted(missing))}")
        corners[entry["name"]] = entry
    if not corners:
        raise CrossCheckError(f"{path} has no [[corner]]")
    return corners


def conditions(where, corners):
    """Process, temperature and parameters of a values.csv point such as 'tt temp=125 vdd=1.08'."""
    terms = where.split()
    if not terms or terms[0] not in corners:
        raise CrossCheckError(f"point '{where}' names no known corner")
    corner = corners[terms[0]]
    temp = float(corner["temp"])
    params = {"vdd": float(corner["vdd"]), **{key: float(value) for key, value in corner.get("params", {}).items()}}
    for item in terms[1:]:
        key, equals, text = item.partition("=")
        if not equals or not key:
            raise CrossCheckError(f"point '{where}' has a garbled term '{item}'")
        value = _number(text, f"point '{where}'")
        if key == "temp":
            temp = value
        else:
            params[key] = value
    return Conditions(process=corner["process"], temp=temp, params=params)


def write_spiceinit(folder, kit_root):
    """One-thread .spiceinit that loads the kit's compiled models."""
    osdi = sorted((Path(kit_root) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CrossCheckError(f"kit has no compiled models under {kit_root}/libs.tech/ngspice/osdi")
    init = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def write_run(folder, kit_root, title, deck_body, netlists, point):
    """Deck with the kit's corner models and the cells' netlists, and a one-thread .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(kit_root) / "libs.tech/ngspice/models"
    write_spiceinit(folder, kit_root)


    # Put the corner ahead of the deck's own lines
    lines = [title]
    for library in MODEL_LIBRARIES:
        if not (models / library).is_file():
            raise CrossCheckError(f"kit model file missing: {models / library}")
        lines.append(f".lib {models / library} mos_{point.process}")
    lines.append(f".temp {point.temp:g}")
    lines += [f".param {key}={value:g}" for key, value in point.params.items()]
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise CrossCheckError(f"extracted netlist missing: {netlist}")
        lines.append(f".include {Path(netlist).resolve()}")
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n" + deck_body)
    return deck


def run_deck(deck_path, netlists, point, folder, kit_root, timeout=RUN_TIMEOUT_SECONDS):
    """Run one deck at one point and return every figure it prints; timeout=None lets it run to the end."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise CrossCheckError(f"deck missing: {deck_path}")
    title, _, body = deck_path.read_text().partition("\n")
    deck = write_run(folder, kit_root, title, body, netlists, point)
    return printed_figures(run_ngspice(deck, timeout), deck_path.name)


def run_ngspice(deck, timeout=RUN_TIMEOUT_SECONDS):
    """Run a written deck in its own folder, keep its output beside it as NAME.out, and return that output."""
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise CrossCheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CrossCheckError(f"{deck.name} did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    deck.with_suffix(".out").write_text(output)
    if result.returncode != 0:
        raise CrossCheckError(f"ngspice exited with {result.returncode} on {deck.name}")
    return output


def printed_figures(output, source="ngspice output"):
    """Figures printed as 'name = number'; any simulator error voids them all."""
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise CrossCheckError(f"{source}: {errors[0]}")
    figures = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        value = _number(match.group(2), f"{source}, figure {name}")
        if name in figures and figures[name] != value:
            raise CrossCheckError(f"{source} prints {name} twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, source="ngspice output"):
    try:
        return figures[name.lower()]
    except KeyError:
        raise CrossCheckError(f"{source} printed no figure {name}") from None


def relative_difference(first, second):
    """Difference over the larger magnitude, so the order of the two figures does not matter."""
    if not (first > 0 and second > 0):
        raise CrossCheckError(f"figures {first} and {second} must both be positive to compare")
    return abs(first - second) / max(first, second)


def agree(bench, second, tolerance):
    return relative_difference(bench, second) <= tolerance


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CrossCheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CrossCheckError(f"{where}: '{text}' is not finite")
    return value
