import math

import numpy as np
import pytest

from wraref.measure import (
    MeasureError,
    bow_mv,
    box_tc_ppm,
    ideal_trim,
    integrated_noise,
    phase_margin,
    read_wrdata,
    settle_time,
    tian_return_ratio,
    unity_gain_frequency,
)

NAN = float("nan")


# box-method tc

def test_box_tc_known_answer():
    temps = [-40.0, 27.0, 125.0]
    volts = [1.000, 1.002, 0.999]
    expected = 0.003 / ((3.001 / 3) * 165.0) * 1e6
    assert expected == pytest.approx(18.1757, abs=1e-4)
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-12)


def test_box_tc_ignores_point_order():
    temps = np.array([125.0, -40.0, 27.0, 85.0, 0.0])
    volts = np.array([1.0205, 1.0190, 1.0212, 1.0209, 1.0203])
    expected = (1.0212 - 1.0190) / (volts.mean() * 165.0) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-12)
    order = np.argsort(temps)
    assert box_tc_ppm(temps[order], volts[order]) == pytest.approx(expected, rel=1e-12)


def test_box_tc_rising_and_falling_agree():
    temps = np.array([-40.0, 125.0])
    assert box_tc_ppm(temps, [1.0, 1.00165]) == pytest.approx(
        box_tc_ppm(temps, [1.00165, 1.0]), rel=1e-12
    )
    assert box_tc_ppm(temps, [1.0, 1.00165]) == pytest.approx(
        0.00165 / (1.000825 * 165.0) * 1e6, rel=1e-12
    )


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([], []),
        ([27.0], [1.02]),
        ([-40.0, 27.0], [1.02]),
        ([-40.0, NAN, 125.0], [1.02, 1.02, 1.02]),
        ([-40.0, 27.0, 125.0], [1.02, float("inf"), 1.02]),
        ([27.0, 27.0], [1.02, 1.03]),
        ([-40.0, 125.0], [0.0, 0.0]),
        ([-40.0, 125.0], [-1.0, -1.01]),
        ([-40.0, 125.0], [None, 1.02]),
        ([-40.0, 125.0], ["1.02", "1.03"]),
        ([[-40.0, 125.0]], [[1.02, 1.03]]),
    ],
)
def test_box_tc_bad_input_raises(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


# settling

def test_settle_time_exponential_rise_and_fall():
    tau = 2e-6
    t = np.linspace(0.0, 20 * tau, 20001)
    rise = 1.2 * (1 - np.exp(-t / tau))
    fall = 1.2 * (1 + np.exp(-t / tau))
    assert settle_time(t, rise, 1.2) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert settle_time(t, fall, 1.2) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert settle_time(t, rise, 1.2, band=0.02) == pytest.approx(tau * math.log(50), rel=1e-4)


def test_settle_time_upper_edge_interpolation():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.5, 1.005, 1.005, 1.0]
    assert settle_time(t, v, 1.0) == pytest.approx(1.0 + 0.49 / 0.495, rel=1e-12)


def test_settle_time_lower_edge_interpolation():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [1.0, 1.0, 0.5, 0.995, 1.0]
    assert settle_time(t, v, 1.0) == pytest.approx(2.0 + 0.49 / 0.495, rel=1e-12)


def test_settle_time_takes_the_last_exit():
    # passes through the band on the way up, overshoots, rings back in
    t = np.arange(8.0)
    v = [0.0, 1.0, 1.3, 1.0, 0.9, 1.0, 1.0, 1.0]
    assert settle_time(t, v, 1.0) == pytest.approx(4.0 + 0.09 / 0.1, rel=1e-12)


def test_settle_time_inside_from_start():
    t = [5e-6, 6e-6, 7e-6]
    assert settle_time(t, [1.0, 1.005, 0.995], 1.0) == 5e-6


def test_settle_time_negative_final():
    t = [0.0, 1.0, 2.0]
    v = [0.0, -0.5, -1.0]
    assert settle_time(t, v, -1.0) == pytest.approx(1.0 + 0.49 / 0.5, rel=1e-12)


