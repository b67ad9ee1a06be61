"""Schematic and extracted study of SABL_AND2 and CRSABL_AND2."""

import argparse
import itertools
import math
import os
import re
import statistics
import sys
import tomllib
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
CI_CORNERS = ("tt", "ss_hot")

# Points of the charge_share rows at the CI corners: -40 C and 125 C, and each corner's own temperature
CHARGE_SHARE_POINTS = (("tt", -40), ("tt", 27), ("tt", 125), ("ss_hot", -40), ("ss_hot", 125))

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

# Load on each output, in fF
LOAD_FF = 10

# Clock and input timing, in ns
PERIOD = 50
HALF = 25
INPUT_LEAD = 1
EDGE = 0.05
TIME_STEP = "20p"

# A,B of each energy cycle as 2 * A + B
# The first cycle sets the state and the next 16 step once through every pair of previous and current value.
ENERGY_SEQUENCE = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0)
ENERGY_CYCLES = tuple(range(1, len(ENERGY_SEQUENCE)))

# The per-cycle energies must add up to the whole run's within this share
CYCLE_SUM_TOLERANCE = 0.01

# Equalisation runs: an evaluation that raises Y, then one that raises Y_N
EQUALISATION_SEQUENCE = (3, 0)

HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# Precision of a figure printed by ngspice .meas (6 digits)
PRINTED_TOLERANCE = 1e-4


class StudyError(RuntimeError):
    """A study run, its netlist or its figures can't be used."""


# Feedback networks of CRSABL_AND2

NETWORK_MARKER = "* feedback network"
M1 = "MN2"


@dataclass(frozen=True)
class Network:
    name: str
    about: str
    devices: tuple
    m1: tuple = ()
    varying: str = ""

    @property
    def keeps_m1(self):
        return not self.m1


def _devices(*lines):
    return tuple(f"{line} w=0.30u l=0.13u ng=1 m=1" for line in lines)


# STACK is the node whose charge follows the data: it discharges only in cycles where Y rose
NETWORKS = {network.name: network for network in (
    Network("nor2_inverter", "NOR2 of Y and Y_N, then an inverter",
            _devices("MP6 STACK Y VDD VDD sg13_lv_pmos", "MP7 FEEDBACK_N Y_N STACK VDD sg13_lv_pmos",
                     "MN10 FEEDBACK_N Y VSS VSS sg13_lv_nmos", "MN11 FEEDBACK_N Y_N VSS VSS sg13_lv_nmos",
                     "MP8 FEEDBACK FEEDBACK_N VDD VDD sg13_lv_pmos", "MN12 FEEDBACK FEEDBACK_N VSS VSS sg13_lv_nmos"),
            varying="STACK"),
    Network("pass_pair", "two PMOS, each passing one output to M1's gate while the other output is low",
            _devices("MP6 FEEDBACK Y_N Y VDD sg13_lv_pmos", "MP7 FEEDBACK Y Y_N VDD sg13_lv_pmos")),
    Network("transmission_pair", "the pass pair with an NMOS beside each PMOS, gated by the other sense node, "
            "so M1's gate falls to 0 V in precharge",
            _devices("MP6 FEEDBACK Y_N Y VDD sg13_lv_pmos", "MP7 FEEDBACK Y Y_N VDD sg13_lv_pmos",
                     "MN10 FEEDBACK SENSE_YN Y VSS sg13_lv_nmos", "MN11 FEEDBACK SENSE_Y Y_N VSS sg13_lv_nmos")),
    Network("split_m1", "no feedback network; M1 replaced by two NMOS gated by Y and by Y_N", (),
            m1=_devices("MN2 TAIL_Y Y TAIL_YN VSS sg13_lv_nmos", "MN2B TAIL_Y Y_N TAIL_YN VSS sg13_lv_nmos")),
)}


def _normal(line):
    return " ".join(line.split()).upper()


def _network_span(lines):
    """Index of the feedback network's comment and of the .ENDS after it."""
    starts = [index for index, line in enumerate(lines) if line.startswith(NETWORK_MARKER)]
    if len(starts) != 1:
        raise StudyError(f"the schematic has {len(starts)} '{NETWORK_MARKER}' comments, one needed")
    ends = [index for index, line in enumerate(lines) if index > starts[0] and line.upper().startswith(".ENDS")]
    if not ends:
        raise StudyError("the schematic has no .ENDS after its feedback network")
    return starts[0], ends[0]


def with_network(cdl, network):
    """The CRSABL_AND2 schematic with its feedback network, and M1 where the network replaces it, swapped."""
    lines = cdl.splitlines()
    start, end = _network_span(lines)
    lines[start:end] = [f"{NETWORK_MARKER}: {network.about}", *network.devices]
    if network.m1:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [M1]]
        if len(found) != 1:
            raise StudyError(f"the schematic has {len(found)} devices {M1}, one needed")
        lines[found[0]:found[0] + 1] = list(network.m1)
    return "\n".join(lines) + "\n"


