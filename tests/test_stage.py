"""Stage runner tests"""

import importlib.machinery
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / ".ci" / "stage"
CORES = len(os.sched_getaffinity(0))

# A stage that logs its own start and end, in seconds since the epoch
TIMED = 'echo "$1 $(date +%s.%N)" >> "$2"; sleep 1; echo "$1 $(date +%s.%N)" >> "$2"\n'


def stage(*words, log=None):
    environment = dict(os.environ, STAGE_LOG=str(log)) if log else dict(os.environ)
    environment.pop("MAKEFLAGS", None)
    return subprocess.run([sys.executable, str(STAGE), *map(str, words)], capture_output=True, text=True,
                          env=environment)


def make(folder, rules, slots, log):
    """Run a Makefile of stage rules with the given number of job slots."""
    (folder / "Makefile").write_text(rules)
    environment = dict(os.environ, STAGE_LOG=str(log))
    environment.pop("MAKEFLAGS", None)
    return subprocess.run(["make", f"-j{slots}"], cwd=folder, capture_output=True, text=True, env=environment)


def intervals(path):
    found = {}
    for line in path.read_text().splitlines():
        name, moment = line.split()
        found.setdefault(name, []).append(float(moment))
    return found


# Shares

@pytest.mark.parametrize("share", [None, "", "two", "0", "-1", "1.5", str(CORES + 1)])
def test_a_share_that_is_missing_or_does_not_fit_fails(share):
    words = ["views"] + ([share] if share is not None else [])
    result = stage(*words, *(["true"] if share is not None else []))
    print(f"share {share!r}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert "views" in result.stderr


def test_the_whole_machine_is_a_share(tmp_path):
    result = stage("signoff run", CORES, "true", log=tmp_path / "log.tsv")
    print(result.stdout.strip())
    assert result.returncode == 0
    assert f"on {CORES} of {CORES} cores" in result.stdout


def test_a_missing_command_fails(tmp_path):
    result = stage("views", 1, "no-such-command-here", log=tmp_path / "log.tsv")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no-such-command-here not found" in result.stderr


# Side by side

def test_a_failing_stage_beside_another_fails_the_run(tmp_path):
    log = tmp_path / "log.tsv"
    rules = (f"all: good bad\n"
             f"good:\n\t@{sys.executable} {STAGE} good 1 sh -c 'sleep 1'\n"
             f"bad:\n\t@{sys.executable} {STAGE} bad 1 sh -c 'exit 3'\n")
    result = make(tmp_path, rules, 2, log)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "=== stage: bad failed after" in result.stdout and "(exit 3)" in result.stdout
    records = [line.split("\t") for line in log.read_text().splitlines()]
    assert {(record[0], record[-1]) for record in records} == {("good", "0"), ("bad", "3")}


def test_a_share_waits_for_its_whole_count_of_slots(tmp_path):
    times = tmp_path / "times.txt"
    (tmp_path / "timed.sh").write_text(TIMED)
    rules = (f"all: one two\n"
             f"one:\n\t@{sys.executable} {STAGE} one 1 sh timed.sh one {times}\n"
             f"two:\n\t@{sys.executable} {STAGE} two 2 sh timed.sh two {times}\n")

    # Two slots: the stage of two waits until the other has ended
    result = make(tmp_path, rules, 2, tmp_path / "log.tsv")
    assert result.returncode == 0, result.stdout + result.stderr
    found = intervals(times)
    print(f"two slots: one {found['one']}, two {found['two']}")
    assert found["two"][0] >= found["one"][1] or found["one"][0] >= found["two"][1]

    # Three slots: both run at once
    times.unlink()
    result = make(tmp_path, rules, 3, tmp_path / "log.tsv")
    assert result.returncode == 0, result.stdout + result.stderr
    found = intervals(times)
    print(f"three slots: one {found['one']}, two {found['two']}")
    assert found["two"][0] < found["one"][1] and found["one"][0] < found["two"][1]


def test_a_share_larger_than_make_gives_fails_at_once(tmp_path):
    """A share wider than make's -j could never be had, so the stage stops instead of waiting."""
    loader = importlib.machinery.SourceFileLoader("stage", str(STAGE))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader("stage", loader))
    loader.exec_module(module)
    fifo = tmp_path / "slots"
    os.mkfifo(fifo)
    jobserver = module.Jobserver(f" -j2 --jobserver-auth=fifo:{fifo}")
    with pytest.raises(module.StageError) as error:
        jobserver.take(3)
    print(error.value)
    assert "a share of 3 cores can never have make's 2 job slots" in str(error.value)
    assert jobserver._grab(1) == b"", "the stage lent make's slot back before it failed"


