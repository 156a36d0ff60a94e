import json
import math

import numpy as np
import pytest

from wraref import trim_yield
from wraref.model import Loop, Model, Npn, Resistor, Switch

IDEAL = Model(
    Npn(ln_is=math.log(1.2e-17), nf=1.018, tnf=1.5e-4, ea=1.056, xis=2.3, re=0.0, ln_base_share=-50.0, ln_leak=-80.0, leak_ea=1.2),
    Resistor(3430.0, -2.3e-3, 2.1e-6),
    Resistor(1970.0, -2.2e-3, 2.0e-6),
    Switch(50.0, 0.0, 0.0),
    Loop(**{name: (0.0,) for name in ("mirror_a", "mirror_o", "clamp_offset", "bias_offset", "copy_error", "buffer_offset")}),
)
SIGMAS = {"temps_c": [-40, 27, 125], "npn_ln_is": [0.1] * 3, "r_unit_rel": [0.01] * 3, "clamp_offset_v": [3e-4] * 3,
          "mirror_current_rel": [2e-3, 1.5e-3, 1e-3], "nb_offset_v": [1e-3] * 3, "pb_current_rel": [2e-3] * 3,
          "buffer_offset_v": [4e-4] * 3}


class Fixed:
    """A generator that hands out given normal draws in turn."""

    def __init__(self, values):
        self.values = list(values)

    def standard_normal(self, count=None):
        if count is None:
            return self.values.pop(0)
        taken, self.values = self.values[:count], self.values[count:]
        return np.array(taken)


def write_sigmas(tmp_path, **changes):
    path = tmp_path / "sigmas.json"
    path.write_text(json.dumps({**SIGMAS, **changes}))
    return path


def test_mean_area_known_answer():
    assert trim_yield.mean_area(Fixed([1.0, -1.0]), math.log(2), 2) == pytest.approx(math.log(1.25))


def test_chain_factor_of_series_units():
    assert trim_yield.chain_factor(Fixed([1.0, -1.0]), 0.1, 2, 1) == pytest.approx(1.0)
    assert trim_yield.chain_factor(Fixed([1.0, 1.0]), 0.1, 2, 1) == pytest.approx(1.1)


def test_chain_factor_of_parallel_units():
    assert trim_yield.chain_factor(Fixed([1.0, -1.0]), 0.1, 1, 2) == pytest.approx((1 / (1 / 1.1 + 1 / 0.9)) / 0.5)


def test_read_sigmas_known_answer(tmp_path):
    sigmas = trim_yield.read_sigmas(write_sigmas(tmp_path))
    assert np.polyval(sigmas["npn_ln_is"], 0.5) == pytest.approx(0.1)
    assert np.polyval(sigmas["mirror_current_rel"], 0.0) == pytest.approx(1.5e-3)
    assert np.polyval(sigmas["mirror_current_rel"], -0.67) == pytest.approx(2e-3)


@pytest.mark.parametrize("changes", [{"clamp_offset_v": [3e-4, 3e-4]}, {"nb_offset_v": [1e-3, -1e-3, 1e-3]}, {"pb_current_rel": [1e-3, None, 1e-3]}, {"temps_c": [27]}])
def test_read_sigmas_refuses_bad_entries(tmp_path, changes):
    with pytest.raises((trim_yield.YieldError, TypeError, ValueError)):
        trim_yield.read_sigmas(write_sigmas(tmp_path, **changes))


def test_read_sigmas_refuses_a_missing_source(tmp_path):
    data = dict(SIGMAS)
    del data["r_unit_rel"]
    path = tmp_path / "sigmas.json"
    path.write_text(json.dumps(data))
    with pytest.raises(trim_yield.YieldError, match="r_unit_rel"):
        trim_yield.read_sigmas(path)


def test_read_sigmas_refuses_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{npn_ln_is: 0.1")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_sigmas(garbled)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_sigmas(tmp_path / "absent.json")


def test_nominal_die_trims_near_mid_scale():
    row = trim_yield.trim_die(IDEAL, trim_yield.Draw())
    assert row["in_range"] == 1
    assert 0 <= row["code"] <= 31
    assert abs(row["ideal_code"] - row["code"]) <= 0.5
    assert row["tc_ppm"] > 0


def test_dice_repeat_with_the_seed(tmp_path):
    sigmas = trim_yield.read_sigmas(write_sigmas(tmp_path))
    first = trim_yield.dice(IDEAL, sigmas, count=5, seed=3)
    assert first == trim_yield.dice(IDEAL, sigmas, count=5, seed=3)
    assert first != trim_yield.dice(IDEAL, sigmas, count=5, seed=4)


def test_spread_grows_with_the_area_sigma(tmp_path):
    narrow = trim_yield.summary(trim_yield.dice(IDEAL, trim_yield.read_sigmas(write_sigmas(tmp_path, npn_ln_is=[0.05] * 3)), count=60))
    wide = trim_yield.summary(trim_yield.dice(IDEAL, trim_yield.read_sigmas(write_sigmas(tmp_path, npn_ln_is=[0.2] * 3)), count=60))
    assert wide["untrimmed_sigma_mv"] > 2 * narrow["untrimmed_sigma_mv"]


def rows(tc, in_range=None):
    in_range = in_range or [1] * len(tc)
    return [{"tc_ppm": value, "untrimmed_v": 1.2, "in_range": flag, "code": 16, "ideal_code": 16.0} for value, flag in zip(tc, in_range)]


def test_summary_known_answer():
    tc = [5.0] * 59 + [25.0]
    result = trim_yield.summary(rows(tc, [1] * 58 + [0, 1]))
    assert result["tc_within_limit"] == pytest.approx(59 / 60)
    assert result["in_range"] == pytest.approx(59 / 60)
    assert result["worst_of_first_30_ppm"] == 5.0
    assert result["worst_of_30_groups"] == [5.0, 25.0]
    assert result["tc_max_ppm"] == 25.0


def test_summary_worst_in_either_order():
    forward = trim_yield.summary(rows([1.0, 9.0] + [2.0] * 28))
    backward = trim_yield.summary(rows([9.0, 1.0] + [2.0] * 28))
    assert forward["worst_of_first_30_ppm"] == backward["worst_of_first_30_ppm"] == 9.0


def test_summary_refuses_no_dice():
    with pytest.raises(trim_yield.YieldError):
        trim_yield.summary([])


def test_breakdown_isolates_each_source(tmp_path):
    sigmas = trim_yield.read_sigmas(write_sigmas(tmp_path, r_unit_rel=[0.0] * 3))
    result = trim_yield.breakdown(IDEAL, sigmas, count=40)
    assert set(result) == set(trim_yield.SOURCES)
    assert result["r_unit_rel"]["untrimmed_sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["npn_ln_is"]["untrimmed_sigma_mv"] > 2 * result["clamp_offset_v"]["untrimmed_sigma_mv"]


def test_trim_range_spans_31_steps():
    result = trim_yield.trim_range(IDEAL)
    step = IDEAL.output_current(27.0) * 0.5 * IDEAL.trim.at(27.0)
    assert result["lsb_mv"] == pytest.approx(step * 1e3, rel=0.02)
    assert result["vref_code31_v"] > result["vref_code0_v"]
