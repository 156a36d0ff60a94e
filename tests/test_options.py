import math

import numpy as np
import pytest
from test_trim_yield import IDEAL

from wraref import options
from wraref.design import CODE_MID, VTARGET

DRAWN = options.Option("drawn", 4, 96, 2, 2, 2000, 2.0, 40.0)


def test_trim_segments_double_bit_by_bit():
    counts = options.counts_for(DRAWN, 12, 26, 30, 196, 0.5)
    assert [counts.ratio(name) for name in options.TRIM_BITS] == [0.5, 1.0, 2.0, 4.0, 8.0]
    assert counts.q0 == 4 and counts.q1 == 96 and counts.qb == 2


@pytest.mark.parametrize("area, factor", [(2000, 1.0), (8000, 0.5), (500, 2.0)])
def test_clamp_sigma_goes_as_one_over_root_area(area, factor):
    sigmas = {"clamp_offset_v": np.array([0.0, 0.0, 1e-4]), "npn_ln_is": np.array([0.0, 0.0, 0.1])}
    option = options.Option("x", 4, 96, 2, 2, area, 2.0)
    scaled = options.scaled_sigmas(sigmas, option)
    assert scaled["clamp_offset_v"][-1] == pytest.approx(1e-4 * factor)
    assert scaled["npn_ln_is"][-1] == 0.1


@pytest.mark.parametrize("width, factor", [(40.0, 1.0), (20.0, 2.0), (80.0, 0.5)])
def test_switch_resistance_goes_as_one_over_width(width, factor):
    option = options.Option("x", 4, 96, 2, 2, 2000, 2.0, width)
    assert options.with_switch(IDEAL, option).switch.r27 == pytest.approx(50.0 * factor)


def test_solved_design_sits_at_the_target_with_its_step():
    counts = options.solve(DRAWN, IDEAL)
    assert counts.ratio("R0") == pytest.approx(12.0)
    model = options.replace(IDEAL, counts=counts)
    assert float(model.vref(27.0, CODE_MID)) == pytest.approx(VTARGET, abs=1e-6)
    step = (float(model.vref(27.0, 31)) - float(model.vref(27.0, 0))) / 31
    assert step == pytest.approx(2.0e-3, rel=0.1)


def test_solved_r0_follows_the_emitter_ratio():
    wide = options.solve(options.Option("8:64", 8, 64, 2, 4, 2000, 2.0), IDEAL)
    assert wide.ratio("R0") == pytest.approx(12.0 * math.log(8) / math.log(24))
