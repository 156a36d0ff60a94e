import pytest

from wraref.deck import SimulationError, printed_values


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
    from wraref.deck import model_libraries

    def sections(*corner, **options):
        return [line.split()[-1] for line in model_libraries(*corner, **options)]

    assert sections("ss", "wcs", "wcs", "wcs") == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert sections("ss", "wcs", "wcs", "wcs", mismatch=True) == [
        "mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"]
    assert sections("tt", "typ", "typ", "typ", mismatch=True) == [
        "mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"]
    assert sections("fs", "wcs", "wcs", "bcs", mismatch=True)[-1] == "dio_tt"
