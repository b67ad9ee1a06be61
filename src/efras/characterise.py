"""Cell characteriser."""

import argparse
import itertools
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import crosscheck
from .kit import KitError, kit_root, read_macro_size
from .ngspice import MODEL_LIBRARIES, SimulationError, printed_figures, run_ngspice, write_spiceinit

CONFIG = "signoff/efras.toml"
LIMITS = "signoff/efras.limits.toml"
NETLIST = "build/extracted/{cell}.spice"
CELL_LEF = "cells/{cell}/{cell}.lef"

# Grid of the architecture's Characterisation section, in ns and pF
SLEWS_NS = (0.010, 0.040, 0.130, 0.400)
LOADS_PF = (0.001, 0.004, 0.013, 0.040)
SEARCH_POINT = (1, 1)

# Largest output load, in pF, where it is below the grid's last load. CRSABL_AND2 discharges its outputs in
# precharge only through the restorer NMOS, whose gates are the sense nodes at about VDD - |Vtp|, near the NMOS
# threshold at ss, 1.08 V and -40 C. There it brings 20 fF below 10% of VDD within the 25 ns of precharge of its
# 20 MHz clock without mismatch, but under the kit's mismatch models 3 of 16 samples fail at 15 fF and one leaves
# 103 mV of the 108 mV limit at 8 fF, against 2.9 mV at 5 fF (specification results, Largest output load of
# the AND2 gates).
MAX_LOAD_PF = {"CRSABL_AND2": 0.005}

# Thresholds as shares of each pin's own swing, as in the kit's Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Drive of inputs that are not the arc's own pin, and the settled-output margin
SIDE_SLEW_NS = 0.040
SETTLED_SHARE = 0.02
SETTLED_POWER_W = 1e-6
SETTLED_TAIL_NS = 0.1

# Time plan of a transient, in ns
SETTLE_NS = 1.0
# History of a dynamic cell before its measured cycle, besides an unlimited precharge: an evaluation that raises
# one output, then the 25 ns of precharge of the specified 20 MHz clock, with that evaluation's inputs dropped
# 1 ns after CLK falls and the side inputs of the measured cycle set 10 ns into the precharge
PRECHARGE_NS = 25.0
HISTORY_DROP_NS = 1.0
HISTORY_SIDE_NS = 10.0
# The history runs on its own at a coarser step, and the measured cycle starts from the node voltages it leaves,
# SETTLE_NS before the measured cycle's first step
HISTORY_MAX_STEP_NS = 0.1
PHASE_NS = 2.0
PHASE_NS_SLOW = {"LSUP_X1": 5.0}
SETUP_NS = 1.5
PHASE_NS_PER_PF = 250.0
LEAKAGE_HOLD_NS = 5.0
END_NS = 0.1
MAX_STEP_NS = 0.005

# Functions in Liberty syntax, and the supply each signal pin swings to
FUNCTIONS = {
    "ISOLO_X1": {"X": "A & !ISO"},
    "LSDN_X1": {"X": "A"},
    "LSUP_X1": {"X": "A"},
    "SABL_AND2": {"Y": "CLK & A & B", "Y_N": "CLK & (B_N | A_N & B)"},
    "CRSABL_AND2": {"Y": "CLK & A & B", "Y_N": "CLK & (B_N | A_N & B)"},
}
OUTPUT_SUPPLY = {"LSUP_X1": {"X": "VDDH"}}

POWER_PINS = {"VDD", "VDDH"}
GROUND_PINS = {"VSS"}


class CharacterisationError(RuntimeError):
    """The characteriser can't build a table from what it ran or read."""


# Boolean expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def python_expression(expression):
    """A Liberty expression of & | ! and parentheses as a Python expression over named booleans."""
    words = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}
    out = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacterisationError(f"can't read '{expression}' at '{text[position:]}'")
        name, symbol = match.groups()
        out.append(f"state['{name}']" if name else words[symbol])
        position = match.end()
    return "".join(out)


def evaluate(expression, state):
    try:
        return bool(eval(python_expression(expression), {"__builtins__": {}}, {"state": state}))
    except KeyError as error:
        raise CharacterisationError(f"'{expression}' names {error}, which is no input") from None
    except SyntaxError:
        raise CharacterisationError(f"'{expression}' is not a well-formed expression") from None


def verilog_expression(expression):
    python_expression(expression)
    return expression.replace("!", "~")


# Cells

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    supplies: list
    functions: dict
    legal: str = ""
    clock: str = ""
    levels: dict = field(default_factory=dict)
    output_supply: dict = field(default_factory=dict)
    area: float = 0.0

    @property
    def dynamic(self):
        return bool(self.clock)

    def input_supply(self, pin):
        level = self.levels.get(pin)
        if level is None:
            return "VDD"
        if list(level) != [0, "vddh"]:
            raise CharacterisationError(f"{self.name} pin {pin}: only levels [0, \"vddh\"] are driven, not {level}")
        return "VDDH"

    def pin_supply(self, pin):
        if pin in self.inputs:
            return self.input_supply(pin)
        return self.output_supply.get(pin, "VDD")

    def legal_state(self, state):
        return evaluate(self.legal, state) if self.legal else True

    def states(self):
        """Every legal input state, in a fixed order."""
        states = []
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, values))
            if self.legal_state(state):
                states.append(state)
        return states

    def output(self, pin, state):
        return int(evaluate(self.functions[pin], state))