@pytest.mark.parametrize(
    "t, v, final, band",
    [
        ([], [], 1.0, 0.01),
        ([0.0], [1.0], 1.0, 0.01),
        ([0.0, 1.0, 2.0], [0.0, 0.5], 1.0, 0.01),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 1.0, 0.01),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], 1.0, 0.01),
        ([0.0, 1.0, 2.0], [0.0, NAN, 1.0], 1.0, 0.01),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], NAN, 0.01),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], None, 0.01),
        ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0, 0.01),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, -0.01),
    ],
)
def test_settle_time_bad_input_raises(t, v, final, band):
    with pytest.raises(MeasureError):
        settle_time(t, v, final, band)


def test_settle_time_ending_outside_band_raises():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="undecided"):
        settle_time(t, 1 - np.exp(-t), 1.0)
    with pytest.raises(MeasureError, match="undecided"):
        settle_time(t, np.full(11, 1.0) + 0.02 * (t == 1.0), 1.0)


# phase margin

def test_phase_margin_single_pole():
    gain = 100.0
    freq = np.logspace(0, 6, 601)
    T = gain / (1 + 1j * freq / 1e3)
    crossing = 1e3 * math.sqrt(gain**2 - 1)
    assert unity_gain_frequency(freq, T) == pytest.approx(crossing, rel=2e-4)
    expected = 180.0 - math.degrees(math.atan(math.sqrt(gain**2 - 1)))
    assert phase_margin(freq, T) == pytest.approx(expected, abs=0.01)


def test_phase_margin_three_poles_is_negative():
    # phase passes -180 degrees before |T| falls to 1
    freq = np.logspace(0, 6, 601)
    T = 100.0 / (1 + 1j * freq / 1e3) ** 3
    x = math.sqrt(100.0 ** (2 / 3) - 1)
    assert unity_gain_frequency(freq, T) == pytest.approx(1e3 * x, rel=2e-4)
    expected = 180.0 - 3 * math.degrees(math.atan(x))
    assert expected == pytest.approx(-52.7, abs=0.1)
    assert phase_margin(freq, T) == pytest.approx(expected, abs=0.05)


def test_phase_margin_uses_the_first_crossing():
    freq = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = np.array([10.0, 2.0, 0.5, 3.0, 0.1])
    phase = np.radians([-10.0, -30.0, -60.0, -100.0, -170.0])
    T = magnitude * np.exp(1j * phase)
    assert unity_gain_frequency(freq, T) == pytest.approx(10**1.5, rel=1e-12)
    assert phase_margin(freq, T) == pytest.approx(135.0, abs=1e-9)


def test_phase_margin_rejects_inverted_return_ratio():
    freq = np.logspace(0, 6, 601)
    T = 100.0 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 2e5))
    assert 0 < phase_margin(freq, T) < 90
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(freq, -T)


@pytest.mark.parametrize(
    "freq, T, message",
    [
        ([1.0, 10.0, 100.0], [0.9, 0.5, 0.1], "lowest frequency"),
        ([1.0, 10.0, 100.0], [1.0, 0.5, 0.1], "lowest frequency"),
        ([1.0, 10.0, 100.0], [100.0, 50.0, 2.0], "never"),
        ([1.0, 10.0, 100.0], [-100.0, -5.0, -0.1], "negative feedback"),
        ([1.0, 100.0, 10.0], [100.0, 5.0, 0.1], "increasing"),
        ([0.0, 10.0, 100.0], [100.0, 5.0, 0.1], "positive"),
        ([1.0, 10.0, 100.0], [100.0, NAN, 0.1], "NaN"),
        ([1.0, 10.0], [100.0, 5.0, 0.1], "lengths"),
        ([1.0], [100.0], "at least"),
        ([], [], "at least"),
    ],
)
def test_phase_margin_bad_input_raises(freq, T, message):
    with pytest.raises(MeasureError, match=message):
        phase_margin(np.array(freq), np.array(T, dtype=complex))


# tian probe, algebra only

def _probe_runs(admittance):
    # two-port admittance of the loop seen from the cut: [ix, iy] = Y [vx, vy]
    # with ix, iy the currents leaving x and y into the circuit
    y11, y12, y21, y22 = admittance
    system = np.array([[y11, y12, 1], [y21, y22, -1], [1, -1, 0]], dtype=complex)
    v_x, v_y, _ = np.linalg.solve(system, [0, 0, 1])
    _, _, i_probe = np.linalg.solve(system, [1, 0, 0])
    return v_x, v_y, i_probe