def committed_network(cdl):
    """Name of the network the schematic holds."""
    lines = cdl.splitlines()
    start, end = _network_span(lines)
    drawn = sorted(_normal(line) for line in lines[start + 1:end] if line.strip() and not line.startswith("*"))
    m1 = sorted(_normal(line) for line in lines if line.split()[:1] in ([M1], [M1 + "B"]))
    for network in NETWORKS.values():
        if drawn != sorted(_normal(line) for line in network.devices):
            continue
        if network.m1 and m1 == sorted(_normal(line) for line in network.m1):
            return network.name
        if not network.m1 and len(m1) == 1 and m1[0].split()[2] == "FEEDBACK":
            return network.name
    raise StudyError("the schematic's feedback network is none of the study's")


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


def simulation_netlist(cdl, scales=None, network=None):
    """The schematic with each MOS device called as a subcircuit, the widths of the groups in scales changed,
    and the feedback network swapped where one is named."""
    if network is not None:
        cdl = with_network(cdl, NETWORKS[network])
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


def write_netlist(folder, gate, cells, scales=None, network=None):
    source = Path(cells) / gate / f"{gate}.cdl"
    if not source.is_file():
        raise StudyError(f"schematic missing: {source}")
    path = Path(folder) / f"{gate}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(simulation_netlist(source.read_text(), scales, network if gate == "CRSABL_AND2" else None))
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


def gate_deck(title, gate, sequence, stop, measures, load=LOAD_FF):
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
        f"cy y 0 {load:g}f",
        f"cy_n y_n 0 {load:g}f",
        "",
        f".tran {TIME_STEP} {stop:g}n",
        "",
        *measures,
        "",
        ".end",
        "",
    ])


