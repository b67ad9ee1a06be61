"""Schematic study of SABL_AND2 and CRSABL_AND2."""

import argparse
import itertools
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_HALF_UP, Decimal
from pathlib import Path

from .ngspice import Conditions, SimulationError, figure, run_deck
from .kit import KitError, kit_root

GATES = ("SABL_AND2", "CRSABL_AND2")

CORNERS = {
    "tt": Conditions(process="tt", temp=27, params={"vdd": 1.2}),
    "ss_hot": Conditions(process="ss", temp=125, params={"vdd": 1.08}),
    "ff_cold": Conditions(process="ff", temp=-40, params={"vdd": 1.32}),
    "ss_cold": Conditions(process="ss", temp=-40, params={"vdd": 1.08}),
    "sf": Conditions(process="sf", temp=27, params={"vdd": 1.2}),
    "fs": Conditions(process="fs", temp=27, params={"vdd": 1.2}),
    "ss_150": Conditions(process="ss", temp=150, params={"vdd": 1.08}),
}
ENERGY_CORNER = "tt"
FUNCTION_CORNERS = ("tt", "ss_cold", "ff_cold")

# Final input values A,B as the delay deck names them
INPUTS = ("00", "01", "10", "11")

# Device groups of the sizing sweep; the same names in both gates
# The precharge or equalising PMOS, M1 (MN2) and the CRSABL feedback network keep their widths.
GROUPS = {
    "pull_down": ("MN3", "MN4", "MN5", "MN6", "MN7"),
    "cross_coupled": ("MP2", "MP3", "MN0", "MN1"),
    "output": ("MP4", "MN8", "MP5", "MN9"),
}
SCALES = ("1", "1.5", "2")
COMMITTED = ("1", "1", "1")
MIN_WIDTH = Decimal("0.30")
WIDTH_GRID = Decimal("0.01")

LIMIT_MARGIN = Decimal("1.15")
LIMIT_STEP = Decimal("0.05")

# Clock and input timing, in ns
PERIOD = 50
HALF = 25
INPUT_LEAD = 1
EDGE = 0.05
TIME_STEP = "20p"

# A,B of each energy cycle as 2 * A + B
# The first cycle sets the state and the next 16 step once through every pair of previous and current value.
ENERGY_SEQUENCE = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0)

# Equalisation runs: an evaluation that raises Y, then one that raises Y_N
EQUALISATION_SEQUENCE = (3, 0)

HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# Precision of a figure printed by ngspice .meas (6 digits)
PRINTED_TOLERANCE = 1e-4


class StudyError(RuntimeError):
    """A study run, its netlist or its figures can't be used."""


# Netlists

DEVICE = re.compile(r"^(M\S+)(\s.*)$", re.I)
WIDTH = re.compile(r"(\bw=)([0-9.]+)u\b", re.I)


def scaled_width(width, factor):
    """Width in um scaled and put on the 0.01 um grid, never below the contacted minimum."""
    scaled = (Decimal(str(width)) * Decimal(str(factor))).quantize(WIDTH_GRID, rounding=ROUND_HALF_UP)
    return max(scaled, MIN_WIDTH)


def device_factors(scales):
    factors = {}
    for group, factor in (scales or {}).items():
        if group not in GROUPS:
            raise StudyError(f"no device group {group}")
        factors.update({name: factor for name in GROUPS[group]})
    return factors


