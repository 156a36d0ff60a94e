"""Figures that the start-up, brown-out, enable and loop benches print after ngspice has run."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, phase_margin, read_tian, read_wrdata, settle_time, unity_gain_frequency

# start-up is over once vref has settled and p2 injects less than this for good
P2_OFF_CURRENT = 10e-9
P2_CHECK_TIME = 50e-6

# supply dips of the brown-out bench, as the deck names its files
BROWNOUT_LEVELS = (0.0, 1.0, 1.8, 2.5)
BROWNOUT_BAND = 0.01
SUPPLY_TOLERANCE = 1e-3

# dc loads of the buffer loop bench, as the deck names its files
BUFFER_LOADS_UA = (0, 1)

# en-low pulses of the enable bench, as the deck names its files, and their widths
ENABLE_PULSES = {"10n": 10e-9, "100n": 100e-9, "1u": 1e-6, "10u": 10e-6}
ENABLE_TOLERANCE = 0.01
WIDTH_TOLERANCE = 0.1
# the off current is the average over the last 10 us before the rising edge, after at least 40 us low
OFF_WINDOW = 10e-6
OFF_SETTLE = 40e-6


def startup(folder):
    time, (vref, p2_current, final) = read_wrdata(folder / "startup.dat", 3)
    p2_late = float(np.interp(P2_CHECK_TIME, time, p2_current))
    record = time[-1] * 1e6
    print(f"p2_at_50us_na = {p2_late * 1e9:.6g}")
    print(f"overshoot_pct = {(vref.max() - final[0]) / final[0] * 100:.6g}")

    # a start-up that has not finished by the end of the record gets the record length, a lower bound that fails the row
    if p2_current[-1] > P2_OFF_CURRENT:
        print(f"start-up still injects at the end of the record, so it takes at least {record:.6g} us")
        print(f"settle_us = {record:.6g}")
        return 0
    try:
        settled = settle_time(time, vref, final[0], band=0.01)
    except MeasureError as error:
        print(f"vref has not settled by the end of the record ({error}), so start-up takes at least {record:.6g} us")
        print(f"settle_us = {record:.6g}")
        return 0

    injecting = np.flatnonzero(p2_current > P2_OFF_CURRENT)
    released = float(time[injecting[-1] + 1]) if injecting.size else float(time[0])
    print(f"vref_settled_us = {settled * 1e6:.6g}")
    print(f"p2_released_us = {released * 1e6:.6g}")
    print(f"settle_us = {max(settled, released) * 1e6:.6g}")
    return 0


def supply_return(time, supply, level):
    # end of the rising edge, the sample after the last one away from the restored supply
    restored = supply[-1]
    if abs(supply[0] - restored) > SUPPLY_TOLERANCE:
        raise MeasureError(f"supply starts at {supply[0]:.6g} V, not at its final {restored:.6g} V")
    if abs(supply.min() - level) > SUPPLY_TOLERANCE:
        raise MeasureError(f"supply dips to {supply.min():.6g} V, not to {level} V")
    away = np.flatnonzero(np.abs(supply - restored) > SUPPLY_TOLERANCE)
    return int(away[-1]) + 1


def settling(time, vref, p2_current, final, event):
    """Time from time[0] until vref stays within the band and p2 has stopped injecting, and None.

    An unfinished recovery gives the record length, a lower bound that fails the row, and the reason.
    """
    tolerance = BROWNOUT_BAND * abs(final)
    record = (time[-1] - time[0]) * 1e6
    if p2_current[-1] > P2_OFF_CURRENT:
        return record, f"start-up still injects at the end of the record after {event}, so recovery takes at least {record:.6g} us"
    if abs(vref[-1] - final) > tolerance:
        return record, f"vref ends at {vref[-1]:.6g} V, outside the band, after {event}, so recovery takes at least {record:.6g} us"

    settled = settle_time(time, vref, final, band=BROWNOUT_BAND)
    injecting = np.flatnonzero(p2_current > P2_OFF_CURRENT)
    released = float(time[injecting[-1] + 1]) if injecting.size else float(time[0])
    return (max(settled, released) - time[0]) * 1e6, None


def check_operating_point(vref, final, event):
    if abs(vref[0] - final) > BROWNOUT_BAND * abs(final):
        raise MeasureError(f"{event} starts with vref at {vref[0]:.6g} V, away from its operating point {final:.6g} V")


def recovery(level, time, vref, p2_current, final, supply):
    check_operating_point(vref, final, f"the dip to {level} V")
    start = supply_return(time, supply, level)
    return settling(time[start:], vref[start:], p2_current[start:], final, f"the dip to {level} V")


def brownout(folder):
    results = {}
    for level in BROWNOUT_LEVELS:
        time, (vref, p2_current, final, supply, _, _) = read_wrdata(folder / f"brownout_{level:.1f}", 6)
        results[level] = recovery(level, time, vref, p2_current, final[0], supply)

    for level, (duration, unfinished) in results.items():
        if unfinished:
            print(unfinished)
        else:
            name = f"{level:.1f}".replace(".", "v")
            print(f"recover_{name}_us = {duration:.6g}")
    print(f"brownout_us = {max(duration for duration, _ in results.values()):.6g}")
    return 0


def return_ratio(folder, tag):
    return read_tian(folder / f"{tag}_voltage.dat", folder / f"{tag}_current.dat")


def enable_pulse(time, enable):
    """Times of the 50 % crossings of one en-low pulse, the index that starts its rising edge and the one that ends it."""
    high = enable[0]
    if high <= 0:
        raise MeasureError(f"en starts at {high:.6g} V, not high")
    tolerance = ENABLE_TOLERANCE * high
    if abs(enable[-1] - high) > tolerance:
        raise MeasureError(f"en ends at {enable[-1]:.6g} V, not back at its high level {high:.6g} V")
    if enable.min() > tolerance:
        raise MeasureError(f"en falls only to {enable.min():.6g} V, not to VSSA")
    low = np.flatnonzero(enable < high / 2)
    if np.any(np.diff(low) != 1):
        raise MeasureError("en goes low more than once")

    def crossing(index):
        fraction = (high / 2 - enable[index]) / (enable[index + 1] - enable[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    away = np.flatnonzero(np.abs(enable - high) > tolerance)
    bottom = np.flatnonzero(enable < tolerance)
    return crossing(low[0] - 1), crossing(low[-1]), int(bottom[-1]), int(away[-1]) + 1


def enable_start(time, vref, p2_current, final, enable, supply_current):
    """Supply current with en low, then overshoot and settling after the rising edge."""
    check_operating_point(vref, final, "the enable run")
    fall, rise, last_low, start = enable_pulse(time, enable)
    if rise - OFF_WINDOW - fall < OFF_SETTLE:
        raise MeasureError(f"en is low for {(rise - fall) * 1e6:.6g} us, too short for the {OFF_WINDOW * 1e6:.6g} us window after {OFF_SETTLE * 1e6:.6g} us")
    window = (time >= time[last_low] - OFF_WINDOW) & (time <= time[last_low])
    if np.count_nonzero(window) < 2:
        raise MeasureError("the off window holds fewer than two samples")
    current, instants = supply_current[window], time[window]
    off_current = np.sum((current[1:] + current[:-1]) / 2 * np.diff(instants)) / np.ptp(instants)

    time, vref, p2_current = time[start:], vref[start:], p2_current[start:]
    overshoot = (vref.max() - final) / final * 100
    p2_late = float(np.interp(time[0] + P2_CHECK_TIME, time, p2_current))
    return off_current, overshoot, p2_late, settling(time, vref, p2_current, final, "the rising edge of en")


def enable(folder):
    time, (vref, p2_current, final, enable_pin, supply_current) = read_wrdata(folder / "enable_start", 5)
    off_current, overshoot, p2_late, (duration, unfinished) = enable_start(time, vref, p2_current, final[0], enable_pin, supply_current)

    results = {}
    for name, width in ENABLE_PULSES.items():
        time, (vref, p2_current, final, enable_pin, _) = read_wrdata(folder / f"enable_pulse_{name}", 5)
        check_operating_point(vref, final[0], f"the {name}s pulse")
        fall, rise, _, start = enable_pulse(time, enable_pin)
        if abs((rise - fall) - width) > WIDTH_TOLERANCE * width:
            raise MeasureError(f"the {name}s pulse is {(rise - fall) * 1e9:.6g} ns wide")
        results[name] = settling(time[start:], vref[start:], p2_current[start:], final[0], f"the {name}s pulse")

    print(f"off_current_na = {off_current * 1e9:.6g}")
    print(f"overshoot_pct = {overshoot:.6g}")
    print(f"p2_at_50us_na = {p2_late * 1e9:.6g}")
    if unfinished:
        print(unfinished)
    print(f"settle_us = {duration:.6g}")
    for name, (pulse_duration, pulse_unfinished) in results.items():
        if pulse_unfinished:
            print(pulse_unfinished)
        else:
            print(f"recover_{name}s_us = {pulse_duration:.6g}")
    print(f"pulse_recovery_us = {max(pulse_duration for pulse_duration, _ in results.values()):.6g}")
    return 0


def loop(folder):
    freq, ratio = return_ratio(folder, "loop")
    print(f"t0_db = {20 * np.log10(abs(ratio[0])):.6g}")
    if abs(ratio[0]) < 1:
        print("return ratio below 1 at the lowest frequency, so no margin is given")
        return 1
    print(f"ugf_khz = {unity_gain_frequency(freq, ratio) / 1e3:.6g}")
    print(f"pm_deg = {phase_margin(freq, ratio):.6g}")
    return 0


def buffer_loop(folder):
    margins, gains = {}, {}
    for load in BUFFER_LOADS_UA:
        freq, ratio = return_ratio(folder, f"buffer_{load}ua")
        gains[load] = 20 * np.log10(abs(ratio[0]))
        if abs(ratio[0]) < 1:
            print(f"return ratio below 1 at the lowest frequency with {load} uA of load, so no margin is given")
            return 1
        margins[load] = phase_margin(freq, ratio)
        print(f"gain_{load}ua_db = {gains[load]:.6g}")
        print(f"ugf_{load}ua_khz = {unity_gain_frequency(freq, ratio) / 1e3:.6g}")
        print(f"pm_{load}ua_deg = {margins[load]:.6g}")
    print(f"gain_db = {min(gains.values()):.6g}")
    print(f"pm_deg = {min(margins.values()):.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"startup": startup, "brownout": brownout, "enable": enable, "loop": loop, "buffer_loop": buffer_loop}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m wraref.post {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        return benches[argv[0]](folder)
    except (OSError, MeasureError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