def test_tian_voltage_driven_loop():
    # transconductance gm from y into x, conductances g at x and load at y
    gm, g, load = 0.1, 1e-3, 4e-3
    v_x, v_y, i_probe = _probe_runs((g, gm, 0.0, load))
    T = tian_return_ratio([v_x], [v_y], [i_probe])
    assert T[0] == pytest.approx(gm / (g + load), rel=1e-12)
    assert T[0] == pytest.approx(20.0, rel=1e-12)


def test_tian_current_driven_loop():
    # current gain beta from the low-impedance input y back into x
    beta, g, load = 30.0, 1e-6, 1e-2
    v_x, v_y, i_probe = _probe_runs((g, beta * load, 0.0, load))
    T = tian_return_ratio([v_x], [v_y], [i_probe])
    assert T[0] == pytest.approx(beta * load / (load + g), rel=1e-9)
    assert abs(T[0] - 30.0) < 0.01


def test_tian_passive_network_has_no_loop_gain():
    v_x, v_y, i_probe = _probe_runs((3e-3 + 1e-3j, -1e-3, -1e-3, 2e-3))
    assert abs(tian_return_ratio([v_x], [v_y], [i_probe])[0]) < 1e-12


def test_tian_swapped_runs_give_wrong_answer():
    gm, g, load = 0.1, 1e-3, 4e-3
    v_x, v_y, i_probe = _probe_runs((g, gm, 0.0, load))
    assert abs(tian_return_ratio([v_y], [v_x], [i_probe])[0] - 20.0) > 1.0


@pytest.mark.parametrize(
    "v_x, v_y, i_probe",
    [
        ([], [], []),
        ([1.0, 0.5], [0.0], [0.1]),
        ([NAN], [0.0], [0.1]),
        ([1.0], [0.0], [complex(0, float("inf"))]),
        ([1.0], [0.0], [0.0]),
        (["1"], [0.0], [0.1]),
    ],
)
def test_tian_bad_input_raises(v_x, v_y, i_probe):
    with pytest.raises(MeasureError):
        tian_return_ratio(v_x, v_y, i_probe)


# integrated noise

def test_white_noise_known_answer():
    freq = np.logspace(0, 6, 61)
    density = np.full(freq.size, 100e-9)
    expected = 100e-9 * math.sqrt(1e5 - 10.0)
    assert expected == pytest.approx(31.6212e-6, rel=1e-5)
    assert integrated_noise(freq, density, 10.0, 1e5) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_known_answer():
    freq = np.logspace(1, 5, 41)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(1e4))
    assert integrated_noise(freq, density, 10.0, 1e5) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points():
    freq = np.logspace(0, 6, 7)
    density = np.full(freq.size, 1e-6)
    expected = 1e-6 * math.sqrt(5e4 - 30.0)
    assert integrated_noise(freq, density, 30.0, 5e4) == pytest.approx(expected, rel=1e-9)
    assert integrated_noise(freq, density, 30.0, 5e4) != pytest.approx(
        integrated_noise(freq, density, 10.0, 1e5), rel=0.01
    )


def test_mixed_noise_close_to_analytic():
    freq = np.logspace(1, 5, 81)
    white, corner = 50e-9, 1e3
    density = white * np.sqrt(1 + corner / freq)
    expected = white * math.sqrt((1e5 - 10.0) + corner * math.log(1e4))
    assert integrated_noise(freq, density, 10.0, 1e5) == pytest.approx(expected, rel=1e-3)


def test_zero_density_segments():
    freq = np.array([10.0, 20.0, 30.0, 40.0])
    density = np.array([0.0, 0.0, 1e-6, 1e-6])
    expected = math.sqrt(0.5 * 1e-12 * 10.0 + 1e-12 * 10.0)
    assert integrated_noise(freq, density, 10.0, 40.0) == pytest.approx(expected, rel=1e-12)


def test_log_sweep_end_rounding_is_accepted():
    freq = np.logspace(1, 5, 41)
    freq[-1] = 99999.99999999
    density = np.full(freq.size, 1e-7)
    assert integrated_noise(freq, density, 10.0, 1e5) == pytest.approx(
        1e-7 * math.sqrt(1e5 - 10.0), rel=1e-9
    )


