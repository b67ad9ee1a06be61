"""Schematic study of LSUP_X1."""

import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .ngspice import Conditions, SimulationError, figure, printed_figures, run_ngspice, write_run
from .kit import KitError, kit_root

CELL = "LSUP_X1"
PULL_DOWNS = ("MN1", "MN2")
LATCH = ("MP1", "MP2")

# Sweep of the pull-down width and the latch PMOS length, in um
PULL_DOWN_WIDTHS = ("0.50", "0.75", "1.00", "1.50", "2.00", "3.00")
LATCH_LENGTHS = ("0.45", "0.60", "1.00")

# Every process at both ends of the range and at the 150 C stretch, VDD lowest and VDDH highest
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 125, 150)
VDD = Decimal("1.08")
VDDH = Decimal("3.6")

# A size set must still switch with VDD 10% below its lowest value
MARGIN_VDD = Decimal("0.97")
VDD_STEP = Decimal("0.02")
VDD_FLOOR = Decimal("0.70")

# Stimulus and limit, in ns
LIMIT_NS = 5.0
RISE_AT = 5.0
FALL_AT = 25.0
EDGE = 0.05
STOP = 45.0
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# Crossing times that a run which does not switch leaves unmeasured
CROSSINGS = ("rise_s", "fall_s")
MEASURE_FAILED = (re.compile(r"^\s*Error:\s*measure\s+(\w+)\s", re.I),
                  re.compile(r"^\s*\.meas\w*\s+tran\s+(\w+)\s.*\bfailed!\s*$", re.I))

# Size label of runs on an extracted netlist, whose sizes are the layout's
EXTRACTED = ("extracted", "layout")


class StudyError(RuntimeError):
    """A study run, its netlist or its figures can't be used."""


# Netlists

DEVICE = re.compile(r"^(M\S+)(\s.*)$", re.I)
SIZE = {"w": re.compile(r"(\bw=)([0-9.]+)u\b", re.I), "l": re.compile(r"(\bl=)([0-9.]+)u\b", re.I)}


