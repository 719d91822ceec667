"""Block build tests"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sluice import block
from sluice.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
FIXTURES = ROOT / "tests" / "fixtures" / "block"
SOURCE = ROOT / "block" / "first" / "first.v"

# Every testbench case but the one that stays inside the wait limit
CAUGHT = ["swapped_rails", "no_half_buffer", "ack_ignores_alarm", "latch_without_reset", "no_alarm_insert",
          "slow_alarm_fail", "early_acknowledge", "short_or_tree", "open_input_buffers", "no_output_detect"]

# Settings that the kit-only control shares with the first block
SHARED = ("CORE_UTILIZATION", "CORE_ASPECT_RATIO", "PLACE_DENSITY", "DETAILED_ROUTE_END_ITERATION", "FILL_CELLS",
          "OR_SEED")

HAND = {"instances": 2, "instance_area_um2": 0.96 * 3.78 + 1.44 * 3.78, "core_area_um2": 4.8 * 7.56,
        "utilisation": 0.25, "wire_length_um": 4.5 + 2.0}


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def tiny_figures(path=CASES / "tiny.def.txt"):
    sizes = block.lef_sizes([CASES / "tiny.lef"])
    return block.def_figures(path, sizes, {"FILLA"}, "CoreSite")


def patched(tmp_path, case):
    """The block's source with one testbench case applied, in a copy."""
    copy = tmp_path / "project"
    (copy / "block" / "first").mkdir(parents=True)
    shutil.copy(SOURCE, copy / "block" / "first" / "first.v")
    patch = CASES / f"{case}.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    return copy / "block" / "first" / "first.v"


# Figures counted from a DEF

def test_def_figures_match_the_hand_count():
    figures = tiny_figures()
    print(f"tiny block: {figures}")
    for figure, value in HAND.items():
        assert figures[figure] == pytest.approx(value, rel=1e-9), figure


def test_lef_sizes_skip_a_macro_site_statement():
    sizes = block.lef_sizes([CASES / "tiny.lef"])
    assert sizes["CoreSite"] == (0.48, 3.78)
    assert sizes["DoubleSite"] == (0.48, 7.56)
    assert sizes["CELLB"] == (1.44, 3.78)


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "nosize.lef"
    lef.write_text("MACRO CELLC\n  CLASS CORE ;\nEND CELLC\n")
    with pytest.raises(BlockError, match="MACRO CELLC has no SIZE"):
        block.lef_sizes([lef])


