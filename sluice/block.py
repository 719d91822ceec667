"""Block build"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit
from .characterise.liberty import LibertyError, read_library
from .files import write_whole

ROOT = Path(__file__).resolve().parent.parent

# The flow's time-out only guards a hang. Pin access runs on every thread, so a flow on fewer cores
# than 8 is given longer in proportion.
FLOW_TIMEOUT_S = 1800
FLOW_TIMEOUT_CORES = 8
PRINT_TIMEOUT_S = 60
TESTBENCH_TIMEOUT_S = 300
MODELS = ROOT / "verilog"
KIT_VERILOG = ("sg13g2_udp.v", "sg13g2_stdcell.v")
TYPICAL = ROOT / "lib" / "sluice_tt_1p20V_25C.lib"
STA_TIMEOUT_S = 120

# Views the flow reads for the library's cells
VIEW_VARIABLES = ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS")
SETTINGS = ("VERILOG_FILES", "RESULTS_DIR", "LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR", "TECH_LEF", "SC_LEF",
            "FILL_CELLS", "PLACE_SITE", "SLUICE_KIT_ONLY")

# The flow's figures, by stage report and key
METRICS = {
    "instances": ("6_report.json", "finish__design__instance__count"),
    "instance_area_um2": ("6_report.json", "finish__design__instance__area"),
    "core_area_um2": ("6_report.json", "finish__design__core__area"),
    "utilisation": ("6_report.json", "finish__design__instance__utilization"),
    "wire_length_um": ("5_2_route.json", "detailedroute__route__wirelength"),
}

# How far the flow's figures may lie from the ones counted here from its DEF
AGREEMENT = {"instances": 0.0, "instance_area_um2": 0.001, "core_area_um2": 0.001,
             "utilisation": 0.002, "wire_length_um": 0.01}


class BlockError(Exception):
    """A view of the block is missing or the flow failed."""


@dataclass
class Flow:
    """How to call OpenROAD-flow-scripts on one block."""

    name: str
    config: Path
    work: Path
    flow_home: Path

    def command(self, *targets, cores=None):
        command = ["make", "--no-print-directory", "-f", str(self.flow_home / "Makefile"),
                   f"DESIGN_CONFIG={self.config}", f"WORK_HOME={self.work}"]
        if cores:
            command.append(f"NUM_CORES={cores}")
        return command + list(targets)

    def variables(self, names):
        """Values of the flow's variables, as its Makefile computes them from the block's config."""
        run = subprocess.run(self.command(*(f"print-{name}" for name in names)), capture_output=True,
                             text=True, timeout=PRINT_TIMEOUT_S, cwd=ROOT, env=flow_environment())
        if run.returncode != 0:
            raise BlockError(f"{self.name}: the flow cannot read {self.config}: {run.stderr.strip()[-400:]}")
        values = {}
        for line in run.stdout.splitlines():
            name, colon, value = line.partition(": ")
            if colon and name in names:
                values[name] = value.split()
        missing = [name for name in names if name not in values]
        if missing:
            raise BlockError(f"{self.name}: the flow printed no value of {', '.join(missing)}")
        return values


def block_flow(name, work=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BlockError(f"{name}: FLOW_HOME is not set")
    config = ROOT / "block" / name / "config.mk"
    if not config.is_file():
        raise BlockError(f"{name}: missing {config}")
    return Flow(name, config, Path(work or ROOT / "build" / "block").resolve(), Path(flow_home))


def instance_masters(verilog_paths):
    """Cell names instantiated in structural Verilog."""
    masters = set()
    for path in verilog_paths:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
        for master, _ in re.findall(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(", text, flags=re.M):
            if master not in ("module", "input", "output", "inout", "wire", "assign", "reg"):
                masters.add(master)
    return masters


def lef_macros(path):
    return set(re.findall(r"^\s*MACRO\s+(\S+)", Path(path).read_text(errors="replace"), flags=re.M))


def liberty_cells(path):
    try:
        return {cell.name for cell in read_library(path).all("cell")}
    except LibertyError as error:
        raise BlockError(f"cannot read {error}") from None


def gds_cells(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    return {cell.name for cell in layout.each_cell()}


def kit_only(values):
    """Whether the block's config declares it a control on kit cells alone."""
    setting = values.get("SLUICE_KIT_ONLY", [])
    if setting not in ([], ["1"]):
        raise BlockError(f"SLUICE_KIT_ONLY is {' '.join(setting)}, where 1 or nothing is meant")
    return setting == ["1"]


