"""Second simulations of bench figures."""

import csv
import tomllib
from pathlib import Path

from .ngspice import Conditions, SimulationError, number


class CrossCheckError(SimulationError):
    """A second simulation or its bench figure can't be read or compared."""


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
    for line, record in enumerate(records, start=2):
        missing = {"row", "where", "value"} - {key for key, text in record.items() if key and text}
        if missing:
            raise CrossCheckError(f"{path} line {line} has no {', '.join(sorted(missing))}")
        key = (record["row"], record["where"])
        if key in values:
            raise CrossCheckError(f"{path} line {line} repeats {key[0]} at '{key[1]}'")
        values[key] = _number_or_fail(record["value"], f"{path} line {line}")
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
        value = _number_or_fail(text, f"point '{where}'")
        if key == "temp":
            temp = value
        else:
            params[key] = value
    return Conditions(process=corner["process"], temp=temp, params=params)


def relative_difference(first, second):
    """Difference over the larger magnitude, so the order of the two figures does not matter."""
    if not (first > 0 and second > 0):
        raise CrossCheckError(f"figures {first} and {second} must both be positive to compare")
    return abs(first - second) / max(first, second)


def agree(bench, second, tolerance):
    return relative_difference(bench, second) <= tolerance


def _number_or_fail(text, where):
    try:
        return number(text, where)
    except SimulationError as error:
        raise CrossCheckError(str(error)) from None
