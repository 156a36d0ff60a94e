import math
import numbers

import numpy as np


class MeasureError(ValueError):
    pass


def _array(name, values, minimum, complex_values=False):
    array = np.asarray(values)
    kinds = "iufc" if complex_values else "iuf"
    if array.dtype.kind not in kinds:
        wanted = "numbers" if complex_values else "real numbers"
        raise MeasureError(f"{name} must be {wanted}, got dtype {array.dtype}")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array.astype(complex if complex_values else float)


def _scalar(name, value):
    if isinstance(value, bool):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {number}")
    return number


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"lengths differ: {lengths}")


def _increasing(name, array):
    if not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name} must be strictly increasing")


def box_tc_ppm(temps, volts):
    """Box-method temperature coefficient in ppm/C.

    (Vmax - Vmin) / (Vmean * (Tmax - Tmin)) * 1e6, over all points in any order.
    """
    temps = _array("temps", temps, 2)
    volts = _array("volts", volts, 2)
    _same_length(temps=temps, volts=volts)

    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("temps must cover more than one temperature")
    mean = volts.mean()
    if mean <= 0:
        raise MeasureError(f"mean voltage must be positive, got {mean}")
    return float((volts.max() - volts.min()) / (mean * span) * 1e6)


def settle_time(t, v, final, band=0.01):
    """Time after which v stays within +-band*|final| of final to the end.

    The entry into the band is interpolated linearly between samples. The
    record must end inside the band, otherwise settling is undecided.
    """
    t = _array("t", t, 2)
    v = _array("v", v, 2)
    _same_length(t=t, v=v)
    _increasing("t", t)
    final = _scalar("final", final)
    band = _scalar("band", band)
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band}")
    tolerance = band * abs(final)
    if tolerance == 0:
        raise MeasureError("final is zero, so the band has no width")

    outside = np.abs(v - final) > tolerance
    if outside[-1]:
        raise MeasureError(
            f"record ends at {v[-1]} outside {final} +- {tolerance}, settling is undecided"
        )
    if not outside.any():
        return float(t[0])

    last = np.flatnonzero(outside)[-1]
    edge = final + tolerance if v[last] > final else final - tolerance
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def tian_return_ratio(v_x, v_y, i_probe):
    """Return ratio T of a loop from Tian's two AC runs.

    The loop is cut in one wire. Node ``x`` is the end driven by the loop
    output and node ``y`` is the end that leads on to the loop input. Two
    sources are placed in the cut, and nothing else changes::

        Vprobe x y dc 0 ac 1
        Iprobe 0 x dc 0 ac 0

    Run 1 is the AC sweep with the sources as written (voltage injection),
    saved with ``wrdata <file> v(x) v(y)``. Run 2 repeats the same sweep after
    ``alter @vprobe[acmag]=0`` and ``alter @iprobe[acmag]=1``, which injects
    1 A into node x, and is saved with ``wrdata <file> i(vprobe)``. ngspice
    counts i(vprobe) positive from x through the source to y.

    ``v_x`` and ``v_y`` are the complex voltages of run 1 and ``i_probe`` the
    complex current of run 2, on the same frequencies. The voltage amplitude
    cancels but the injected current must be exactly 1 A. T is positive at DC
    for negative feedback.
    """
    v_x = _array("v_x", v_x, 1, complex_values=True)
    v_y = _array("v_y", v_y, 1, complex_values=True)
    i_probe = _array("i_probe", i_probe, 1, complex_values=True)
    _same_length(v_x=v_x, v_y=v_y, i_probe=i_probe)

    # T = (Tv*Ti - 1) / (Tv + Ti + 2) with Tv = -vx/vy and Ti = (1 - i)/i,
    # multiplied out so that a loop with a high-impedance input (i = 0) does
    # not divide by zero
    injected = v_x - v_y
    numerator = i_probe * injected - v_x
    denominator = v_y - i_probe * injected
    if np.any(denominator == 0):
        raise MeasureError("T is unbounded at some frequency, check the probe")
    return numerator / denominator