def check_views(name, values):
    """Every view file exists and holds each library cell that the block instantiates."""
    for variable in VIEW_VARIABLES + ("VERILOG_FILES",):
        for path in values[variable]:
            if not Path(path).is_file():
                raise BlockError(f"{name}: missing {path} ({variable})")

    library = sorted(master for master in instance_masters(values["VERILOG_FILES"])
                     if not master.startswith(kit.CELL_PREFIX))
    if kit_only(values):
        if library:
            raise BlockError(f"{name}: the kit-only control instantiates {', '.join(library)}")
        return library
    if not library:
        raise BlockError(f"{name}: the block instantiates no library cell")

    readers = {"ADDITIONAL_LEFS": ("LEF", lef_macros), "ADDITIONAL_LIBS": ("Liberty", liberty_cells),
               "ADDITIONAL_GDS": ("GDS", gds_cells)}
    for variable, (view, reader) in readers.items():
        held = set()
        for path in values[variable]:
            held |= reader(path)
        for cell in library:
            if cell not in held:
                raise BlockError(f"{name}: no {view} of {cell} in {' '.join(values[variable]) or variable + ' (empty)'}")
    return library


def read_metrics(folder):
    """The flow's figures from its stage reports."""
    return {figure: read_number(Path(folder) / report, key) for figure, (report, key) in METRICS.items()}


ROUTE_METRICS = "5_2_route.json"
ROUTE_REPORT = "5_route_drc.rpt"
VIOLATION = re.compile(r"violation type: (.+)\n\s*srcs:(.*)\n\s*bbox = \(\s*([-\d.]+),\s*([-\d.]+)\s*\) - "
                       r"\(\s*([-\d.]+),\s*([-\d.]+)\s*\) on Layer (\S+)(?:\n|$)")
PIN_ACCESS = re.compile(r"^\[INFO DRT-0166\] Complete pin access\.\n\[INFO DRT-0267\] cpu time = [\d:]+, "
                        r"elapsed time = (\d+):(\d\d):(\d\d)\b", flags=re.M)
ITERATION = re.compile(r"^\[INFO DRT-0195\] Start \d+(?:st|nd|rd|th) [a-z ]*iteration\.$", flags=re.M)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", flags=re.M)


