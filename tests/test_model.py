import math

import numpy as np
import pytest

from wraref.model import CHAINS, BOLTZMANN, Draw, Loop, Model, ModelError, Noise, Npn, Quadratic, Resistor, Switch, settle

IDEAL = Npn(ln_is=math.log(1e-17), nf=1.0, tnf=0.0, ea=1.1, xis=3.0, re=0.0, ln_base_share=-50.0, ln_leak=-80.0, leak_ea=1.2)
UNIT = Resistor(3430.0, -2.3e-3, 2.1e-6)
TRIM = Resistor(1970.0, -2.2e-3, 2.0e-6)
SHORT = Switch(1e-9, 0.0, 0.0)
ZERO = Loop(**{name: (0.0,) for name in ("mirror_a", "mirror_o", "clamp_offset", "bias_offset", "copy_error", "buffer_offset")})


def vt(celsius):
    return BOLTZMANN * (celsius + 273.15)


def ideal_model(loop=ZERO, switch=SHORT):
    return Model(IDEAL, UNIT, TRIM, switch, loop)


# npn units

def test_vbe_known_answer():
    assert IDEAL.vbe(1e-6, 27.0) == pytest.approx(vt(27.0) * math.log(1e-6 / 1e-17), abs=1e-9)


def test_vbe_of_parallel_units_and_area():
    single = IDEAL.vbe(1e-6, 27.0)
    assert IDEAL.vbe(8e-6, 27.0, units=8) == pytest.approx(single, abs=1e-9)
    assert IDEAL.vbe(1e-6, 27.0, ln_area=math.log(2)) == pytest.approx(single - vt(27.0) * math.log(2), abs=1e-9)


def test_vbe_falls_with_temperature():
    assert IDEAL.vbe(1e-6, 125.0) < IDEAL.vbe(1e-6, 27.0) < IDEAL.vbe(1e-6, -40.0)


def test_vbe_refuses_no_current():
    with pytest.raises(ModelError):
        IDEAL.vbe(0.0, 27.0)


def test_leakage_raises_vbe_when_hot_only():
    leaky = Npn(**{**IDEAL.__dict__, "ln_leak": math.log(1e-15)})
    assert leaky.vbe(1e-6, 27.0) == pytest.approx(IDEAL.vbe(1e-6, 27.0), abs=1e-6)
    assert IDEAL.vbe(1e-9, 125.0) - leaky.vbe(1e-9, 125.0) > 1e-3


def test_current_inverts_vbe():
    currents = np.array([0.1e-6, 1e-6, 3e-6])
    temps = np.array([-40.0, 27.0, 125.0])
    assert IDEAL.current(IDEAL.vbe(currents, temps, units=2), temps, units=2) == pytest.approx(currents, rel=1e-6)


def test_npn_fit_recovers_a_known_unit():
    truth = Npn(ln_is=math.log(1.1e-17), nf=1.02, tnf=1.6e-4, ea=1.06, xis=2.2, re=25.0, ln_base_share=math.log(0.005), ln_leak=math.log(5e-16), leak_ea=1.2)
    currents = np.array([0.1e-6, 0.3e-6, 1e-6, 3e-6])
    temps = np.arange(-40.0, 126.0, 15.0)
    fitted, residual = Npn.fit(currents, temps, truth.vbe(currents[:, None], temps[None, :]))
    assert residual < 1e-6
    assert fitted.vbe(1.5e-6, 80.0) == pytest.approx(truth.vbe(1.5e-6, 80.0), abs=2e-6)


def test_npn_fit_refuses_a_short_table():
    with pytest.raises(ModelError):
        Npn.fit([1e-6, 2e-6], [27.0, 50.0, 80.0], np.zeros((2, 2)))


def test_npn_fit_refuses_nan():
    with pytest.raises(ModelError):
        Npn.fit([1e-6, 2e-6], [27.0, 80.0], np.array([[0.6, 0.5], [0.61, np.nan]]))