@pytest.mark.parametrize("change, message", [
    (("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
    (("COMPONENTS 3 ;", "COMPONENT 3 ;"), "no COMPONENTS section"),
    (("u2 CELLB", "u2 CELLZ"), "no LEF size of CELLZ"),
    (("( 500 1500 )", "( 500 )"), "cannot read the points"),
    (("( 1500 * )", "VIRTUAL ( 1500 1500 )"), "VIRTUAL point"),
    (("Metal2 ( 500 500 )", "Metal2 ( * 500 )"), "starts at a repeated coordinate"),
])
def test_garbled_def_fails(tmp_path, change, message):
    text = (CASES / "tiny.def.txt").read_text()
    assert change[0] in text
    path = tmp_path / "garbled.def.txt"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(BlockError, match=message):
        tiny_figures(path)


def test_core_is_the_rows_of_the_placement_site(tmp_path):
    path = tmp_path / "onerow.def.txt"
    path.write_text((CASES / "tiny.def.txt").read_text().replace("ROW ROW_0 CoreSite", "ROW ROW_0 OtherSite"))
    assert tiny_figures(path)["core_area_um2"] == pytest.approx(4.8 * 3.78)


def test_def_without_rows_of_the_site_fails(tmp_path):
    path = tmp_path / "norows.def.txt"
    path.write_text((CASES / "tiny.def.txt").read_text().replace("CoreSite", "OtherSite"))
    with pytest.raises(BlockError, match="no ROW of site CoreSite"):
        tiny_figures(path)


# The flow's figures against the counted ones

def test_agreeing_figures_pass():
    block.compare_figures(dict(HAND), tiny_figures(), "tiny")


@pytest.mark.parametrize("figure", ["wire_length_um", "instance_area_um2", "core_area_um2"])
@pytest.mark.parametrize("factor", [1.0 + 1.5e-2, 1.0 - 1.5e-2])
def test_figure_past_its_agreement_fails_either_way(figure, factor):
    reported = dict(HAND)
    reported[figure] *= factor
    with pytest.raises(BlockError, match=f"reports {figure}"):
        block.compare_figures(reported, tiny_figures(), "tiny")


@pytest.mark.parametrize("factor", [1.009, 0.991])
def test_wire_length_just_inside_passes(factor):
    reported = dict(HAND, wire_length_um=HAND["wire_length_um"] * factor)
    block.compare_figures(reported, tiny_figures(), "tiny")


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_wire_length_just_past_fails(factor):
    reported = dict(HAND, wire_length_um=HAND["wire_length_um"] * factor)
    with pytest.raises(BlockError, match="wire_length_um"):
        block.compare_figures(reported, tiny_figures(), "tiny")


@pytest.mark.parametrize("count", [1, 3])
def test_instance_count_off_by_one_fails(count):
    with pytest.raises(BlockError, match="instances"):
        block.compare_figures(dict(HAND, instances=count), tiny_figures(), "tiny")


# The flow's reports

def test_metrics_are_read():
    figures = block.read_metrics(CASES / "metrics")
    assert figures == {"instances": 2, "instance_area_um2": 9.072, "core_area_um2": 36.288,
                       "utilisation": 0.25, "wire_length_um": 6.5}


@pytest.mark.parametrize("report, text, message", [
    ("6_report.json", None, "missing"),
    ("5_2_route.json", "{ not json", "is not JSON"),
    ("6_report.json", '{"finish__design__instance__count": 2}', "no number finish__design__instance__area"),
    ("5_2_route.json", '{"detailedroute__route__wirelength": "1065"}', "no number detailedroute__route__wirelength"),
])
def test_missing_or_garbled_metrics_fail(tmp_path, report, text, message):
    folder = tmp_path / "metrics"
    shutil.copytree(CASES / "metrics", folder)
    if text is None:
        (folder / report).unlink()
    else:
        (folder / report).write_text(text)
    with pytest.raises(BlockError, match=message):
        block.read_metrics(folder)


# Views of the library cells

@pytest.fixture
def views(tmp_path):
    """A block of one library cell with its LEF, Liberty and GDS."""
    import klayout.db as db

    verilog = tmp_path / "top.v"
    verilog.write_text("module top (input a, output z);\n  wire b;\n  sg13g2_inv_1 i0 (.A(a), .Y(b));\n"
                       "  CELLA u1 (.A(b), .X(z));\nendmodule\n")
    lef = tmp_path / "cella.lef"
    lef.write_text("MACRO CELLA\n  SIZE 0.96 BY 3.78 ;\nEND CELLA\n")
    liberty = tmp_path / "cella.lib"
    liberty.write_text("library (tiny) {\n  cell (CELLA) {\n  }\n}\n")
    gds = tmp_path / "cella.gds"
    layout = db.Layout()
    layout.create_cell("CELLA")
    layout.write(str(gds))
    return {"VERILOG_FILES": [str(verilog)], "ADDITIONAL_LEFS": [str(lef)], "ADDITIONAL_LIBS": [str(liberty)],
            "ADDITIONAL_GDS": [str(gds)]}


def test_views_found(views):
    assert block.check_views("tiny", views) == ["CELLA"]


@pytest.mark.parametrize("variable", ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS", "VERILOG_FILES"])
def test_missing_view_file_is_named(views, variable):
    Path(views[variable][0]).unlink()
    with pytest.raises(BlockError, match=f"missing {views[variable][0]}"):
        block.check_views("tiny", views)


@pytest.mark.parametrize("variable, view", [("ADDITIONAL_LEFS", "LEF"), ("ADDITIONAL_LIBS", "Liberty"),
                                            ("ADDITIONAL_GDS", "GDS")])
def test_view_without_the_cell_fails(views, variable, view):
    path = Path(views[variable][0])
    if view == "GDS":
        import klayout.db as db
        layout = db.Layout()
        layout.create_cell("OTHER")
        layout.write(str(path))
    else:
        path.write_text(path.read_text().replace("CELLA", "OTHER"))
    with pytest.raises(BlockError, match=f"no {view} of CELLA in {path}"):
        block.check_views("tiny", views)


def test_garbled_liberty_fails(views):
    Path(views["ADDITIONAL_LIBS"][0]).write_text("library (tiny) {\n  cell (CELLA) {\n")
    with pytest.raises(BlockError, match="cannot read .*cella.lib"):
        block.check_views("tiny", views)


def test_unreadable_gds_fails(views):
    Path(views["ADDITIONAL_GDS"][0]).write_text("not a layout")
    with pytest.raises(BlockError, match="cannot read"):
        block.check_views("tiny", views)


def test_block_of_kit_cells_only_fails(views):
    Path(views["VERILOG_FILES"][0]).write_text("module top (input a, output z);\n"
                                               "  sg13g2_inv_1 i0 (.A(a), .Y(z));\nendmodule\n")
    with pytest.raises(BlockError, match="no library cell"):
        block.check_views("tiny", views)


def test_kit_only_control_passes_without_a_library_cell(views):
    Path(views["VERILOG_FILES"][0]).write_text("module top (input a, output z);\n"
                                               "  sg13g2_inv_1 i0 (.A(a), .Y(z));\nendmodule\n")
    assert block.check_views("tiny", dict(views, SLUICE_KIT_ONLY=["1"])) == []


def test_kit_only_control_with_a_library_cell_fails(views):
    with pytest.raises(BlockError, match="the kit-only control instantiates CELLA"):
        block.check_views("tiny", dict(views, SLUICE_KIT_ONLY=["1"]))


def test_kit_only_setting_other_than_one_fails(views):
    with pytest.raises(BlockError, match="SLUICE_KIT_ONLY is yes"):
        block.check_views("tiny", dict(views, SLUICE_KIT_ONLY=["yes"]))


def test_flow_names_a_missing_gds_before_it_starts(tmp_path, monkeypatch, capsys):
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set")
    config = tmp_path / "config.mk"
    missing = tmp_path / "DRORX1.gds"
    config.write_text(f"include {ROOT / 'block' / 'first' / 'config.mk'}\n"
                      f"export ADDITIONAL_GDS = {missing}\n")
    flow = block.Flow("first", config, tmp_path / "work", Path(os.environ["FLOW_HOME"]))

    def started(*arguments):
        raise AssertionError("the flow started")

    monkeypatch.setattr(block, "block_flow", lambda name, work=None: flow)
    monkeypatch.setattr(block, "run_flow", started)
    assert block.main(["first"]) == 1
    assert f"missing {missing} (ADDITIONAL_GDS)" in capsys.readouterr().err


def flow_settings(name):
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set")
    return block.block_flow(name).variables(SHARED + ("SLUICE_KIT_ONLY", "VERILOG_FILES"))


def test_first_block_settings_meet_the_spec():
    settings = flow_settings("first")
    print(f"first block: {settings}")
    assert float(settings["CORE_UTILIZATION"][0]) >= 65
    assert settings["DETAILED_ROUTE_END_ITERATION"] == ["20"]
    assert settings["FILL_CELLS"] == ["sg13g2_fill_1", "sg13g2_fill_2"]
    assert settings["SLUICE_KIT_ONLY"] == []


def test_control_shares_the_first_block_settings():
    first, control = flow_settings("first"), flow_settings("control")
    for name in SHARED:
        assert control[name] == first[name], name
    assert control["SLUICE_KIT_ONLY"] == ["1"]


def test_flow_home_is_needed(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BlockError, match="FLOW_HOME is not set"):
        block.block_flow("first")


# Testbench

def test_generated_block_is_current(tmp_path):
    sys.path.insert(0, str(ROOT / "block" / "first"))
    try:
        import stage
    finally:
        sys.path.pop(0)
    assert stage.main(["--out", str(tmp_path)]) == 0
    for path in ("first/first.v", "first/constraint.sdc", "control/control.v", "control/constraint.sdc"):
        assert (tmp_path / path).read_text() == (ROOT / "block" / path).read_text(), path


def test_testbench_passes_on_the_source(tmp_path):
    verdict = block.testbench("first", SOURCE, tmp_path)
    assert verdict.startswith("first_tb: PASS, 66 handshakes, 4 overlapped and 35 alarms")


def test_testbench_passes_just_inside_its_wait(tmp_path):
    assert block.testbench("first", patched(tmp_path, "slow_alarm_pass"), tmp_path).startswith("first_tb: PASS")


@pytest.mark.parametrize("case", CAUGHT)
def test_testbench_catches(tmp_path, case):
    with pytest.raises(BlockError, match="the testbench fails"):
        block.testbench("first", patched(tmp_path, case), tmp_path)


def test_testbench_without_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        block.testbench("first", tmp_path / "absent.v", tmp_path)


def test_testbench_on_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(BlockError, match="iverilog cannot compile"):
        block.testbench("first", netlist, tmp_path)


def test_testbench_without_verdict_fails(tmp_path):
    netlist = tmp_path / "early.v"
    netlist.write_text(SOURCE.read_text().replace("endmodule", "  initial #5 $finish;\nendmodule"))
    with pytest.raises(BlockError, match="without a verdict"):
        block.testbench("first", netlist, tmp_path)


# Loop cuts

SDC = ROOT / "block" / "first" / "constraint.sdc"


def test_every_loop_of_the_block_is_cut(tmp_path):
    assert block.open_loops("first", SOURCE, SDC, tmp_path) == []


def test_loop_cut_at_one_insert_rail_is_open(tmp_path):
    loops = block.open_loops("first", SOURCE, CASES / "partial_cut.sdc", tmp_path)
    print(f"open loops: {loops}")
    assert len(loops) == 1
    assert any(arc.startswith("latch_") and arc.endswith(" S to Q") for arc in loops[0])
    assert "insert_a1_0 B to X" not in loops[0]


def without_cut(tmp_path, kept):
    sdc = tmp_path / "uncut.sdc"
    sdc.write_text("\n".join(line for line in SDC.read_text().splitlines()
                             if "set_disable_timing" not in line or kept in line))
    return sdc


def test_sdc_without_cut_leaves_the_loop_open(tmp_path):
    loops = block.open_loops("first", SOURCE, without_cut(tmp_path, "no cut kept"), tmp_path)
    print(f"open loops: {loops}")
    assert len(loops) == 1 and loops[0]


def test_latch_cut_alone_leaves_the_enable_loop_open(tmp_path):
    loops = block.open_loops("first", SOURCE, without_cut(tmp_path, "latch_"), tmp_path)
    print(f"open loops: {loops}")
    assert len(loops) == 1
    assert any(arc.startswith("enable_in_") and arc.endswith(" A to Y") for arc in loops[0])
    assert not any(arc.startswith("latch_") for arc in loops[0])


def test_enable_cut_alone_leaves_the_alarm_loop_open(tmp_path):
    loops = block.open_loops("first", SOURCE, without_cut(tmp_path, "enable_in_"), tmp_path)
    print(f"open loops: {loops}")
    assert len(loops) == 1
    assert any(arc.startswith("latch_") and arc.endswith(" S to Q") for arc in loops[0])


def test_loop_of_two_cells_is_found(tmp_path):
    netlist = tmp_path / "ring.v"
    netlist.write_text("module first (input a, output z);\n  wire b;\n"
                       "  sg13g2_nand2_1 left (.A(a), .B(z), .Y(b));\n"
                       "  sg13g2_inv_1 right (.A(b), .Y(z));\nendmodule\n")
    sdc = tmp_path / "ring.sdc"
    sdc.write_text("current_design first\n")
    assert block.open_loops("first", netlist, sdc, tmp_path) == [["left B to Y", "right A to Y"]]
    sdc.write_text("current_design first\nset_disable_timing -from A -to Y [get_cells right]\n")
    assert block.open_loops("first", netlist, sdc, tmp_path) == []


def test_loop_check_without_sdc_fails(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        block.open_loops("first", SOURCE, tmp_path / "absent.sdc", tmp_path)


def test_loop_check_on_garbled_sdc_fails(tmp_path):
    sdc = tmp_path / "garbled.sdc"
    sdc.write_text(SDC.read_text() + "\nset_disable_timing -from S -to Q [get_cells\n")
    with pytest.raises(BlockError, match="did not finish"):
        block.open_loops("first", SOURCE, sdc, tmp_path)


def test_loop_check_stops_on_an_unread_line(tmp_path):
    netlist = tmp_path / "unknown.v"
    netlist.write_text(SOURCE.read_text().replace("endmodule", "  MISSINGX1 spare (.A(clean));\nendmodule"))
    with pytest.raises(BlockError, match="cannot read OpenSTA's line"):
        block.open_loops("first", netlist, SDC, tmp_path)


# Route report and router logs

def route_case(tmp_path, report, count):
    """A log folder with the router's violation count and a report folder, with the report if given."""
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    return logs, reports


def test_route_report_with_one_violation_names_it(tmp_path):
    violations = block.route_violations(*route_case(tmp_path, (CASES / "route_one.rpt.txt").read_text(), 1))
    assert violations == ["Short on Metal1 at (31.115, 40.530) to (31.305, 40.750), net:a_held1_0 inst:hold_a1_0"]


def test_real_route_report_is_read(tmp_path):
    report = (FIXTURES / "first_route_drc_iteration5.rpt.txt").read_text()
    violations = block.route_violations(*route_case(tmp_path, report, 3))
    assert violations[2] == "Short on Metal2 at (20.9000, 78.3100) to (21.1000, 78.5100), inst:or_pair_1 net:y0_2"


def test_clean_route_report_passes(tmp_path):
    assert block.route_violations(*route_case(tmp_path, "", 0)) == []


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(BlockError, match="missing .*5_route_drc.rpt"):
        block.route_violations(*route_case(tmp_path, None, 0))


@pytest.mark.parametrize("change", [("bbox = (", "bbox = "), ("violation type", "violation kind"),
                                    ("on Layer Metal1", "on Metal1")])
def test_garbled_route_report_fails(tmp_path, change):
    text = (CASES / "route_one.rpt.txt").read_text()
    assert change[0] in text
    with pytest.raises(BlockError, match="cannot read"):
        block.route_violations(*route_case(tmp_path, text.replace(*change), 1))


def test_truncated_route_report_fails(tmp_path):
    with pytest.raises(BlockError, match="lists 0 violations where the router counted 1"):
        block.route_violations(*route_case(tmp_path, "", 1))


@pytest.mark.parametrize("count", [None, "1", 1.5, -1])
def test_route_count_that_is_no_count_fails(tmp_path, count):
    logs, reports = route_case(tmp_path, "", 0)
    data = {} if count is None else {"detailedroute__route__drc_errors": count}
    (logs / "5_2_route.json").write_text(json.dumps(data))
    with pytest.raises(BlockError, match="no number|no count"):
        block.route_violations(logs, reports)


def test_pin_access_times_are_read_from_the_logs():
    assert block.pin_access_s(FIXTURES / "control_grt.log.txt") == 10
    assert block.pin_access_s(FIXTURES / "control_route.log.txt") == 10


def test_pin_access_time_is_summed_over_runs(tmp_path):
    log = tmp_path / "twice.log.txt"
    text = (FIXTURES / "control_grt.log.txt").read_text()
    log.write_text(text + text.replace("elapsed time = 00:00:10", "elapsed time = 01:02:03"))
    assert block.pin_access_s(log) == 10 + 3723


def test_log_without_pin_access_time_fails(tmp_path):
    log = tmp_path / "nopin.log.txt"
    log.write_text((FIXTURES / "control_grt.log.txt").read_text().replace("Complete pin access", "Pin access"))
    with pytest.raises(BlockError, match="no pin access time"):
        block.pin_access_s(log)


def test_route_iterations_are_counted():
    assert block.route_iterations(FIXTURES / "control_route.log.txt") == [4]


def test_unfinished_detailed_routing_fails(tmp_path):
    log = tmp_path / "unfinished.log.txt"
    log.write_text((FIXTURES / "control_route.log.txt").read_text().replace("Complete detail routing", "Stopped"))
    with pytest.raises(BlockError, match="no complete detailed routing run"):
        block.route_iterations(log)


# Flow runs

def fake_flow(tmp_path, recipe):
    """A flow whose Makefile runs one recipe for the target finish."""
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return block.Flow("first", tmp_path / "config.mk", tmp_path / "work", home)


def test_flow_run_empties_its_folders_and_counts_time(tmp_path):
    stale = tmp_path / "results"
    stale.mkdir()
    (stale / "6_final.odb").write_text("old")
    flow = fake_flow(tmp_path, "@echo '5_2_route 63 713 d2d0c302'")
    wall, cpu = block.run_flow(flow, 1, [stale])
    assert not stale.exists()
    assert wall >= 0 and cpu >= 0
    assert "5_2_route" in (tmp_path / "work" / "first.flow.log").read_text()


def test_silent_flow_past_its_time_limit_fails(tmp_path):
    flow = fake_flow(tmp_path, "@sleep 30")
    with pytest.raises(BlockError, match="ran past 1 s"):
        block.run_flow(flow, 1, [], time_limit=1)


@pytest.mark.parametrize("cores, seconds", [(16, 1800), (8, 1800), (7, 1800), (4, 3600), (2, 7200), (1, 14400)])
def test_time_limit_grows_as_the_flow_gets_fewer_cores(cores, seconds):
    print(f"{cores} cores: {block.flow_time_limit(cores)} s")
    assert block.flow_time_limit(cores) == seconds


def test_flow_that_fails_is_named(tmp_path):
    flow = fake_flow(tmp_path, "@echo '[ERROR GRT-0000] no route'; exit 3")
    with pytest.raises(BlockError, match="the flow exited 2"):
        block.run_flow(flow, 1, [])