def energy_deck(gate, sequence=ENERGY_SEQUENCE, load=LOAD_FF):
    first, stop = PERIOD, len(sequence) * PERIOD
    # Take the precharge level over the last ns only, where the inputs of a following gate must be settled.
    # A CRSABL output can still be above 10% of VDD 10 ns into precharge at ss_cold and be correct by then.
    measures = ["* measure supply charge after the first cycle, and its peak current",
                f".meas tran supply_charge_raw integ par('-i(vsup)') from={first}n to={stop}n",
                f".meas tran peak_current_raw max par('-i(vsup)') from={first}n to={stop}n",
                "",
                "* measure supply charge of each cycle, from one falling CLK edge to the next"]
    measures += [f".meas tran charge_{cycle}_raw integ par('-i(vsup)') from={cycle * PERIOD}n "
                 f"to={(cycle + 1) * PERIOD}n" for cycle in range(1, len(sequence))]
    measures += ["",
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
    return gate_deck(f"{gate} supply charge over every input transition", gate, sequence, stop, measures, load)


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


@dataclass(frozen=True)
class EnergyStatistics:
    energies: tuple
    least: float
    greatest: float
    mean: float
    ned: float
    nsd: float


def energy_statistics(energies):
    """Least, greatest and mean energy per cycle, NED = (max - min) / max and NSD = population std / mean."""
    energies = tuple(energies)
    if not energies:
        raise StudyError("no cycle energies")
    for energy in energies:
        if not (math.isfinite(energy) and energy > 0):
            raise StudyError(f"cycle energy {energy} J is not a positive number")
    least, greatest = min(energies), max(energies)
    mean = statistics.fmean(energies)
    return EnergyStatistics(energies=energies, least=least, greatest=greatest, mean=mean,
                            ned=(greatest - least) / greatest, nsd=statistics.pstdev(energies) / mean)


def gate_energy(mean, vdd, load_ff=LOAD_FF):
    """Energy per cycle less C_L VDD^2 for the output that rises; one output rises in every cycle."""
    own = mean - load_ff * 1e-15 * vdd ** 2
    if not own > 0:
        raise StudyError(f"energy per cycle {mean} J is below the load's {load_ff} fF at {vdd} V")
    return own


def cycle_energies(figures, vdd, cycles=ENERGY_CYCLES, source="energy deck"):
    """Energy of each cycle from its supply charge, checked against the whole run's charge."""
    energies = [figure(figures, f"charge_{cycle}", source) * vdd for cycle in cycles]
    whole = energy_per_cycle(figure(figures, "supply_charge", source), 1, vdd)
    total = sum(energies)
    if not abs(total - whole) <= CYCLE_SUM_TOLERANCE * abs(whole):
        raise StudyError(f"{source}: the {len(energies)} cycle energies add up to {total:.4e} J, "
                         f"the whole run draws {whole:.4e} J")
    return energies


def peak_current(figures, source="energy deck"):
    peak = figure(figures, "peak_current", source)
    if not (math.isfinite(peak) and peak > 0):
        raise StudyError(f"{source}: peak supply current {peak} A is not a positive number")
    return peak


@dataclass(frozen=True)
class EnergyResult:
    statistics: EnergyStatistics
    gate: float
    peak: float
    faults: tuple


def energy_result(figures, vdd, source="energy deck", sequence=ENERGY_SEQUENCE):
    energies = cycle_energies(figures, vdd, tuple(range(1, len(sequence))), source)
    found = energy_statistics(energies)
    return EnergyResult(statistics=found, gate=gate_energy(found.mean, vdd), peak=peak_current(figures, source),
                        faults=tuple(cycle_faults(figures, vdd, sequence, source)))


def worst(values):
    """Key and value of the greatest value."""
    if not values:
        raise StudyError("no values to compare")
    key = max(values, key=values.get)
    return key, values[key]


def ratio(over, under):
    if not (math.isfinite(over) and math.isfinite(under) and over > 0 and under > 0):
        raise StudyError(f"a ratio of {over} over {under} needs two positive numbers")
    return over / under


def within(value, most):
    """A figure meets a maximum when it is at most that maximum."""
    return value <= most


# Wiring capacitance of an extracted netlist

# Layout targets of the CRSABL_AND2 floorplan, in fF
WIRING_CEILINGS_FF = {"FEEDBACK": 1.5, "Y": 1.2, "Y_N": 1.2}
MATCHED_PAIRS = (("SENSE_Y", "SENSE_YN"), ("TAIL_Y", "TAIL_YN"), ("Y", "Y_N"))
PAIR_MATCH_FF = 0.05
MATCHED_PINS = (("A", "A_N"), ("B", "B_N"))
PIN_NAMES = tuple(itertools.chain(*MATCHED_PINS))
PIN_MATCH_FF = 0.05
LIBERTY_CELL = "CRSABL_AND2"
LIBERTY_FILES = ("lib/efras_tt_1p20V_27C.lib", "lib/efras_ss_hot_1p08V_125C.lib")


def capacitors(text, source="netlist"):
    """Every capacitor of a netlist as (first net, second net, farads), net names in upper case."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise StudyError(f"{source} line {number}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            value = float(fields[3])
        except ValueError:
            raise StudyError(f"{source} line {number}: '{fields[3]}' is not a capacitance in farads") from None
        if not (math.isfinite(value) and value >= 0):
            raise StudyError(f"{source} line {number}: capacitance {value} is not a number of farads")
        found.append((fields[1].upper(), fields[2].upper(), value))
    if not found:
        raise StudyError(f"{source} holds no capacitor")
    return found


def net_capacitance(found, net):
    """Sum of every capacitor with one end on the net, in F."""
    net = net.upper()
    touching = [value for first, second, value in found if net in (first, second) and first != second]
    if not touching:
        raise StudyError(f"no capacitor touches net {net}")
    return sum(touching)


def coupling(found, first, second):
    pair = {first.upper(), second.upper()}
    return sum(value for one, other, value in found if {one, other} == pair)


def target_verdict(value_ff, most_ff):
    # Round to 1e-6 fF before comparing, because float noise in a sum can lift a value exactly at its target above it
    return "meets" if within(round(value_ff, 6), most_ff) else "misses"


def ceiling_table(found, ceilings=WIRING_CEILINGS_FF):
    lines = ["| Net | Wiring (fF) | Ceiling (fF) | Verdict |", "|---|---|---|---|"]
    for net, most in ceilings.items():
        value = net_capacitance(found, net) * 1e15
        lines.append(f"| {net} | {value:.3f} | {most:.3f} | {target_verdict(value, most)} |")
    return lines


def _matched_cells(one, other, most, digits):
    difference = (one - other) * 1e15
    return (f"{one * 1e15:.{digits}f} | {other * 1e15:.{digits}f} | {difference:+.{digits}f} | {most:.{digits}f} "
            f"| {target_verdict(abs(difference), most)}")


def pair_table(found, pairs=MATCHED_PAIRS, most=PAIR_MATCH_FF):
    lines = ["| Pair | First (fF) | Second (fF) | Difference (fF) | Allowed difference (fF) | Verdict |",
             "|---|---|---|---|---|---|"]
    for first, second in pairs:
        cells = _matched_cells(net_capacitance(found, first), net_capacitance(found, second), most, 3)
        lines.append(f"| {first} / {second} | {cells} |")

    # List FEEDBACK's coupling to each output without a target
    # FEEDBACK rises with whichever output rose, so the two couplings should stay alike.
    one, other = coupling(found, "FEEDBACK", "Y"), coupling(found, "FEEDBACK", "Y_N")
    lines += ["", "| Coupling | First (fF) | Second (fF) | Difference (fF) |", "|---|---|---|---|",
              f"| FEEDBACK to Y / to Y_N | {one * 1e15:.3f} | {other * 1e15:.3f} | {(one - other) * 1e15:+.3f} |"]
    return lines


# Pin capacitance of a Liberty file

CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


def _names(group):
    return [str(argument).strip('"') for argument in group.args]


def _attribute_values(group, name):
    return [attribute.value for attribute in group.attributes if attribute.name == name]


def _positive_number(value, what, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{source}: {what} '{value}' is not a number")
    if not value > 0:
        raise StudyError(f"{source}: {what} {value} is not positive")
    return float(value)


def capacitance_unit(library, source="Liberty"):
    """Farads of one unit of the library's capacitive_load_unit."""
    found = _attribute_values(library, "capacitive_load_unit")
    if len(found) != 1:
        raise StudyError(f"{source} has {len(found)} capacitive_load_unit attributes, one needed")
    values = found[0]
    if not (isinstance(values, list) and len(values) == 2 and str(values[1]).lower() in CAPACITANCE_UNITS):
        raise StudyError(f"{source}: capacitive_load_unit {values} is not a number and ff or pf")
    return _positive_number(values[0], "capacitive_load_unit", source) * CAPACITANCE_UNITS[str(values[1]).lower()]


def pin_capacitances(text, cell=LIBERTY_CELL, pins=PIN_NAMES, source="Liberty", attribute="capacitance"):
    """Library name, and one capacitance attribute (capacitance, max_capacitance) of each of the cell's pins in F."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise StudyError(f"{source} cannot be read: {str(error).splitlines()[0] if str(error) else error}") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise StudyError(f"{source} holds no single library group")
    unit = capacitance_unit(library, source)
    cells = [group for group in library.get_groups("cell") if cell in _names(group)]
    if len(cells) != 1:
        raise StudyError(f"{source} has {len(cells)} cells {cell}, one needed")

    found = {}
    for pin in pins:
        groups = [group for group in cells[0].get_groups("pin") if pin in _names(group)]
        if len(groups) != 1:
            raise StudyError(f"{source}: {cell} has {len(groups)} pins {pin}, one needed")
        values = _attribute_values(groups[0], attribute)
        if len(values) != 1:
            raise StudyError(f"{source}: pin {pin} of {cell} has {len(values)} {attribute} attributes, one needed")
        found[pin] = _positive_number(values[0], f"{attribute} of pin {pin}", source) * unit
    return _names(library)[0], found


def read_pin_capacitances(path, cell=LIBERTY_CELL, pins=PIN_NAMES, attribute="capacitance"):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"Liberty file missing: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise StudyError(f"{path} is not a text file") from None
    return pin_capacitances(text, cell, pins, str(path), attribute)


def pin_table(libraries, pairs=MATCHED_PINS, most=PIN_MATCH_FF):
    """Each matched pin pair of each library against its allowed difference; libraries holds (name, capacitances)."""
    lines = ["| Library | Pins | First (fF) | Second (fF) | Difference (fF) | Allowed difference (fF) | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for name, found in libraries:
        for first, second in pairs:
            missing = [pin for pin in (first, second) if pin not in found]
            if missing:
                raise StudyError(f"{name}: no capacitance read for pin {', '.join(missing)}")
            lines.append(f"| {name} | {first} / {second} | {_matched_cells(found[first], found[second], most, 4)} |")
    return lines


# Limits of the specification

def read_limits(path):
    """Maximum of each row of the locked limits file, by row name."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"limits file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} is not valid TOML: {error}") from None
    limits = {row["name"]: row["max"] for row in data.get("spec", []) if "name" in row and "max" in row}
    if not limits:
        raise StudyError(f"{path} has no row with a maximum")
    return limits