def read_cells(config_path, names, lef_pattern=CELL_LEF):
    """Cells from the sign-off configuration, with their functions and areas."""
    path = Path(config_path)
    if not path.is_file():
        raise CharacterisationError(f"configuration missing: {path}")
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(path.read_text()).get("cell", [])}
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path} is not valid TOML: {error}") from None
    cells = []
    for name in names:
        if name not in entries:
            raise CharacterisationError(f"{path} has no [[cell]] {name}")
        if name not in FUNCTIONS:
            raise CharacterisationError(f"no function is written for {name}")
        entry = entries[name]
        ports = entry["ports"].split()
        outputs = list(FUNCTIONS[name])
        supplies = [port for port in ports if port in POWER_PINS | GROUND_PINS]
        inputs = [port for port in ports if port not in outputs and port not in supplies]
        precharge = entry.get("precharge", "")
        clock = ""
        if precharge:
            match = re.fullmatch(r"!\s*([A-Za-z_]\w*)", precharge)
            if not match or match.group(1) not in inputs:
                raise CharacterisationError(f"{name}: precharge '{precharge}' is not '!' and an input")
            clock = match.group(1)
        cells.append(Cell(name=name, ports=ports, inputs=inputs, outputs=outputs, supplies=supplies,
                          functions=FUNCTIONS[name], legal=entry.get("legal", ""), clock=clock,
                          levels=entry.get("levels", {}), output_supply=OUTPUT_SUPPLY.get(name, {}),
                          area=read_area(lef_pattern.format(cell=name))))
    return cells


def read_area(lef_path):
    try:
        width, height = read_macro_size(lef_path)
    except KitError as error:
        raise CharacterisationError(str(error)) from None
    return round(width * height, 4)


# Arcs

@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    rise_states: list
    fall_states: list

    @property
    def edges(self):
        return [edge for edge, states in (("rise", self.rise_states), ("fall", self.fall_states)) if states]


def find_arcs(cell):
    """Arcs of each output from each input, with the side states under which the output follows it.

    States are listed by the input's edge. In a dynamic cell a data input only rises, and only
    while the clock is high, so its arcs have an output rising edge alone.
    """
    arcs = []
    states = cell.states()
    for output in cell.outputs:
        for pin in cell.inputs:
            rise_states, fall_states, senses = [], [], set()
            for state in states:
                if state[pin]:
                    continue
                after = dict(state, **{pin: 1})
                if not cell.legal_state(after):
                    continue
                if cell.dynamic and pin != cell.clock and not state[cell.clock]:
                    continue
                before_value, after_value = cell.output(output, state), cell.output(output, after)
                if before_value == after_value:
                    continue
                senses.add("positive_unate" if after_value else "negative_unate")
                side = {name: value for name, value in state.items() if name != pin}
                rise_states.append(side)
                if not cell.dynamic or pin == cell.clock:
                    fall_states.append(side)
            if not senses:
                continue
            if len(senses) > 1:
                raise CharacterisationError(f"{cell.name} {pin} to {output} is not unate")
            arcs.append(Arc(pin=pin, output=output, sense=senses.pop(),
                            rise_states=rise_states, fall_states=fall_states))
    return arcs


# Waveforms and measurements

@dataclass
class Waveforms:
    time: list
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise CharacterisationError(f"waveform file has no column {name}") from None


def read_waveforms(path):
    """Columns written by ngspice's wrdata with one time scale and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"waveform file missing: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacterisationError(f"{path} holds no waveform")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time" or len(set(header)) != len(header):
        raise CharacterisationError(f"{path} header is not 'time' and unique names: {lines[0]}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise CharacterisationError(f"{path} line {number} has {len(line)} values, not {len(header)}")
        for column, text in zip(columns, line):
            try:
                value = float(text)
            except ValueError:
                raise CharacterisationError(f"{path} line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise CharacterisationError(f"{path} line {number}: '{text}' is not finite")
            column.append(value)
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise CharacterisationError(f"{path} time does not increase")
    return Waveforms(time=columns[0], signals=dict(zip(header[1:], columns[1:])))


def crossing(time, values, level, direction, start=None, stop=None):
    """First time after start at which values cross level going up ('rise') or down ('fall')."""
    if direction not in ("rise", "fall"):
        raise CharacterisationError(f"direction '{direction}' is neither rise nor fall")
    for index in range(1, len(time)):
        if start is not None and time[index] <= start:
            continue
        if stop is not None and time[index - 1] >= stop:
            break
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if direction == "rise" else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if start is not None and moment < start:
                continue
            return moment
    window = f" between {start} and {stop}" if start is not None or stop is not None else ""
    raise CharacterisationError(f"no {direction} through {level:g}{window}")


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, with the ends interpolated."""
    slack = 1e-6 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise CharacterisationError(f"window {start:g} to {stop:g} is outside the run ({time[0]:g} to {time[-1]:g})")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (value_left + value_right) * (right - left)
    return total


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def edge_timing(waveforms, pin, pin_swing, output, output_swing, edge, output_edge, start, stop):
    """Delay and output transition of one edge, in seconds, by the library's thresholds."""
    time = waveforms.time
    input_time = crossing(time, waveforms[f"v({pin})"], DELAY_THRESHOLD * pin_swing, edge, start, stop)
    values = waveforms[f"v({output})"]
    middle = crossing(time, values, DELAY_THRESHOLD * output_swing, output_edge, start, stop)
    lower = crossing(time, values, SLEW_LOWER * output_swing, output_edge, start, stop)
    upper = crossing(time, values, SLEW_UPPER * output_swing, output_edge, start, stop)
    settled = values[min(range(len(time)), key=lambda index: abs(time[index] - stop))]
    target = output_swing if output_edge == "rise" else 0.0
    if abs(settled - target) > SETTLED_SHARE * output_swing:
        raise CharacterisationError(f"{output} ends at {settled:.3f} V, not {target:.3f} V, before the next step")
    transition = upper - lower if output_edge == "rise" else lower - upper
    return middle - input_time, transition