@pytest.mark.parametrize(
    "freq, density, f_low, f_high, message",
    [
        ([10.0, 100.0], [1e-7, 1e-7], 1.0, 100.0, "cover"),
        ([10.0, 100.0], [1e-7, 1e-7], 10.0, 1e3, "cover"),
        ([10.0, 100.0], [1e-7, 1e-7], 100.0, 10.0, "reversed"),
        ([10.0, 100.0], [1e-7, 1e-7], 50.0, 50.0, "empty"),
        ([100.0, 10.0], [1e-7, 1e-7], 10.0, 100.0, "increasing"),
        ([10.0, 100.0], [1e-7, -1e-7], 10.0, 100.0, "negative"),
        ([10.0, 100.0], [1e-7, NAN], 10.0, 100.0, "NaN"),
        ([10.0, 100.0], [1e-7, 1e-7, 1e-7], 10.0, 100.0, "lengths"),
        ([], [], 10.0, 100.0, "at least"),
        ([0.0, 100.0], [1e-7, 1e-7], 10.0, 100.0, "positive"),
        ([10.0, 100.0], [1e-7, 1e-7], NAN, 100.0, "finite"),
    ],
)
def test_integrated_noise_bad_input_raises(freq, density, f_low, f_high, message):
    with pytest.raises(MeasureError, match=message):
        integrated_noise(freq, density, f_low, f_high)


# wrdata reader on hand-made files