def route_violations(logs, reports):
    """The violations of the detailed router's route report, as many as the router counted."""
    # The count is the router's own metric, because a clean route report is an empty file that a
    # truncated one would pass for. The report must list as many violations, and gives their places.
    count = read_number(Path(logs) / ROUTE_METRICS, "detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise BlockError(f"{Path(logs) / ROUTE_METRICS}: the violation count {count} is no count")
    report = Path(reports) / ROUTE_REPORT
    if not report.is_file():
        raise BlockError(f"missing {report}")
    text = report.read_text(errors="replace")
    violations = []
    position = 0
    for found in VIOLATION.finditer(text):
        if text[position:found.start()].strip():
            break
        kind, sources, x1, y1, x2, y2, layer = found.groups()
        violations.append(f"{kind.strip()} on {layer} at ({x1}, {y1}) to ({x2}, {y2}), {sources.strip() or 'no source'}")
        position = found.end()
    if text[position:].strip():
        raise BlockError(f"{report}: cannot read {text[position:].strip().splitlines()[0][:80]!r}")
    if len(violations) != count:
        raise BlockError(f"{report} lists {len(violations)} violations where the router counted {count}")
    return violations


def read_number(path, key):
    if not path.is_file():
        raise BlockError(f"missing {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockError(f"{path} is not JSON: {error}") from None
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BlockError(f"{path} has no number {key}")
    return value


def pin_access_s(log):
    """Wall time of a router's pin access from its log, summed over its runs."""
    log = Path(log)
    if not log.is_file():
        raise BlockError(f"missing {log}")
    runs = PIN_ACCESS.findall(log.read_text(errors="replace"))
    if not runs:
        raise BlockError(f"{log} has no pin access time")
    return sum(int(hours) * 3600 + int(minutes) * 60 + int(seconds) for hours, minutes, seconds in runs)


def route_iterations(log):
    """Iterations of each detailed routing run in the route log."""
    log = Path(log)
    if not log.is_file():
        raise BlockError(f"missing {log}")
    text = log.read_text(errors="replace")
    runs, start = [], 0
    for done in ROUTED.finditer(text):
        runs.append(len(ITERATION.findall(text, start, done.start())))
        start = done.end()
    if not runs or 0 in runs:
        raise BlockError(f"{log} has no complete detailed routing run with its iterations")
    return runs


def route_figures(logs, reports):
    """Iterations, violations and pin access times of the routers."""
    logs = Path(logs)
    violations = route_violations(logs, reports)
    figures = {"route_iterations": route_iterations(logs / "5_2_route.log"), "route_violations": len(violations),
               "pin_access_global_s": pin_access_s(logs / "5_1_grt.log"),
               "pin_access_detailed_s": pin_access_s(logs / "5_2_route.log")}
    return figures, violations


def testbench(name, netlist, folder):
    """Compile and run the block's testbench on one netlist with the cells' Verilog models."""
    bench = ROOT / "block" / name / f"{name}_tb.v"
    netlist = Path(netlist)
    for path in (bench, netlist):
        if not path.is_file():
            raise BlockError(f"{name}: missing {path}")
    models = sorted(MODELS.glob("*.v"))
    if not models:
        raise BlockError(f"{name}: no cell model in {MODELS}")
    try:
        kit_models = [kit.kit_file("libs.ref", "sg13g2_stdcell", "verilog", file) for file in KIT_VERILOG]
    except kit.KitError as error:
        raise BlockError(f"{name}: {error}") from None

    # Specify delays are on, so the models run with their Liberty delays
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{netlist.stem}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(image), str(bench), str(netlist),
                                  *map(str, models), *map(str, kit_models)],
                                 capture_output=True, text=True, timeout=TESTBENCH_TIMEOUT_S)
    if compile_run.returncode != 0:
        errors = [line for line in compile_run.stderr.splitlines() if "error" in line.lower()]
        raise BlockError(f"{name}: iverilog cannot compile {netlist}: {'; '.join(errors[:3]) or compile_run.stderr[-300:]}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TESTBENCH_TIMEOUT_S)
    lines = [line for line in run.stdout.splitlines() if line.startswith(f"{name}_tb: ")]
    for line in lines:
        print(line, flush=True)
    verdicts = [line for line in lines if re.match(rf"{name}_tb: (PASS|FAIL), ", line)]
    if run.returncode != 0 or not verdicts:
        raise BlockError(f"{name}: the testbench on {netlist} ended without a verdict (exit {run.returncode})")
    if not verdicts[-1].startswith(f"{name}_tb: PASS"):
        raise BlockError(f"{name}: the testbench fails on {netlist}: {verdicts[-1]}")
    return verdicts[-1]


LOOP_SCRIPT = """
read_liberty {kit}
read_liberty {library}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
foreach instance [get_cells *] {{
  foreach edge [concat {{*}}[get_timing_edges -of_objects $instance]] {{
    set start [get_full_name [get_property $edge from_pin]]
    set end [get_full_name [get_property $edge to_pin]]
    puts "arc $start $end [lindex [get_full_name $edge] end]"
  }}
}}
foreach net [get_nets *] {{
  foreach pin [get_pins -of_objects $net] {{
    puts "net [get_full_name $net] [get_full_name $pin] [get_property $pin direction]"
  }}
  foreach port [get_ports -of_objects $net] {{
    set role [expr {{ [get_property $port direction] eq "input" ? "output" : "input" }}]
    puts "net [get_full_name $net] [get_full_name $port] $role"
  }}
}}
report_disabled_edges
puts "loops: end"
"""
ARC = re.compile(r"^arc (\S+) (\S+) (\S+)$")
NET = re.compile(r"^net (\S+) (\S+) (input|output)$")
DISABLED = re.compile(r"^(\S+) (\S+) (\S+) ([a-z_]+(?:, [a-z_]+)*)$")
CHECK_ROLES = ("setup", "hold", "recovery", "removal", "width", "period", "skew", "nochange")


def cycle_through(start, edges, members):
    """The shortest loop from start back to itself inside one strongly connected set, as arcs."""
    previous = {start: None}
    queue = [start]
    for node in queue:
        for target, arc in edges.get(node, []):
            if target not in members:
                continue
            if target == start:
                loop = [arc]
                while previous[node] is not None:
                    node, arc = previous[node]
                    loop.append(arc)
                return list(reversed(loop))
            if target not in previous:
                previous[target] = (node, arc)
                queue.append(target)
    return []


def strong_sets(edges):
    """Strongly connected sets of more than one pin, found without recursion (Tarjan)."""
    index, low, on_stack, stack, found = {}, {}, set(), [], []
    nodes = sorted(set(edges) | {target for targets in edges.values() for target, _ in targets})
    for root in nodes:
        if root in index:
            continue
        work = [(root, iter(edges.get(root, [])))]
        index[root] = low[root] = len(index)
        stack.append(root)
        on_stack.add(root)
        while work:
            node, targets = work[-1]
            advanced = False
            for target, _ in targets:
                if target not in index:
                    index[target] = low[target] = len(index)
                    stack.append(target)
                    on_stack.add(target)
                    work.append((target, iter(edges.get(target, []))))
                    advanced = True
                    break
                if target in on_stack:
                    low[node] = min(low[node], index[target])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                members = set()
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    members.add(member)
                    if member == node:
                        break
                if len(members) > 1 or any(target == node for target, _ in edges.get(node, [])):
                    found.append(members)
    return found


def open_loops(name, netlist, sdc, folder):
    """Loops of a netlist that the SDC leaves uncut, each as the cell arcs of one loop."""
    for path in (Path(netlist), Path(sdc), TYPICAL):
        if not path.is_file():
            raise BlockError(f"{name}: missing {path}")
    try:
        kit_liberty = kit.stdcell_liberty()
    except kit.KitError as error:
        raise BlockError(f"{name}: {error}") from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{Path(netlist).stem}.loops.tcl"
    script.write_text(LOOP_SCRIPT.format(kit=kit_liberty, library=TYPICAL, netlist=Path(netlist).resolve(),
                                         top=name, sdc=Path(sdc).resolve()))
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=STA_TIMEOUT_S)
    lines = (run.stdout + run.stderr).splitlines()
    if run.returncode != 0 or "loops: end" not in lines:
        raise BlockError(f"{name}: OpenSTA did not finish on {netlist} with {sdc}: {' | '.join(lines[-3:])}")

    # Cell arcs, net connections and the arcs that the SDC disables
    # OpenSTA marks loop arcs of its own choice whatever the SDC disables, so its marks cannot tell
    # whether the SDC cuts every loop. The graph left without the disabled arcs is searched here.
    arcs, drivers, loads, cut = [], {}, {}, set()
    for line in lines[:lines.index("loops: end")]:
        if found := ARC.match(line):
            start, end, role = found.groups()
            if role not in CHECK_ROLES:
                arcs.append((start, end))
        elif found := NET.match(line):
            net, pin, direction = found.groups()
            (drivers if direction == "output" else loads).setdefault(net, []).append(pin)
        elif found := DISABLED.match(line):
            instance, start, end, reasons = found.groups()
            if "constraint" in reasons.split(", "):
                cut.add((f"{instance}/{start}", f"{instance}/{end}"))
        else:
            raise BlockError(f"{name}: cannot read OpenSTA's line {line!r}")
    if not arcs:
        raise BlockError(f"{name}: OpenSTA gave no cell arc of {netlist}")

    edges = {}
    for start, end in arcs:
        if (start, end) not in cut:
            instance, _, start_pin = start.rpartition("/")
            edges.setdefault(start, []).append((end, f"{instance} {start_pin} to {end.rpartition('/')[2]}"))
    for net, sources in drivers.items():
        for source in sources:
            edges.setdefault(source, []).extend((load, None) for load in loads.get(net, []))

    loops = []
    for members in strong_sets(edges):
        loop = [arc for arc in cycle_through(min(members), edges, members) if arc]
        loops.append(loop)
    return sorted(loops)