def slowest(delays):
    """Index of the greatest delay; the first of equal ones."""
    if not delays:
        raise CharacterisationError("no side state to choose from")
    worst = 0
    for index, delay in enumerate(delays):
        if delay > delays[worst]:
            worst = index
    return worst


def histories(cell):
    """Histories before a measured cycle: None for an unlimited precharge and, for a dynamic cell, the inputs
    of an evaluation that raises each output alone, the legal one with most inputs high and first in order."""
    if not cell.dynamic:
        return [None]
    found = [None]
    for output in cell.outputs:
        raising = [state for state in cell.states() if state[cell.clock]
                   and all(cell.output(other, state) == (other == output) for other in cell.outputs)]
        if not raising:
            raise CharacterisationError(f"{cell.name}: no legal input state raises {output} alone")
        state = max(raising, key=lambda state: sum(state.values()))
        found.append({pin: value for pin, value in state.items() if pin != cell.clock})
    return found


def history_label(history, cell):
    """'dc' for an unlimited precharge, else the output that the earlier evaluation raised."""
    if history is None:
        return "dc"
    state = dict(history, **{cell.clock: 1})
    return "after_" + "".join(output for output in cell.outputs if cell.output(output, state))


# Decks

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddh: float

    @property
    def library(self):
        return f"efras_{self.name}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p").replace("-", "m")

    def supply(self, name):
        return {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}[name]


