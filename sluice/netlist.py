"""Schematic netlisting"""

import argparse
import fcntl
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

PIN_TYPES = ("ipin", "opin", "iopin")
MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PATH_MARK = "sluice library path="
XSCHEM_TIMEOUT = 300
LOCK_NAME = "sluice.lock"

# Tokens ahead of the property block, per object type of the xschem file format
SHAPES = {
    "v": (), "G": (), "K": (), "V": (), "S": (), "F": (), "E": (),
    "L": ("number",) * 5,
    "B": ("number",) * 5,
    "A": ("number",) * 6,
    "N": ("number",) * 4,
    "T": ("block",) + ("number",) * 6,
    "C": ("block",) + ("number",) * 4,
}

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    """A cell cannot be netlisted, or its netlist does not match its schematic."""


class SchematicError(NetlistError):
    """The schematic is missing or cannot be parsed."""


class SymbolError(NetlistError):
    """The schematic uses a symbol that is not on xschem's library path."""


class XschemError(NetlistError):
    """xschem failed or wrote no netlist."""


class MismatchError(NetlistError):
    """The netlist and the schematic disagree."""


@dataclass
class Instance:
    symbol: str
    attributes: dict
    line: int

    @property
    def name(self):
        return self.attributes.get("name", "")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_nm: int
    l_nm: int
    ng: int
    m: int


@dataclass
class Block:
    name: str
    cell: str
    nets: dict


@dataclass
class Netlist:
    cell: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    blocks: list = field(default_factory=list)


# Schematic text

def _tokens(text):
    """Words and brace blocks of an xschem file, with their line numbers."""
    index, line, size = 0, 1, len(text)
    while index < size:
        char = text[index]
        if char == "\n":
            line += 1
            index += 1
        elif char.isspace():
            index += 1
        elif char == "{":
            start, start_line, depth = index + 1, line, 1
            index += 1
            while index < size and depth:
                char = text[index]
                if char == "\\":
                    index += 1
                    if text[index:index + 1] == "\n":
                        line += 1
                elif char == "{":
                    depth += 1
                elif char == "}":
                    depth -= 1
                elif char == "\n":
                    line += 1
                index += 1
            if depth:
                raise ValueError(f"line {start_line}: brace is never closed")
            yield "block", text[start:index - 1], start_line
        elif char == "}":
            raise ValueError(f"line {line}: closing brace without an opening one")
        else:
            start = index
            while index < size and not text[index].isspace() and text[index] not in "{}":
                index += 1
            yield "word", text[start:index], line


def _objects(text):
    """Object letter, leading fields and property block of every object."""
    stream = list(_tokens(text))
    position = 0

    def take(expected):
        nonlocal position
        if position >= len(stream):
            raise ValueError("file ends inside an object")
        kind, value, line = stream[position]
        position += 1
        if expected == "block" and kind != "block":
            raise ValueError(f"line {line}: expected a {{...}} block, found {value!r}")
        if expected == "number":
            try:
                float(value)
            except ValueError:
                raise ValueError(f"line {line}: expected a number, found {value!r}") from None
            if kind != "word":
                raise ValueError(f"line {line}: expected a number, found a block")
        return value

    while position < len(stream):
        kind, letter, line = stream[position]
        position += 1
        if kind != "word":
            raise ValueError(f"line {line}: block outside an object")

        # Skip symbols embedded in the schematic
        if letter == "[":
            depth = 1
            while position < len(stream) and depth:
                kind, value, _ = stream[position]
                if kind == "word" and value == "[":
                    depth += 1
                elif kind == "word" and value == "]":
                    depth -= 1
                position += 1
            if depth:
                raise ValueError(f"line {line}: embedded symbol is never closed")
            continue

        if letter == "P":
            take("number")
            count = take("number")
            if not count.isdigit():
                raise ValueError(f"line {line}: polygon point count {count!r} is not a whole number")
            fields = [take("number") for _ in range(2 * int(count))]
        elif letter in SHAPES:
            fields = [take(expected) for expected in SHAPES[letter]]
        else:
            raise ValueError(f"line {line}: unknown object {letter!r}")
        yield letter, fields, take("block"), line


