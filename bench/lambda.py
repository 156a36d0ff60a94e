#!/usr/bin/env python3

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.deck import SimulationError, model_libraries, printed_values, run, spiceinit  # noqa: E402

BUILD = ROOT / "build" / "lambda"
WORKERS = 2
SUPPLY = 3.3
FIXED_VSD = 0.6
OFFSETS = (0.1, 0.3)

# pelgrom coefficient of sg13_hv_pmos, in V um, as in the kit's mismatch library
AVT = 4.5e-3

# name, label, segments in series, w, l, ng, gate area in um2
CANDIDATES = (
    ("stack", "4 x 64u/8u in series", 4, "64u", "8u", 4, 2048),
    ("weak_l1", "2000u/1u, ng=20", 1, "2000u", "1u", 20, 2000),
    ("weak_l2", "4000u/2u, ng=40", 1, "4000u", "2u", 40, 8000),
)

# process, res, cap, hbt, then (temperature, current) per run
CORNERS = {
    "typical": (("tt", "typ", "typ", "typ"), ((-40, 2e-6), (27, 2e-6), (125, 2e-6))),
    "slow": (("ss", "wcs", "wcs", "wcs"), ((-40, 1.1e-6),)),
    "fast": (("ff", "bcs", "bcs", "bcs"), ((125, 4.5e-6),)),
}
REFERENCE = ("typical", 27)


def device(prefix, drain, gate, candidate):
    _, _, segments, width, length, fingers, _ = candidate
    inner = [f"{prefix}{index}" for index in range(1, segments)]
    pairs = zip([*inner, drain], ["vdd", *inner])
    return [f"x{prefix}{index} {top} {gate} {bottom} vdd sg13_hv_pmos w={width} l={length} ng={fingers}"
            for index, (top, bottom) in enumerate(pairs, start=1)]


def operating_point(tag, extra=()):
    return [
        "op",
        *extra,
        "let current = -i(vsd)",
        f'echo "current_{tag} = $&current"',
        "ac lin 1 1 1",
        "let conductance = -real(i(vsd))",
        f'echo "conductance_{tag} = $&conductance"',
    ]


def deck(candidate, corner, temperature, current):
    libraries = model_libraries(*CORNERS[corner][0])
    top = f"@n.xm{candidate[2]}.nsg13_hv_pmos"
    points = []
    for index, offset in enumerate(OFFSETS):
        points += [f"let point = vdsat + {offset}", f'set point{index} = "$&point"']
    control = operating_point("fixed", [
        "let vsg = v(vdd) - v(g)",
        f"let vdsat = abs({top}[vdss])",
        'echo "vsg = $&vsg"',
        'echo "vdsat = $&vdsat"',
        *points,
    ])

    # gm of the diode copy, with the drain source held quiet
    control += [
        "alter @vsd[acmag] = 0",
        "alter @iref[acmag] = 1",
        "ac lin 1 1 1",
        "let gm = 1/mag(v(g))",
        'echo "gm = $&gm"',
        "alter @iref[acmag] = 0",
        "alter @vsd[acmag] = 1",
    ]

    for index in range(len(OFFSETS)):
        control += [f"alter vsd dc = $point{index}", *operating_point(f"offset{index}")]

    return "\n".join([
        f"* mirror output conductance, {candidate[0]} at {corner} {temperature} C",
        *libraries,
        f".temp {temperature}",
        f"vdd vdd 0 {SUPPLY}",
        f"iref g 0 dc {current:g} ac 0",
        *device("d", "g", "g", candidate),
        *device("m", "d", "g", candidate),
        f"vsd vdd d dc {FIXED_VSD} ac 1",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def measure(candidate, corner, temperature, current):
    name = f"{candidate[0]}_{corner}_{temperature}"
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    log = run(folder, name, deck(candidate, corner, temperature, current))
    values = printed_values(log)

    tags = [f"offset{index}" for index in range(len(OFFSETS))] + ["fixed"]
    wanted = ["vsg", "vdsat", "gm", *(f"{kind}_{tag}" for tag in tags for kind in ("current", "conductance"))]
    missing = [key for key in wanted if key not in values or not math.isfinite(values[key])]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}")
    if any(values[f"current_{tag}"] <= 0 for tag in tags):
        raise SimulationError(f"{name}: the drain current is not positive")

    return {
        "candidate": candidate,
        "corner": corner,
        "temperature": temperature,
        "current": current,
        "vsg": values["vsg"],
        "vdsat": values["vdsat"],
        "lambdas": [100 * values[f"conductance_{tag}"] / values[f"current_{tag}"] for tag in tags],
        "gm_over_i": values["gm"] / current,
    }


def table(rows):
    lines = [
        "| candidate | corner | temperature (C) | current (uA) | VSG (V) | VDSAT (V) | lambda at VDSAT + 0.1 V (%/V) "
        "| lambda at VDSAT + 0.3 V (%/V) | lambda at 0.6 V (%/V) | gm/I (1/V) | pair sigma (%) | merit (1/V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        cells = [row["candidate"][1], row["corner"], f"{row['temperature']}", f"{row['current'] * 1e6:g}",
                 f"{row['vsg']:.4f}", f"{row['vdsat']:.4f}", *(f"{value:.3f}" for value in row["lambdas"])]
        if (row["corner"], row["temperature"]) == REFERENCE:
            sigma = 100 * math.sqrt(2) * AVT / math.sqrt(row["candidate"][6]) * row["gm_over_i"]
            cells += [f"{row['gm_over_i']:.2f}", f"{sigma:.4f}", f"{row['lambdas'][1] / sigma:.2f}"]
        else:
            cells += ["", "", ""]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    runs = [(candidate, corner, temperature, current)
            for candidate in CANDIDATES for corner, (_, points) in CORNERS.items() for temperature, current in points]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(measure, *arguments) for arguments in runs]

    # every failed run is named before the bench gives up
    rows, failed = [], []
    for job in jobs:
        try:
            rows.append(job.result())
        except Exception as error:
            failed.append(str(error))
    if failed:
        raise SimulationError("; ".join(dict.fromkeys(failed)))

    text = table(rows)
    (BUILD / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"lambda: {error}", file=sys.stderr)
        sys.exit(1)
