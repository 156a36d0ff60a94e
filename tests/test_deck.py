import math

import numpy as np
import pytest

from wraref.deck import (
    HALVES, SimulationError, model_libraries, printed_values, read_guarded_sweep, replace_cell, subcircuit, with_ammeter,
)


def test_printed_values_reads_only_name_equals_number_lines():
    text = "core_ua = 2.0085\nmargin of xcore.xmpa4: 0.2 V\nidd_average         =  -1.1e-05\ntc_ppm = 6.81\n"
    assert printed_values(text) == {"core_ua": 2.0085, "tc_ppm": 6.81}


def test_printed_values_keeps_the_last_of_a_repeated_name():
    assert printed_values("vn = 1.0\nvn = 2.0\n") == {"vn": 2.0}


def test_printed_values_refuses_a_garbled_number():
    with pytest.raises(SimulationError, match="tc_ppm"):
        printed_values("core_ua = 2.0\ntc_ppm = 6.8.1\n")


def test_printed_values_of_nothing_is_empty():
    assert printed_values("") == {}


def test_model_libraries_picks_the_mismatch_sections():
    def sections(*corner, **options):
        return [line.split()[-1] for line in model_libraries(*corner, **options)]

    assert sections("ss", "wcs", "wcs", "wcs") == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert sections("ss", "wcs", "wcs", "wcs", mismatch=True) == [
        "mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"]
    assert sections("tt", "typ", "typ", "typ", mismatch=True) == [
        "mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"]
    assert sections("fs", "wcs", "wcs", "bcs", mismatch=True)[-1] == "dio_tt"


def write_sweep(folder, vref, drop_ratio=1.0, core_output=None):
    """Both halves of a guarded sweep as wrdata writes them, with one more vector, the temperature doubled."""
    core_output = core_output or vref
    for half, start, stop, step in HALVES:
        temps = np.arange(start, stop + step / 2, step)
        nominal = 1.018 * 8.617333e-5 * (temps + 273.15) * math.log(24)
        columns = [vref(temps), core_output(temps), drop_ratio * nominal, nominal, 2 * temps]
        rows = [" ".join(f"{temp:.9e} {value:.9e}" for value in values) for temp, values in zip(temps, zip(*columns))]
        (folder / f"sweep_{half}.dat").write_text("\n".join(rows) + "\n")


def test_guarded_sweep_joins_its_halves(tmp_path):
    write_sweep(tmp_path, lambda temps: 1.2 + 1e-6 * temps)
    temps, vref, (doubled,) = read_guarded_sweep(tmp_path, "sweep", 1)
    assert temps[0] == -40 and temps[-1] == 125 and np.all(np.diff(temps) == 5)
    assert vref == pytest.approx(1.2 + 1e-6 * temps)
    assert doubled == pytest.approx(2 * temps)


@pytest.mark.parametrize("vref, ratio", [(lambda temps: 1.2 + 0 * temps, 0.3), (lambda temps: 0.9 + 0 * temps, 1.0)])
def test_guarded_sweep_refuses_a_dead_core(tmp_path, vref, ratio):
    write_sweep(tmp_path, vref, ratio)
    with pytest.raises(SimulationError, match="left its operating point"):
        read_guarded_sweep(tmp_path, "sweep", 1)


def test_guarded_sweep_guards_the_core_node_and_returns_the_pin(tmp_path):
    write_sweep(tmp_path, lambda temps: 0.9 + 0 * temps, core_output=lambda temps: 1.2 + 0 * temps)
    _, vref, _ = read_guarded_sweep(tmp_path, "sweep", 1)
    assert vref == pytest.approx(0.9)

    write_sweep(tmp_path, lambda temps: 1.2 + 0 * temps, core_output=lambda temps: 0.9 + 0 * temps)
    with pytest.raises(SimulationError, match="left its operating point"):
        read_guarded_sweep(tmp_path, "sweep", 1)


# zero-volt source in a port wire

TOP = """.subckt wraref VDDA VSSA EN VREF twin=1.0
xbias VDDA VSSA EN VGN VNB ICT NRB wraref_bias
xcore VDDA VSSA VGN VNB ICT NRB VREF wraref_core
.ends wraref"""


