"""LSUP_X1 beside the kit's sg13g2_LevelUp."""

import math
import os
import re
import sys
from pathlib import Path

from .ngspice import SimulationError, figure, printed_figures, run_ngspice, write_spiceinit
from .kit import KitError, kit_root

CELL = "LSUP_X1"
KIT_CELL = "sg13g2_LevelUp"
KIT_CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
CELL_LEF = f"cells/{CELL}/{CELL}.lef"

# Layers that bound the kit cell, which draws no boundary: Activ, GatPoly and Metal1
FOOTPRINT_LAYERS = ((1, 0), (5, 0), (8, 0))

# Well and substrate ties that LVS treats as wires
TIE_MODELS = ("ptap1", "ntap1")

# Stimulus, in ns, and load
RISE_AT = 5.0
FALL_AT = 25.0
EDGE = 0.05
STOP = 45.0
LOAD = "10f"

# Both cells' figures, by the name each is printed under
CELLS = {"lsup_x1": CELL, "levelup": KIT_CELL}
FIGURES = ("area_um2", "rise_ps", "fall_ps", "energy_rise_fj", "energy_fall_fj", "peak_vddh_ua", "input_ff",
           "leak_vdd_low_na", "leak_vdd_high_na", "leak_vddh_low_na", "leak_vddh_high_na")


class CompareError(RuntimeError):
    """The comparison can't be run or its figures can't be read."""


# Kit cell