# resistors and switches

def test_quadratic_fit_recovers_coefficients():
    temps = np.array([-40.0, 0.0, 27.0, 80.0, 125.0])
    fitted = Quadratic.fit(temps, UNIT.at(temps))
    assert (fitted.r27, fitted.tc1, fitted.tc2) == pytest.approx((3430.0, -2.3e-3, 2.1e-6), rel=1e-9)


@pytest.mark.parametrize("temps, values", [([0.0, 27.0], [1.0, 2.0]), ([0.0, 27.0, 80.0], [1.0, 2.0, float("nan")]), ([0.0, 27.0, 80.0], [1.0, 2.0])])
def test_quadratic_fit_refuses_bad_readings(temps, values):
    with pytest.raises(ModelError):
        Quadratic.fit(temps, values)


def test_chains_follow_the_unit_table():
    assert CHAINS["R0"] == 12 and CHAINS["R2a"] == 26 and CHAINS["R2b"] == 30 and CHAINS["RB"] == 196 and CHAINS["RT0"] == 0.5
    assert UNIT.chain("R0", 27.0) == pytest.approx(12 * 3430.0)


def test_trim_chains_use_the_trim_unit():
    model = ideal_model()
    assert model.chain("RT4", 27.0, Draw()) == pytest.approx(8 * 1970.0)
    assert model.chain("R2a", 27.0, Draw()) == pytest.approx(26 * 3430.0)


def test_trim_resistance_adds_high_bits_only():
    model = ideal_model()
    unit = TRIM.at(27.0)
    assert model.trim_resistance(0, 27.0) == pytest.approx(0.0, abs=1e-6)
    assert model.trim_resistance(31, 27.0) == pytest.approx(15.5 * unit)
    assert model.trim_resistance(16, 27.0) == pytest.approx(8 * unit, rel=1e-9)
    assert model.trim_resistance(1, 27.0) == pytest.approx(0.5 * unit, rel=1e-9)


def test_trim_resistance_shunts_with_the_switch():
    model = ideal_model(switch=Switch(100.0, 0.0, 0.0))
    segment = 8 * TRIM.at(27.0)
    assert model.trim_resistance(15, 27.0) == pytest.approx(7.5 * TRIM.at(27.0) + segment * 100 / (segment + 100))


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_resistance_refuses_codes_out_of_range(code):
    with pytest.raises(ModelError):
        ideal_model().trim_resistance(code, 27.0)


# loops and vref

def test_core_current_is_delta_vbe_over_r0():
    expected = vt(27.0) * math.log(24) / (12 * 3430.0)
    assert ideal_model().core_current(27.0) == pytest.approx(expected, rel=1e-6)


def test_mirror_error_raises_the_core_current():
    loop = Loop(mirror_a=(0.01,), mirror_o=(0.0,), clamp_offset=(0.0,), bias_offset=(0.0,), copy_error=(0.0,), buffer_offset=(0.0,))
    expected = vt(27.0) * math.log(24 * 1.01) / (12 * 3430.0)
    assert ideal_model(loop).core_current(27.0) == pytest.approx(expected, rel=1e-6)


def test_clamp_offset_lowers_the_core_current():
    loop = Loop(mirror_a=(0.0,), mirror_o=(0.0,), clamp_offset=(1e-3,), bias_offset=(0.0,), copy_error=(0.0,), buffer_offset=(0.0,))
    expected = (vt(27.0) * math.log(24) - 1e-3) / (12 * 3430.0)
    assert ideal_model(loop).core_current(27.0) == pytest.approx(expected, rel=1e-6)


def test_bias_current_is_vbe_over_rb():
    model = ideal_model()
    current = model.bias_current(27.0)
    assert current * 196 * 3430.0 == pytest.approx(IDEAL.vbe(current, 27.0, units=2), rel=1e-6)