def limit(limits, name):
    try:
        return float(limits[name])
    except KeyError:
        raise StudyError(f"the limits file has no row {name}") from None


# Choice of network

@dataclass(frozen=True)
class NetworkVerdict:
    network: str
    gate_energy: float
    failed_corners: tuple
    charge_share_failed: tuple
    delay_over: tuple
    varying: str
    keeps_m1: bool

    @property
    def works(self):
        return not (self.failed_corners or self.charge_share_failed or self.delay_over or self.varying)


def choose_network(verdicts):
    """The network of least gate energy among those that keep M1 and meet every condition."""
    eligible = {verdict.network: verdict.gate_energy for verdict in verdicts if verdict.works and verdict.keeps_m1}
    if not eligible:
        raise StudyError("no feedback network that keeps M1 meets every condition")
    best = min(eligible, key=eligible.get)
    return best, eligible[best]


# Runs

@dataclass(frozen=True)
class Run:
    kind: str
    corner: str
    gate: str = ""
    scales: tuple = ()
    network: str = ""
    temp: float | None = None

    @property
    def label(self):
        if self.kind == "sizing":
            return f"sizing {self.gate} {set_label(self.scales)} at {self.corner}"
        parts = [self.kind, self.gate, self.network and f"network {self.network}",
                 f"at {self.corner}", self.temp is not None and f"{self.temp:g} C"]
        return " ".join(part for part in parts if part)

    @property
    def folder(self):
        if self.kind == "sizing":
            return Path("sizing", self.gate, "_".join(map("".join, zip(GROUPS, self.scales))), self.corner)
        parts = [self.kind, self.gate or None, self.network or None,
                 self.corner + ("" if self.temp is None else f"_{self.temp:g}C")]
        return Path(*[part for part in parts if part])

    @property
    def point(self):
        point = CORNERS[self.corner]
        if self.temp is None:
            return point
        return Conditions(process=point.process, temp=self.temp, params=point.params)


