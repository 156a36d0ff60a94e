#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.design import CODE_MAX, CODE_MID, CODE_MIN, VTARGET  # noqa: E402
from wraref.deck import at_27, guarded_sweep, read_guarded_sweep, whole_circuit  # noqa: E402
from wraref.measure import box_tc_ppm  # noqa: E402
from wraref.trim import choose_code  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    readings = whole_circuit(folder, "trim", CODE_MID, at_27(CODE_MID, "mid") + at_27(CODE_MIN, "low") + at_27(CODE_MAX, "high"))
    result = choose_code([(CODE_MIN, readings["vref_low"]), (CODE_MAX, readings["vref_high"])])

    trimmed = whole_circuit(folder, "sweep", result.code, at_27(result.code, "trimmed") + guarded_sweep("sweep"))
    temps, vref, _ = read_guarded_sweep(folder, "sweep")

    print(f"core_ua = {readings['core_ua']:.6g}")
    print(f"trim_code = {result.code}")
    print(f"vref_untrimmed_v = {readings['vref_mid']:.6g}")
    print(f"trim_margin_lsb = {result.margin_lsb:.6g}")
    print(f"trim_step_mv = {(readings['vref_high'] - readings['vref_low']) / (CODE_MAX - CODE_MIN) * 1e3:.6g}")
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