def simulation_netlist(cdl, width=None, length=None):
    """The schematic with each MOS device called as a subcircuit, the pull-downs at 'width' and the latch PMOS
    at 'length' (um, as text), where given."""
    changes = {name: ("w", width) for name in PULL_DOWNS if width}
    changes.update({name: ("l", length) for name in LATCH if length})
    lines, seen = [], set()
    for line in cdl.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, rest = match.group(1).upper(), match.group(2)
        seen.add(name)
        if name in changes:
            key, value = changes[name]
            if len(SIZE[key].findall(rest)) != 1:
                raise StudyError(f"device {name} has no single {key}= in the schematic")
            rest = SIZE[key].sub(lambda found: f"{found.group(1)}{value}u", rest)
        lines.append(f"X{name}{rest}")
    missing = sorted(set(PULL_DOWNS + LATCH) - seen)
    if missing:
        raise StudyError(f"the schematic has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def committed_size(cdl):
    """Pull-down width and latch length of the schematic, both as text in um; each pair must agree."""
    sizes = {}
    for line in cdl.splitlines():
        match = DEVICE.match(line)
        if match:
            sizes[match.group(1).upper()] = match.group(2)

    def value(names, key):
        found = set()
        for name in names:
            if name not in sizes:
                raise StudyError(f"the schematic has no device {name}")
            text = SIZE[key].search(sizes[name])
            if not text:
                raise StudyError(f"device {name} has no {key}= in the schematic")
            found.add(Decimal(text.group(2)))
        if len(found) != 1:
            raise StudyError(f"{' and '.join(names)} differ in {key}: {sorted(map(str, found))}")
        return f"{found.pop():.2f}"

    return value(PULL_DOWNS, "w"), value(LATCH, "l")


# Deck and figures

def study_deck():
    rise_edge = RISE_AT + EDGE / 2
    fall_edge = FALL_AT + EDGE / 2
    return "\n".join([
        f"{CELL} switching study run",
        "",
        "* drive supplies and input",
        "vsup vdd 0 {vdd}",
        "vhigh vddh 0 {vddh}",
        f"va a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + EDGE}n {{vdd}} {FALL_AT}n {{vdd}} {FALL_AT + EDGE}n 0)",
        "",
        f"xdut a x vdd vddh 0 {CELL}",
        "cload x 0 10f",
        "",
        f".tran 10p {STOP}n",
        "",
        "* read X before each edge and at the limit after it",
        f".meas tran x_start find v(x) at={RISE_AT - 0.1}n",
        f".meas tran x_rise_limit find v(x) at={rise_edge + LIMIT_NS}n",
        f".meas tran x_high find v(x) at={FALL_AT - 0.1}n",
        f".meas tran x_fall_limit find v(x) at={fall_edge + LIMIT_NS}n",
        f".meas tran x_end find v(x) at={STOP - 0.1}n",
        "",
        "* time A half swing to X at 90% (rising) and 10% (falling)",
        f".meas tran rise_s trig v(a) val={{vdd/2}} rise=1 targ v(x) val={{{HIGH_SHARE}*vddh}} rise=1",
        f".meas tran fall_s trig v(a) val={{vdd/2}} fall=1 targ v(x) val={{{LOW_SHARE}*vddh}} fall=1",
        "",
        ".end",
        "",
    ])


def study_figures(output, source="ngspice output"):
    """Figures of one run; a crossing time that was never reached is left out, any other error voids the run."""
    kept = []
    for line in output.splitlines():
        failed = [match for match in (pattern.match(line) for pattern in MEASURE_FAILED) if match]
        if failed and failed[0].group(1).lower() in CROSSINGS:
            continue
        kept.append(line)
    return printed_figures("\n".join(kept), source)


@dataclass(frozen=True)
class Switching:
    passed: bool
    rise_ns: float | None
    fall_ns: float | None

    @property
    def worst_ns(self):
        times = [time for time in (self.rise_ns, self.fall_ns) if time is not None]
        return max(times) if self.passed and len(times) == 2 else None


def switching_result(figures, vddh, source="study run"):
    """X must start low, reach 90% of VDDH within the limit after A rises, hold, and fall to 10% within the limit."""
    high, low = HIGH_SHARE * vddh, LOW_SHARE * vddh
    values = {name: figure(figures, name, source)
              for name in ("x_start", "x_rise_limit", "x_high", "x_fall_limit", "x_end")}
    passed = (values["x_start"] <= low and values["x_rise_limit"] >= high and values["x_high"] >= high
              and values["x_fall_limit"] <= low and values["x_end"] <= low)
    if not passed:
        return Switching(False, None, None)

    # Time both edges of a run that switched
    times = {}
    for name in CROSSINGS:
        seconds = figures.get(name)
        if seconds is None:
            raise StudyError(f"{source}: X switched within the limit but {name} is missing")
        if not seconds > 0:
            raise StudyError(f"{source}: {name} = {seconds} is not a positive time")
        times[name] = seconds * 1e9
    return Switching(True, times["rise_s"], times["fall_s"])


def lowest_vdd(passes):
    """Lowest VDD (Decimal) at which the cell and every step above it pass, or None when the highest fails."""
    if not passes:
        raise StudyError("no VDD step was run")
    lowest = None
    for vdd in sorted(passes, reverse=True):
        if not passes[vdd]:
            break
        lowest = vdd
    return lowest


def size_key(size):
    width, length = size
    return (Decimal(width), Decimal(length))


def choose_size(sweep):
    """Narrowest pull-downs, then shortest latch, of the sets that pass every point at VDD and at MARGIN_VDD.

    sweep: {(width, length): {point label: {vdd: Switching}}}
    """
    passing = [size for size, points in sweep.items()
               if all(result.passed for by_vdd in points.values() for result in by_vdd.values())]
    if not passing:
        raise StudyError("no size set of the sweep switches at every point")
    return min(passing, key=size_key)


# Runs

@dataclass(frozen=True)
class Point:
    process: str
    temp: int

    @property
    def label(self):
        return f"{self.process} {self.temp} C"


@dataclass(frozen=True)
class Run:
    size: tuple
    point: Point
    vdd: Decimal

    @property
    def label(self):
        sizes = "extracted" if self.size == EXTRACTED else f"w={self.size[0]} l={self.size[1]}"
        return f"{sizes} at {self.point.label}, VDD {self.vdd} V"

    @property
    def folder(self):
        sizes = "extracted" if self.size == EXTRACTED else f"w{self.size[0]}_l{self.size[1]}"
        return Path(sizes, f"{self.point.process}_{self.point.temp}", f"vdd{self.vdd}")


def points():
    return [Point(process, temp) for process in PROCESSES for temp in TEMPERATURES]


def vdd_steps():
    steps, vdd = [], VDD
    while vdd >= VDD_FLOOR:
        steps.append(vdd)
        vdd -= VDD_STEP
    return steps


def study_runs(committed):
    sizes = list(itertools.product(PULL_DOWN_WIDTHS, LATCH_LENGTHS))
    runs = [Run(size, point, vdd) for size in sizes for point in points() for vdd in (VDD, MARGIN_VDD)]
    runs += [Run(committed, point, vdd) for point in points() for vdd in vdd_steps()
             if committed not in sizes or vdd not in (VDD, MARGIN_VDD)]
    return runs


def extracted_runs():
    steps = sorted(set(vdd_steps()) | {MARGIN_VDD}, reverse=True)
    return [Run(EXTRACTED, point, vdd) for point in points() for vdd in steps]


def extracted_netlist(path):
    """Text of an extracted netlist that defines the cell."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"extracted netlist missing: {path}")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{CELL}\s", text, re.I | re.M):
        raise StudyError(f"{path} defines no subcircuit {CELL}")
    return text


def simulate(run, out, netlist_text, kit):
    folder = Path(out) / run.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(netlist_text(run.size))
    conditions = Conditions(run.point.process, run.point.temp, {"vdd": float(run.vdd), "vddh": float(VDDH)})
    title, _, body = study_deck().partition("\n")
    deck = write_run(folder, kit, title, body, [netlist], conditions)
    output = run_ngspice(deck)
    return switching_result(study_figures(output, run.label), float(VDDH), run.label)


def run_all(runs, out, netlist_text, kit, jobs):
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, out, netlist_text, kit): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            try:
                results[run] = future.result()
            except (SimulationError, StudyError, OSError) as error:
                for other in futures:
                    other.cancel()
                raise StudyError(f"{run.label} failed: {error} (run folder {Path(out) / run.folder})") from None
            if len(results) % 50 == 0 or len(results) == len(runs):
                print(f"ls_study: [{len(results)}/{len(runs)}] runs done", flush=True)
    return results


# Tables

def _time(value):
    return "-" if value is None else f"{value:.2f}"


def sweep_table(sweep, committed):
    lines = ["| Pull-down width (um) | Latch length (um) | Worst time at 1.08 V (ns) | Worst time at 0.97 V (ns) "
             "| Points that fail |",
             "|---|---|---|---|---|"]
    for size in sorted(sweep, key=size_key):
        worst = {}
        failed = []
        for vdd in (VDD, MARGIN_VDD):
            results = [by_vdd[vdd] for by_vdd in sweep[size].values()]
            worst[vdd] = None if not all(r.passed for r in results) else max(r.worst_ns for r in results)
        for label, by_vdd in sweep[size].items():
            low = [f"{vdd} V" for vdd, result in sorted(by_vdd.items(), reverse=True) if not result.passed]
            if low:
                failed.append(f"{label} ({', '.join(low)})")
        mark = " (committed)" if size == committed else ""
        lines.append(f"| {size[0]}{mark} | {size[1]} | {_time(worst[VDD])} | {_time(worst[MARGIN_VDD])} "
                     f"| {'; '.join(failed) or '-'} |")
    return lines


def margins_of(runs, results, size):
    """Switching at VDD and lowest passing VDD of one size set, by point."""
    margins = {}
    for point in points():
        passes = {run.vdd: results[run].passed for run in runs if run.size == size and run.point == point}
        at_vdd = next(results[run] for run in runs if run.size == size and run.point == point and run.vdd == VDD)
        margins[point] = (at_vdd, lowest_vdd(passes))
    return margins


def margin_table(margins):
    lines = ["| Process | Temp (C) | Rise at 1.08 V (ns) | Fall at 1.08 V (ns) | Lowest VDD that switches (V) "
             "| Margin below 1.08 V (mV) |",
             "|---|---|---|---|---|---|"]
    for point, (at_vdd, lowest) in margins.items():
        floor = f"below {VDD_FLOOR}" if lowest == VDD_FLOOR else ("-" if lowest is None else f"{lowest}")
        margin = "-" if lowest is None else f"{(VDD - lowest) * 1000:.0f}"
        if lowest == VDD_FLOOR:
            margin = f"at least {margin}"
        lines.append(f"| {point.process} | {point.temp} | {_time(at_vdd.rise_ns)} | {_time(at_vdd.fall_ns)} "
                     f"| {floor} | {margin} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efras.ls_study")
    parser.add_argument("--out", default="build/ls_study", help="folder for the run folders and ls_study.md")
    parser.add_argument("--cells", default="cells", help="folder holding NAME/NAME.cdl")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="run only the margin search, on this extracted netlist of the cell")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.extracted:
        return margin_main(args)

    try:
        kit = kit_root()
        source = Path(args.cells) / CELL / f"{CELL}.cdl"
        if not source.is_file():
            raise StudyError(f"schematic missing: {source}")
        cdl = source.read_text()
        committed = committed_size(cdl)
        runs = study_runs(committed)
        print(f"ls_study: {len(runs)} ngspice runs, {args.jobs} at a time", flush=True)
        results = run_all(runs, args.out, lambda size: simulation_netlist(cdl, *size), kit, max(1, args.jobs))

        # Sort runs into the sweep and the margin search
        sweep = {}
        for run in runs:
            if run.vdd in (VDD, MARGIN_VDD):
                sweep.setdefault(run.size, {}).setdefault(run.point.label, {})[run.vdd] = results[run]
        chosen = choose_size(sweep)
        margins = margins_of(runs, results, committed)
    except (KitError, StudyError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the report
    verdict = (f"The committed sizes (pull-downs {committed[0]} um, latch {committed[1]} um) are the narrowest "
               f"pull-downs, then the shortest latch, that switch within {LIMIT_NS:g} ns at every point at "
               f"{MARGIN_VDD} V." if chosen == committed else
               f"The committed sizes (pull-downs {committed[0]} um, latch {committed[1]} um) differ from the chosen "
               f"set (pull-downs {chosen[0]} um, latch {chosen[1]} um).")
    report = [f"# Schematic study of {CELL}", "", "Made by `python -m efras.ls_study`.", "",
              f"VDDH {VDDH} V, 10 fF on X, limit {LIMIT_NS:g} ns from A at half swing to X at 90% or 10% of VDDH.",
              "", "## Sizing sweep", "", *sweep_table(sweep, committed), "",
              "## Margin of the committed sizes", "", *margin_table(margins), "", verdict, ""]
    out = Path(args.out)
    (out / "ls_study.md").write_text("\n".join(report))
    print("\n".join(["", *sweep_table(sweep, committed), "", *margin_table(margins), "", verdict, ""]))
    print(f"ls_study: wrote {out / 'ls_study.md'}")
    return 0 if chosen == committed else 1


def margin_main(args):
    """Margin search alone, on an extracted netlist."""
    try:
        kit = kit_root()
        text = extracted_netlist(args.extracted)
        runs = extracted_runs()
        print(f"ls_study: {len(runs)} ngspice runs on {args.extracted}, {args.jobs} at a time", flush=True)
        results = run_all(runs, args.out, lambda size: text, kit, max(1, args.jobs))
        margins = margins_of(runs, results, EXTRACTED)
    except (KitError, StudyError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the report
    failing = [point.label for point in points()
               if not next(results[run] for run in runs if run.point == point and run.vdd == MARGIN_VDD).passed]
    verdict = (f"The extracted cell switches within {LIMIT_NS:g} ns at every point at {MARGIN_VDD} V." if not failing
               else f"The extracted cell does not switch within {LIMIT_NS:g} ns at {MARGIN_VDD} V at "
                    f"{', '.join(failing)}.")
    report = [f"# Margin of the extracted {CELL}", "", "Made by `python -m efras.ls_study --extracted NETLIST`.", "",
              f"VDDH {VDDH} V, 10 fF on X, limit {LIMIT_NS:g} ns from A at half swing to X at 90% or 10% of VDDH.",
              "", *margin_table(margins), "", verdict, ""]
    out = Path(args.out)
    (out / "ls_margin.md").write_text("\n".join(report))
    print("\n".join(["", *margin_table(margins), "", verdict, ""]))
    print(f"ls_study: wrote {out / 'ls_margin.md'}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