def parse_attributes(text):
    """Key=value pairs of an xschem property string (quoted values unescaped)."""
    attributes = {}
    for match in re.finditer(r'([^\s=]+)=("(?:\\.|[^"\\])*"|\S*)', text):
        value = match.group(2)
        if value.startswith('"') and value.endswith('"') and len(value) > 1:
            value = re.sub(r"\\(.)", r"\1", value[1:-1])
        attributes[match.group(1)] = value
    return attributes


def _read_text(path, cell, what, failure):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise failure(f"{cell}: {path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise failure(f"{cell}: {path}: {what} cannot be read ({error})") from None


def read_schematic(path, cell):
    """Instances of a schematic, in file order."""
    path = Path(path)
    text = _read_text(path, cell, "schematic", SchematicError)

    instances = []
    try:
        objects = list(_objects(text))
    except ValueError as error:
        raise SchematicError(f"{cell}: {path}: not an xschem schematic ({error})") from None
    if not objects or objects[0][0] != "v" or "xschem version=" not in objects[0][2]:
        raise SchematicError(f"{cell}: {path}: not an xschem schematic (no version line)")
    for letter, fields, properties, line in objects:
        if letter == "C":
            instances.append(Instance(fields[0], parse_attributes(properties), line))
    return instances


def read_symbol(path):
    """Attributes of a symbol's K block (G in old files)."""
    blocks = {}
    for letter, _, properties, _ in _objects(Path(path).read_text()):
        if letter in "KG" and properties.strip():
            blocks.setdefault(letter, properties)
    return parse_attributes(blocks.get("K", blocks.get("G", "")))


# Symbol look-up

def resolve_symbol(reference, library_path, directory):
    """The file xschem loads for a symbol reference, or None."""
    if reference.startswith("/"):
        candidates = [Path(reference)]
    elif reference.startswith(("./", "../")):
        candidates = [Path(directory) / reference]
    else:
        name = os.path.normpath(reference)
        candidates = []
        for folder in library_path:
            folder = os.path.expanduser(folder)
            if folder == ".":
                folder = directory
            if folder:
                candidates.append(Path(folder) / name)

        # xschem falls back to its working folder
        candidates.append(Path(directory) / name)
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    return None


def _template_value(instance, symbol, key, default=""):
    if key in instance.attributes:
        return instance.attributes[key]
    template = parse_attributes(symbol.get("template", ""))
    return template.get(key, default)


def _spice_name(instance, symbol):
    """First field of the symbol's format with @spiceprefix and @name filled in."""
    fields = symbol.get("format", "").split()
    if not fields:
        return instance.name
    name = fields[0]
    name = name.replace("@spiceprefix", _template_value(instance, symbol, "spiceprefix"))
    name = name.replace("@name", instance.name)
    if "@" in name or "(" in name:
        return instance.name
    return name


# Netlist text

def _logical_lines(path, cell):
    """Lines of a SPICE file with '+' continuations joined, numbered by their first line."""
    path = Path(path)
    text = _read_text(path, cell, "netlist", NetlistError)

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.strip()])
    return lines


def _subckt(path, cell):
    """Ports and body lines of '.subckt CELL'."""
    lines = _logical_lines(path, cell)
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for body_number, body_line in lines[index + 1:]:
                if body_line.lower().startswith(".ends"):
                    return ports, body
                body.append((body_number, body_line))
            raise NetlistError(f"{cell}: {path}:{number}: .subckt {cell} has no .ends")
    raise NetlistError(f"{cell}: {path}: no '.subckt {cell}' line "
                       "(xschem writes the cell as a top level unless top_is_subckt is 1)")


def _device_lines(body):
    return [(number, line) for number, line in body
            if line and not line.startswith(("*", "."))]


