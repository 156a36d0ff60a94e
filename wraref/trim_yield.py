"""Trim yield of wraref over model dice, each trimmed with the production procedure."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from .design import CODE_MAX, CODE_MID, CODE_MIN
from .measure import box_tc_ppm
from .model import DRAWN, Draw, Model, ModelError, scaled
from .run_files import RunError, SAMPLES, transistor_samples
from .trim import TrimError, choose_code

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot")
DICE = 1000
SEED = 20261225
TC_LIMIT = 20.0
TEMPS = np.arange(-40.0, 126.0, 5.0)
SOURCES = ("npn_ln_is", "r_unit_rel", "clamp_offset_v", "mirror_current_rel", "nb_offset_v", "pb_current_rel", "buffer_offset_v")


class YieldError(ValueError):
    pass


def read_sigmas(path):
    """Sigmas of the mismatch benches, each a quadratic in (T - 27 C) / 100 C through its three readings."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise YieldError(f"{path}: {error}") from None
    temps = np.asarray(data.get("temps_c", []), dtype=float)
    if temps.size != 3:
        raise YieldError(f"{path}: temps_c must hold three temperatures")
    sigmas = {}
    for name in SOURCES:
        values = np.asarray(data.get(name, []), dtype=float)
        if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise YieldError(f"{path}: {name} must be three sigmas, got {data.get(name)!r}")
        sigmas[name] = np.polyfit(scaled(temps), values, 2)
    return sigmas