def test_read_wrdata_layouts(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(
        " 1.0  0.5 -0.25  1.0  2.0  0.0 \n"
        " 2.0  0.4 -0.30  2.0  1.0  1.0 \n"
    )
    single = tmp_path / "single.txt"
    single.write_text(
        " frequency  v(a)  v(a)  i(v1)  i(v1) \n"
        " 1.0  0.5 -0.25  2.0  0.0 \n"
        " 2.0  0.4 -0.30  1.0  1.0 \n"
    )
    for path in (repeated, single):
        scale, (first, second) = read_wrdata(path, 2, complex_values=True)
        np.testing.assert_array_equal(scale, [1.0, 2.0])
        np.testing.assert_array_equal(first, [0.5 - 0.25j, 0.4 - 0.3j])
        np.testing.assert_array_equal(second, [2.0, 1.0 + 1.0j])

    scale, columns = read_wrdata(single, 4)
    assert len(columns) == 4
    np.testing.assert_array_equal(columns[0], [0.5, 0.4])
    np.testing.assert_array_equal(columns[1], [-0.25, -0.30])
    np.testing.assert_array_equal(columns[3], [0.0, 1.0])


@pytest.mark.parametrize(
    "text, count, complex_values, message",
    [
        ("", 1, False, "no data"),
        ("\n\n", 1, False, "no data"),
        (" time v(a)\n", 1, False, "no data"),
        (" 0.0 1.0 2.0\n", 1, False, "columns"),
        (" 0.0 1.0\n 1.0 1.0 3.0\n", 1, False, "row 2"),
        (" 0.0 1.0\n 1.0 abc\n", 1, False, "not numeric"),
        (" 0.0 1.0\n 1.0 nan\n", 1, False, "NaN"),
        (" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.5 2.0\n", 2, False, "scale"),
        (" time v(a) v(b)\n 0.0 1.0 0.0 2.0\n", 2, False, "names"),
        (" 0.0 1.0 0.0\n", 2, True, "columns"),
    ],
)
def test_read_wrdata_garbled_raises(tmp_path, text, count, complex_values, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, count, complex_values=complex_values)


@pytest.mark.parametrize("count", [0, -1, 1.0, True, None])
def test_read_wrdata_bad_count_raises(tmp_path, count):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 1.0\n")
    with pytest.raises(MeasureError, match="count"):
        read_wrdata(path, count)


# bow

TEMPS = np.arange(-40.0, 126.0, 5.0)


def _parabola(temps, curvature):
    return 1.02 + curvature * (np.asarray(temps) - 42.5) ** 2


def test_bow_parabola_matches_discrete_least_squares():
    volts = _parabola(TEMPS, 2e-7)
    slope, offset = np.polyfit(TEMPS, volts, 1)
    residual = volts - (offset + slope * TEMPS)
    expected = -np.ptp(residual) * 1e3
    assert expected == pytest.approx(-1.3603, abs=1e-3)
    assert bow_mv(TEMPS, volts) == pytest.approx(expected, rel=1e-9)


def test_bow_parabola_on_fine_grid_is_c_h_squared():
    temps = np.linspace(-40.0, 125.0, 16501)
    assert bow_mv(temps, _parabola(temps, 2e-7)) == pytest.approx(-2e-7 * 82.5**2 * 1e3, rel=1e-9)
    assert bow_mv(temps, _parabola(temps, -2e-7)) == pytest.approx(2e-7 * 82.5**2 * 1e3, rel=1e-9)


def test_bow_ignores_point_order():
    volts = _parabola(TEMPS, 2e-7) + 3e-5 * TEMPS
    expected = bow_mv(TEMPS, volts)
    assert bow_mv(TEMPS[::-1], volts[::-1]) == pytest.approx(expected, rel=1e-12)
    shuffle = np.random.default_rng(7).permutation(TEMPS.size)
    assert bow_mv(TEMPS[shuffle], volts[shuffle]) == pytest.approx(expected, rel=1e-12)


def test_bow_cap_is_positive_and_cup_negative():
    cap = bow_mv(TEMPS, _parabola(TEMPS, -1e-7) - 2e-5 * TEMPS)
    cup = bow_mv(TEMPS, _parabola(TEMPS, 1e-7) + 2e-5 * TEMPS)
    assert cap > 0.5
    assert cup < -0.5
    assert cap == pytest.approx(-cup, rel=1e-9)


def test_bow_scales_with_curvature():
    single = bow_mv(TEMPS, _parabola(TEMPS, 1e-7))
    double = bow_mv(TEMPS, _parabola(TEMPS, 2e-7))
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert single == pytest.approx(-0.68015, abs=1e-3)


def test_bow_of_a_line_is_zero():
    assert bow_mv(TEMPS, 1.02 + 4e-5 * TEMPS) == pytest.approx(0.0, abs=1e-9)


def test_bow_of_an_asymmetric_curve():
    # three points, the line through the ends passes 1 mV above the middle one
    temps = [0.0, 50.0, 100.0]
    volts = [1.0, 1.0, 1.002]
    # residuals of the least-squares line are +1/3, -2/3, +1/3 of 1 mV
    assert bow_mv(temps, volts) == pytest.approx(-1.0, rel=1e-9)
    assert bow_mv(temps, [1.002, 1.002, 1.0]) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([], []),
        ([-40.0, 125.0], [1.02, 1.03]),
        ([-40.0, 27.0, 125.0], [1.02, 1.03]),
        ([-40.0, 27.0, 125.0, 85.0], [1.02, 1.03, 1.02]),
        ([-40.0, NAN, 125.0], [1.02, 1.03, 1.02]),
        ([-40.0, 27.0, 125.0], [1.02, NAN, 1.02]),
        ([-40.0, 27.0, 125.0], [1.02, float("inf"), 1.02]),
        ([-40.0, 27.0, 125.0], ["1.02", "1.03", "1.02"]),
        (["-40", "27", "125"], [1.02, 1.03, 1.02]),
        ([-40.0, 27.0, 125.0], [1.02, None, 1.02]),
        ([27.0, 27.0, 27.0], [1.02, 1.03, 1.04]),
        ([-40.0, -40.0, 125.0], [1.02, 1.03, 1.04]),
        ([[-40.0, 27.0, 125.0]], [[1.02, 1.03, 1.02]]),
    ],
)
def test_bow_bad_input_raises(temps, volts):
    with pytest.raises(MeasureError):
        bow_mv(temps, volts)


# ideal trim

def _trim_curves():
    # 2 mV per LSB at 27 C from code 12 to code 20, and a steeper slope at code 20
    low = 1.010 + 2e-5 * (TEMPS - 27.0)
    high = 1.026 + 3e-5 * (TEMPS - 27.0)
    return low, high