def test_a_make_inside_a_stage_keeps_to_the_share(tmp_path):
    rules = f"all:\n\t@{sys.executable} {STAGE} inner 2 sh -c 'echo \"flags: $$MAKEFLAGS\"'\n"
    result = make(tmp_path, rules, 4, tmp_path / "log.tsv")
    print(result.stdout.strip())
    assert result.returncode == 0
    flags = next(line for line in result.stdout.splitlines() if line.startswith("flags:"))
    assert "jobserver" not in flags and "-j" not in flags


def test_a_stage_inside_a_stage_is_not_logged_twice(tmp_path):
    log = tmp_path / "log.tsv"
    result = stage("signoff run", 1, sys.executable, STAGE, "extraction", 1, "true", log=log)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert [line.split("\t")[0] for line in log.read_text().splitlines()] == ["signoff run"]


# Core-minutes

def test_core_minutes_match_the_children_own_clocks(tmp_path):
    """Two busy children of about 1.5 s of processor time each, against their own count."""
    busy = ("import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.5:\n    pass\n"
            "print(time.process_time())\n")
    (tmp_path / "busy.py").write_text(busy)
    log = tmp_path / "log.tsv"
    result = stage("busy", 2, "sh", "-c", f"python3 {tmp_path / 'busy.py'} & python3 {tmp_path / 'busy.py'}; wait",
                   log=log)
    assert result.returncode == 0, result.stderr
    own = sum(float(line) for line in result.stdout.splitlines() if not line.startswith("==="))
    logged = float(log.read_text().split("\t")[3])
    print(f"children's own count {own:.2f} s, stage log {logged:.2f} s")
    assert abs(logged - own) < 0.15 * own


# Summary

RECORDS = [("views", 100.0, 150.0, 40.0, 1, 0), ("views", 90.0, 160.0, 60.0, 1, 0),
           ("block", 160.0, 460.0, 1200.0, 4, 0), ("block", 460.0, 470.0, 6.0, 1, 0)]


def write_log(path, records):
    path.write_text("".join("\t".join(str(word) for word in record) + "\n" for record in records))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_first_start_last_end_and_largest_share(tmp_path, order):
    log = tmp_path / "log.tsv"
    write_log(log, RECORDS[::order])
    result = stage("--summary", log)
    print(result.stdout)
    assert result.returncode == 0
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()[1:]}
    assert rows["views"][1:4] == ["70.0", "1.7", "1"]
    assert rows["block"][1:4] == ["310.0", "20.1", "4"]
    assert result.stdout.splitlines()[-1].split()[2:4] == ["380.0", "21.8"]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_a_failure(tmp_path, order):
    log = tmp_path / "log.tsv"
    write_log(log, [("block", 1.0, 2.0, 1.0, 1, 0), ("block", 2.0, 3.0, 1.0, 1, 2)][::order])
    result = stage("--summary", log)
    print(result.stdout)
    assert result.stdout.splitlines()[1].split()[-1] == "2"


def test_summary_of_a_missing_empty_or_garbled_log_fails(tmp_path):
    result = stage("--summary", tmp_path / "none.tsv")
    print(result.stderr.strip())
    assert result.returncode == 2 and "not found" in result.stderr
    log = tmp_path / "log.tsv"
    log.write_text("")
    result = stage("--summary", log)
    print(result.stderr.strip())
    assert result.returncode == 2 and "holds no stage" in result.stderr
    log.write_text("views\t1.0\t2.0\tmany\t1\t0\n")
    result = stage("--summary", log)
    print(result.stderr.strip())
    assert result.returncode == 2 and "log.tsv:1" in result.stderr


# The build graph

def test_stages_that_share_an_extraction_build_it_once():
    """A dry run of make test as on a clean build lists each extraction once, ahead of its readers."""
    environment = dict(os.environ)
    environment.pop("MAKEFLAGS", None)
    result = subprocess.run(["make", "-n", "-B", "--no-print-directory", "test"], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    last = 0
    for cell in ("C2X1", "C2P1X1", "RSLATRX1", "DRORX1"):
        extractions = [at for at, line in enumerate(lines) if line.endswith(f"signoff extract signoff/sluice.toml {cell}")]
        print(f"{cell}: extraction at lines {extractions}")
        assert len(extractions) == 1
        last = max(last, extractions[0])
    for reader in ("sluice.characterise", "sluice.study.balance", "sluice.study.hold"):
        readers = [at for at, line in enumerate(lines) if f"-m {reader} " in line]
        print(f"{reader}: at lines {readers}")
        assert len(readers) == 1 and readers[0] > last