def simulation_netlist(cdl, scales=None):
    """The schematic with each MOS device called as a subcircuit, and the widths of the groups in scales changed."""
    factors = device_factors(scales)
    lines = []
    seen = set()
    for line in cdl.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, rest = match.group(1).upper(), match.group(2)
        seen.add(name)
        if name in factors:
            widths = WIDTH.findall(rest)
            if len(widths) != 1:
                raise StudyError(f"device {name} has {len(widths)} widths in the schematic")
            width = scaled_width(widths[0][1], factors[name])
            rest = WIDTH.sub(lambda found: f"{found.group(1)}{width}u", rest)
        lines.append(f"X{name}{rest}")

    if not seen:
        raise StudyError("the schematic holds no MOS device")
    missing = sorted(set(factors) - seen)
    if missing:
        raise StudyError(f"the schematic has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def group_widths(netlist):
    """Width in um of each device of the sweep's groups, by name."""
    widths = {}
    for line in netlist.splitlines():
        match = DEVICE.match(line.removeprefix("X"))
        width = match and WIDTH.search(match.group(2))
        if width:
            widths[match.group(1).upper()] = Decimal(width.group(2))
    return {name: widths[name] for names in GROUPS.values() for name in names if name in widths}


def write_netlist(folder, gate, cells, scales=None):
    source = Path(cells) / gate / f"{gate}.cdl"
    if not source.is_file():
        raise StudyError(f"schematic missing: {source}")
    path = Path(folder) / f"{gate}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(simulation_netlist(source.read_text(), scales))
    return path


# Generated decks

def bits(value):
    """Levels of A, A_N, B and B_N for a value 2 * A + B."""
    a, b = value >> 1 & 1, value & 1
    return {"a": a, "a_n": 1 - a, "b": b, "b_n": 1 - b}


def input_sources(sequence):
    lines = []
    for name in ("a", "a_n", "b", "b_n"):
        points = ["0 0"]
        for cycle, value in enumerate(sequence):
            if bits(value)[name]:
                start = cycle * PERIOD
                rise = start + HALF - INPUT_LEAD
                fall = start + PERIOD - INPUT_LEAD
                points.append(f"{rise - EDGE:g}n 0 {rise:g}n {{vdd}} {fall - EDGE:g}n {{vdd}} {fall:g}n 0")
        lines.append(f"v{name} {name} 0 pwl({points[0]}")
        lines += [f"+ {text}" for text in points[1:]]
        lines[-1] += ")"
    return lines


def gate_deck(title, gate, sequence, stop, measures):
    return "\n".join([
        title,
        "",
        "* drive supply and clock",
        "vsup vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} {HALF}n {EDGE * 1e3:g}p {EDGE * 1e3:g}p {HALF - EDGE:g}n {PERIOD}n)",
        "",
        "* drive the inputs",
        *input_sources(sequence),
        "",
        "* load the gate",
        f"xdut a a_n b b_n clk y y_n vdd 0 {gate}",
        "cy y 0 10f",
        "cy_n y_n 0 10f",
        "",
        f".tran {TIME_STEP} {stop:g}n",
        "",
        *measures,
        "",
        ".end",
        "",
    ])


def energy_deck(gate, sequence=ENERGY_SEQUENCE):
    first, stop = PERIOD, len(sequence) * PERIOD
    # Take the precharge level over the last ns only, where the inputs of a following gate must be settled.
    # A CRSABL output can still be above 10% of VDD 10 ns into precharge at ss_cold and be correct by then.
    measures = ["* measure supply charge after the first cycle",
                f".meas tran supply_charge_raw integ par('-i(vsup)') from={first}n to={stop}n",
                "",
                "* measure both outputs at the end of each precharge and through each evaluation"]
    for cycle in range(len(sequence)):
        start = cycle * PERIOD
        for output in ("y", "y_n"):
            measures += [
                f".meas tran {output}_pre_{cycle}_raw max v({output}) from={start + HALF - INPUT_LEAD}n "
                f"to={start + HALF}n",
                f".meas tran {output}_max_{cycle}_raw max v({output}) from={start + HALF}n to={start + PERIOD}n",
                f".meas tran {output}_min_{cycle}_raw min v({output}) from={start + HALF + 5}n to={start + PERIOD}n",
            ]

    # Copy each figure to a bare "name = number" line
    # An integ, min or max measure prints its window or time after the value.
    measures += ["", "* print the figures"]
    measures += [f".meas tran {name} param='{name}_raw'" for name in
                 [line.split()[2][:-len("_raw")] for line in measures if line.startswith(".meas")]]
    return gate_deck(f"{gate} supply charge over every input transition", gate, sequence, stop, measures)


def equalisation_deck(gate="CRSABL_AND2", sequence=EQUALISATION_SEQUENCE):
    measures = ["* read the sense nodes as CLK starts to rise after each precharge"]
    for cycle, value in enumerate(sequence, start=1):
        when = "y" if value == 3 else "y_n"
        at = cycle * PERIOD + HALF
        measures += [f".meas tran sense_y_after_{when} find v(xdut.sense_y) at={at}n",
                     f".meas tran sense_yn_after_{when} find v(xdut.sense_yn) at={at}n"]
    stop = len(sequence) * PERIOD + HALF + 5
    return gate_deck(f"{gate} sense nodes at the end of precharge", gate, sequence, stop, measures)


# Figures

def delay_ratio_limit(ratio):
    """The ratio with its layout margin, rounded up to the next step."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise StudyError(f"delay ratio {ratio} is not a positive number")
    steps = (Decimal(repr(float(ratio))) * LIMIT_MARGIN / LIMIT_STEP).to_integral_value(rounding=ROUND_CEILING)
    return float(steps * LIMIT_STEP)


def slowest(delays):
    """Input value and delay of the slowest input."""
    if not delays:
        raise StudyError("no delays to compare")
    value = max(delays, key=delays.get)
    return value, delays[value]


def _agrees(first, second):
    return abs(first - second) <= PRINTED_TOLERANCE * max(abs(first), abs(second))


@dataclass(frozen=True)
class Delays:
    sabl_ps: float
    sabl_input: str
    crsabl_ps: float
    crsabl_input: str
    ratio: float


def delay_result(figures, source="delay_ratio.sp"):
    """Worst delays and their ratio, checked against the deck's own worst-of and ratio."""
    worst = {}
    for prefix in ("sabl", "crsabl"):
        delays = {value: figure(figures, f"{prefix}_{value}_ps", source) for value in INPUTS}
        for value, delay in delays.items():
            if not delay > 0:
                raise StudyError(f"{source}: {prefix}_{value}_ps is {delay}, not a delay")
        worst[prefix] = slowest(delays)
        printed = figure(figures, f"{prefix}_delay_ps", source)
        if not _agrees(printed, worst[prefix][1]):
            raise StudyError(f"{source}: {prefix}_delay_ps = {printed} is not the slowest input ({worst[prefix][1]})")
    ratio = figure(figures, "crsabl_over_sabl", source)
    if not _agrees(ratio, worst["crsabl"][1] / worst["sabl"][1]):
        raise StudyError(f"{source}: crsabl_over_sabl = {ratio} is not the quotient of the worst delays")
    return Delays(sabl_ps=worst["sabl"][1], sabl_input=worst["sabl"][0],
                  crsabl_ps=worst["crsabl"][1], crsabl_input=worst["crsabl"][0], ratio=ratio)


def energy_per_cycle(charge, cycles, vdd):
    """Energy from the supply per cycle, in J, from its charge in C."""
    if not (math.isfinite(charge) and charge > 0):
        raise StudyError(f"supply charge {charge} C is not a positive number")
    if cycles < 1:
        raise StudyError(f"{cycles} cycles")
    return charge / cycles * vdd


def cycle_faults(figures, vdd, sequence=ENERGY_SEQUENCE, source="energy deck"):
    """Every cycle whose outputs are wrong, as text."""
    faults = []
    for cycle, value in enumerate(sequence):
        high, low = ("y", "y_n") if value == 3 else ("y_n", "y")
        name = f"cycle {cycle} (A,B = {value >> 1}{value & 1})"
        reached = figure(figures, f"{high}_min_{cycle}", source)
        if reached < HIGH_SHARE * vdd:
            faults.append(f"{name}: {high.upper()} falls to {reached:.3f} V")
        glitch = figure(figures, f"{low}_max_{cycle}", source)
        if glitch > LOW_SHARE * vdd:
            faults.append(f"{name}: {low.upper()} rises to {glitch:.3f} V")
        for output in ("y", "y_n"):
            left = figure(figures, f"{output}_pre_{cycle}", source)
            if left > LOW_SHARE * vdd:
                faults.append(f"{name}: {output.upper()} is at {left:.3f} V in precharge")
    return faults


def least_energy(results):
    """The set of least energy among those that work; results maps a set to (energy, failed corners)."""
    working = {key: energy for key, (energy, failed) in results.items() if not failed}
    if not working:
        raise StudyError("no size set works at every corner")
    best = min(working, key=working.get)
    return best, working[best]


def largest_offset(offsets):
    """Name and value of the offset of largest magnitude, with its sign."""
    if not offsets:
        raise StudyError("no offsets to compare")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, offsets[name]


def equalisation_result(figures, source="equalisation deck"):
    rows = {}
    for when in ("y", "y_n"):
        sense_y = figure(figures, f"sense_y_after_{when}", source)
        sense_yn = figure(figures, f"sense_yn_after_{when}", source)
        rows[when] = (sense_y - sense_yn, sense_y)
    return rows


# Runs

@dataclass(frozen=True)
class Run:
    kind: str
    corner: str
    gate: str = ""
    scales: tuple = ()

    @property
    def label(self):
        if self.kind == "energy":
            return f"energy {self.gate} {set_label(self.scales)} at {self.corner}"
        return f"{self.kind} at {self.corner}"

    @property
    def folder(self):
        if self.kind == "energy":
            return Path("energy", self.gate, "_".join(map("".join, zip(GROUPS, self.scales))), self.corner)
        return Path(self.kind, self.corner)


def set_label(scales):
    return " ".join(f"{group}={factor}" for group, factor in zip(GROUPS, scales))


def size_sets():
    return list(itertools.product(SCALES, repeat=len(GROUPS)))


def study_runs():
    runs = [Run("delay", corner) for corner in CORNERS]
    runs += [Run("equalisation", corner) for corner in CORNERS]
    for gate in GATES:
        for scales in size_sets():
            runs += [Run("energy", corner, gate, scales) for corner in FUNCTION_CORNERS]
    return runs


def simulate(run, out, cells, deck, kit):
    folder = Path(out) / run.folder
    folder.mkdir(parents=True, exist_ok=True)
    point = CORNERS[run.corner]
    if run.kind == "delay":
        netlists = [write_netlist(folder, gate, cells) for gate in GATES]
        return run_deck(deck, netlists, point, folder, kit, timeout=None)
    if run.kind == "equalisation":
        netlists = [write_netlist(folder, "CRSABL_AND2", cells)]
        text = equalisation_deck()
    else:
        netlists = [write_netlist(folder, run.gate, cells, dict(zip(GROUPS, run.scales)))]
        text = energy_deck(run.gate)
    source = folder / "study.sp"
    source.write_text(text)
    return run_deck(source, netlists, point, folder, kit, timeout=None)


def run_all(runs, out, cells, deck, kit, jobs):
    figures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, out, cells, deck, kit): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            try:
                figures[run] = future.result()
            except (SimulationError, StudyError, OSError) as error:
                for other in futures:
                    other.cancel()
                raise StudyError(f"{run.label} failed: {error} (run folder {Path(out) / run.folder})") from None
            print(f"study: [{len(figures)}/{len(runs)}] {run.label} done", flush=True)
    return figures


