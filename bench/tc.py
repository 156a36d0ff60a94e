#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.design import CODE_MAX, CODE_MID, CODE_MIN, VTARGET  # noqa: E402
from wraref.deck import SimulationError, check_alive, fixture, printed_values, read_temperature_sweep, run, temperature_sweep, without_includes  # noqa: E402
from wraref.measure import box_tc_ppm  # noqa: E402
from wraref.trim import choose_code  # noqa: E402



def simulate(folder, name, code, control):
    guard = (ROOT / "bench" / "guard.inc").read_text()
    deck = "\n".join([
        f"* wraref tc bench, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        without_includes(ROOT / "netlist" / "wraref.spice"),
        fixture(code),
        ".control",
        "op",
        guard,
        "if alive",
        control,
        "end",
        ".endc",
        ".end",
        "",
    ])
    values = printed_values(run(folder, name, deck))
    if "core_ua" not in values:
        raise SimulationError(f"{name}: no operating point figures")
    return values


def at_27(code, tag):
    return f"""alterparam code={code}
reset
dc temp 27 27 1
let vref_{tag} = v(vref)
echo "vref_{tag} = $&vref_{tag}"
"""


def sweep_control():
    return temperature_sweep("sweep", "v(vref) r0_drop r0_nominal", lets=(
        "let r0_drop = v(xdut.xcore.vb) - v(xdut.xcore.vq1)",
        "let r0_nominal = 1.018*v(thermal)*ln(8)",
    ))


def read_sweep(folder):
    temps, (vref, drop, nominal) = read_temperature_sweep(folder, "sweep", 3)
    try:
        check_alive(vref, drop, nominal)
    except SimulationError as error:
        raise SimulationError(f"the core left its operating point during the temperature sweep ({error})") from None
    return temps, vref


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    readings = simulate(folder, "trim", CODE_MID, at_27(CODE_MID, "mid") + at_27(CODE_MIN, "low") + at_27(CODE_MAX, "high"))
    result = choose_code([(CODE_MIN, readings["vref_low"]), (CODE_MAX, readings["vref_high"])])

    trimmed = simulate(folder, "sweep", result.code, at_27(result.code, "trimmed") + sweep_control())
    temps, vref = read_sweep(folder)

    print(f"core_ua = {readings['core_ua']:.6g}")
    print(f"trim_code = {result.code}")
    print(f"vref_untrimmed_v = {readings['vref_mid']:.6g}")
    print(f"trim_margin_lsb = {result.margin_lsb:.6g}")
    print(f"trim_error_mv = {abs(trimmed['vref_trimmed'] - VTARGET) * 1e3:.6g}")
    print(f"vref_27c_v = {trimmed['vref_trimmed']:.6g}")
    print(f"tc_ppm = {box_tc_ppm(temps, vref):.6g}")
    print(f"vref_span_mv = {np.ptp(vref) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"tc: {error}", file=sys.stderr)
        sys.exit(1)