def spice_number(text):
    """A SPICE value such as 0.74u, as a float in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(unit):
            return value * SPICE_SCALE[unit]
    return value


def _parse_device(line):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, named = words[:first], words[first:]
    if any("=" not in word for word in named):
        raise ValueError("nets and model must come before the parameters")
    parameters = dict(word.split("=", 1) for word in named)
    if len(positional) != 6:
        raise ValueError("expected name, drain, gate, source, bulk and model, "
                         f"found {len(positional)} fields")
    name, drain, gate, source, bulk, model = positional
    if model not in MOS_KINDS:
        raise ValueError(f"model {model} is not one of {', '.join(MOS_KINDS)}")
    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{key}= is missing")
        metres = spice_number(parameters[key])
        if metres <= 0:
            raise ValueError(f"{key}={parameters[key]} is not positive")
        sizes[key] = round(metres * 1e9)
    counts = {}
    for key in ("ng", "m"):
        value = parameters.get(key, "1")
        if not value.isdigit() or int(value) < 1:
            raise ValueError(f"{key}={value} is not a positive whole number")
        counts[key] = int(value)
    if name[:1] in "xX":
        name = name[1:]
    return Device(name, MOS_KINDS[model], drain, gate, source, bulk,
                  sizes["w"], sizes["l"], counts["ng"], counts["m"])


def _subckt_names(path, cell):
    return {line.split()[1] for _, line in _logical_lines(path, cell)
            if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"}


def read_netlist(path, cell):
    """Port order, transistors and sub-block instances of '.subckt CELL' in a netlist file."""
    ports, body = _subckt(path, cell)
    netlist = Netlist(cell, ports)
    subckts = _subckt_names(path, cell)
    for number, line in _device_lines(body):
        words = line.split()
        if words[-1] in subckts and not any("=" in word for word in words):
            block_ports, _ = _subckt(path, words[-1])
            if len(words) - 2 != len(block_ports):
                raise NetlistError(f"{cell}: {path}:{number}: {words[0]} gives {len(words) - 2} nets "
                                   f"to {words[-1]}, which has {len(block_ports)} ports")
            netlist.blocks.append(Block(words[0], words[-1], dict(zip(block_ports, words[1:-1]))))
            continue
        try:
            netlist.devices.append(_parse_device(line))
        except ValueError as error:
            raise NetlistError(f"{cell}: {path}:{number}: bad device line ({error}): {line}") from None
    return netlist


def flatten(path, cell, prefix="", nets=None):
    """Transistors of CELL with its sub-blocks expanded, named block/device."""
    netlist = read_netlist(path, cell)
    nets = nets or {}

    def outer(net):
        if net in nets:
            return nets[net]
        return prefix + net if prefix and net not in ("VDD", "VSS") else net

    devices = []
    for device in netlist.devices:
        devices.append(Device(prefix + device.name, device.kind, outer(device.drain),
                              outer(device.gate), outer(device.source), outer(device.bulk),
                              device.w_nm, device.l_nm, device.ng, device.m))
    for block in netlist.blocks:
        mapped = {port: outer(net) for port, net in block.nets.items()}
        devices += flatten(path, block.cell, prefix + block.name + "/", mapped)
    return devices


# Schematic against netlist

def check_netlist(cell, schematic_path, netlist_path, library_path=None, directory=None,
                  checked=None):
    """Compare the devices and pins of a schematic, and of each sub-schematic, with the netlist."""
    schematic_path = Path(schematic_path)
    directory = Path(directory or schematic_path.parent)
    if library_path is None:
        library_path = default_library_path()
    instances = read_schematic(schematic_path, cell)

    # Resolve every symbol
    symbols, missing = {}, []
    for instance in instances:
        if instance.symbol in symbols or instance.symbol in missing:
            continue
        found = resolve_symbol(instance.symbol, library_path, directory)
        if found is None:
            missing.append(instance.symbol)
        else:
            symbols[instance.symbol] = found
    if missing:
        raise SymbolError(f"{cell}: {schematic_path}: symbol not found on the xschem library path: "
                          + ", ".join(missing))

    # Sort instances into devices and pins
    kit_folder = kit.kit_root().joinpath("libs.tech", "xschem").resolve()
    expected, pins, duplicates, children = {}, [], [], {}
    for instance in instances:
        path = symbols[instance.symbol]
        try:
            symbol = read_symbol(path)
        except (OSError, UnicodeDecodeError, ValueError) as error:
            raise SymbolError(f"{cell}: {schematic_path}: symbol {instance.symbol} "
                              f"cannot be read ({error})") from None
        kind = symbol.get("type", "")
        if kind in PIN_TYPES:
            pins.append(_template_value(instance, symbol, "lab"))
        elif kind == "subcircuit" or (path.resolve().is_relative_to(kit_folder)
                                      and kind not in ("label", "annotator")):
            model = _template_value(instance, symbol, "model") or Path(instance.symbol).stem
            spice_name = _spice_name(instance, symbol)
            if spice_name in expected:
                duplicates.append(instance.name)
            expected[spice_name] = (instance.name, model)
            if kind == "subcircuit" and path.with_suffix(".sch").is_file():
                children[model] = path.with_suffix(".sch")

    ports, body = _subckt(netlist_path, cell)
    devices = {}
    for number, line in _device_lines(body):
        devices[line.split()[0]] = line.split()

    # List every difference
    problems = [f"schematic has more than one device named {name}" for name in duplicates]
    for spice_name, (name, model) in expected.items():
        if spice_name not in devices:
            problems.append(f"device {name} ({model}) is missing from the netlist")
        elif model not in devices[spice_name]:
            problems.append(f"device {name} is not a {model} in the netlist")
    for spice_name in devices:
        if spice_name not in expected:
            problems.append(f"netlist has device {spice_name}, which is not in the schematic")
    for pin in pins:
        if pin not in ports:
            problems.append(f"pin {pin} is missing from the .subckt ports")
    for port in ports:
        if port not in pins:
            problems.append(f".subckt port {port} is not a schematic pin")
    if len(set(pins)) != len(pins):
        problems.append("schematic has duplicate pins: " + " ".join(pins))
    if problems:
        raise MismatchError(f"{cell}: {netlist_path} does not match {schematic_path}:\n  "
                            + "\n  ".join(problems))

    # Check each sub-schematic once against its own .subckt
    checked = set() if checked is None else checked
    checked.add(cell)
    for model, child in sorted(children.items()):
        if model not in checked:
            check_netlist(model, child, netlist_path, library_path, child.parent, checked)
    return len(devices), len(ports)


# xschem

def ensure_xschem_home():
    # Create ~/.xschem here, because xschem runs that have to create it can exit 1 without a netlist
    folder = Path(os.environ.get("HOME") or Path.home()) / ".xschem"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def xschem_lock():
    return ensure_xschem_home() / LOCK_NAME


def default_library_path():
    """XSCHEM_LIBRARY_PATH as the kit's xschemrc builds it, for checks without an xschem run."""
    binary = shutil.which("xschem")
    if binary is None:
        raise XschemError("xschem is not on PATH")
    share = Path(binary).resolve().parent.parent / "share" / "xschem"
    home = Path(os.environ.get("HOME") or Path.home())
    xschem_folder = str(kit.kit_root() / "libs.tech" / "xschem")
    return [str(share / "xschem_library" / "devices"), str(share / "xschem_library"),
            xschem_folder, str(home / ".xschem" / "xschem_library"), xschem_folder]