# Tables

def delay_table(delays):
    lines = ["| Corner | Process | VDD (V) | Temp (C) | SABL_AND2 (ps) | Slowest A,B | CRSABL_AND2 (ps) | Slowest A,B "
             "| CRSABL over SABL | Limit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in delays.items():
        point = CORNERS[corner]
        lines.append(f"| {corner} | {point.process} | {point.params['vdd']:.2f} | {point.temp:g} "
                     f"| {result.sabl_ps:.1f} | {result.sabl_input} | {result.crsabl_ps:.1f} | {result.crsabl_input} "
                     f"| {result.ratio:.4f} | {delay_ratio_limit(result.ratio):.2f} |")
    return lines


def equalisation_table(rows):
    lines = ["| Corner | SENSE_Y - SENSE_YN after Y (mV) | after Y_N (mV) | Largest (mV) "
             "| SENSE_Y after Y (V) | SENSE_Y after Y_N (V) |",
             "|---|---|---|---|---|---|"]
    for corner, result in rows.items():
        offsets = {when: result[when][0] for when in result}
        _, largest = largest_offset(offsets)
        lines.append(f"| {corner} | {offsets['y'] * 1e3:.3f} | {offsets['y_n'] * 1e3:.3f} | {largest * 1e3:.3f} "
                     f"| {result['y'][1]:.4f} | {result['y_n'][1]:.4f} |")
    return lines


def sizing_table(results):
    lines = [f"| {' | '.join(GROUPS)} | Energy per cycle at {ENERGY_CORNER} (fJ) | Fails at |",
             "|---|---|---|---|---|"]
    for scales, (energy, failed) in sorted(results.items(), key=lambda item: item[1][0]):
        committed = " (committed)" if scales == COMMITTED else ""
        lines.append(f"| {' | '.join(scales)} | {energy * 1e15:.3f}{committed} | {', '.join(failed) or '-'} |")
    return lines


def sizing_summary(gate, results, cdl):
    best, energy = least_energy(results)
    committed = results[COMMITTED][0]
    widths = group_widths(simulation_netlist(cdl, dict(zip(GROUPS, best))))
    failing = [f"{set_label(scales)} fails at {', '.join(failed)}"
               for scales, (_, failed) in results.items() if failed]
    edges = [group for group, factor in zip(GROUPS, best) if factor in (SCALES[0], SCALES[-1])]
    return [f"{gate}: least energy {energy * 1e15:.3f} fJ per cycle with {set_label(best)}",
            *([f"{gate}: that set is at the edge of the sweep for {', '.join(edges)}"] if edges else []),
            f"{gate}: widths of that set (um): " + ", ".join(f"{name} {width}" for name, width in widths.items()),
            f"{gate}: committed sizes {committed * 1e15:.3f} fJ per cycle, "
            f"{(committed / energy - 1) * 100:.2f}% above the least",
            f"{gate}: {len(failing)} of {len(results)} sets fail function",
            *[f"{gate}: {text}" for text in failing]]


def sizing_results(gate, figures):
    results = {}
    for scales in size_sets():
        failed = []
        energy = None
        for corner in FUNCTION_CORNERS:
            found = figures[Run("energy", corner, gate, scales)]
            source = f"energy {gate} {set_label(scales)} at {corner}"
            vdd = CORNERS[corner].params["vdd"]
            if cycle_faults(found, vdd, source=source):
                failed.append(corner)
            if corner == ENERGY_CORNER:
                energy = energy_per_cycle(figure(found, "supply_charge", source), len(ENERGY_SEQUENCE) - 1, vdd)
        results[scales] = (energy, failed)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efras.study")
    parser.add_argument("--out", default="build/study", help="folder for the run folders and study.md")
    parser.add_argument("--cells", default="cells", help="folder holding NAME/NAME.cdl")
    parser.add_argument("--deck", default="benches/delay_ratio.sp")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        kit = kit_root()
        runs = study_runs()
        print(f"study: {len(runs)} ngspice runs, {args.jobs} at a time", flush=True)
        figures = run_all(runs, args.out, args.cells, args.deck, kit, max(1, args.jobs))

        # Read delays, equalisation and energy
        delays = {run.corner: delay_result(figures[run], f"delay_ratio.sp at {run.corner}")
                  for run in runs if run.kind == "delay"}
        equalisation = {run.corner: equalisation_result(figures[run], f"equalisation at {run.corner}")
                        for run in runs if run.kind == "equalisation"}
        sizing = {gate: sizing_results(gate, figures) for gate in GATES}
        summary = [line for gate in GATES for line in
                   sizing_summary(gate, sizing[gate], (Path(args.cells) / gate / f"{gate}.cdl").read_text())]
    except (KitError, StudyError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the report
    limits = ", ".join(f"{corner} {delay_ratio_limit(result.ratio):.2f}" for corner, result in delays.items())
    report = ["# Schematic study of SABL_AND2 and CRSABL_AND2", "",
              "Made by `python -m efras.study`.", "",
              "## CLK to output delay", "", *delay_table(delays), "",
              "## Equalisation of CRSABL_AND2", "", *equalisation_table(equalisation), ""]
    for gate in GATES:
        report += [f"## Sizing of {gate}", "", *sizing_table(sizing[gate]), ""]
    report += ["## Sizing summary", "", *[f"- {line}" for line in summary], ""]
    out = Path(args.out)
    (out / "study.md").write_text("\n".join(report))

    print("\n".join(["", *delay_table(delays), "", f"delay_ratio limit: {limits}", "",
                     *equalisation_table(equalisation), "", *summary, ""]))
    print(f"study: wrote {out / 'study.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
