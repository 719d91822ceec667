"""Netlist step tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sluice import netlist
from sluice.netlist import (MismatchError, NetlistError, SchematicError, SymbolError, XschemError,
                            check_netlist, netlist_cell, read_netlist)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"

C2X1_DEVICES = [
    ("MN1", "nmos", "nz", "A", "stack_n", "VSS", 500),
    ("MN2", "nmos", "stack_n", "B", "VSS", "VSS", 500),
    ("MN3", "nmos", "nz", "Z", "keep_n", "VSS", 500),
    ("MN4", "nmos", "keep_n", "A", "VSS", "VSS", 500),
    ("MN5", "nmos", "keep_n", "B", "VSS", "VSS", 500),
    ("MN6", "nmos", "Z", "nz", "VSS", "VSS", 740),
    ("MP1", "pmos", "nz", "A", "stack_p", "VDD", 800),
    ("MP2", "pmos", "stack_p", "B", "VDD", "VDD", 800),
    ("MP3", "pmos", "nz", "Z", "keep_p", "VDD", 800),
    ("MP4", "pmos", "keep_p", "A", "VDD", "VDD", 800),
    ("MP5", "pmos", "keep_p", "B", "VDD", "VDD", 800),
    ("MP6", "pmos", "Z", "nz", "VDD", "VDD", 1120),
]

# A stand-in that logs its start and end around the real xschem, and waits half a second first
# so that two runs without the lock would overlap
TIMED = """echo "$$ start $(date +%s.%N)" >> {log}
sleep 0.5
{real} "$@"
status=$?
echo "$$ end $(date +%s.%N)" >> {log}
exit $status"""


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def inverter_netlist(tmp_path_factory):
    return netlist_cell("INV", CASES, tmp_path_factory.mktemp("inverter"))


def summary(path, cell):
    result = read_netlist(path, cell)
    return f"{len(result.devices)} devices, ports {' '.join(result.ports)}"


def fake_xschem(folder, script):
    """A stand-in xschem first on PATH."""
    folder.mkdir()
    binary = folder / "xschem"
    binary.write_text("#!/bin/sh\n" + script + "\n")
    binary.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


# Good schematics

def test_inverter_passes(inverter_netlist):
    print(f"check INV: {summary(inverter_netlist, 'INV')}")
    result = read_netlist(inverter_netlist, "INV")
    assert inverter_netlist.name == "INV.spice"
    assert not inverter_netlist.with_suffix(".spice.tmp").exists()
    assert result.ports == ["A", "Z", "VDD", "VSS"]
    devices = {device.name: device for device in result.devices}
    assert sorted(devices) == ["MN1", "MP1"]
    assert (devices["MN1"].kind, devices["MN1"].drain, devices["MN1"].gate,
            devices["MN1"].source, devices["MN1"].bulk) == ("nmos", "Z", "A", "VSS", "VSS")
    assert (devices["MP1"].kind, devices["MP1"].w_nm, devices["MP1"].l_nm) == ("pmos", 1120, 130)


def test_c2x1_passes(tmp_path):
    path = netlist_cell("C2X1", CELLS, tmp_path)
    print(f"check C2X1: {summary(path, 'C2X1')}")
    result = read_netlist(path, "C2X1")
    assert result.ports == ["A", "B", "Z", "VDD", "VSS"]
    found = [(device.name, device.kind, device.drain, device.gate, device.source, device.bulk,
              device.w_nm) for device in result.devices]
    assert sorted(found) == C2X1_DEVICES
    assert all((device.l_nm, device.ng, device.m) == (130, 1, 1) for device in result.devices)


def test_c2x1_symbol_pin_order():
    print("check C2X1.sym pin order")
    text = (CELLS / "C2X1" / "C2X1.sym").read_text()
    pins = [netlist.parse_attributes(properties)["name"]
            for letter, fields, properties, _ in netlist._objects(text)
            if letter == "B" and fields[0] == "5"]
    assert pins == ["A", "B", "Z", "VDD", "VSS"]
    assert 'format="@name @pinlist @symname"' in text and "type=subcircuit" in text


def test_command_line(tmp_path):
    print("check python -m sluice.netlist INV")
    result = subprocess.run([sys.executable, "-m", "sluice.netlist", "INV", "--cells", str(CASES),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "INV" in result.stdout and (tmp_path / "INV.spice").is_file()


def test_home_without_xschem_folder(tmp_path, monkeypatch):
    print("check a HOME without .xschem")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    netlist_cell("INV", CASES, tmp_path / "out")
    assert (home / ".xschem").is_dir()


def test_pdk_variable_is_overridden(tmp_path, monkeypatch):
    print("check PDK=nokit in the caller's environment")
    monkeypatch.setenv("PDK", "nokit")
    path = netlist_cell("INV", CASES, tmp_path)
    assert len(read_netlist(path, "INV").devices) == 2


# One xschem at a time

def test_lock_is_in_the_xschem_home(tmp_path, monkeypatch):
    print("check that xschem runs while $HOME/.xschem/sluice.lock is held")
    home = tmp_path / "home"
    home.mkdir()
    lock = home / ".xschem" / netlist.LOCK_NAME
    report = tmp_path / "flock.txt"
    real = shutil.which("xschem")
    assert real, "xschem is not on PATH"
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", f'flock -n "{lock}" true\necho $? > "{report}"\n'
                                                             f'exec "{real}" "$@"'))
    netlist_cell("INV", CASES, tmp_path / "out")

    # flock -n exits 1 on a held lock
    assert report.read_text() == "1\n"
    assert not (tmp_path / "out" / ".xschem.lock").exists()


def test_parallel_runs_take_turns(tmp_path, monkeypatch):
    print("check that two netlist runs into different folders never overlap")
    home = tmp_path / "home"
    home.mkdir()
    log = tmp_path / "runs.txt"
    real = shutil.which("xschem")
    assert real, "xschem is not on PATH"
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", TIMED.format(log=f'"{log}"', real=f'"{real}"')))
    runs = [subprocess.Popen([sys.executable, "-m", "sluice.netlist", "INV", "--cells", str(CASES),
                              "--out", str(tmp_path / f"out{index}")],
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for index in (1, 2)]
    for index, run in enumerate(runs, 1):
        _, stderr = run.communicate()
        assert run.returncode == 0, stderr
        assert (tmp_path / f"out{index}" / "INV.spice").is_file()

    # Pair each run's start and end by its process id
    times = {}
    for line in log.read_text().splitlines():
        process, event, moment = line.split()
        times.setdefault(process, {})[event] = float(moment)
    assert len(times) == 2 and all(set(run) == {"start", "end"} for run in times.values()), times
    first, second = sorted(times.values(), key=lambda run: run["start"])
    print(f"runs of {first['end'] - first['start']:.3f} s and {second['end'] - second['start']:.3f} s, "
          f"the second starting {second['start'] - first['end']:.3f} s after the first ends")
    assert first["end"] <= second["start"]


# Bad schematics

def test_missing_symbol_fails(tmp_path):
    print("check NOSYM: missing symbol")
    with pytest.raises(SymbolError) as error:
        netlist_cell("NOSYM", CASES, tmp_path)
    message = str(error.value)
    assert "NOSYM" in message and "sg13g2_pr/sg13_lv_pfet.sym" in message
    assert not (tmp_path / "NOSYM.spice").exists()


def test_missing_symbol_command_line(tmp_path):
    print("check python -m sluice.netlist NOSYM exits non-zero")
    result = subprocess.run([sys.executable, "-m", "sluice.netlist", "NOSYM", "--cells", str(CASES),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "NOSYM" in result.stderr and "sg13_lv_pfet.sym" in result.stderr


def test_missing_schematic_fails(tmp_path):
    print("check NOPE: no schematic")
    with pytest.raises(SchematicError) as error:
        netlist_cell("NOPE", CASES, tmp_path)
    assert "NOPE" in str(error.value) and "NOPE.sch" in str(error.value)


def test_garbled_schematic_fails(tmp_path):
    print("check GARBLED: cut-off schematic")
    with pytest.raises(SchematicError) as error:
        netlist_cell("GARBLED", CASES, tmp_path)
    assert "GARBLED" in str(error.value) and "GARBLED.sch" in str(error.value)
    assert not (tmp_path / "GARBLED.spice").exists()


@pytest.mark.parametrize("content", [b"\xff\xfe\x00garbage\x80", b"", b"C {a.sym} 0 0 0 0 {name=x}\n"])
def test_unreadable_schematic_fails(tmp_path, content):
    print(f"check a schematic of {len(content)} bytes that is not xschem text")
    (tmp_path / "JUNK").mkdir()
    (tmp_path / "JUNK" / "JUNK.sch").write_bytes(content)
    with pytest.raises(SchematicError, match="JUNK"):
        netlist_cell("JUNK", tmp_path, tmp_path / "out")


# Netlist against schematic

def test_missing_subckt_fails():
    print("check a netlist written without top_is_subckt")
    with pytest.raises(NetlistError) as error:
        check_netlist("INV", CASES / "INV" / "INV.sch", CASES / "no_subckt.spice")
    assert ".subckt INV" in str(error.value) and "no_subckt.spice" in str(error.value)


@pytest.mark.parametrize("old, new, problem", [
    ("XMN1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n", "",
     "device MN1 (sg13_lv_nmos) is missing"),
    (".ends", "XMN2 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n.ends",
     "netlist has device XMN2"),
    ("XMP1 Z A VDD VDD sg13_lv_pmos", "XMP1 Z A VDD VDD sg13_lv_nmos",
     "device MP1 is not a sg13_lv_pmos"),
    (".subckt INV A Z VDD VSS", ".subckt INV A Z VDD", "pin VSS is missing"),
    (".subckt INV A Z VDD VSS", ".subckt INV A Z VDD VSS EN", "port EN is not a schematic pin"),
])
def test_mismatch_fails(inverter_netlist, tmp_path, old, new, problem):
    print(f"check mismatch: {problem}")
    text = inverter_netlist.read_text()
    assert old in text
    edited = tmp_path / "INV.spice"
    edited.write_text(text.replace(old, new))
    with pytest.raises(MismatchError) as error:
        check_netlist("INV", CASES / "INV" / "INV.sch", edited)
    assert problem in str(error.value) and "INV" in str(error.value)


# xschem failures

def test_xschem_exit_code_fails(tmp_path, monkeypatch):
    print("check an xschem that exits 1")
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", "echo failed >&2; exit 1"))
    with pytest.raises(XschemError, match="exited with 1") as error:
        netlist_cell("INV", CASES, tmp_path / "out")
    assert "INV" in str(error.value)


def test_xschem_without_netlist_fails(tmp_path, monkeypatch):
    print("check an xschem that writes nothing")
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", f"echo '{netlist.PATH_MARK}' >&2"))
    with pytest.raises(XschemError, match="wrote no netlist"):
        netlist_cell("INV", CASES, tmp_path / "out")


def test_failed_check_removes_old_netlist(tmp_path, monkeypatch):
    print("check that a failed run leaves no stale netlist")
    stale = tmp_path / "out" / "INV.spice"
    stale.parent.mkdir()
    stale.write_text("stale\n")
    monkeypatch.setenv("PATH", fake_xschem(tmp_path / "bin", "exit 1"))
    with pytest.raises(XschemError):
        netlist_cell("INV", CASES, tmp_path / "out")
    assert not stale.exists()


# read_netlist

def test_bad_device_line_fails():
    print("check read_netlist on a device line without a bulk")
    with pytest.raises(NetlistError) as error:
        read_netlist(CASES / "bad_device.spice", "INV")
    assert "bad_device.spice:4" in str(error.value) and "INV" in str(error.value)


@pytest.mark.parametrize("line, problem", [
    ("XMN1 Z A VSS VSS sg13_lv_nmos w=wide l=0.13u", "not a number"),
    ("XMN1 Z A VSS VSS sg13_lv_nmos l=0.13u", "w= is missing"),
    ("XMN1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=0", "ng=0"),
    ("XMN1 Z A VSS VSS sg13_hv_nmos w=0.74u l=0.45u", "model sg13_hv_nmos"),
    ("XMN1 Z A VSS w=0.74u VSS sg13_lv_nmos l=0.13u", "before the parameters"),
])
def test_garbled_device_values_fail(tmp_path, line, problem):
    print(f"check read_netlist: {problem}")
    path = tmp_path / "INV.spice"
    path.write_text(f".subckt INV A Z VDD VSS\n{line}\n.ends\n")
    with pytest.raises(NetlistError) as error:
        read_netlist(path, "INV")
    assert f"{path}:2" in str(error.value) and problem in str(error.value)


def test_continuation_lines_are_joined(tmp_path):
    print("check read_netlist on '+' continuation lines")
    path = tmp_path / "INV.spice"
    path.write_text(".subckt INV A Z\n+ VDD VSS\n"
                    "XMN1 Z A VSS VSS sg13_lv_nmos\n+ w=2u l=0.13u m=2\n.ends\n")
    result = read_netlist(path, "INV")
    assert result.ports == ["A", "Z", "VDD", "VSS"]
    assert (result.devices[0].name, result.devices[0].w_nm, result.devices[0].m) == ("MN1", 2000, 2)


# Hierarchical schematics

def test_sub_schematic_mismatch_fails(netlists, tmp_path):
    print("netlisting DRORX1 with its blocks")
    netlist = netlists("DRORX1")
    text = Path(netlist).read_text()
    assert text.count("XMN3 nor C VSS VSS sg13_lv_nmos") == 1
    broken = tmp_path / "DRORX1.spice"
    broken.write_text(text.replace("XMN3 nor C VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1\n", ""))
    schematic = ROOT / "cells" / "DRORX1" / "DRORX1.sch"
    with pytest.raises(MismatchError, match=r"OR5: .* does not match .*OR5.sch:\n  device MN3"):
        check_netlist("DRORX1", schematic, broken)


def test_block_with_wrong_net_count_fails(netlists, tmp_path):
    text = Path(netlists("DRORX1")).read_text()
    broken = tmp_path / "DRORX1.spice"
    broken.write_text(text.replace("xm00 A0 B0 m00 VDD VSS C2X1", "xm00 A0 B0 VDD VSS C2X1"))
    with pytest.raises(NetlistError, match=r"DRORX1: .*xm00 gives 4 nets to C2X1, which has 5 ports"):
        read_netlist(broken, "DRORX1")


@pytest.mark.parametrize("text, value", [("0.74u", 0.74e-6), ("5.2088e-16", 5.2088e-16), ("45f", 45e-15),
                                         ("1.5fF", 1.5e-15), ("300a", 300e-18), ("2meg", 2e6)])
def test_spice_numbers_take_their_scale(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        netlist.spice_number("lots")