def read_model(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise YieldError(f"{path}: {error}, run make check first") from None
    try:
        return Model.from_dict(data["model"])
    except (KeyError, ModelError) as error:
        raise YieldError(f"{path}: {error}") from None


def mean_area(generator, sigma, units):
    return float(np.log(np.mean(np.exp(sigma * generator.standard_normal(units)))))


def chain_factor(generator, sigma, series, parallel):
    """Resistance of a drawn chain over its nominal, every unit its own draw."""
    strings = [np.sum(1 + sigma * generator.standard_normal(series)) for _ in range(parallel)]
    return float(1 / np.sum(1 / np.array(strings)) / (series / parallel))


def draw_die(generator, sigmas, counts=DRAWN):
    """One die's random offsets, a draw for every source of the mismatch table."""
    area = float(np.polyval(sigmas["npn_ln_is"], 0.0))
    unit = float(np.polyval(sigmas["r_unit_rel"], 0.0))

    def pair(name):
        return tuple((generator.standard_normal() - generator.standard_normal()) * sigmas[name])

    mirror_a, mirror_b, mirror_o = (generator.standard_normal() for _ in range(3))
    return Draw(
        ln_area_q0=mean_area(generator, area, counts.q0),
        ln_area_q1=mean_area(generator, area, counts.q1),
        ln_area_q4=mean_area(generator, area, counts.q4),
        ln_area_qb=mean_area(generator, area, counts.qb),
        resistors={name: chain_factor(generator, unit, max(1, round(series)), parallel) for name, (series, parallel) in counts.chains.items()},
        clamp_offset=pair("clamp_offset_v"),
        mirror_a=tuple((mirror_a - mirror_b) * sigmas["mirror_current_rel"]),
        mirror_o=tuple((mirror_o - mirror_b) * sigmas["mirror_current_rel"]),
        bias_offset=pair("nb_offset_v"),
        copy_error=pair("pb_current_rel"),
        buffer_offset=tuple(generator.standard_normal() * sigmas["buffer_offset_v"]),
    )


def trim_die(model, draw):
    """Production trim of one die: readings at codes 0 and 31 at 27 C, then the box TC at the chosen code."""
    result = choose_code([(CODE_MIN, float(model.vref(27.0, CODE_MIN, draw))), (CODE_MAX, float(model.vref(27.0, CODE_MAX, draw)))])
    return {
        "untrimmed_v": float(model.vref(27.0, CODE_MID, draw)),
        "ideal_code": result.ideal_code,
        "code": result.code,
        "in_range": int(result.in_range),
        "tc_ppm": box_tc_ppm(TEMPS, model.vref(TEMPS, result.code, draw)),
    }


def dice(model, sigmas, count=DICE, seed=SEED):
    generator = np.random.default_rng(seed)
    return [trim_die(model, draw_die(generator, sigmas, model.counts)) for _ in range(count)]


def summary(rows, limit=TC_LIMIT, group=SAMPLES):
    """Fractions in range and within the TC limit, TC percentiles, and the worst of each group of 30 with its 10th, 50th and 90th percentiles."""
    if not rows:
        raise YieldError("no dice")
    tc = np.array([row["tc_ppm"] for row in rows])
    untrimmed = np.array([row["untrimmed_v"] for row in rows])
    worst = tc[: tc.size // group * group].reshape(-1, group).max(axis=1) if tc.size >= group else np.array([])
    return {
        "dice": tc.size,
        "in_range": float(np.mean([row["in_range"] for row in rows])),
        "tc_within_limit": float(np.mean(tc <= limit)),
        "tc_median_ppm": float(np.median(tc)),
        "tc_p99_ppm": float(np.percentile(tc, 99)),
        "tc_max_ppm": float(tc.max()),
        "worst_of_first_30_ppm": float(worst[0]) if worst.size else math.nan,
        "worst_of_30_ppm": [float(value) for value in np.percentile(worst, [10, 50, 90])] if worst.size else [],
        "worst_of_30_groups": [float(value) for value in worst],
        "untrimmed_mean_v": float(untrimmed.mean()),
        "untrimmed_sigma_mv": float(untrimmed.std(ddof=1) * 1e3),
        "codes": [int(code) for code in (min(row["code"] for row in rows), max(row["code"] for row in rows))],
    }


def breakdown(model, sigmas, count=DICE, seed=SEED):
    """Untrimmed spread and TC after trim with one source of the mismatch table at a time."""
    result = {}
    for name in SOURCES:
        alone = {source: value if source == name else np.zeros_like(value) for source, value in sigmas.items()}
        rows = dice(model, alone, count, seed)
        tc = np.array([row["tc_ppm"] for row in rows])
        result[name] = {"untrimmed_sigma_mv": float(np.std([row["untrimmed_v"] for row in rows], ddof=1) * 1e3),
                        "tc_median_ppm": float(np.median(tc)), "tc_p99_ppm": float(np.percentile(tc, 99))}
    return result


def trim_range(model):
    """Vref of the nominal die at 27 C at both ends of the code range, and the mean step."""
    low, high = (float(model.vref(27.0, code)) for code in (CODE_MIN, CODE_MAX))
    return {"vref_code0_v": low, "vref_code31_v": high, "lsb_mv": (high - low) / (CODE_MAX - CODE_MIN) * 1e3}


def write_dice(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "die", "untrimmed_v", "ideal_code", "code", "in_range", "tc_ppm"])
        for corner, rows in table.items():
            for die, row in enumerate(rows, start=1):
                writer.writerow([corner, die, f"{row['untrimmed_v']:.7g}", f"{row['ideal_code']:.5g}", row["code"], row["in_range"], f"{row['tc_ppm']:.5g}"])


def transistors(run):
    """The 30-sample transistor run at typical: worst TC and the untrimmed spread."""
    untrimmed, tc = transistor_samples(Path(run) / "spec")
    return {"tc_max_ppm": float(tc.max()), "tc_median_ppm": float(np.median(tc)), "untrimmed_mean_v": float(untrimmed.mean()), "untrimmed_sigma_mv": float(untrimmed.std(ddof=1) * 1e3)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wraref.trim_yield", description="Trim yield of wraref over model dice.")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/wraref"), help="finished signoff run with the model bench")
    parser.add_argument("--sigmas", default=str(ROOT / "build/yield"), help="folder of sigmas_CORNER.json")
    parser.add_argument("--out", default=str(ROOT / "build/yield"))
    parser.add_argument("--dice", type=int, default=DICE)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.dice < SAMPLES:
        parser.error(f"--dice must be at least {SAMPLES}, one group of {SAMPLES} samples")

    try:
        table, results, inputs = {}, {}, {}
        for corner in CORNERS:
            inputs[corner] = model, sigmas = (read_model(Path(args.run) / "spec/model" / corner / "model.json"),
                                              read_sigmas(Path(args.sigmas) / f"sigmas_{corner}.json"))
            table[corner] = dice(model, sigmas, args.dice, args.seed)
            results[corner] = {**summary(table[corner]), **trim_range(model)}
        results["transistors_typical"] = transistors(args.run)
        results["sources_typical"] = breakdown(*inputs["typical"], args.dice, args.seed)
    except (YieldError, ModelError, RunError, TrimError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_dice(out / "dice.csv", table)
    (out / "summary.json").write_text(json.dumps({"seed": args.seed, **results}, indent=1) + "\n")

    print(f"{'corner':10} {'in range':>9} {'tc<=20':>8} {'median':>8} {'p99':>8} {'max':>8} {'worst30':>8} {'sigma mV':>9} {'codes':>7}")
    for corner in CORNERS:
        row = results[corner]
        print(f"{corner:10} {row['in_range']:9.3f} {row['tc_within_limit']:8.3f} {row['tc_median_ppm']:8.2f} {row['tc_p99_ppm']:8.2f} "
              f"{row['tc_max_ppm']:8.2f} {row['worst_of_first_30_ppm']:8.2f} {row['untrimmed_sigma_mv']:9.2f} {row['codes'][0]:>3}..{row['codes'][1]}")
    measured = results["transistors_typical"]
    groups = np.array(results["typical"]["worst_of_30_groups"])
    low, middle, high = results["typical"]["worst_of_30_ppm"]
    print(f"transistors, typical, 30 samples: worst tc {measured['tc_max_ppm']:.2f} ppm/C, median {measured['tc_median_ppm']:.2f} ppm/C, "
          f"untrimmed {measured['untrimmed_mean_v']:.4f} V, sigma {measured['untrimmed_sigma_mv']:.2f} mV")
    print(f"model, typical, worst of each of {groups.size} groups of 30 dice: {low:.2f}, {middle:.2f} and {high:.2f} ppm/C at 10, 50 and 90 %, "
          f"{np.mean(groups <= measured['tc_max_ppm']) * 100:.0f} % at or below the transistors' worst")
    print(f"{'source alone, typical':24} {'sigma mV':>9} {'tc median':>10} {'tc p99':>8}")
    for name, row in results["sources_typical"].items():
        print(f"{name:24} {row['untrimmed_sigma_mv']:9.2f} {row['tc_median_ppm']:10.2f} {row['tc_p99_ppm']:8.2f}")
    print(f"wrote {out / 'dice.csv'} and {out / 'summary.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
