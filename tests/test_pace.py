"""Corner pace tests"""

import numpy as np
import pytest

from sluice import kit
from sluice.characterise import pace
from sluice.characterise.__main__ import library_name
from sluice.characterise.liberty import read_library, values_of
from sluice.characterise.ngspice import SimulationError
from sluice.characterise.setup import Corner
from sluice.characterise.trial import max_step

OPTIONS = "reltol=1e-4 trtol=1"


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.mark.parametrize("ratio, paced", [(0.9, 1), (1.5, 1), (1.51, 2), (624, 1024), (1024, 1024), (1025, 2048)])
def test_ratio_rounds_up_to_a_power_of_two(ratio, paced):
    assert pace.quantise(ratio) == paced


def test_full_supply_corners_keep_the_reference_pace_and_vred_is_slower(tmp_path):
    corners = [Corner("tt_1p20V_25C", "tt", 1.2, 25), Corner("ss_1p08V_125C", "ss", 1.08, 125),
               Corner("ss_VRED_m40C", "ss", 0.35, -40)]
    found = pace.paced(corners, OPTIONS, tmp_path)
    print({corner.name: corner.pace for corner in found})
    assert [corner.pace for corner in found[:2]] == [1, 1]
    assert found[2].pace >= 2 ** 10


def kit_delay(kind, slew_ns, load_pf):
    """A delay of sg13g2_inv_1 from the kit's typical Liberty, interpolated in slew at a load of its grid."""
    timing = read_library(kit.stdcell_liberty()).first("cell", "sg13g2_inv_1").first("pin", "Y").first("timing")
    table = timing.first(kind)
    slews = [float(word) for word in table.attributes["index_1"][0].split(",")]
    loads = [float(word) for word in table.attributes["index_2"][0].split(",")]
    column = values_of(table)[:, loads.index(load_pf)]
    return float(np.interp(slew_ns, slews, column)) * 1e-9


def test_inverter_delay_against_the_kits_liberty(tmp_path):
    """The kit characterised the same inverter; a factor of 2 or a swapped edge would show."""
    delay = pace.inverter_delay(Corner("tt_1p20V_25C", "tt", 1.2, 25), OPTIONS, tmp_path)
    slew_ns = pace.EDGE_S * 0.6 * 1e9
    kit_mean = (kit_delay("cell_rise", slew_ns, 0.0648) + kit_delay("cell_fall", slew_ns, 0.0648)) / 2
    print(f"inverter delay {delay * 1e12:.1f} ps, the kit's Liberty {kit_mean * 1e12:.1f} ps")
    assert abs(delay / kit_mean - 1) < 0.25


def test_failed_run_names_the_corner(tmp_path):
    with pytest.raises(SimulationError, match="sg13g2_inv_1 pace at nokit_corner: ngspice"):
        pace.inverter_delay(Corner("nokit_corner", "nokit", 1.2, 25), OPTIONS, tmp_path)


@pytest.mark.parametrize("corner, name", [(Corner("tt_1p20V_25C", "tt", 1.2, 25), "sluice_tt_1p20V_25C"),
                                          (Corner("ss_1p08V_125C", "ss", 1.08, 125), "sluice_ss_1p08V_125C"),
                                          (Corner("ss_VRED_m40C", "ss", 0.35, -40), "sluice_ss_0p35V_m40C")])
def test_library_file_carries_the_supply(corner, name):
    assert library_name(corner) == name


def test_paced_step_is_a_quarter_at_light_load_and_unchanged_at_pace_one():
    assert max_step(1e-15) == pytest.approx(10.1e-12)
    assert max_step(1e-15, pace=1024) == pytest.approx(2.6e-12 * 1024)
    assert max_step(0.3e-12, pace=1024) == pytest.approx(32.5e-12 * 1024)
    assert max_step(0.3e-12) == pytest.approx(40e-12)


@pytest.mark.parametrize("log, problem", [("fall = 1.0e-10\n", "printed no rise delay"),
                                          ("rise = failed\nfall = 1.0e-10\n", "are not numbers"),
                                          ("rise = -1.0e-10\nfall = 1.0e-10\n", "is not positive")])
def test_missing_or_garbled_delay_fails(monkeypatch, tmp_path, log, problem):
    monkeypatch.setattr(pace, "run_deck", lambda *arguments: log)
    with pytest.raises(SimulationError, match=problem):
        pace.inverter_delay(Corner("tt_1p20V_25C", "tt", 1.2, 25), OPTIONS, tmp_path)