def lef_sizes(paths):
    """Width and height of every MACRO and SITE in LEF files, in um."""
    sizes = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        # A MACRO names its SITE in a one-line statement, which is no definition
        for kind, name, body in re.findall(r"^\s*(MACRO|SITE)\s+(\S+)\s*\n(.*?)^\s*END\s+\2\b", text, flags=re.M | re.S):
            size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if not size:
                raise BlockError(f"{path}: {kind} {name} has no SIZE")
            sizes[name] = (float(size[1]), float(size[2]))
    return sizes


def def_section(text, name, source):
    found = re.search(rf"^{name} \d+ ;(.*?)^END {name}\b", text, flags=re.M | re.S)
    if not found:
        raise BlockError(f"{source} has no {name} section")
    return [entry.strip() for entry in found[1].split(";") if entry.strip()]


POINT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")


def path_length(statement, source):
    """Length of one routed path of DEF points, in database units."""
    statement = re.sub(r"\bRECT\s*\([^)]*\)", "", statement)
    if "VIRTUAL" in statement:
        raise BlockError(f"{source}: a VIRTUAL point is not read here: {statement[:80]}")
    points = POINT.findall(statement)
    if statement.count("(") != len(points):
        raise BlockError(f"{source}: cannot read the points of {statement[:80]}")
    length, last = 0, None
    for x, y in points:
        if last is None:
            if "*" in (x, y):
                raise BlockError(f"{source}: a path starts at a repeated coordinate: {statement[:80]}")
            last = (int(x), int(y))
            continue
        here = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
        length += abs(here[0] - last[0]) + abs(here[1] - last[1])
        last = here
    return length