def test_ideal_trim_known_answer():
    low, high = _trim_curves()
    code, volts = ideal_trim(TEMPS, 12, low, 20, high, 1.0218)
    assert code == pytest.approx(17.9, abs=1e-9)
    fraction = 5.9 / 8
    assert volts[-1] == pytest.approx(1.0218 + (2e-5 + fraction * 1e-5) * 98.0, rel=1e-12)
    assert volts[0] == pytest.approx(1.0218 - (2e-5 + fraction * 1e-5) * 67.0, rel=1e-12)


def test_ideal_trim_codes_in_either_order_agree():
    low, high = _trim_curves()
    forward = ideal_trim(TEMPS, 12, low, 20, high, 1.0218)
    backward = ideal_trim(TEMPS, 20, high, 12, low, 1.0218)
    assert forward[0] == pytest.approx(backward[0], rel=1e-12)
    np.testing.assert_allclose(forward[1], backward[1], rtol=1e-12)


def test_ideal_trim_falling_slope_and_extrapolation():
    low, high = _trim_curves()
    code, _ = ideal_trim(TEMPS, 12, high, 20, low, 1.0218)
    assert code == pytest.approx(14.1, abs=1e-9)
    code, _ = ideal_trim(TEMPS, 12, low, 20, high, 1.030)
    assert code == pytest.approx(22.0, abs=1e-9)
    code, _ = ideal_trim(TEMPS, 12, low, 20, high, 1.000)
    assert code == pytest.approx(7.0, abs=1e-9)


def test_ideal_trim_hits_the_target_at_27c():
    # curved, so 27 C lies between grid points of different slope
    low = _parabola(TEMPS, 1e-7) - 0.012
    high = _parabola(TEMPS, 1.5e-7) + 0.004
    shuffle = np.random.default_rng(3).permutation(TEMPS.size)
    code, volts = ideal_trim(TEMPS[shuffle], 12, low[shuffle], 20, high[shuffle], 1.0218)
    order = np.argsort(TEMPS[shuffle])
    assert np.interp(27.0, TEMPS[shuffle][order], volts[order]) == pytest.approx(1.0218, abs=1e-12)

    # linear interpolation between 25 C and 30 C, not the exact curve
    at_low = 0.4 * low[TEMPS == 30.0][0] + 0.6 * low[TEMPS == 25.0][0]
    at_high = 0.4 * high[TEMPS == 30.0][0] + 0.6 * high[TEMPS == 25.0][0]
    assert code == pytest.approx(12 + 8 * (1.0218 - at_low) / (at_high - at_low), rel=1e-12)

    # the trimmed curve keeps the order of the points given
    fraction = (code - 12) / 8
    np.testing.assert_allclose(volts, (low + fraction * (high - low))[shuffle], rtol=1e-12)


@pytest.mark.parametrize(
    "temps, code_a, volts_a, code_b, volts_b, target",
    [
        ([-40.0, 125.0], 12, [1.00, 1.01], 12, [1.02, 1.03], 1.0218),
        ([-40.0, 125.0], 12, [1.00, 1.01], 20, [1.00, 1.01], 1.0218),
        ([30.0, 125.0], 12, [1.00, 1.01], 20, [1.02, 1.03], 1.0218),
        ([-40.0, 25.0], 12, [1.00, 1.01], 20, [1.02, 1.03], 1.0218),
        ([-40.0, -40.0, 125.0], 12, [1.00, 1.00, 1.01], 20, [1.02, 1.02, 1.03], 1.0218),
        ([-40.0, 125.0], 12, [1.00, NAN], 20, [1.02, 1.03], 1.0218),
        ([-40.0, 125.0], NAN, [1.00, 1.01], 20, [1.02, 1.03], 1.0218),
        ([-40.0, 125.0], "12", [1.00, 1.01], 20, [1.02, 1.03], 1.0218),
        ([-40.0, 125.0], 12, [1.00, 1.01], 20, [1.02, 1.03], None),
        ([-40.0, 125.0], 12, [1.00, 1.01], 20, [1.02, 1.03, 1.04], 1.0218),
        ([-40.0, 125.0], 12, ["1.00", "1.01"], 20, [1.02, 1.03], 1.0218),
        ([27.0], 12, [1.00], 20, [1.02], 1.0218),
    ],
)
def test_ideal_trim_bad_input_raises(temps, code_a, volts_a, code_b, volts_b, target):
    with pytest.raises(MeasureError):
        ideal_trim(temps, code_a, volts_a, code_b, volts_b, target)