def xschem_command(schematic, out, filename):
    # Set top_is_subckt, or the top level .subckt line is written as a comment. Pass -r,
    # because xschem otherwise closes stderr when it is not a terminal and the path mark is lost.
    tcl = f'set top_is_subckt 1; set undo_type memory; puts stderr "{PATH_MARK}$XSCHEM_LIBRARY_PATH"'
    return ["xschem", "-r", "-x", "-q", "-n", "-s",
            "--rcfile", str(kit.xschemrc()), "--tcl", tcl,
            "-o", str(out), "-N", filename, str(schematic)]


def run_xschem(cell, schematic, out, filename):
    """Netlist one schematic into OUT/FILENAME and return xschem's library path."""
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.kit_root().parent))
    command = xschem_command(schematic.resolve(), out.resolve(), filename)

    # Run one xschem at a time per xschem home, which test workers and make views share, because
    # parallel starts can fail without a netlist
    with open(xschem_lock(), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            result = subprocess.run(command, cwd=schematic.parent, env=environment,
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=XSCHEM_TIMEOUT)
        except FileNotFoundError:
            raise XschemError(f"{cell}: {schematic}: xschem is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise XschemError(f"{cell}: {schematic}: xschem took over {XSCHEM_TIMEOUT} s") from None

    stderr = result.stderr
    tail = "\n  ".join(stderr.strip().splitlines()[-8:])
    if result.returncode != 0:
        raise XschemError(f"{cell}: {schematic}: xschem exited with {result.returncode}:\n  {tail}")

    # A broken xschemrc still exits 0
    if "Tcl_AppInit() error" in stderr:
        raise XschemError(f"{cell}: {schematic}: xschem could not run the kit's xschemrc:\n  {tail}")

    # A missing symbol also exits 0, and the device is left out
    missing = re.findall(r"Symbol not found: (\S+)", stderr)
    if missing:
        raise SymbolError(f"{cell}: {schematic}: symbol not found on the xschem library path: "
                          + ", ".join(dict.fromkeys(missing)))

    marks = [line for line in stderr.splitlines() if line.startswith(PATH_MARK)]
    if not marks:
        raise XschemError(f"{cell}: {schematic}: xschem did not report its library path:\n  {tail}")
    return marks[-1][len(PATH_MARK):].split(":")


def netlist_cell(cell, cells="cells", out="build/netlist"):
    """Netlist cells/CELL/CELL.sch into OUT/CELL.spice, checked against the schematic."""
    schematic = Path(cells) / cell / f"{cell}.sch"
    out = Path(out)
    target = out / f"{cell}.spice"
    partial = out / f"{cell}.spice.tmp"

    # Reject a bad schematic before starting xschem
    read_schematic(schematic, cell)

    out.mkdir(parents=True, exist_ok=True)
    partial.unlink(missing_ok=True)
    try:
        library_path = run_xschem(cell, schematic, out, partial.name)
        if not partial.is_file() or partial.stat().st_size == 0:
            raise XschemError(f"{cell}: {schematic}: xschem wrote no netlist to {partial}")
        check_netlist(cell, schematic, partial, library_path, schematic.parent)
    except NetlistError:
        # Drop the old netlist too, so no later step reads it as current
        target.unlink(missing_ok=True)
        raise
    partial.replace(target)
    return target


def netlist_cells(names, cells="cells", out="build/netlist"):
    return [netlist_cell(name, cells, out) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sluice.netlist",
                                     description="Netlist cell schematics with xschem and check them.")
    parser.add_argument("names", nargs="+", metavar="NAME", help="cell name (cells/NAME/NAME.sch)")
    parser.add_argument("--cells", default="cells", help="folder of cell folders (default: cells)")
    parser.add_argument("--out", default="build/netlist", help="output folder (default: build/netlist)")
    arguments = parser.parse_args(argv)

    for name in arguments.names:
        try:
            path = netlist_cell(name, arguments.cells, arguments.out)
            ports, body = _subckt(path, name)
        except NetlistError as error:
            print(f"netlist: {error}", file=sys.stderr)
            return 1
        except kit.KitError as error:
            schematic = Path(arguments.cells) / name / f"{name}.sch"
            print(f"netlist: {name}: {schematic}: {error}", file=sys.stderr)
            return 1
        print(f"netlist {name}: {path}, {len(_device_lines(body))} devices, ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