def def_figures(path, sizes, fill_cells, site):
    """Instances, their area, the core area, utilisation and signal wire length, counted from a routed DEF."""
    text = Path(path).read_text(errors="replace")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, flags=re.M)
    if not units:
        raise BlockError(f"{path} has no UNITS DISTANCE MICRONS")
    scale = int(units[1])

    # Instances that are not fill
    count, area = 0, 0.0
    for entry in def_section(text, "COMPONENTS", path):
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise BlockError(f"{path}: cannot read the component {entry[:80]}")
        master = words[2]
        if master in fill_cells:
            continue
        if master not in sizes:
            raise BlockError(f"{path}: no LEF size of {master}")
        count += 1
        area += sizes[master][0] * sizes[master][1]

    # Core from the rows of the placement site
    rows = re.findall(rf"^ROW \S+ {re.escape(site)} (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, flags=re.M)
    if not rows:
        raise BlockError(f"{path} has no ROW of site {site}")
    if site not in sizes:
        raise BlockError(f"no LEF size of site {site}")
    left = min(int(x) for x, _, _, _ in rows) / scale
    right = max(int(x) + int(number) * int(step) for x, _, number, step in rows) / scale
    bottom = min(int(y) for _, y, _, _ in rows) / scale
    top = max(int(y) for _, y, _, _ in rows) / scale + sizes[site][1]
    core = (right - left) * (top - bottom)

    # Signal wiring
    length = 0
    for entry in def_section(text, "NETS", path):
        routing = re.split(r"\+\s+(?:ROUTED|FIXED|COVER|NOSHIELD)\b", entry, maxsplit=1)
        if len(routing) < 2:
            continue
        wires = re.split(r"\s\+\s", routing[1])[0]
        for statement in re.split(r"\bNEW\b", wires):
            length += path_length(statement, path)

    return {"instances": count, "instance_area_um2": area, "core_area_um2": core,
            "utilisation": area / core, "wire_length_um": length / scale}


def compare_figures(flow_figures, counted, source):
    """The flow's figures against the ones counted from its DEF."""
    for figure, tolerance in AGREEMENT.items():
        reported, own = flow_figures[figure], counted[figure]
        if abs(reported - own) > tolerance * max(abs(own), abs(reported)):
            raise BlockError(f"{source}: the flow reports {figure} {reported}, the DEF gives {own:.6g} "
                             f"(allowed {tolerance:.1%})")


def flow_environment():
    """The caller's environment without the settings of an outer make, whose job server the flow can't reach."""
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def flow_time_limit(cores):
    """Seconds the flow may run on a number of cores."""
    return FLOW_TIMEOUT_S * max(1, FLOW_TIMEOUT_CORES // max(1, cores))


def run_flow(flow, cores, folders, time_limit=None):
    """Synthesis to GDS from an empty folder, with the wall and CPU time of every process the flow starts."""
    time_limit = time_limit or flow_time_limit(cores)
    for folder in folders:
        shutil.rmtree(folder, ignore_errors=True)
    log_path = flow.work / f"{flow.name}.flow.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    # timeout ends the flow's whole process group, even while the flow prints nothing
    command = ["timeout", "--kill-after=30", str(time_limit)] + flow.command("finish", cores=cores)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT,
                                   env=flow_environment())
        for line in process.stdout:
            log.write(line)

            # Progress: the flow's table of finished steps
            if re.match(r"^\d_\d_\w+\s+\d+\s+\d+", line) or line.startswith(("[ERROR", "straps: ")):
                print(f"block {flow.name}: {line.rstrip()}", flush=True)
        status = process.wait()
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status in (124, 137):
        raise BlockError(f"{flow.name}: the flow ran past {time_limit} s, see {log_path}")
    if status != 0:
        raise BlockError(f"{flow.name}: the flow exited {status}, see {log_path}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sluice.block", description=__doc__)
    parser.add_argument("name", help="block folder under block/")
    parser.add_argument("--work", help="the flow's WORK_HOME (default build/block)")
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    parser.add_argument("--check", action="store_true", help="check the views and stop")
    parser.add_argument("--testbench", metavar="NETLIST", help="run the block's testbench on a netlist and stop")
    parser.add_argument("--loops", nargs=2, metavar=("NETLIST", "SDC"),
                        help="check that the SDC cuts every loop of a netlist and stop")
    arguments = parser.parse_args(argv)

    try:
        if arguments.loops:
            folder = Path(arguments.work or ROOT / "build" / "block") / f"{arguments.name}.loops"
            loops = open_loops(arguments.name, *arguments.loops, folder)
            if loops:
                raise BlockError(f"{arguments.name}: {arguments.loops[1]} leaves loops of {arguments.loops[0]} "
                                 f"uncut in {len(loops)} places, one through {', '.join(loops[0])}")
            print(f"block {arguments.name}: every loop of {arguments.loops[0]} is cut in {arguments.loops[1]}")
            return 0

        if arguments.testbench:
            folder = Path(arguments.work or ROOT / "build" / "block") / f"{arguments.name}.testbench"
            testbench(arguments.name, arguments.testbench, folder)
            return 0

        flow = block_flow(arguments.name, arguments.work)
        values = flow.variables(VIEW_VARIABLES + SETTINGS)
        library = check_views(flow.name, values)
        if library:
            print(f"block {flow.name}: views of {', '.join(library)} found", flush=True)
        else:
            print(f"block {flow.name}: kit cells alone, a control", flush=True)
        if arguments.check:
            return 0

        figures_path = flow.work / f"{flow.name}.figures.json"
        passed = flow.work / f"{flow.name}.passed"
        figures_path.unlink(missing_ok=True)
        passed.unlink(missing_ok=True)
        folders = [values[name][0] for name in ("RESULTS_DIR", "LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR")]
        wall, cpu = run_flow(flow, arguments.cores, folders)
        results, logs = Path(values["RESULTS_DIR"][0]), Path(values["LOG_DIR"][0])
        for final in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.def"):
            if not (results / final).is_file():
                raise BlockError(f"{flow.name}: the flow wrote no {results / final}")
        figures = read_metrics(logs)
        sizes = lef_sizes(values["TECH_LEF"] + values["SC_LEF"] + values["ADDITIONAL_LEFS"])
        counted = def_figures(results / "6_final.def", sizes, set(values["FILL_CELLS"]), values["PLACE_SITE"][0])
        compare_figures(figures, counted, results / "6_final.def")
        route, violations = route_figures(logs, values["REPORTS_DIR"][0])

        # Figures are kept whatever the route report says
        figures |= route | {"flow_wall_s": round(wall, 1), "flow_core_minutes": round(cpu / 60, 2),
                            "cores": arguments.cores}
        write_whole(figures_path, json.dumps(figures, indent=2) + "\n")
        for figure, value in figures.items():
            print(f"block {flow.name}: {figure} {value}")
        for violation in violations:
            print(f"block {flow.name}: violation {violation}")
        if violations:
            report = Path(values["REPORTS_DIR"][0]) / ROUTE_REPORT
            raise BlockError(f"{flow.name}: detailed routing left {len(violations)} violations after "
                             f"{route['route_iterations'][-1]} iterations, see {report}")
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    write_whole(passed, f"{flow.name}: flow, figures and route report passed\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
