"""ngspice runner and figure reader."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

MODEL_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
RUN_TIMEOUT_SECONDS = 300

# A crossing measure prints 'targ= trig=' after its value, an integral 'from= to=' and a peak 'at='
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)"
                     r"(?:\s+targ=\s*\S+\s+trig=\s*\S+|\s+from=\s*\S+\s+to=\s*\S+|\s+at=\s*\S+)?\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\bfailed!|\bnot available\b|\binvalid\b", re.I)


class SimulationError(RuntimeError):
    """An ngspice run, its deck or its printed figures can't be used."""


@dataclass(frozen=True)
class Conditions:
    process: str
    temp: float
    params: dict = field(default_factory=dict)


def write_spiceinit(folder, kit_root):
    """One-thread .spiceinit that loads the kit's compiled models."""
    osdi = sorted((Path(kit_root) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"kit has no compiled models under {kit_root}/libs.tech/ngspice/osdi")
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
            raise SimulationError(f"kit model file missing: {models / library}")
        lines.append(f".lib {models / library} mos_{point.process}")
    lines.append(f".temp {point.temp:g}")
    lines += [f".param {key}={value:g}" for key, value in point.params.items()]
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise SimulationError(f"netlist missing: {netlist}")
        lines.append(f".include {Path(netlist).resolve()}")
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n" + deck_body)
    return deck


def run_deck(deck_path, netlists, point, folder, kit_root, timeout=RUN_TIMEOUT_SECONDS, names=None):
    """Run one deck at one point and return the figures it prints; timeout=None lets it run to the end.

    names: read only these figures, as printed_figures does.
    """
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise SimulationError(f"deck missing: {deck_path}")
    title, _, body = deck_path.read_text().partition("\n")
    deck = write_run(folder, kit_root, title, body, netlists, point)
    return printed_figures(run_ngspice(deck, timeout), deck_path.name, names)


def run_ngspice(deck, timeout=RUN_TIMEOUT_SECONDS):
    """Run a written deck in its own folder, keep its output beside it as NAME.out, and return that output."""
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    deck.with_suffix(".out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
    return output


def printed_figures(output, source="ngspice output", names=None):
    """Figures printed as 'name = number'; any simulator error voids them all.

    names: read only these figures, for a deck whose control loop prints other measures many times.
    """
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{source}: {errors[0]}")
    wanted = None if names is None else {name.lower() for name in names}
    figures = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if wanted is not None and name not in wanted:
            continue
        value = number(match.group(2), f"{source}, figure {name}")
        if name in figures and figures[name] != value:
            raise SimulationError(f"{source} prints {name} twice with different values")
        figures[name] = value
    return figures


def run_log_figures(path=None):
    """Figures of a bench's ngspice output, for a post-script: the given file or $SIGNOFF_DIR/run.log."""
    path = Path(path or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    if not path.is_file():
        raise SimulationError(f"bench output missing: {path}")
    return printed_figures(path.read_text(), path.name), path


def figure(figures, name, source="ngspice output"):
    try:
        return figures[name.lower()]
    except KeyError:
        raise SimulationError(f"{source} printed no figure {name}") from None


def number(text, where):
    """A finite float from text, or a SimulationError naming where it came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SimulationError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: '{text}' is not finite")
    return value