def test_ammeter_splits_the_port_wire():
    lines = with_ammeter(TOP, "xbias", "NRB", "vbias").splitlines()
    assert lines == [
        ".subckt wraref VDDA VSSA EN VREF twin=1.0",
        "xbias VDDA VSSA EN VGN VNB ICT NRB_xbias wraref_bias",
        "vbias NRB_xbias NRB dc 0",
        "xcore VDDA VSSA VGN VNB ICT NRB VREF wraref_core",
        ".ends wraref",
    ]


def test_ammeter_ignores_case_and_keeps_the_cell_name():
    netlist = TOP.replace("xbias VDDA VSSA EN VGN VNB ICT NRB wraref_bias", "XBIAS VDDA VSSA EN VGN VNB ICT nrb nrb")
    assert "XBIAS VDDA VSSA EN VGN VNB ICT NRB_xbias nrb" in with_ammeter(netlist, "xbias", "NRB", "vbias")


@pytest.mark.parametrize("netlist, message", [
    (TOP.replace("xbias", "xbias2"), "0 instances named xbias"),
    (TOP + "\nxbias VDDA VSSA EN VGN VNB ICT NRB wraref_bias", "2 instances named xbias"),
    (TOP.replace("ICT NRB wraref_bias", "ICT NRC wraref_bias"), "0 ports on NRB"),
    (TOP.replace("VNB ICT NRB wraref_bias", "NRB ICT NRB wraref_bias"), "2 ports on NRB"),
    (TOP.replace("VREF wraref_core", "VREF NRB_xbias wraref_core"), "already has a net NRB_xbias"),
    ("", "0 instances"),
])
def test_ammeter_refuses_a_netlist_it_cannot_split(netlist, message):
    with pytest.raises(SimulationError, match=message):
        with_ammeter(netlist, "xbias", "NRB", "vbias")


# one leaf swapped in a netlist of cells

CELLS = """* the cells
.subckt wraref_bias VDDA VSSA VN
X0 VN VN tw1 VDDA sg13_hv_pmos w=8u l=8u
.ends wraref_bias

.subckt wraref_core VDDA VSSA VN
X0 VN VSSA VSSA rhigh w=2u l=4.725u
.ends wraref_core
"""
SCHEMATIC = """.param twin=1.0
.subckt wraref_bias VDDA VSSA VN
XMTW VN VN VDDA VDDA sg13_hv_pmos w={16u*twin} l=8u
.ENDS
"""


def test_subcircuit_finds_one_block():
    assert subcircuit(CELLS, "wraref_core").splitlines() == [
        ".subckt wraref_core VDDA VSSA VN", "X0 VN VSSA VSSA rhigh w=2u l=4.725u", ".ends wraref_core"]


def test_replace_cell_swaps_only_that_cell():
    swapped = replace_cell(CELLS, "wraref_bias", SCHEMATIC)
    assert swapped.splitlines() == [
        "* the cells", ".param twin=1.0", ".subckt wraref_bias VDDA VSSA VN", "XMTW VN VN VDDA VDDA sg13_hv_pmos w={16u*twin} l=8u",
        ".ENDS", "", ".subckt wraref_core VDDA VSSA VN", "X0 VN VSSA VSSA rhigh w=2u l=4.725u", ".ends wraref_core"]


@pytest.mark.parametrize("netlist, replacement", [
    (CELLS.replace("wraref_bias", "wraref_bias2"), SCHEMATIC),
    (CELLS + CELLS, SCHEMATIC),
    (CELLS.replace(".ends wraref_bias\n", "").replace(".ends wraref_core\n", ""), SCHEMATIC),
    (CELLS.replace(".ends wraref_bias\n", ""), SCHEMATIC),
    (CELLS, SCHEMATIC.replace("wraref_bias", "wraref_level")),
    (CELLS, SCHEMATIC.replace(".ENDS", "")),
    (CELLS, ""),
])
def test_replace_cell_refuses_a_missing_or_unclosed_cell(netlist, replacement):
    with pytest.raises(SimulationError, match="wraref_bias"):
        replace_cell(netlist, "wraref_bias", replacement)