def _unity_crossing(freq, T):
    freq = _array("freq", freq, 2)
    T = _array("T", T, 2, complex_values=True)
    _same_length(freq=freq, T=T)
    _increasing("freq", freq)
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")

    magnitude = np.abs(T)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    if T[0].real <= 0:
        raise MeasureError(
            "T is not positive at the lowest frequency, so either the loop is not "
            "negative feedback or the sweep starts too high"
        )
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("|T| never falls to 1 in the sweep")

    upper = below[0]
    lower = upper - 1
    phase = np.degrees(np.unwrap(np.angle(T[: upper + 1])))

    log_freq = np.log10(freq[lower : upper + 1])
    with np.errstate(divide="ignore"):
        log_magnitude = np.log10(magnitude[lower : upper + 1])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    crossing = 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    return float(crossing), float(phase[lower] + fraction * (phase[upper] - phase[lower]))


def unity_gain_frequency(freq, T):
    """Frequency of the first crossing of |T| = 1 from above, in the units of freq."""
    return _unity_crossing(freq, T)[0]


def phase_margin(freq, T):
    """Phase margin in degrees at the first crossing of |T| = 1 from above.

    T is the return ratio, positive at DC for negative feedback, and the margin
    is 180 plus its unwrapped phase at the crossing. The crossing is
    interpolated in log |T| against log f. The phase is unwrapped from the
    lowest frequency, so the sweep must be dense enough that the phase moves
    less than 180 degrees between points.
    """
    return 180.0 + _unity_crossing(freq, T)[1]


def _segment_power(f_start, f_stop, p_start, p_stop):
    # power law through each segment is exact for white and 1/f noise
    # trapezoid wherever a density is zero
    ratio = f_stop / f_start
    trapezoid = 0.5 * (p_start + p_stop) * (f_stop - f_start)
    positive = (p_start > 0) & (p_stop > 0)
    safe_start = np.where(positive, p_start, 1.0)
    safe_stop = np.where(positive, p_stop, 1.0)
    exponent = np.log(safe_stop / safe_start) / np.log(ratio)
    flicker = np.abs(exponent + 1) < 1e-6
    power_law = np.where(
        flicker,
        safe_start * f_start * np.log(ratio),
        (safe_stop * f_stop - safe_start * f_start) / np.where(flicker, 1.0, exponent + 1),
    )
    return np.where(positive, power_law, trapezoid)


def _power_at(freq, power, f):
    index = int(np.clip(np.searchsorted(freq, f), 1, freq.size - 1))
    f_start, f_stop = freq[index - 1], freq[index]
    p_start, p_stop = power[index - 1], power[index]
    fraction = math.log(f / f_start) / math.log(f_stop / f_start)
    if p_start > 0 and p_stop > 0:
        return p_start * (p_stop / p_start) ** fraction
    return p_start + (p_stop - p_start) * (f - f_start) / (f_stop - f_start)


def integrated_noise(freq, density, f_low, f_high):
    """RMS noise from f_low to f_high, the root of the integral of density**2.

    density is in V/sqrt(Hz) on the frequencies freq (Hz). Between points the
    density is taken as a power law of frequency.
    """
    freq = _array("freq", freq, 2)
    density = _array("density", density, 2)
    _same_length(freq=freq, density=density)
    _increasing("freq", freq)
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    if np.any(density < 0):
        raise MeasureError("density must not be negative")
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if not 0 < f_low < f_high:
        raise MeasureError(f"band {f_low} Hz to {f_high} Hz is empty or reversed")

    # allow for the rounding of a logarithmic sweep end point
    slack = 1e-9
    if f_low < freq[0] * (1 - slack) or f_high > freq[-1] * (1 + slack):
        raise MeasureError(
            f"data cover {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz, "
            f"not the band {f_low:.6g} Hz to {f_high:.6g} Hz"
        )
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    power = density**2
    inside = (freq > f_low) & (freq < f_high)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(
        ([_power_at(freq, power, f_low)], power[inside], [_power_at(freq, power, f_high)])
    )
    segments = _segment_power(band_freq[:-1], band_freq[1:], band_power[:-1], band_power[1:])
    return float(math.sqrt(segments.sum()))