def set_label(scales):
    return " ".join(f"{group}={factor}" for group, factor in zip(GROUPS, scales))


def size_sets():
    return list(itertools.product(SCALES, repeat=len(GROUPS)))


def study_runs(networks=tuple(NETWORKS)):
    runs = [Run("equalisation", corner) for corner in CORNERS]
    for corner in CORNERS:
        runs.append(Run("energy", corner, "SABL_AND2"))
        runs += [Run("energy", corner, "CRSABL_AND2", network=network) for network in networks]
        runs += [Run("delay", corner, network=network) for network in networks]
    runs += [Run("charge_share", corner, network=network, temp=temp)
             for network in networks for corner, temp in CHARGE_SHARE_POINTS]
    for gate in GATES:
        for scales in size_sets():
            runs += [Run("sizing", corner, gate, scales) for corner in FUNCTION_CORNERS]
    return runs


def extracted_runs(corners=tuple(CORNERS)):
    runs = []
    for corner in corners:
        runs += [Run("energy", corner, gate) for gate in GATES]
        runs.append(Run("delay", corner))
    return runs


CHARGE_SHARE_FIGURES = ("sabl_and2_ok", "crsabl_and2_ok", "sabl_and2_w_mv", "crsabl_and2_w_mv")


class Netlists:
    """Netlist of each gate for a run: the schematics, with a network swapped in, or the extracted ones."""

    def __init__(self, cells=None, extracted=None):
        self.cells = cells
        self.extracted = Path(extracted) if extracted else None

    def paths(self, run, folder, gates=GATES):
        if self.extracted:
            paths = [self.extracted / f"{gate}.spice" for gate in gates]
            for path in paths:
                if not path.is_file():
                    raise StudyError(f"extracted netlist missing: {path}")
            return paths
        network = run.network or None
        return [write_netlist(folder, gate, self.cells, dict(zip(GROUPS, run.scales)) if run.scales else None,
                              network) for gate in gates]


def simulate(run, out, netlists, benches, kit):
    folder = Path(out) / run.folder
    folder.mkdir(parents=True, exist_ok=True)
    point = run.point
    if run.kind == "delay":
        return run_deck(Path(benches) / "delay_ratio.sp", netlists.paths(run, folder), point, folder, kit,
                        timeout=None)
    if run.kind == "charge_share":
        return run_deck(Path(benches) / "charge_share.sp", netlists.paths(run, folder), point, folder, kit,
                        timeout=None, names=CHARGE_SHARE_FIGURES)
    if run.kind == "equalisation":
        paths = netlists.paths(run, folder, ("CRSABL_AND2",))
        text = equalisation_deck()
    else:
        paths = netlists.paths(run, folder, (run.gate,))
        text = energy_deck(run.gate)
    source = folder / "study.sp"
    source.write_text(text)
    return run_deck(source, paths, point, folder, kit, timeout=None)


def run_all(runs, out, netlists, benches, kit, jobs):
    figures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, out, netlists, benches, kit): run for run in runs}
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

