"""First block stage"""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BLOCKS = HERE.parent
COMMAND = "python block/first/stage.py"
WIDTH = 8
HALVES = {"lo": range(0, WIDTH // 2), "hi": range(WIDTH // 2, WIDTH)}
WORDS = "ab"

# Kit cells of the same signal pins for the control, by library cell
STAND_INS = {
    "C2X1": [("sg13g2_xor2_1", "", {"A": "A", "B": "B", "Z": "X"})],
    "C2P1X1": [("sg13g2_nor2b_2", "", {"A": "A", "BP": "B_N", "Z": "Y"})],
    "RSLATRX1": [("sg13g2_xnor2_1", "", {"S": "A", "R": "B", "Q": "Y"})],
    "DRORX1": [("sg13g2_xor2_1", "_rail1", {"A1": "A", "B1": "B", "Z1": "X"}),
               ("sg13g2_xnor2_1", "_rail0", {"A0": "A", "B0": "B", "Z0": "Y"})],
}

OUTPUT_PINS = {"X", "Y", "Z", "Q", "Z0", "Z1"}
INPUTS = [f"{word}{rail}[{bit}]" for word in "AB" for rail in "10" for bit in range(WIDTH)] + ["ZACK", "RST"]
OUTPUTS = [f"Z{rail}[{bit}]" for rail in "10" for bit in range(WIDTH)] + ["ANY1", "ANY0", "ACK", "ALARM"]

PORTS = f"""    input  [{WIDTH - 1}:0] A1, A0,
    input  [{WIDTH - 1}:0] B1, B0,
    input        ZACK,
    input        RST,
    output [{WIDTH - 1}:0] Z1, Z0,
    output       ANY1, ANY0,
    output       ACK,
    output       ALARM"""

TIMING = """# Response budget
# The block has no clock. A virtual clock bounds every path from an input to an output,
# so placement and repair see the handshake paths.
create_clock -name handshake -period 5.0
set_input_delay 0.0 -clock handshake [all_inputs]
set_output_delay 0.0 -clock handshake [all_outputs]

# Environment
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
"""

# Loop cuts, by instance prefix, library cell and arc, each with its reason
CUTS = [
    ("latch_", "RSLATRX1", "S", "Q",
     "A latched alarm drives every inserted rail high, and through the OR tree every output pair, so\n"
     "each alarm detect holds its latch's S and every alarm loop closes through a set arc. The set arcs\n"
     "are cut because a latched alarm holds until RST and no path through it has a deadline."),
    ("enable_in_", "sg13g2_nor2_1", "A", "Y",
     "The input half buffers open again only when the output completion falls, after the receiver's\n"
     "ZACK has emptied the output stage. That loop is ordered by the handshake and has no deadline, so\n"
     "it is cut at the input of each enable NOR that the completion drives."),
]


class Stage:
    """Instances in netlist order, in titled groups."""

    def __init__(self):
        self.groups = []
        self.wires = []

    def group(self, title, note=None):
        self.groups.append((title, note, []))

    def add(self, master, name, **pins):
        self.groups[-1][2].append((master, name, pins))
        for net in pins.values():
            if net[0].islower() and net not in self.wires:
                self.wires.append(net)

    def instances(self):
        return [instance for _, _, members in self.groups for instance in members]

    def tree(self, prefix, leaves, out):
        """Completion tree of C2X1, pairs first, one level at a time."""
        level = 1
        while len(leaves) > 1:
            joined = []
            for index in range(0, len(leaves), 2):
                net = out if len(leaves) == 2 else f"{prefix}_done{level}_{index // 2}"
                self.add("C2X1", f"done_{prefix}{level}_{index // 2}", A=leaves[index], B=leaves[index + 1], Z=net)
                joined.append(net)
            leaves, level = joined, level + 1


def stage():
    net = Stage()

    # Input half buffers
    net.group("Input half buffers, open while the output stage is empty")
    for word in WORDS:
        for half, bits in HALVES.items():
            enable = f"{word}_enable_{half}"
            net.add("sg13g2_nor2_1", f"enable_in_{word}_{half}", A="out_done", B="RST", Y=enable)
            for bit in bits:
                for rail in "10":
                    net.add("C2X1", f"hold_{word}{rail}_{bit}", A=f"{word.upper()}{rail}[{bit}]", B=enable,
                            Z=f"{word}_held{rail}_{bit}")

    # Alarm inserts
    net.group("Alarm insert on every held rail",
              "Kit OR2 cells stand where ALMINSX1 will, since that cell is not drawn yet.\n"
              "The alarm drives all 32 directly, because the flow removes buffers and buffers the net itself.")
    for word in WORDS:
        for bit in range(WIDTH):
            for rail in "10":
                net.add("sg13g2_or2_1", f"insert_{word}{rail}_{bit}", A=f"{word}_held{rail}_{bit}", B="alarm",
                        X=f"{word}_in{rail}_{bit}")

    # Input alarm detect
    net.group("Input alarm detect: both rails of an inserted pair high, one latch for four pairs")
    for word in WORDS:
        for half, bits in HALVES.items():
            for bit in bits:
                net.add("sg13g2_and2_1", f"detect_{word}_{bit}", A=f"{word}_in1_{bit}", B=f"{word}_in0_{bit}",
                        X=f"{word}_detect_{bit}")
            pins = dict(zip("ABCD", (f"{word}_detect_{bit}" for bit in bits)))
            net.add("sg13g2_or4_1", f"detect_{word}_{half}", **pins, X=f"{word}_detect_{half}")
            net.add("RSLATRX1", f"latch_{word}_{half}", S=f"{word}_detect_{half}", R="RST",
                    Q=f"{word}_latched_{half}")

    # Input completion
    net.group("Input completion of the held pairs, acknowledged once the output stage is full and no alarm is latched",
              "ACK waits for the outputs so that the alarm latches win the race against an alarm that arrives last.")
    for word in WORDS:
        valid = []
        for bit in range(WIDTH):
            net.add("sg13g2_or2_1", f"valid_{word}_{bit}", A=f"{word}_held1_{bit}", B=f"{word}_held0_{bit}",
                    X=f"{word}_valid_{bit}")
            valid.append(f"{word}_valid_{bit}")
        net.tree(word, valid, f"{word}_done")
    net.add("C2X1", "join_in", A="a_done", B="b_done", Z="in_done")
    net.add("sg13g2_and2_1", "output_ready", A="out_done", B="clean", X="ready")
    net.add("C2P1X1", "acknowledge", A="in_done", BP="ready", Z="ACK")

    # Bitwise OR
    net.group("Bitwise OR")
    for bit in range(WIDTH):
        net.add("DRORX1", f"or_bit_{bit}", A1=f"a_in1_{bit}", A0=f"a_in0_{bit}", B1=f"b_in1_{bit}",
                B0=f"b_in0_{bit}", Z1=f"y1_{bit}", Z0=f"y0_{bit}")

    # OR tree
    net.group("OR of the eight bits",
              "or_left and or_right keep their names, because straps.tcl fixes them under the power straps.")
    for pair in range(WIDTH // 2):
        net.add("DRORX1", f"or_pair_{pair}", A1=f"y1_{2 * pair}", A0=f"y0_{2 * pair}", B1=f"y1_{2 * pair + 1}",
                B0=f"y0_{2 * pair + 1}", Z1=f"pair1_{pair}", Z0=f"pair0_{pair}")
    for side, pair in (("left", 0), ("right", 2)):
        net.add("DRORX1", f"or_{side}", A1=f"pair1_{pair}", A0=f"pair0_{pair}", B1=f"pair1_{pair + 1}",
                B0=f"pair0_{pair + 1}", Z1=f"{side}1", Z0=f"{side}0")
    net.add("DRORX1", "or_root", A1="left1", A0="left0", B1="right1", B0="right0", Z1="tree1", Z0="tree0")

    # Output half buffers
    net.group("Output half buffers, emptied by ZACK or RST")
    for half, bits in HALVES.items():
        net.add("sg13g2_nor2_1", f"enable_z_{half}", A="ZACK", B="RST", Y=f"z_enable_{half}")
        for bit in bits:
            for rail in "10":
                net.add("C2X1", f"out_z{rail}_{bit}", A=f"y{rail}_{bit}", B=f"z_enable_{half}", Z=f"Z{rail}[{bit}]")
    net.add("sg13g2_nor2_1", "enable_any", A="ZACK", B="RST", Y="any_enable")
    for rail in "10":
        net.add("C2X1", f"out_any{rail}", A=f"tree{rail}", B="any_enable", Z=f"ANY{rail}")

    # Output completion
    net.group("Output completion, which opens the input half buffers again when it falls")
    valid = []
    for bit in range(WIDTH):
        net.add("sg13g2_or2_1", f"valid_z_{bit}", A=f"Z1[{bit}]", B=f"Z0[{bit}]", X=f"z_valid_{bit}")
        valid.append(f"z_valid_{bit}")
    net.tree("z", valid, "z_done")
    net.add("sg13g2_or2_1", "valid_any", A="ANY1", B="ANY0", X="any_valid")
    net.add("C2X1", "join_out", A="z_done", B="any_valid", Z="out_done")

    # Output alarm detect
    net.group("Output alarm detect, for an alarm that arises inside the stage")
    for half, bits in HALVES.items():
        for bit in bits:
            net.add("sg13g2_and2_1", f"detect_z_{bit}", A=f"Z1[{bit}]", B=f"Z0[{bit}]", X=f"z_detect_{bit}")
        pins = dict(zip("ABCD", (f"z_detect_{bit}" for bit in bits)))
        net.add("sg13g2_or4_1", f"detect_z_{half}", **pins, X=f"z_detect_{half}")
        net.add("RSLATRX1", f"latch_z_{half}", S=f"z_detect_{half}", R="RST", Q=f"z_latched_{half}")
    net.add("sg13g2_and2_1", "detect_any", A="ANY1", B="ANY0", X="any_detect")
    net.add("RSLATRX1", "latch_any", S="any_detect", R="RST", Q="any_latched")

    # Alarm
    net.group("Alarm from any latch, inserted into every held rail")
    net.add("sg13g2_or4_1", "alarm_input", A="a_latched_lo", B="a_latched_hi", C="b_latched_lo", D="b_latched_hi",
            X="alarm_in")
    net.add("sg13g2_or3_1", "alarm_output", A="z_latched_lo", B="z_latched_hi", C="any_latched", X="alarm_out")
    net.add("sg13g2_or2_1", "alarm_any", A="alarm_in", B="alarm_out", X="alarm")
    net.add("sg13g2_nor2_1", "no_alarm", A="alarm_in", B="alarm_out", Y="clean")
    return net


def control(net):
    """The same nets with every library cell replaced by kit cells of the same pins."""
    copy = Stage()
    copy.wires = list(net.wires)
    for title, note, members in net.groups:
        copy.groups.append((title, None, []))
        for master, name, pins in members:
            if master not in STAND_INS:
                copy.groups[-1][2].append((master, name, pins))
                continue
            for kit_master, suffix, mapping in STAND_INS[master]:
                copy.groups[-1][2].append((kit_master, name + suffix,
                                           {mapping[pin]: value for pin, value in pins.items() if pin in mapping}))
    return copy


def check(net):
    """Every wire has one driver and a load, every port is used, and no name is taken twice."""
    drivers, loads = {}, {}
    for _, name, pins in net.instances():
        for pin, value in pins.items():
            (drivers if pin in OUTPUT_PINS else loads).setdefault(value, []).append(name)
    loads.setdefault("alarm", []).append("ALARM")
    drivers.setdefault("ALARM", []).append("alarm")

    names = [name for _, name, _ in net.instances()]
    taken = set(net.wires)
    for name in names:
        if name in taken:
            raise SystemExit(f"stage: the name {name} is taken twice")
        taken.add(name)
    for wire in net.wires:
        if len(drivers.get(wire, [])) != 1 or not loads.get(wire):
            raise SystemExit(f"stage: wire {wire} has drivers {drivers.get(wire)} and loads {loads.get(wire)}")
    for port in INPUTS:
        if not loads.get(port) or port in drivers:
            raise SystemExit(f"stage: input {port} has loads {loads.get(port)} and drivers {drivers.get(port)}")
    for port in OUTPUTS:
        if len(drivers.get(port, [])) != 1:
            raise SystemExit(f"stage: output {port} has drivers {drivers.get(port)}")


def declarations(wires, width=100):
    lines, line = [], ""
    for wire in wires:
        if line and len(line) + len(wire) + 2 > width:
            lines.append(line + ";")
            line = ""
        line = f"{line}, {wire}" if line else f"  wire {wire}"
    return lines + [line + ";"]


def verilog(net, module, title):
    lines = [f"// {title}", f"// Generated by {COMMAND}; do not edit.", "", f"module {module} (", PORTS, ");", ""]
    lines += declarations(net.wires)
    for title, note, members in net.groups:
        lines += ["", f"  // {title}"]
        if note:
            lines += [f"  // {line}" for line in note.splitlines()]
        for master, name, pins in members:
            connections = ", ".join(f".{pin}({value})" for pin, value in pins.items())
            lines.append(f"  {master} {name} ({connections});")
    lines += ["", "  assign ALARM = alarm;", "", "endmodule", ""]
    return "\n".join(lines)


def sdc(net, module, title, is_control):
    lines = [f"# {title}", f"# Generated by {COMMAND}; do not edit.", "", f"current_design {module}", "", TIMING,
             "# Loop cuts"]
    for prefix, master, start, end, reason in CUTS:
        if is_control and master in STAND_INS:
            master, _, mapping = STAND_INS[master][0]
            start, end = mapping[start], mapping[end]
        names = [name for cell, name, _ in net.instances() if cell == master and name.startswith(prefix)]
        if not names:
            raise SystemExit(f"stage: no {master} named {prefix}* to cut")
        lines += [f"# {line}" for line in reason.splitlines()]
        lines.append(f"set_disable_timing -from {start} -to {end} [get_cells {{{' '.join(names)}}}]")
        lines.append("")
    return "\n".join(lines)


def census(net):
    counts = {}
    for master, _, _ in net.instances():
        counts[master] = counts.get(master, 0) + 1
    return ", ".join(f"{count} {master}" for master, count in sorted(counts.items()))


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    print(f"stage: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", type=Path, default=BLOCKS, help="folder that holds first/ and control/")
    arguments = parser.parse_args(argv)

    library = stage()
    kit_only = control(library)
    for net, module, title, is_control in ((library, "first", "First block", False),
                                           (kit_only, "control", "First block on kit cells alone", True)):
        check(net)
        folder = arguments.out / module
        write(folder, f"{module}.v", verilog(net, module, title))
        write(folder, "constraint.sdc", sdc(net, module, f"{title}, constraints", is_control))
        print(f"stage: {module} has {len(net.instances())} instances, {census(net)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