def read_wrdata(path, count, complex_values=False):
    """Read a file written by the ngspice ``wrdata`` command.

    ``count`` is the number of vectors named in the ``wrdata`` command. Each
    complex vector takes two columns (real and imaginary part). By default
    ngspice writes the scale column again in front of every vector, and with
    ``set wr_singlescale`` only once. Both layouts are accepted, and so is the
    line of names written with ``set wr_vecnames``.

    Returns the scale and a list with one array per vector.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    with open(path, encoding="utf-8") as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path} holds no data")

    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    else:
        header = None
    if not lines:
        raise MeasureError(f"{path} holds names but no data")

    width = 2 if complex_values else 1
    columns = len(lines[0])
    single = 1 + count * width
    repeated = count * (1 + width)
    if columns not in (single, repeated):
        raise MeasureError(
            f"{path} has {columns} columns, {count} "
            f"{'complex' if complex_values else 'real'} vectors need {single} or {repeated}"
        )
    if header is not None and len(header) != columns:
        raise MeasureError(f"{path} names {len(header)} columns but holds {columns}")

    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != columns:
            raise MeasureError(f"{path} data row {number} has {len(fields)} columns, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} data row {number} is not numeric: {fields}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} contains NaN or infinite values")

    scale = data[:, 0]
    vectors = []
    for index in range(count):
        if columns == single:
            start = 1 + index * width
        else:
            start = index * (1 + width)
            if not np.array_equal(data[:, start], scale):
                raise MeasureError(f"{path} scale of vector {index + 1} differs from the first")
            start += 1
        if complex_values:
            vectors.append(data[:, start] + 1j * data[:, start + 1])
        else:
            vectors.append(data[:, start])
    return scale, vectors


def read_tian(voltage_path, current_path):
    """Frequency and return ratio T from the two wrdata files of a Tian probe.

    The files are written as described in ``tian_return_ratio``.
    """
    freq, (v_x, v_y) = read_wrdata(voltage_path, 2, complex_values=True)
    current_freq, (i_probe,) = read_wrdata(current_path, 1, complex_values=True)
    if freq.size != current_freq.size or not np.allclose(freq, current_freq, rtol=1e-9, atol=0):
        raise MeasureError("the two Tian runs are not on the same frequencies")
    return freq, tian_return_ratio(v_x, v_y, i_probe)


def bow_mv(temps, volts):
    """Bow of Vref(T) in mV, signed.

    The magnitude is the peak-to-peak deviation of volts from their
    least-squares straight line over temps, in any order. The sign is that of
    the curvature: positive when the middle of the range lies above the line
    and the ends below it (a cap), negative for a cup. It is decided by the
    residuals r as the sign of -sum(r * (T - Tmean)**2), which is also the sign
    of -c for the least-squares parabola a + b*T + c*T**2.
    """
    temps = _array("temps", temps, 3)
    volts = _array("volts", volts, 3)
    _same_length(temps=temps, volts=volts)
    if np.unique(temps).size < 3:
        raise MeasureError("temps must cover at least three different temperatures")

    centred = temps - temps.mean()
    slope = np.dot(centred, volts - volts.mean()) / np.dot(centred, centred)
    residual = volts - volts.mean() - slope * centred

    sign = -1.0 if np.dot(residual, centred**2) > 0 else 1.0
    return float(sign * np.ptp(residual) * 1e3)


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    return _scalar(name, value)


def ideal_trim(temps, code_a, volts_a, code_b, volts_b, target, temp=27.0):
    """Continuous trim code that puts Vref at temp on target, and Vref(T) there.

    volts_a and volts_b are Vref on temps at the trim codes code_a and
    code_b. Vref at temp is interpolated linearly in temperature, and Vref is
    taken as linear in the code, also beyond the two codes. Returns the code
    and the trimmed Vref on temps, in the order given.
    """
    temps = _array("temps", temps, 2)
    volts_a = _array("volts_a", volts_a, 2)
    volts_b = _array("volts_b", volts_b, 2)
    _same_length(temps=temps, volts_a=volts_a, volts_b=volts_b)
    code_a = _real("code_a", code_a)
    code_b = _real("code_b", code_b)
    target = _real("target", target)
    temp = _real("temp", temp)
    if code_a == code_b:
        raise MeasureError(f"both curves are at code {code_a}")

    order = np.argsort(temps)
    if np.any(np.diff(temps[order]) == 0):
        raise MeasureError("temps hold a temperature twice")
    if not temps[order[0]] <= temp <= temps[order[-1]]:
        raise MeasureError(f"temps cover {temps.min()} to {temps.max()}, not {temp}")

    at_a = np.interp(temp, temps[order], volts_a[order])
    at_b = np.interp(temp, temps[order], volts_b[order])
    slope = (at_b - at_a) / (code_b - code_a)
    if slope == 0:
        raise MeasureError(f"Vref at {temp} is {at_a} V at both codes, so the slope is zero")

    code = code_a + (target - at_a) / slope
    step = (volts_b - volts_a) / (code_b - code_a)
    return float(code), volts_a + (code - code_a) * step
