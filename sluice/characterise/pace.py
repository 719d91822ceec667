"""Pace of a corner"""

import math
import re
from dataclasses import replace
from pathlib import Path

from .. import kit
from .ngspice import SimulationError, header, run_deck
from .setup import Corner

# The timing constants of the sweeps were set at the pace of this corner
REFERENCE = Corner("ss_1p08V_125C", "ss", 1.08, 125)

# A kit inverter into a middle table load, one edge each way
INVERTER = "sg13g2_inv_1"
LOAD_F = 0.0648e-12
EDGE_S = 50e-12

# Long enough for an inverter edge at any supply that a corner may state
SPAN_S = 20e-3
STEPS = 2000

# Ratios up to this stay at the reference pace
SAME = 1.5

MEASURE = re.compile(r"^\s*(rise|fall)\s*=\s*(\S+)", re.M)


def inverter_deck(corner, options):
    vdd = corner.vdd
    middle = SPAN_S / 2
    shape = f"0 0 {EDGE_S:.3e} {vdd:g} {middle:.6e} {vdd:g} {middle + EDGE_S:.6e} 0"
    lines = [f"* {INVERTER} pace at {corner.name}", *header(corner, options),
             f".include {kit.kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}",
             f"vvdd vdd 0 {vdd:g}", f"va a 0 pwl({shape})", f"xinv y a vdd 0 {INVERTER}", f"cload y 0 {LOAD_F:g}",
             ".control", f"tran {SPAN_S / STEPS:.3e} {SPAN_S:.3e} 0 {SPAN_S / STEPS:.3e}",
             f"meas tran fall trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
             f"meas tran rise trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_delay(corner, options, folder):
    """Mean of the rise and fall delay of the kit inverter at a corner, in seconds."""
    what = f"{INVERTER} pace at {corner.name}"
    log = run_deck(inverter_deck(corner, options), folder, "pace", what)
    found = {name: value for name, value in MEASURE.findall(log)}
    if set(found) != {"rise", "fall"}:
        raise SimulationError(f"{what}: ngspice printed no {'rise' if 'rise' not in found else 'fall'} delay")
    try:
        delays = [float(found["rise"]), float(found["fall"])]
    except ValueError:
        raise SimulationError(f"{what}: the delays {found} are not numbers") from None
    if min(delays) <= 0:
        raise SimulationError(f"{what}: a delay is not positive ({found})")
    return sum(delays) / 2


def quantise(ratio):
    """1 up to SAME, else the power of two at or above the ratio."""
    if ratio <= SAME:
        return 1
    return 2 ** math.ceil(math.log2(ratio))


def paced(corners, options, folder):
    """Each corner with the pace at which its sweeps run: its inverter delay over the reference's, quantised."""
    reference = inverter_delay(REFERENCE, options, Path(folder) / REFERENCE.name)
    found = []
    for corner in corners:
        ratio = inverter_delay(corner, options, Path(folder) / corner.name) / reference
        found.append(replace(corner, pace=quantise(ratio)))
        print(f"characterise: {corner.name} runs at {quantise(ratio)} times the pace of {REFERENCE.name} "
              f"(inverter delay ratio {ratio:.3g})", flush=True)
    return found