def delay_table(delays, limits):
    lines = ["| Corner | Process | VDD (V) | Temp (C) | SABL_AND2 (ps) | Slowest A,B | CRSABL_AND2 (ps) | Slowest A,B "
             "| CRSABL over SABL | Times 1.15 | Locked limit |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in delays.items():
        point = CORNERS[corner]
        locked = limits.get(f"delay_ratio_{corner}")
        lines.append(f"| {corner} | {point.process} | {point.params['vdd']:.2f} | {point.temp:g} "
                     f"| {result.sabl_ps:.1f} | {result.sabl_input} | {result.crsabl_ps:.1f} | {result.crsabl_input} "
                     f"| {result.ratio:.4f} | {delay_ratio_limit(result.ratio):.2f} "
                     f"| {'-' if locked is None else f'{locked:.2f}'} |")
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


def energy_table(energy, sabl):
    """One row per corner and gate: mean, gate energy, NED, NSD, peak, and the ratios to SABL_AND2."""
    lines = ["| Corner | Gate | Mean per cycle (fJ) | Gate energy (fJ) | Over SABL | NED | NSD | Peak (uA) "
             "| Peak over SABL | Function |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, name), result in energy.items():
        base = sabl[corner]
        found = result.statistics
        lines.append(f"| {corner} | {name} | {found.mean * 1e15:.2f} | {result.gate * 1e15:.2f} "
                     f"| {ratio(result.gate, base.gate):.3f} | {found.ned:.5f} | {found.nsd:.5f} "
                     f"| {result.peak * 1e6:.1f} | {ratio(result.peak, base.peak):.3f} "
                     f"| {'; '.join(result.faults) or 'correct'} |")
    return lines


def cycle_table(results):
    """Energy of each cycle at the energy corner, one column per gate."""
    names = list(results)
    lines = ["| Cycle | Previous A,B | A,B | " + " | ".join(f"{name} (fJ)" for name in names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for index, cycle in enumerate(ENERGY_CYCLES):
        previous, current = ENERGY_SEQUENCE[cycle - 1], ENERGY_SEQUENCE[cycle]
        cells = " | ".join(f"{results[name].statistics.energies[index] * 1e15:.3f}" for name in names)
        lines.append(f"| {cycle} | {previous >> 1}{previous & 1} | {current >> 1}{current & 1} | {cells} |")
    return lines


def network_table(verdicts, energy, delays, charge_share, limits, committed):
    lines = ["| Network | Keeps M1 | Data-dependent node | Fails function at | charge_share | Delay ratio tt / ss_hot "
             f"| Gate energy at {ENERGY_CORNER} (fJ) | Over SABL | NED, worst of 7 | NSD, worst of 7 "
             "| Peak over SABL |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        name = verdict.network
        results = {corner: energy[(corner, name)] for corner in CORNERS}
        ned_corner, ned = worst({corner: result.statistics.ned for corner, result in results.items()})
        nsd_corner, nsd = worst({corner: result.statistics.nsd for corner, result in results.items()})
        peaks = [ratio(results[corner].peak, energy[(corner, "SABL_AND2")].peak) for corner in CORNERS]
        shares = charge_share[name]
        failed_points = [point for point, (ok, _) in shares.items() if not ok]
        worst_w = max(w for _, w in shares.values())
        delay = " / ".join(f"{delays[(corner, name)].ratio:.3f}" for corner in CI_CORNERS)
        label = f"{name} (committed)" if name == committed else name
        lines.append(
            f"| {label} | {'yes' if verdict.keeps_m1 else 'no'} | {verdict.varying or 'none'} "
            f"| {', '.join(verdict.failed_corners) or '-'} "
            f"| {'fails at ' + ', '.join(failed_points) if failed_points else 'passes'}, v(W) at most {worst_w:.0f} mV "
            f"| {delay} | {verdict.gate_energy * 1e15:.2f} "
            f"| {ratio(verdict.gate_energy, energy[(ENERGY_CORNER, 'SABL_AND2')].gate):.3f} "
            f"| {ned:.4f} ({ned_corner}) | {nsd:.4f} ({nsd_corner}) | {min(peaks):.2f} to {max(peaks):.2f} |")
    limit_text = ", ".join(f"{corner} {limits[f'delay_ratio_{corner}']:.2f}" for corner in CI_CORNERS)
    lines += ["", f"Delay ratio limits (locked): {limit_text}."]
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
            found = figures[Run("sizing", corner, gate, scales)]
            source = f"sizing {gate} {set_label(scales)} at {corner}"
            vdd = CORNERS[corner].params["vdd"]
            if cycle_faults(found, vdd, source=source):
                failed.append(corner)
            if corner == ENERGY_CORNER:
                energy = energy_per_cycle(figure(found, "supply_charge", source), len(ENERGY_SEQUENCE) - 1, vdd)
        results[scales] = (energy, failed)
    return results


# Reading a whole study

def energy_results(runs, figures):
    """Energy result by (corner, gate or network name)."""
    results = {}
    for run in runs:
        if run.kind != "energy":
            continue
        name = run.network if run.network else run.gate
        vdd = run.point.params["vdd"]
        results[(run.corner, name)] = energy_result(figures[run], vdd, run.label)
    return results


def delay_results(runs, figures):
    return {(run.corner, run.network): delay_result(figures[run], f"delay_ratio.sp, {run.label}")
            for run in runs if run.kind == "delay"}


def charge_share_results(runs, figures, w_limit):
    """(passes, worst v(W) in mV) by network and point; v(W) must be at most w_limit so the case is the worst."""
    results = {}
    for run in runs:
        if run.kind != "charge_share":
            continue
        found = figures[run]
        ok = figure(found, "crsabl_and2_ok", run.label)
        if ok not in (0.0, 1.0):
            raise StudyError(f"{run.label}: crsabl_and2_ok is {ok}, not 0 or 1")
        w = figure(found, "crsabl_and2_w_mv", run.label)
        results.setdefault(run.network, {})[f"{run.corner} {run.temp:g} C"] = (ok == 1.0 and within(w, w_limit), w)
    return results


def verdicts_of(energy, delays, charge_share, limits, networks=tuple(NETWORKS)):
    verdicts = []
    for name in networks:
        network = NETWORKS[name]
        failed = tuple(corner for corner in CORNERS if energy[(corner, name)].faults)
        shares = tuple(point for point, (ok, _) in charge_share[name].items() if not ok)
        over = tuple(corner for corner in CI_CORNERS
                     if not within(delays[(corner, name)].ratio, limit(limits, f"delay_ratio_{corner}")))
        verdicts.append(NetworkVerdict(network=name, gate_energy=energy[(ENERGY_CORNER, name)].gate,
                                       failed_corners=failed, charge_share_failed=shares, delay_over=over,
                                       varying=network.varying, keeps_m1=network.keeps_m1))
    return verdicts


def masking_lines(energy, limits, corners, crsabl="CRSABL_AND2"):
    """Each CRSABL figure against the specification's limit, at each corner."""
    lines = []
    for corner in corners:
        sabl, cr = energy[(corner, "SABL_AND2")], energy[(corner, crsabl)]
        checks = [
            ("SABL_AND2 NED", sabl.statistics.ned, limit(limits, "SABL_AND2_ned")),
            ("SABL_AND2 NSD", sabl.statistics.nsd, limit(limits, "SABL_AND2_nsd")),
            ("CRSABL_AND2 NED", cr.statistics.ned, limit(limits, "CRSABL_AND2_ned")),
            ("CRSABL_AND2 NSD", cr.statistics.nsd, limit(limits, "CRSABL_AND2_nsd")),
            ("gate energy over SABL", ratio(cr.gate, sabl.gate), limit(limits, "energy_ratio")),
            ("peak current over SABL", ratio(cr.peak, sabl.peak), limit(limits, "peak_current")),
        ]
        for name, value, most in checks:
            verdict = "meets" if within(value, most) else "misses"
            lines.append(f"{corner}: {name} {value:.6g} {verdict} the limit {most:g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efras.study")
    parser.add_argument("--out", default="build/study", help="folder for the run folders and the report")
    parser.add_argument("--cells", default="cells", help="folder holding NAME/NAME.cdl")
    parser.add_argument("--benches", default="benches", help="folder holding delay_ratio.sp and charge_share.sp")
    parser.add_argument("--limits", default="signoff/efras.limits.toml")
    parser.add_argument("--extracted", nargs="?", const="build/signoff/efras/netlists", metavar="FOLDER",
                        help="run energy and delay on the extracted netlists in FOLDER (default: the last sign-off "
                             "run's)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of an --extracted study")
    parser.add_argument("--liberty", action="append", metavar="FILE",
                        help=f"Liberty file whose {LIBERTY_CELL} pin capacitances an --extracted study compares; "
                             f"repeat for more (default: {' and '.join(LIBERTY_FILES)})")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.extracted:
        return extracted_main(args)

    try:
        kit = kit_root()
        limits = read_limits(args.limits)
        crsabl_cdl = (Path(args.cells) / "CRSABL_AND2" / "CRSABL_AND2.cdl").read_text()
        committed = committed_network(crsabl_cdl)
        runs = study_runs()
        print(f"study: {len(runs)} ngspice runs on the schematics, {args.jobs} at a time", flush=True)
        figures = run_all(runs, args.out, Netlists(cells=args.cells), args.benches, kit, max(1, args.jobs))

        # Read every figure
        energy = energy_results(runs, figures)
        delays = delay_results(runs, figures)
        shares = charge_share_results(runs, figures, limit(limits, "CRSABL_AND2_charge_share_w"))
        equalisation = {run.corner: equalisation_result(figures[run], run.label)
                        for run in runs if run.kind == "equalisation"}
        sizing = {gate: sizing_results(gate, figures) for gate in GATES}
        summary = [line for gate in GATES for line in
                   sizing_summary(gate, sizing[gate], (Path(args.cells) / gate / f"{gate}.cdl").read_text())]

        # Choose the network
        verdicts = verdicts_of(energy, delays, shares, limits)
        chosen, chosen_energy = choose_network(verdicts)
        committed_delays = {corner: delays[(corner, committed)] for corner in CORNERS}
        masking = masking_lines(energy, limits, CORNERS, committed)
        networks = network_table(verdicts, energy, delays, shares, limits, committed)
        cycles = cycle_table({"SABL_AND2": energy[(ENERGY_CORNER, "SABL_AND2")],
                              **{f"CRSABL_AND2 {name}": energy[(ENERGY_CORNER, name)] for name in NETWORKS}})
        energy_rows = energy_table(energy, {corner: energy[(corner, "SABL_AND2")] for corner in CORNERS})
    except (KitError, StudyError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    choice = (f"chosen network: {chosen}, gate energy {chosen_energy * 1e15:.2f} fJ at {ENERGY_CORNER}; "
              f"the schematic holds {committed}")
    report = ["# Schematic study of SABL_AND2 and CRSABL_AND2", "",
              "Made by `python -m efras.study`.", "",
              "## Feedback networks of CRSABL_AND2", "",
              *[f"- {name}: {network.about}" for name, network in NETWORKS.items()], "",
              *networks, "", choice, "",
              f"## Energy per cycle at every corner, {LOAD_FF} fF per output", "", *energy_rows, "",
              f"## Energy of each cycle at {ENERGY_CORNER}", "", *cycles, "",
              f"## Masking figures of the committed network ({committed})", "", *[f"- {line}" for line in masking], "",
              f"## CLK to output delay, committed network ({committed})", "", *delay_table(committed_delays, limits),
              "", "## Equalisation of CRSABL_AND2", "", *equalisation_table(equalisation), ""]
    for gate in GATES:
        report += [f"## Sizing of {gate}", "", *sizing_table(sizing[gate]), ""]
    report += ["## Sizing summary", "", *[f"- {line}" for line in summary], ""]
    out = Path(args.out)
    (out / "study.md").write_text("\n".join(report))

    print("\n".join(["", *networks, "", choice, "", *delay_table(committed_delays, limits), "",
                     *equalisation_table(equalisation), "", *masking, "", *summary, ""]))
    print(f"study: wrote {out / 'study.md'}")
    return 0


def extracted_main(args):
    """Energy and delay on the netlists of a sign-off run."""
    corners = tuple(corner for corner in args.corners.split(",") if corner)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        print(f"error: unknown corners {', '.join(unknown) or '(none given)'}", file=sys.stderr)
        return 1
    out = Path(args.out) / "extracted"
    try:
        kit = kit_root()
        limits = read_limits(args.limits)

        # Judge the layout targets before the runs, so that a missing net, pin or file stops the study early
        netlist = Path(args.extracted) / "CRSABL_AND2.spice"
        if not netlist.is_file():
            raise StudyError(f"extracted netlist missing: {netlist}")
        found = capacitors(netlist.read_text(), str(netlist))
        wiring = [*ceiling_table(found), "", *pair_table(found)]
        pins = pin_table([read_pin_capacitances(path) for path in args.liberty or LIBERTY_FILES])

        runs = extracted_runs(corners)
        print(f"study: {len(runs)} ngspice runs on {args.extracted}, {args.jobs} at a time", flush=True)
        figures = run_all(runs, out, Netlists(extracted=args.extracted), args.benches, kit, max(1, args.jobs))
        energy = energy_results(runs, figures)
        delays = {corner: result for (corner, _), result in delay_results(runs, figures).items()}
        masking = masking_lines(energy, limits, corners)
        energy_rows = energy_table(energy, {corner: energy[(corner, "SABL_AND2")] for corner in corners})
        cycles = cycle_table({gate: energy[(corners[0], gate)] for gate in GATES})
    except (KitError, StudyError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report = ["# Extracted study of SABL_AND2 and CRSABL_AND2", "",
              f"Made by `python -m efras.study --extracted {args.extracted}`.", "",
              f"## Energy per cycle, {LOAD_FF} fF per output", "", *energy_rows, "",
              f"## Energy of each cycle at {corners[0]}", "", *cycles, "",
              "## Masking figures", "", *[f"- {line}" for line in masking], "",
              "## CLK to output delay", "", *delay_table(delays, limits), "",
              "## Wiring capacitance of CRSABL_AND2", "", *wiring, "",
              f"## Liberty pin capacitance of {LIBERTY_CELL}", "", *pins, ""]
    (out / "study.md").write_text("\n".join(report))
    print("\n".join(["", *energy_rows, "", *masking, "", *delay_table(delays, limits), "", *wiring, "", *pins, ""]))
    print(f"study: wrote {out / 'study.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