def read_corners(limits_path, names):
    """Corners of the limits file, by name, with VDDH from their parameters."""
    entries = crosscheck.read_corners(limits_path)
    corners = []
    for name in names:
        if name not in entries:
            raise CharacterisationError(f"{limits_path} has no corner {name}")
        entry = entries[name]
        try:
            corners.append(Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                                  temp=float(entry["temp"]), vddh=float(entry["params"]["vddh"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"corner {name} of {limits_path} lacks or garbles {error}") from None
    return corners


@dataclass
class Step:
    """One input moving between levels over a ramp whose 20% to 80% time is slew_ns."""
    pin: str
    at_ns: float
    rise: bool
    slew_ns: float


def ramp_ns(slew_ns):
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


def pwl(steps, swing, stop_ns, initial):
    points = [(0.0, swing if initial else 0.0)]
    level = initial
    for step in steps:
        points.append((step.at_ns, swing if level else 0.0))
        level = step.rise
        points.append((step.at_ns + ramp_ns(step.slew_ns), swing if level else 0.0))
    points.append((stop_ns, swing if level else 0.0))
    return " ".join(f"{moment:.6g}n {value:.6g}" for moment, value in points)


def deck_header(title, root, corner, netlist):
    """Title, the kit's corner models, temperature and the cell's netlist."""
    models = Path(root) / "libs.tech/ngspice/models"
    lines = [title]
    lines += [f".lib {models / library} mos_{corner.process}" for library in MODEL_LIBRARIES]
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".include {Path(netlist).resolve()}")
    return lines


def write_deck(folder, root, cell, corner, netlist, initial, steps, loads, stop_ns, probes, max_step_ns=MAX_STEP_NS,
               levels=None):
    """A transient of the cell from the initial input state through the steps, writing wave.txt.

    levels: node voltages to start from, set by .ic on the operating point that begins the transient.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, root)
    lines = deck_header(f"* {cell.name} characterisation at {corner.name}", root, corner, netlist)
    for supply in cell.supplies:
        lines.append(f"v{supply} {supply} 0 {corner.supply(supply):g}")
    for pin in cell.inputs:
        swing = corner.supply(cell.input_supply(pin))
        pin_steps = [step for step in steps if step.pin == pin]
        lines.append(f"v{pin} {pin} 0 pwl({pwl(pin_steps, swing, stop_ns, initial[pin])})")
    for pin, load in loads.items():
        lines.append(f"cload_{pin} {pin} 0 {load:g}p")
    ports = netlist_ports(netlist, cell.name)
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines += [f".ic {node}={value:.9g}" for node, value in (levels or {}).items()]
    lines.append(f".tran 0.001n {stop_ns:g}n 0 {max_step_ns:g}n")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
              f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def netlist_ports(netlist, name):
    """Ports of the netlist's subcircuit, in order, with a check that it is there."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"netlist missing: {path}")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise CharacterisationError(f"{path} has no subcircuit {name}")
    return match.group(1).split()


def probes(cell):
    names = [f"v({pin})" for pin in cell.inputs + cell.outputs]
    names += [f"i(v{pin})" for pin in cell.inputs]
    names += [f"i(v{supply})" for supply in cell.supplies if supply in POWER_PINS]
    return names


def simulate(deck):
    run_ngspice(deck)
    return read_waveforms(Path(deck).parent / "wave.txt")


# Transients of an arc

@dataclass
class Plan:
    """Steps of one arc transient and the windows of its measured edges; history_ns > 0 where an earlier
    evaluation and its precharge come first and end there."""
    initial: dict
    steps: list
    stop_ns: float
    windows: dict
    history_ns: float = 0.0


def split_plan(plan):
    """The history of a plan up to SETTLE_NS before its measured cycle, and the rest from there, shifted to 0."""
    cut = plan.history_ns - SETTLE_NS
    if not plan.history_ns or any(cut < step.at_ns < plan.history_ns for step in plan.steps):
        raise CharacterisationError("the plan has no history that ends SETTLE_NS before its measured cycle")
    history = Plan(plan.initial, [step for step in plan.steps if step.at_ns < cut], cut, {})
    measured = Plan(state_at(plan, cut),
                    [Step(step.pin, step.at_ns - cut, step.rise, step.slew_ns) for step in plan.steps
                     if step.at_ns >= cut],
                    plan.stop_ns - cut,
                    {edge: (start - cut, stop - cut) for edge, (start, stop) in plan.windows.items()})
    return history, measured


def phase_ns(cell, load_pf):
    """Time an edge is given to settle: slower outputs carry more load, and LSUP_X1's latch takes
    about 4 ns at ss_hot to stop drawing from VDDH."""
    return PHASE_NS_SLOW.get(cell.name, PHASE_NS) + PHASE_NS_PER_PF * load_pf


def arc_plan(cell, arc, side, slew_ns, load_pf, history=None):
    """Inputs and windows for one transient that gives both edges of the arc under one side state.

    A static cell starts with the side inputs in place and the pin low, and the pin rises and then falls.
    A dynamic cell starts in precharge with the side inputs already in place, or, with a history (the inputs
    of an earlier evaluation), first evaluates those inputs, and the side inputs are set during the 25 ns of
    precharge that follow. For a clock arc the clock then rises and falls. For a data arc the clock rises,
    then the pin, and the clock falls to end the cycle. The inputs then return low.
    """
    phase = phase_ns(cell, load_pf)
    steps = []
    windows = {}
    moment = SETTLE_NS
    initial = dict(side, **{arc.pin: 0})
    if not cell.dynamic:
        if history is not None:
            raise CharacterisationError(f"{cell.name} is static and has no history to run")
        for edge, rise in (("rise", True), ("fall", False)):
            steps.append(Step(arc.pin, moment, rise, slew_ns))
            windows[edge] = (moment, moment + phase)
            moment += phase
        return Plan(initial, steps, moment + END_NS, windows)

    initial[cell.clock] = 0
    if history is not None:
        initial = {pin: (0 if pin == cell.clock else history.get(pin, 0)) for pin in cell.inputs}
        steps.append(Step(cell.clock, moment, True, SIDE_SLEW_NS))
        moment += phase
        steps.append(Step(cell.clock, moment, False, SIDE_SLEW_NS))
        steps += [Step(pin, moment + HISTORY_DROP_NS, False, SIDE_SLEW_NS)
                  for pin in cell.inputs if initial[pin]]
        steps += [Step(pin, moment + HISTORY_SIDE_NS, True, SIDE_SLEW_NS)
                  for pin, value in side.items() if value and pin != cell.clock]
        moment += PRECHARGE_NS
    history_ns = moment if history is not None else 0.0
    if arc.pin == cell.clock:
        for edge, rise in (("rise", True), ("fall", False)):
            steps.append(Step(cell.clock, moment, rise, slew_ns))
            windows[edge] = (moment, moment + phase)
            moment += phase
    else:
        steps.append(Step(cell.clock, moment, True, SIDE_SLEW_NS))
        moment += SETUP_NS
        steps.append(Step(arc.pin, moment, True, slew_ns))
        windows["rise"] = (moment, moment + phase)
        moment += phase
        steps.append(Step(cell.clock, moment, False, SIDE_SLEW_NS))
        moment += phase
    raised = [pin for pin, value in side.items() if value and pin != cell.clock]
    if arc.pin != cell.clock:
        raised.append(arc.pin)
    steps += [Step(pin, moment, False, SIDE_SLEW_NS) for pin in raised]
    moment += SETUP_NS
    return Plan(initial, steps, moment + END_NS, windows, history_ns)


def output_edge(arc, edge):
    """Output edge for an input edge."""
    if arc.sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


@dataclass
class PointResult:
    delay: dict
    transition: dict
    energy: dict
    charge: dict


def measure_point(cell, corner, arc, plan, load_pf, waveforms, leakage):
    """Delay, transition and internal energy of each edge, and the pin's charge on each of its own edges.

    leakage: power of each supply in each input state, by side_label of the state.
    """
    pin_swing = corner.supply(cell.input_supply(arc.pin))
    output_swing = corner.supply(cell.pin_supply(arc.output))
    result = PointResult({}, {}, {}, {})
    for edge in arc.edges:
        start, stop = plan.windows[edge]
        out_edge = output_edge(arc, edge)
        delay, transition = edge_timing(waveforms, arc.pin, pin_swing, arc.output, output_swing,
                                        edge, out_edge, start * 1e-9, stop * 1e-9)
        result.delay[edge] = delay
        result.transition[edge] = transition
        state = side_label(state_at(plan, stop))
        if state not in leakage:
            raise CharacterisationError(f"{cell.name} has no leakage of state {state}")
        result.energy[edge] = internal_energy(cell, corner, waveforms, start * 1e-9, stop * 1e-9,
                                              load_pf * 1e-12 * output_swing ** 2 if out_edge == "rise" else 0.0,
                                              leakage[state])
    for edge, step in pin_steps(plan, arc.pin):
        start = step.at_ns * 1e-9
        stop = next_event(plan, step) * 1e-9
        charge = -integral(waveforms.time, waveforms[f"i(v{arc.pin})"], start, stop)
        result.charge[edge] = charge if edge == "rise" else -charge
    return result


def next_event(plan, step):
    """Start of the first step after this one, or the end of the run."""
    later = [other.at_ns for other in plan.steps if other.at_ns > step.at_ns]
    return min(later) if later else plan.stop_ns


def pin_steps(plan, pin):
    return [("rise" if step.rise else "fall", step) for step in plan.steps if step.pin == pin]


def state_at(plan, moment_ns):
    """Input state once every step that starts before the moment has ended."""
    state = dict(plan.initial)
    for step in plan.steps:
        if step.at_ns < moment_ns:
            state[step.pin] = int(step.rise)
    return state


def supply_energy(cell, corner, waveforms, start, stop, leakage):
    """Energy from each power supply over a window less its leakage power over the window, in joules.

    Every supply must have settled to its leakage by the window's end, so that no energy of the edge
    falls after it.
    """
    energy = {}
    tail = SETTLED_TAIL_NS * 1e-9
    for supply in cell.supplies:
        if supply not in POWER_PINS:
            continue
        voltage = corner.supply(supply)
        power = [-voltage * value for value in waveforms[f"i(v{supply})"]]
        residual = mean(waveforms.time, power, stop - tail, stop) - leakage[supply]
        if abs(residual) > SETTLED_POWER_W:
            raise CharacterisationError(f"{cell.name} {supply} still draws {residual * 1e6:.2f} uW beyond leakage "
                                        f"at {stop * 1e9:.2f} ns, the end of an edge")
        energy[supply] = integral(waveforms.time, power, start, stop) - leakage[supply] * (stop - start)
    return energy


def internal_energy(cell, corner, waveforms, start, stop, load_energy, leakage):
    """Supply energy of an edge less leakage and, where the supplies charge the load, its C V^2."""
    energy = supply_energy(cell, corner, waveforms, start, stop, leakage)
    total = sum(energy.values())
    return {"total": total - load_energy, "supplies": energy, "load": load_energy}


# Runs

@dataclass
class Job:
    folder: Path
    deck: Path
    cell: Cell
    corner: Corner
    arc: Arc
    plan: Plan
    load_pf: float
    leakage: dict
    # Where the plan has a history: its deck, the nodes kept from its end and a writer of the measured deck
    history: tuple = None


def arc_job(root, out, cell, corner, arc, side, slew_index, load_index, tag, leakage, history=None):
    slew = SLEWS_NS[slew_index]
    load = LOADS_PF[load_index]
    plan = arc_plan(cell, arc, side, slew, load, history)
    folder = Path(out) / corner.name / cell.name / f"{arc.pin}_{arc.output}_{tag}_s{slew_index}_l{load_index}"
    # Every output carries the load, as a dual-rail gate drives both rails alike
    loads = {output: load for output in cell.outputs}
    netlist = NETLIST.format(cell=cell.name)
    if not plan.history_ns:
        deck = write_deck(folder, root, cell, corner, netlist, plan.initial, plan.steps, loads, plan.stop_ns,
                          probes(cell))
        return Job(folder, deck, cell, corner, arc, plan, load, leakage)

    before, measured = split_plan(plan)
    nodes = [f"v(xdut.{node})" for node in inner_nodes(netlist, cell.name)]
    nodes += [f"v({output})" for output in cell.outputs]
    history_deck = write_deck(folder / "history", root, cell, corner, netlist, before.initial, before.steps, loads,
                              before.stop_ns, nodes, HISTORY_MAX_STEP_NS)

    def measured_deck(levels):
        return write_deck(folder, root, cell, corner, netlist, measured.initial, measured.steps, loads,
                          measured.stop_ns, probes(cell), levels=levels)

    return Job(folder, None, cell, corner, arc, measured, load, leakage, (history_deck, nodes, measured_deck))


def run_job(job):
    deck = job.deck
    if job.history:
        history_deck, nodes, measured_deck = job.history
        waveforms = simulate(history_deck)
        deck = measured_deck({node: waveforms[node][-1] for node in nodes})
    waveforms = simulate(deck)
    return measure_point(job.cell, job.corner, job.arc, job.plan, job.load_pf, waveforms, job.leakage)


def run_all(jobs, workers, label):
    started = time.monotonic()
    print(f"characterise: {label}: {len(jobs)} runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_job, jobs))
    print(f"characterise: {label}: done in {time.monotonic() - started:.1f} s", flush=True)
    return results


@dataclass
class ArcTables:
    arc: Arc
    states: dict
    delay: dict
    transition: dict
    energy: dict
    charge: dict


def side_label(side):
    return "".join(f"{pin}{value}" for pin, value in sorted(side.items())) or "none"


def characterise_arcs(root, out, cell, corner, workers, leakage):
    """Slowest side state and history of each edge at the search point, then full tables in that side state.

    Where that history is an earlier evaluation, the tables also run after an unlimited precharge, and each
    delay, transition and energy entry is the greater of the two. Pin charge comes from the unlimited precharge.
    """
    arcs = find_arcs(cell)
    leakage = {side_label(state): power for state, power in leakage}
    starts = histories(cell)

    # Side states and histories at one grid point
    candidates = []
    for arc in arcs:
        sides = []
        for side in arc.rise_states + arc.fall_states:
            if side not in sides:
                sides.append(side)
        candidates += [(arc, side, history) for side in sides for history in starts]
    jobs = [arc_job(root, out, cell, corner, arc, side, *SEARCH_POINT,
                    f"search_{start_label(side, history, cell)}", leakage, history)
            for arc, side, history in candidates]
    results = run_all(jobs, workers, f"{corner.name} {cell.name} side states and histories")
    chosen = {}
    for arc in arcs:
        chosen[id(arc)] = {}
        for edge in arc.edges:
            states = arc.rise_states if edge == "rise" else arc.fall_states
            options = [(side, history, result.delay[edge])
                       for (candidate, side, history), result in zip(candidates, results)
                       if candidate is arc and side in states]
            side, history, _ = options[slowest([delay for _, _, delay in options])]
            chosen[id(arc)][edge] = (side, history)

    # Full tables
    grid = list(itertools.product(range(len(SLEWS_NS)), range(len(LOADS_PF))))
    jobs, keys = [], []
    for arc in arcs:
        starts_of_arc = []
        for side, history in chosen[id(arc)].values():
            for start in ((side, None), (side, history)):
                if start not in starts_of_arc:
                    starts_of_arc.append(start)
        for side, history in starts_of_arc:
            label = start_label(side, history, cell)
            for slew_index, load_index in grid:
                jobs.append(arc_job(root, out, cell, corner, arc, side, slew_index, load_index,
                                    f"table_{label}", leakage, history))
                keys.append((id(arc), label, slew_index, load_index))
    results = dict(zip(keys, run_all(jobs, workers, f"{corner.name} {cell.name} tables")))

    tables = []
    for arc in arcs:
        table = ArcTables(arc, chosen[id(arc)], {}, {}, {}, {})
        for edge, (side, history) in chosen[id(arc)].items():
            labels = list(dict.fromkeys([start_label(side, None, cell), start_label(side, history, cell)]))
            table.delay[edge] = grid_values(results, id(arc), labels, lambda r: r.delay[edge])
            table.transition[edge] = grid_values(results, id(arc), labels, lambda r: r.transition[edge])
            # An edge's energy is the run's supplies, load and total, taken whole from the run of greater total
            table.energy[edge] = grid_values(results, id(arc), labels, lambda r: r.energy[edge],
                                             key=lambda energy: energy["total"])
        # Pin charge at the middle slew and the largest load, whose long steps let the inner nodes settle
        first = start_label(next(iter(chosen[id(arc)].values()))[0], None, cell)
        table.charge = results[(id(arc), first, 1, len(LOADS_PF) - 1)].charge
        tables.append(table)
    return tables


def start_label(side, history, cell):
    return f"{side_label(side)}_{history_label(history, cell)}"


def grid_values(results, arc_key, labels, pick, key=None):
    """Each grid point's greatest value over the runs of the given starts, compared by key where given."""
    return [[max((pick(results[(arc_key, label, slew_index, load_index)]) for label in labels), key=key)
             for load_index in range(len(LOADS_PF))]
            for slew_index in range(len(SLEWS_NS))]


# Leakage

def leakage_plan(cell, state):
    """Inputs set in the state from the start, with a dynamic cell's clock low until the inputs settle."""
    initial = dict(state)
    steps = []
    moment = SETTLE_NS
    if cell.dynamic and state[cell.clock]:
        initial[cell.clock] = 0
        steps.append(Step(cell.clock, moment, True, SIDE_SLEW_NS))
    return Plan(initial, steps, moment + LEAKAGE_HOLD_NS, {})


def inner_nodes(netlist, name):
    """Nets of the subcircuit that are not its ports."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise CharacterisationError(f"{netlist} has no subcircuit {name}")
    lines = match.group(1).splitlines()
    ports = set(lines[0].split())
    nodes = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        count = {"x": 4, "c": 2, "r": 2}.get(words[0][0].lower())
        if count is None:
            raise CharacterisationError(f"{netlist}: can't read the nets of '{line.strip()}'")
        nodes += [node for node in words[1:1 + count] if node not in ports and node not in nodes and node != "0"]
    return nodes


def leakage_decks(folder, root, cell, corner, state):
    """A transient that brings the cell into the state, and an operating point started from its end.

    The operating point of a dynamic cell has more than one solution, so it starts from the node
    voltages that the transient leaves, as set by .nodeset.
    """
    folder = Path(folder)
    netlist = NETLIST.format(cell=cell.name)
    plan = leakage_plan(cell, state)
    nodes = [f"v(xdut.{node})" for node in inner_nodes(netlist, cell.name)]
    nodes += [f"v({output})" for output in cell.outputs]
    transient = write_deck(folder / "transient", root, cell, corner, netlist, plan.initial, plan.steps, {},
                           plan.stop_ns, nodes)

    def operating_point(levels):
        lines = deck_header(f"* {cell.name} leakage at {corner.name}", root, corner, netlist)
        sources = {}
        for supply in cell.supplies:
            lines.append(f"v{supply} {supply} 0 {corner.supply(supply):g}")
            if supply in POWER_PINS:
                sources[supply] = corner.supply(supply)
        for pin in cell.inputs:
            level = corner.supply(cell.input_supply(pin)) if state[pin] else 0.0
            lines.append(f"v{pin} {pin} 0 {level:g}")
            sources[pin] = level
        lines.append(f"xdut {' '.join(netlist_ports(netlist, cell.name))} {cell.name}")
        lines += [f".nodeset {node}={value:.6g}" for node, value in levels.items()]
        lines += [".control", "op"]
        for name, level in sources.items():
            lines += [f"let power_{name.lower()} = {-level:g} * i(v{name})", f"print power_{name.lower()}"]
        lines += [".endc", ".end"]
        (folder / "op").mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder / "op", root)
        deck = folder / "op" / "run.sp"
        deck.write_text("\n".join(lines) + "\n")
        return deck

    top = max(corner.supply(name) for name in cell.supplies + [cell.input_supply(pin) for pin in cell.inputs])
    return transient, nodes, top, operating_point


def within_rails(levels, top):
    """Node voltages limited to 0 V and the highest rail.

    A floating node of a dynamic cell ends its transient above VDD by coupling. An operating point started
    there can settle with the sense latch half tipped, so every start is brought within the rails.
    """
    return {node: min(max(value, 0.0), top) for node, value in levels.items()}


def run_leakage(job):
    transient, nodes, top, operating_point = job
    waveforms = simulate(transient)
    levels = {node: waveforms[node][-1] for node in nodes}
    return run_ngspice(operating_point(within_rails(levels, top)))


def leakage_power(cell, figures):
    """Power of each supply, with each input source's counted on the supply its pin swings to."""
    power = {supply: 0.0 for supply in cell.supplies if supply in POWER_PINS}
    for name in list(power) + cell.inputs:
        key = f"power_{name.lower()}"
        if key not in figures:
            raise CharacterisationError(f"{cell.name} leakage run printed no {key}")
        supply = name if name in power else cell.input_supply(name)
        # An input driven from a rail the cell has no pin for counts on VDD
        power[supply if supply in power else "VDD"] += figures[key]
    return power


def characterise_leakage(root, out, cell, corner, workers):
    states = cell.states()
    jobs = [leakage_decks(Path(out) / corner.name / cell.name / f"leakage_{side_label(state)}", root, cell,
                          corner, state) for state in states]
    started = time.monotonic()
    print(f"characterise: {corner.name} {cell.name} leakage: {len(jobs)} states", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(run_leakage, jobs))
    print(f"characterise: {corner.name} {cell.name} leakage: done in {time.monotonic() - started:.1f} s", flush=True)
    return [(state, leakage_power(cell, printed_figures(output, f"{cell.name} leakage")))
            for state, output in zip(states, outputs)]


# Liberty

def when(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in state.items())


def fmt(value):
    return f"{value:.6g}"


def table_lines(kind, template, values, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "{", ".join(fmt(value * scale) for value in row)}"' for row in values)
    return [f"{pad}{kind} ({template}) {{",
            f'{pad}  index_1 ("{", ".join(fmt(slew) for slew in SLEWS_NS)}");',
            f'{pad}  index_2 ("{", ".join(fmt(load) for load in LOADS_PF)}");',
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );",
            f"{pad}}}"]


def liberty(corner, cells, results, command):
    """Text of one corner's Liberty file."""
    supplies = sorted({supply for cell in cells for supply in cell.supplies})
    lines = [f"/* Generated by {command}; do not edit */",
             f"library ({corner.library}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  capacitive_load_unit (1, pf);",
             "  leakage_power_unit : \"1pW\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({corner.library}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.library};"]
    lines += [f"  voltage_map ({supply}, {corner.supply(supply):g});" for supply in supplies]
    for direction in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{direction} : {DELAY_THRESHOLD * 100:g};",
                  f"  output_threshold_pct_{direction} : {DELAY_THRESHOLD * 100:g};",
                  f"  slew_lower_threshold_pct_{direction} : {SLEW_LOWER * 100:g};",
                  f"  slew_upper_threshold_pct_{direction} : {SLEW_UPPER * 100:g};"]
    lines += ["  slew_derate_from_library : 1;",
              "  default_max_transition : " + fmt(SLEWS_NS[-1]) + ";",
              "  default_cell_leakage_power : 0;",
              "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_output_pin_cap : 0;",
              "  lu_table_template (delay_template) {",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(fmt(slew) for slew in SLEWS_NS)}");',
              f'    index_2 ("{", ".join(fmt(load) for load in LOADS_PF)}");',
              "  }",
              "  power_lut_template (energy_template) {",
              "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(fmt(slew) for slew in SLEWS_NS)}");',
              f'    index_2 ("{", ".join(fmt(load) for load in LOADS_PF)}");',
              "  }"]
    for cell in cells:
        lines += cell_liberty(cell, corner, *results[cell.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_liberty(cell, corner, tables, leakage):
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};"]
    totals = [sum(power.values()) for _, power in leakage]
    lines.append(f"    cell_leakage_power : {fmt(sum(totals) / len(totals) * 1e12)};")
    for state, power in leakage:
        for supply, value in power.items():
            lines += ["    leakage_power () {",
                      f'      when : "{when(state)}";',
                      f"      value : {fmt(value * 1e12)};",
                      f'      related_pg_pin : "{supply}";',
                      "    }"]
    for supply in cell.supplies:
        kind = "primary_ground" if supply in GROUND_PINS else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};", "    }"]

    # Input pins with their charge over swing
    charges = {}
    for table in tables:
        charges.setdefault(table.arc.pin, {}).update(table.charge)
    for pin in cell.inputs:
        swing = corner.supply(cell.input_supply(pin))
        pin_charge = charges.get(pin)
        if not pin_charge:
            raise CharacterisationError(f"{cell.name} input {pin} has no arc, so no capacitance")
        rise = pin_charge.get("rise")
        fall = pin_charge.get("fall", rise)
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      related_power_pin : {cell.input_supply(pin)};",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {fmt((rise + fall) / 2 / swing * 1e12)};",
                  f"      rise_capacitance : {fmt(rise / swing * 1e12)};",
                  f"      fall_capacitance : {fmt(fall / swing * 1e12)};",
                  "    }"]

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f'      function : "{cell.functions[output]}";',
                  f"      related_power_pin : {cell.pin_supply(output)};",
                  "      related_ground_pin : VSS;",
                  f"      max_capacitance : {fmt(MAX_LOAD_PF.get(cell.name, LOADS_PF[-1]))};"]
        for table in (table for table in tables if table.arc.output == output):
            lines += ["      timing () {",
                      f'        related_pin : "{table.arc.pin}";',
                      f"        timing_sense : {table.arc.sense};",
                      "        timing_type : combinational;"]
            for edge in table.arc.edges:
                out_edge = output_edge(table.arc, edge)
                lines += table_lines(f"cell_{out_edge}", "delay_template", table.delay[edge], 1e9, 8)
                lines += table_lines(f"{out_edge}_transition", "delay_template", table.transition[edge], 1e9, 8)
            lines.append("      }")
            for supply in (supply for supply in cell.supplies if supply in POWER_PINS):
                lines += ["      internal_power () {",
                          f'        related_pin : "{table.arc.pin}";',
                          f'        related_pg_pin : "{supply}";']
                for edge in table.arc.edges:
                    out_edge = output_edge(table.arc, edge)
                    values = [[point["supplies"][supply] - (point["load"] if supply == cell.pin_supply(output) else 0)
                               for point in row] for row in table.energy[edge]]
                    lines += table_lines(f"{out_edge}_power", "energy_template", values, 1e12, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# Verilog

def specify_delays(tables, index=SEARCH_POINT):
    """Rise and fall delay of each arc at one grid point, in ns; a rise-only arc uses its rise for both."""
    delays = []
    for table in tables:
        values = {output_edge(table.arc, edge): table.delay[edge][index[0]][index[1]] * 1e9
                  for edge in table.arc.edges}
        rise = values.get("rise", values.get("fall"))
        fall = values.get("fall", rise)
        delays.append((table.arc.pin, table.arc.output, rise, fall))
    return delays


def table_range(tables, cell_name, pin, output, out_edge):
    """Least and greatest delay of one arc edge in its table, in ns; None for an edge with no table."""
    table = next((t for t in tables if t.arc.pin == pin and t.arc.output == output), None)
    if table is None:
        raise CharacterisationError(f"{cell_name} {pin} to {output} has no table")
    edges = [edge for edge in table.arc.edges if output_edge(table.arc, edge) == out_edge]
    if not edges:
        return None
    flat = [delay * 1e9 for row in table.delay[edges[0]] for delay in row]
    return min(flat), max(flat)


def picoseconds_within(value, low, high):
    """Value rounded to 1 ps, kept within low and high to 1 fs."""
    tolerance = 1e-6
    rounded = round(value, 3)
    if rounded < low - tolerance:
        rounded = math.ceil(low * 1000 - tolerance) / 1000
    if rounded > high + tolerance:
        rounded = math.floor(high * 1000 + tolerance) / 1000
    if not low - tolerance <= rounded <= high + tolerance:
        raise CharacterisationError(f"no whole picosecond lies between {low:.4f} and {high:.4f} ns")
    return rounded


def fit_in_range(cell_name, delays, tables):
    """Each specify delay rounded to 1 ps within the range of its own table."""
    fitted = []
    for pin, output, rise, fall in delays:
        values = []
        for out_edge, value in (("rise", rise), ("fall", fall)):
            bounds = table_range(tables, cell_name, pin, output, out_edge)
            if bounds is None:
                bounds = table_range(tables, cell_name, pin, output, "rise" if out_edge == "fall" else "fall")
            values.append(picoseconds_within(value, *bounds))
        fitted.append((pin, output, *values))
    return fitted


def verilog(cell, delays, corner_name, command):
    """Functional model with specify delays and power pins under USE_POWER_PINS."""
    supplies = [port for port in cell.ports if port in cell.supplies]
    signals = [port for port in cell.ports if port not in cell.supplies]
    lines = [f"// {cell.name} functional model, generated by {command}; do not edit",
             "`timescale 1ns / 1ps", "`default_nettype none", "", f"module {cell.name} ("]
    declarations = ["`ifdef USE_POWER_PINS"]
    declarations += [f"    inout wire {supply}," for supply in supplies]
    declarations.append("`endif")
    body = []
    for port in signals:
        direction = "output" if port in cell.outputs else "input "
        body.append(f"    {direction} wire {port}")
    lines += declarations + [",\n".join(body), ");"]
    lines += [f"    assign {output} = {verilog_expression(cell.functions[output])};" for output in cell.outputs]
    slew, load = SLEWS_NS[SEARCH_POINT[0]], LOADS_PF[SEARCH_POINT[1]]
    lines += ["",
              f"    // Delays at {corner_name}, {slew * 1000:g} ps input slew and {load * 1000:g} fF load",
              "    specify"]
    lines += [f"        ({pin} => {output}) = ({rise:.3f}, {fall:.3f});" for pin, output, rise, fall in delays]
    lines += ["    endspecify", "endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efras.characterise",
                                     description="Characterise the built cells and write Liberty per corner.")
    parser.add_argument("--corner", action="append", required=True, help="corner of the limits file")
    parser.add_argument("--cell", action="append", help="cell to characterise (default: every cell with a function)")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--runs", default="build/characterise", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--verilog", help="folder for the Verilog models")
    parser.add_argument("--specify", help="corner whose delays the Verilog models take (default: the last)")
    args = parser.parse_args(argv)

    root = kit_root()
    names = args.cell or list(FUNCTIONS)
    cells = read_cells(CONFIG, names)
    corners = read_corners(LIMITS, args.corner)
    command = "make lib (python -m efras.characterise)"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner in corners:
        results[corner.name] = {}
        for cell in cells:
            leakage = characterise_leakage(root, args.runs, cell, corner, args.jobs)
            tables = characterise_arcs(root, args.runs, cell, corner, args.jobs, leakage)
            results[corner.name][cell.name] = (tables, leakage)
        path = out / f"{corner.library}.lib"
        path.write_text(liberty(corner, cells, results[corner.name], command))
        print(f"characterise: wrote {path}", flush=True)

    # Verilog with one corner's delays
    if args.verilog:
        specify = args.specify or corners[-1].name
        if specify not in results:
            raise CharacterisationError(f"--specify {specify} is not a characterised corner")
        folder = Path(args.verilog)
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            tables = results[specify][cell.name][0]
            delays = fit_in_range(cell.name, specify_delays(tables), tables)
            path = folder / f"{cell.name}.v"
            path.write_text(verilog(cell, delays, specify, command))
            print(f"characterise: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacterisationError, SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
