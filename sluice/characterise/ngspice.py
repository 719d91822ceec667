"""ngspice runs"""

import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from .. import kit

SEED = 1


class SimulationError(Exception):
    """ngspice failed, or its output cannot be read."""


class Clock:
    """Core-seconds of the ngspice work, one thread a job, in total and under each tag of a job."""

    def __init__(self):
        self.seconds = 0.0
        self.jobs = 0
        self.tagged = {}
        self.lock = threading.Lock()

    def timed(self, work, text, tags=()):
        start = time.monotonic()
        result = work()
        spent = time.monotonic() - start
        with self.lock:
            self.seconds += spent
            self.jobs += 1
            for tag in tags:
                self.tagged[tag] = self.tagged.get(tag, 0.0) + spent
        print(f"  {text} ({spent:.1f} s)", flush=True)
        return result


def model_lines(corner):
    """The kit's model sections for a corner, as signoff loads them."""
    folder = kit.kit_file("libs.tech", "ngspice", "models")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner, options):
    return [*model_lines(corner), f".option seed={SEED} {options}", f".temp {corner.temp:g}"]


def write_spiceinit(folder):
    """One thread and the kit's compiled device models."""
    osdi = sorted(kit.kit_file("libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled device models (libs.tech/ngspice/osdi)")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|could not find a valid modelname", re.I | re.M)


def run_deck(text, folder, stem, what):
    """Run one deck in its own folder; returns the log. what names the cell and run in errors."""
    if shutil.which("ngspice") is None:
        raise SimulationError(f"{what}: ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{what}: ngspice exited with {result.returncode}; see {log}")
    if match := ERROR.search(result.stdout + result.stderr):
        line = (result.stdout + result.stderr)[match.start():].splitlines()[0].strip()
        raise SimulationError(f"{what}: ngspice reported '{line}'; see {log}")
    return log.read_text()


def read_columns(path, names, what):
    """{name: array} from a wrdata file with a single time column."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{what}: ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{what}: {path} cannot be read ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1 or not np.isfinite(data).all():
        raise SimulationError(f"{what}: {path} does not hold {len(names)} finite columns over time")
    return {"time": data[:, 0]} | {name: data[:, at + 1] for at, name in enumerate(names)}


def subckt_ports(path, cell):
    """Port order of the cell's .subckt in a netlist, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{cell}: netlist {path} not found")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words[2:]
    raise SimulationError(f"{cell}: {path} has no .subckt {cell}")
