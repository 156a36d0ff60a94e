#!/usr/bin/env python3

import os
import re
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.design import VTARGET  # noqa: E402
from wraref.deck import (  # noqa: E402
    INSTANCE, SimulationError, fixture, guarded_sweep, model_libraries, printed_values, read_guarded_sweep, replace_cell, run, spiceinit,
    subcircuit, without_includes,
)
from wraref.measure import bow_mv, box_tc_ppm, ideal_trim  # noqa: E402

RATIOS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
CODES = (12, 20)
WORKERS = 2
CELLS = ("wraref_bias", "wraref_startup", "wraref_core", "wraref_buffer", "wraref_level")

TWIN = re.compile(r"^\.subckt\s+wraref\s[^\n]*?\btwin=(\S+)", re.M | re.I)
READS_TWIN = re.compile(r"\btwin\b", re.I)
SWEPT_CELL = "wraref_bias"


def chosen_ratio():
    match = TWIN.search((ROOT / "netlist" / "wraref.spice").read_text())
    if not match:
        raise SimulationError("no twin= default on the .subckt wraref line")
    try:
        return float(match[1])
    except ValueError:
        raise SimulationError(f"twin default {match[1]!r} is not a number") from None


def tag(index, code):
    return f"k{index}_code{code}"


def deck(name, header, netlist, share):
    guard = (ROOT / "bench" / "guard.inc").read_text()
    instance = fixture(CODES[0])
    if INSTANCE not in instance:
        raise SimulationError("the fixture no longer holds the wraref instance")

    control = []
    for index, ratio in share:
        for code in CODES:
            label = tag(index, code)
            control += [
                f"alterparam ktwin={ratio}",
                f"alterparam code={code}",
                "reset",
                "dc temp 27 27 1",
                guard,
                "if alive",
                f"let vn_{label} = v(xdut.vn)",
                f'echo "vn_{label} = $&vn_{label}"',
                f'echo "vref_{label} = $&vref_op"',
                guarded_sweep(label),
                "end",
            ]

    return "\n".join([
        f"* wraref curvature bench, {name}",
        f".include {header}",
        f".include {netlist}",
        without_includes(ROOT / "netlist" / "wraref.spice"),
        instance.replace(INSTANCE, INSTANCE + " twin={ktwin}"),
        f".param ktwin={share[0][1]}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def trimmed(folder, values, index, ratio):
    low, high = (tag(index, code) for code in CODES)
    missing = [label for label in (low, high) if f"vn_{label}" not in values or f"vref_{label}" not in values]
    if missing:
        raise SimulationError(f"the core is off at 27 C ({', '.join(missing)})")

    temps, vref_low, _ = read_guarded_sweep(folder, low)
    temps_high, vref_high, _ = read_guarded_sweep(folder, high)
    if not np.array_equal(temps, temps_high):
        raise SimulationError("the two codes were swept on different temperatures")

    code, curve = ideal_trim(temps, CODES[0], vref_low, CODES[1], vref_high, VTARGET)
    fraction = (code - CODES[0]) / (CODES[1] - CODES[0])
    return {
        "k": ratio,
        "code": code,
        "tc": box_tc_ppm(temps, curve),
        "bow": bow_mv(temps, curve),
        "vref_27": values[f"vref_{low}"] + fraction * (values[f"vref_{high}"] - values[f"vref_{low}"]),
        "vn": values[f"vn_{low}"],
    }


def simulate(folder, header, netlist, ratios):
    shares = [list(enumerate(ratios))[start::WORKERS] for start in range(WORKERS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run, folder, f"share{number}", deck(f"share{number}", header, netlist, share))
                for number, share in enumerate(shares) if share]
        logs = [job.result() for job in jobs]
    values = printed_values("\n".join(logs))

    # every refused k is named before the bench gives up
    rows, refused = [], []
    for index, ratio in enumerate(ratios):
        try:
            rows.append(trimmed(folder, values, index, ratio))
        except SimulationError as error:
            refused.append(f"k = {ratio:g}: {error}")
    if refused:
        raise SimulationError("; ".join(refused))

    # a twin ratio that does not reach the netlist leaves vn where it was
    vn = np.array([row["vn"] for row in rows])
    if np.any(np.abs(np.diff(vn)) < 1e-5):
        raise SimulationError(f"vn does not move with k ({', '.join(f'{value:.6g}' for value in vn)} V)")
    return rows


def swept_netlist(folder, netlist):
    """The cells for the k sweep, and whether the bias leaf had to be taken from its schematic.

    k scales MTW's width through the parameter twin. A drawn bias leaf has one MTW width and reads no twin, so
    the sweep takes the schematic wraref_bias in its place and keeps every other leaf as given.
    """
    text = Path(netlist).read_text()
    if READS_TWIN.search(subcircuit(text, SWEPT_CELL)):
        return netlist, False
    schematic = without_includes(ROOT / "netlist" / f"{SWEPT_CELL}.spice")
    if not READS_TWIN.search(subcircuit(schematic, SWEPT_CELL)):
        raise SimulationError(f"the schematic {SWEPT_CELL} reads no twin")
    path = Path(folder) / "cells_k.spice"
    path.write_text(f"* {SWEPT_CELL} from its schematic for the k sweep\n" + replace_cell(text, SWEPT_CELL, schematic) + "\n")
    return path, True


def report(folder, header, netlist):
    chosen = chosen_ratio()
    ratios = sorted(set(RATIOS) | {chosen})
    netlist, replaced = swept_netlist(folder, netlist)
    if replaced:
        print(f"the k sweep simulates the schematic {SWEPT_CELL} (netlist/{SWEPT_CELL}.spice) in place of the drawn one, with the other leaves from the signoff netlist")
    rows = simulate(folder, header, netlist, ratios)
    by_ratio = {row["k"]: row for row in rows}
    bows = [row["bow"] for row in rows]

    print("| k | code | box TC (ppm/C) | bow (mV) | Vref at 27 C (V) | VN at 27 C (V) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['k']:g} | {row['code']:.2f} | {row['tc']:.3f} | {row['bow']:.4f} | {row['vref_27']:.5f} | {row['vn']:.4f} |")

    print(f"k_chosen = {chosen:.6g}")
    print(f"lever_mv = {max(bows) - min(bows):.6g}")
    print(f"tc_gain_ppm = {by_ratio[1.0]['tc'] - by_ratio[chosen]['tc']:.6g}")
    print(f"bow_k1_mv = {by_ratio[1.0]['bow']:.6g}")
    print(f"bow_chosen_mv = {by_ratio[chosen]['bow']:.6g}")
    print(f"tc_k1_ppm = {by_ratio[1.0]['tc']:.6g}")
    print(f"tc_chosen_ppm = {by_ratio[chosen]['tc']:.6g}")


def own_corner(folder, corner):
    limits = tomllib.loads((ROOT / "signoff" / "wraref.limits.toml").read_text())
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if corner not in corners:
        raise SimulationError(f"usage: curvature.py [{'|'.join(corners)}]")
    entry = corners[corner]
    libraries = model_libraries(entry["process"], *(entry.get(device, "typ") for device in ("res", "cap", "hbt")))

    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner}", *libraries, f".param vdd={entry['vdd']}", f".param dvdd={entry['params']['dvdd']}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(without_includes(ROOT / "netlist" / f"{cell}.spice") for cell in CELLS) + "\n")
    spiceinit(folder)
    return header, netlist


def main():
    # by hand, with a corner name, the bench builds its own header from the kit
    if len(sys.argv) > 1:
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            report(folder, *own_corner(folder, sys.argv[1]))
    else:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        if any(name not in os.environ for name in names):
            raise SimulationError("usage: curvature.py CORNER, or run under signoff")
        folder, header, netlist = (os.environ[name] for name in names)
        report(Path(folder), header, netlist)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"curvature: {error}", file=sys.stderr)
        sys.exit(1)