def kit_subcircuit(cdl, name=KIT_CELL):
    """The kit cell's CDL as an ngspice subcircuit: MOS devices called as subcircuits, the substrate node joined to
    the cell's ground and the substrate tie dropped."""
    block = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ENDS\b", cdl, re.S | re.M | re.I)
    if not block:
        raise CompareError(f"the kit netlist has no subcircuit {name}")
    ports = block.group(1).split()
    ground = next((port for port in ports if port.lower() == "vss"), None)
    if ground is None:
        raise CompareError(f"{name} has no vss port")
    lines = [f".subckt {name} {' '.join(ports)}"]
    devices = 0
    for line in block.group(2).splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        if fields[0][0] in "Mm":
            if len(fields) < 6:
                raise CompareError(f"{name}: device line '{text}' is garbled")
            lines.append("X" + " ".join(ground if field.lower() == "sub!" else field for field in fields))
            devices += 1
        elif fields[0][0] in "Xx" and any(field.lower() in TIE_MODELS for field in fields):
            continue
        else:
            raise CompareError(f"{name}: line '{text}' is neither a MOS device nor a substrate tie")
    if not devices:
        raise CompareError(f"{name} holds no MOS device")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def footprint_um2(gds, name=KIT_CELL, layers=FOOTPRINT_LAYERS):
    """Area of the box around the cell's diffusion, poly and Metal1."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise CompareError(f"GDS missing: {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise CompareError(f"{gds} has no cell {name}")
    box = db.DBox()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box += cell.dbbox_per_layer(index)
    if box.empty():
        raise CompareError(f"{name} in {gds} draws none of the footprint layers")
    return box.width() * box.height()


def lef_area_um2(lef, name=CELL):
    path = Path(lef)
    if not path.is_file():
        raise CompareError(f"LEF missing: {path}")
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", path.read_text(),
                      re.S | re.M)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CompareError(f"{path} has no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


# Decks

def _instances():
    return [f"xup a_up x_up vdd_up vddh_up 0 {CELL}",
            f"xkit a_kit vddh_kit x_kit vdd_kit 0 {KIT_CELL}"]


def _sources(input_up, input_kit):
    return ["vsup_up vdd_up 0 {vdd}", "vhigh_up vddh_up 0 {vddh}",
            "vsup_kit vdd_kit 0 {vdd}", "vhigh_kit vddh_kit 0 {vddh}",
            f"va_up a_up 0 {input_up}", input_kit]


def transient_deck():
    edge = f"pwl(0 0 {RISE_AT}n 0 {RISE_AT + EDGE}n {{vdd}} {FALL_AT}n {{vdd}} {FALL_AT + EDGE}n 0)"
    lines = [f"{CELL} and {KIT_CELL} switching", "", "* drive each cell from its own sources",
             *_sources(edge, f"va_kit a_kit 0 {edge}"), "", *_instances(),
             f"cload_up x_up 0 {LOAD}", f"cload_kit x_kit 0 {LOAD}", "",
             f".tran 5p {STOP}n", ""]
    for key, side in (("lsup_x1", "up"), ("levelup", "kit")):
        power = f"-(i(vsup_{side})*vdd + i(vhigh_{side})*vddh)"
        lines += [
            f"* {CELL if side == 'up' else KIT_CELL}: delay at half swing, energy and input charge per edge",
            f".meas tran {key}_rise_s trig v(a_{side}) val={{vdd/2}} rise=1 targ v(x_{side}) val={{vddh/2}} rise=1",
            f".meas tran {key}_fall_s trig v(a_{side}) val={{vdd/2}} fall=1 targ v(x_{side}) val={{vddh/2}} fall=1",
            f".meas tran {key}_energy_rise_j integ par('{power}') from={RISE_AT}n to={FALL_AT}n",
            f".meas tran {key}_energy_fall_j integ par('{power}') from={FALL_AT}n to={STOP}n",
            f".meas tran {key}_peak_vddh_a max par('-i(vhigh_{side})')",
            f".meas tran {key}_input_c integ par('-i(va_{side})/vdd') from={RISE_AT}n to={FALL_AT}n",
            ""]
    return "\n".join(lines + [".end", ""])


def leakage_deck():
    lines = [f"{CELL} and {KIT_CELL} leakage", "", "* step both inputs from 0 to VDD in one point",
             *_sources("0", "ekit a_kit 0 a_up 0 1"), "", *_instances(), "",
             ".dc va_up 0 {vdd} {vdd}", ""]
    for key, side in (("lsup_x1", "up"), ("levelup", "kit")):
        lines += [f".meas dc {key}_leak_vdd_low_na find par('-1e9*i(vsup_{side})') at=0",
                  f".meas dc {key}_leak_vdd_high_na find par('-1e9*i(vsup_{side})') at={{vdd}}",
                  f".meas dc {key}_leak_vddh_low_na find par('-1e9*i(vhigh_{side})') at=0",
                  f".meas dc {key}_leak_vddh_high_na find par('-1e9*i(vhigh_{side})') at={{vdd}}"]
    return "\n".join(lines + ["", ".end", ""])


# Figures

def compare_figures(switching, leakage, areas):
    """Printed figures of both cells in the units their names carry; every delay and energy must be positive."""
    figures = {}
    for key in CELLS:
        figures[f"{key}_area_um2"] = areas[key]
        for edge in ("rise", "fall"):
            delay = figure(switching, f"{key}_{edge}_s", "switching run")
            energy = figure(switching, f"{key}_energy_{edge}_j", "switching run")
            if not delay > 0 or not energy > 0:
                raise CompareError(f"{key} {edge}: delay {delay} s and energy {energy} J must both be positive")
            figures[f"{key}_{edge}_ps"] = delay * 1e12
            figures[f"{key}_energy_{edge}_fj"] = energy * 1e15
        figures[f"{key}_peak_vddh_ua"] = figure(switching, f"{key}_peak_vddh_a", "switching run") * 1e6
        figures[f"{key}_input_ff"] = figure(switching, f"{key}_input_c", "switching run") * 1e15
        for state in ("vdd_low", "vdd_high", "vddh_low", "vddh_high"):
            figures[f"{key}_leak_{state}_na"] = figure(leakage, f"{key}_leak_{state}_na", "leakage run")
    expected = {f"{key}_{name}" for key in CELLS for name in FIGURES}
    if set(figures) != expected:
        raise CompareError(f"figures {sorted(set(figures) ^ expected)} are missing or unexpected")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise CompareError(f"{name} is not finite")
    return figures


# Runs

def run_both(folder, name, text, header, netlists):
    """Write a deck that includes the corner's header and the netlists, run it and return its figures."""
    title, _, body = text.partition("\n")
    includes = [f".include {Path(path).resolve()}" for path in [header, *netlists]]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([title, *includes, body]))
    return printed_figures(run_ngspice(deck), name)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CompareError(f"{name} is not set; run this bench through signoff")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise CompareError(f"file missing: {path}")
        kit = kit_root()

        # Convert the kit cell and read both areas
        cdl = Path(kit) / KIT_CDL
        if not cdl.is_file():
            raise CompareError(f"kit netlist missing: {cdl}")
        kit_netlist = folder / f"{KIT_CELL}.spice"
        kit_netlist.write_text(kit_subcircuit(cdl.read_text()))
        areas = {"lsup_x1": lef_area_um2(CELL_LEF), "levelup": footprint_um2(Path(kit) / KIT_GDS)}
        print(f"ls_compare: areas read, running both decks at {environment('SIGNOFF_CORNER')}", flush=True)

        # Run both decks
        write_spiceinit(folder, kit)
        switching = run_both(folder, "switching", transient_deck(), header, [netlist, kit_netlist])
        leakage = run_both(folder, "leakage", leakage_deck(), header, [netlist, kit_netlist])
        figures = compare_figures(switching, leakage, areas)
    except (CompareError, SimulationError, KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