def test_vref_is_the_scaled_sum():
    model = ideal_model()
    output, tap = model.output_current(27.0), model.tap_current(27.0)
    unit = UNIT.at(27.0)
    expected = IDEAL.vbe(output + tap, 27.0, units=2) + output * (26 * unit + 8 * TRIM.at(27.0)) + (output + tap) * 30 * unit
    assert model.vref(27.0, 16) == pytest.approx(expected, rel=1e-9)


def test_buffer_offset_adds_to_the_core_output():
    loop = Loop(mirror_a=(0.0,), mirror_o=(0.0,), clamp_offset=(0.0,), bias_offset=(0.0,), copy_error=(0.0,), buffer_offset=(1e-3, -2e-4))
    model = ideal_model(loop)
    assert model.vref(127.0, 16) - model.core_output(127.0, 16) == pytest.approx(0.8e-3, abs=1e-12)
    assert model.vref(27.0, 16, Draw(buffer_offset=(-5e-4,))) - model.core_output(27.0, 16) == pytest.approx(-0.7e-3, abs=1e-12)


def test_vref_rises_one_lsb_a_code():
    model = ideal_model()
    step = model.output_current(27.0) * 0.5 * TRIM.at(27.0)
    assert model.vref(27.0, 17) - model.vref(27.0, 16) == pytest.approx(step, rel=1e-6)


def test_draw_moves_vref_the_right_way():
    model = ideal_model()
    nominal = model.vref(27.0, 16)
    assert model.vref(27.0, 16, Draw(ln_area_q1=math.log(1.1))) > nominal
    assert model.vref(27.0, 16, Draw(ln_area_q4=math.log(1.1))) < nominal
    assert model.vref(27.0, 16, Draw(resistors={"R0": 1.01})) < nominal


def test_loop_fit_reproduces_a_cubic():
    temps = np.arange(-40.0, 126.0, 5.0)
    x = (temps - 27.0) / 100.0
    terms = {"mirror_a": 1e-3 * x**3, "mirror_o": 2e-3 + 0 * x, "clamp_offset": 1e-5 * x, "bias_offset": 1e-4 * x**2, "copy_error": -1e-3 * x,
             "buffer_offset": 2e-4 - 1e-4 * x**2}
    loop = Loop.fit(temps, **terms)
    for name, values in terms.items():
        assert loop.at(name, temps) == pytest.approx(values, abs=1e-12)


def test_model_round_trip_and_missing_part():
    model = ideal_model()
    assert Model.from_dict(model.to_dict()).vref(27.0, 16) == pytest.approx(model.vref(27.0, 16))
    data = model.to_dict()
    del data["switch"]
    with pytest.raises(ModelError):
        Model.from_dict(data)


# noise

def test_white_noise_integrates_to_its_band():
    noise = Noise(white=1e-14, flicker=0.0, slope=1.0, pole=1e12)
    assert noise.integrated(10.0, 100e3) == pytest.approx(math.sqrt(1e-14 * (100e3 - 10.0)), rel=1e-6)


def test_flicker_noise_integrates_to_its_log():
    noise = Noise(white=0.0, flicker=1e-12, slope=1.0, pole=1e12)
    assert noise.integrated(10.0, 100e3) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-5)


def test_noise_fit_recovers_a_known_spectrum():
    truth = Noise(white=1.2e-13, flicker=1e-10, slope=1.04, pole=6e4)
    spots = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    fitted = Noise.fit(spots, np.sqrt(truth.density(spots)))
    assert fitted.integrated() == pytest.approx(truth.integrated(), rel=1e-4)
    assert fitted.pole == pytest.approx(6e4, rel=1e-3)


def test_noise_fit_refuses_too_few_spots():
    with pytest.raises(ModelError):
        Noise.fit([10.0, 100.0, 1e3], [1e-6, 5e-7, 4e-7])


def test_settle_refuses_a_step_that_never_converges():
    with pytest.raises(ModelError, match="swing"):
        settle(lambda current: -current, 1.0, "swing")
