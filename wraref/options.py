"""Design options for the trimmed TC over production, judged on the model before any netlist.

Each option sets the npn unit counts, the clamp pair's gate area against today's and the trim step.
Its resistors are solved on the typical model: R0 for the core current, R2b for the best box TC after
an ideal trim to VTARGET, R2a for mid-scale at VTARGET. Then 1000 dice a corner are trimmed with the
production procedure.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .design import CODE_MID, VTARGET
from .measure import box_tc_ppm
from .model import Counts, DRAWN
from .trim_yield import CORNERS, DICE, SEED, TEMPS, TC_LIMIT, dice, read_model, read_sigmas, summary

ROOT = Path(__file__).resolve().parent.parent
TRIM_BITS = ("RT0", "RT1", "RT2", "RT3", "RT4")
SWITCH_DRAWN_UM = 40.0
CLAMP_DRAWN_UM2 = 2000.0


@dataclass(frozen=True)
class Option:
    name: str
    q0: int
    q1: int
    q4: int
    qb: int
    clamp_um2: float
    lsb_mv: float
    switch_um: float = 20.0


OPTIONS = (
    Option("today", 2, 16, 2, 1, 1000, 3.41),
    Option("today, lsb 2.3 mV", 2, 16, 2, 1, 1000, 2.3),
    Option("clamp 4000 um2", 2, 16, 2, 1, 4000, 3.41),
    Option("8:64", 8, 64, 2, 4, 1000, 3.41),
    Option("8:64, lsb 2.3 mV", 8, 64, 2, 4, 1000, 2.3),
    Option("8:64, clamp 2000 um2, lsb 2.3 mV", 8, 64, 2, 4, 2000, 2.3),
    Option("8:64, clamp 4000 um2, lsb 2.3 mV", 8, 64, 2, 4, 4000, 2.3),
    Option("8:64, clamp 4000 um2, lsb 2.5 mV", 8, 64, 2, 4, 4000, 2.5),
    Option("8:64, q4 8, clamp 4000 um2, lsb 2.3 mV", 8, 64, 8, 4, 4000, 2.3),
    Option("4:96, clamp 2000 um2, lsb 2.3 mV", 4, 96, 2, 2, 2000, 2.3),
    Option("4:96, clamp 4000 um2, lsb 2.3 mV", 4, 96, 2, 2, 4000, 2.3),
    Option("4:96, clamp 2000 um2, lsb 2.0 mV", 4, 96, 2, 2, 2000, 2.0),
    Option("4:96, clamp 2000 um2, lsb 2.1 mV", 4, 96, 2, 2, 2000, 2.1),
    Option("4:96, clamp 2000 um2, lsb 2.0 mV, switch 40 um", 4, 96, 2, 2, 2000, 2.0, 40.0),
    Option("4:96, clamp 2000 um2, lsb 2.1 mV, switch 40 um", 4, 96, 2, 2, 2000, 2.1, 40.0),
    Option("4:96, clamp 2000 um2, lsb 2.3 mV, switch 40 um", 4, 96, 2, 2, 2000, 2.3, 40.0),
    Option("4:96, clamp 3000 um2, lsb 2.1 mV, switch 40 um", 4, 96, 2, 2, 3000, 2.1, 40.0),
    Option("4:96, clamp 2000 um2, lsb 2.1 mV, switch 80 um", 4, 96, 2, 2, 2000, 2.1, 80.0),
    Option("4:96, clamp 4000 um2, lsb 2.0 mV, switch 40 um", 4, 96, 2, 2, 4000, 2.0, 40.0),
    Option("4:96, clamp 4000 um2, lsb 1.8 mV, switch 40 um", 4, 96, 2, 2, 4000, 1.8, 40.0),
    Option("4:96, clamp 8000 um2, lsb 2.0 mV, switch 40 um", 4, 96, 2, 2, 8000, 2.0, 40.0),
)


def counts_for(option, r0, r2a, r2b, rb, lsb_units):
    chains = dict(DRAWN.chains)
    chains.update({"R0": (r0, 1), "R2a": (r2a, 1), "R2b": (r2b, 1), "RB": (rb, 1)})
    chains.update({name: (lsb_units * 2**bit, 1) for bit, name in enumerate(TRIM_BITS)})
    return Counts(option.q0, option.q1, option.q4, option.qb, chains)


def ideal_trim_tc(model, code=CODE_MID):
    """Box TC after R2a is set so that the nominal die gives VTARGET at 27 C at the given code."""
    def error(r2a):
        chains = {**model.counts.chains, "R2a": (r2a, 1)}
        return float(replace(model, counts=replace(model.counts, chains=chains)).vref(27.0, code)) - VTARGET

    r2a = brentq(error, 1.0, 200.0, xtol=1e-6)
    trimmed = replace(model, counts=replace(model.counts, chains={**model.counts.chains, "R2a": (r2a, 1)}))
    return box_tc_ppm(TEMPS, trimmed.vref(TEMPS, code)), r2a, trimmed


def with_switch(model, option):
    """The fitted switch is the drawn 40 um one, and on-resistance goes as 1/W."""
    switch = model.switch
    return replace(model, switch=type(switch)(switch.r27 * SWITCH_DRAWN_UM / option.switch_um, switch.tc1, switch.tc2))


def solve(option, typical):
    """R0 for the core current, the trim step, R2b for the best box TC and R2a for mid-scale, on the typical model."""
    r0 = DRAWN.ratio("R0") * math.log(option.q1 / option.q0) / math.log(24)
    rb = DRAWN.ratio("RB")
    start = replace(typical, counts=counts_for(option, r0, DRAWN.ratio("R2a"), DRAWN.ratio("R2b"), rb, 0.5))
    step_per_unit = float(start.output_current(27.0) * typical.trim.at(27.0))
    lsb_units = option.lsb_mv * 1e-3 / step_per_unit

    def tc(r2b):
        model = replace(typical, counts=counts_for(option, r0, DRAWN.ratio("R2a"), r2b, rb, lsb_units))
        return ideal_trim_tc(model)[0]

    best = minimize_scalar(tc, bounds=(10.0, 60.0), method="bounded", options={"xatol": 1e-3})
    model = replace(typical, counts=counts_for(option, r0, DRAWN.ratio("R2a"), best.x, rb, lsb_units))
    _, r2a, _ = ideal_trim_tc(model)
    return counts_for(option, r0, r2a, best.x, rb, lsb_units)


def scaled_sigmas(sigmas, option):
    return {**sigmas, "clamp_offset_v": sigmas["clamp_offset_v"] * math.sqrt(CLAMP_DRAWN_UM2 / option.clamp_um2)}


def study(option, models, sigmas, count, seed):
    models = {corner: with_switch(model, option) for corner, model in models.items()}
    counts = solve(option, models["typical"])
    result = {"option": option.name, "r0_units": counts.chains["R0"][0], "r2a_units": counts.chains["R2a"][0],
              "r2b_units": counts.chains["R2b"][0], "lsb_units": counts.chains["RT0"][0]}
    for corner in CORNERS:
        model = replace(models[corner], counts=counts)
        rows = dice(model, scaled_sigmas(sigmas[corner], option), count, seed)
        table = summary(rows)
        tc = np.array([row["tc_ppm"] for row in rows])
        nominal = dice(model, {name: np.zeros_like(value) for name, value in sigmas[corner].items()}, 1, seed)[0]
        result[corner] = {"in_range": table["in_range"], "tc_within_limit": table["tc_within_limit"], "p99": table["tc_p99_ppm"],
                          "max": table["tc_max_ppm"], "mean_3sigma": float(tc.mean() + 3 * tc.std(ddof=1)),
                          "sigma_mv": table["untrimmed_sigma_mv"], "nominal_tc": nominal["tc_ppm"],
                          "lsb_mv": float(model.vref(27.0, 31) - model.vref(27.0, 0)) / 31 * 1e3}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wraref.options", description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(ROOT / "build/signoff/wraref"), help="finished run with the model bench")
    parser.add_argument("--sigmas", default=str(ROOT / "build/yield"))
    parser.add_argument("--dice", type=int, default=DICE)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default=str(ROOT / "build/yield/options.json"))
    args = parser.parse_args(argv)

    models = {corner: read_model(Path(args.run) / "spec/model" / corner / "model.json") for corner in CORNERS}
    sigmas = {corner: read_sigmas(Path(args.sigmas) / f"sigmas_{corner}.json") for corner in CORNERS}
    results = []
    print(f"{'option':36} {'corner':10} {'range':>6} {'tc<=20':>7} {'p99':>6} {'max':>6} {'m+3s':>6} {'nominal':>7} {'sigma':>6} {'lsb':>5}")
    for option in OPTIONS:
        result = study(option, models, sigmas, args.dice, args.seed)
        results.append(result)
        for corner in CORNERS:
            row = result[corner]
            print(f"{option.name:36} {corner:10} {row['in_range']:6.3f} {row['tc_within_limit']:7.3f} {row['p99']:6.2f} {row['max']:6.2f} "
                  f"{row['mean_3sigma']:6.2f} {row['nominal_tc']:7.2f} {row['sigma_mv']:6.2f} {row['lsb_mv']:5.2f}")
        print(f"{'':36} R0 {result['r0_units']:.2f}, R2a {result['r2a_units']:.2f}, R2b {result['r2b_units']:.2f} units, lsb {result['lsb_units']:.3f} unit")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
