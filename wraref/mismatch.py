import argparse
import json
import math
import os
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from .deck import ROOT, SimulationError, model_libraries, run, spiceinit
from .measure import MeasureError, read_wrdata

LIMITS = ROOT / "signoff" / "wraref.limits.toml"
BUILD = ROOT / "build" / "yield"
TEMPS = (-40, 27, 125)

# emission coefficient of npn13G2 and k/q in V/K
NF = 1.018
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# bias of the unit benches, as in the circuit. The clamp and NB devices are read as source followers at a
# common gate, as the loops use them, so body effect scales their threshold mismatch down by about 1/n.
NPN_CURRENT = 1e-6
RES_CURRENT = 1e-6
RES_LOW = 1.0
CLAMP_CURRENT = 2e-6
CLAMP_GATE = 1.44
CLAMP_DRAIN = 1.3
MIRROR_CURRENT = 2e-6
NB_CURRENT = 1e-6
NB_GATE = 1.9
NB_DRAIN = 2.3
PB_CURRENT = 1e-6
COPY_VSD = 0.6

# the buffers share one copy of PB2 as their bias and one source as VREFC, so each copy's output
# moves by its own input-referred offset alone. Their op points converge only a few loops at a time,
# so they run in decks of BUFFER_CHUNK copies, each deck with its own seed.
BUFFER_INPUT = 1.2
BUFFER_CHUNK = 20
BUFFER_NETLIST = ROOT / "netlist" / "wraref_buffer.spice"

GROUPS = ("npn", "res", "clamp", "mirror", "nb", "pb")
SOURCES = ("npn_ln_is", "r_unit_rel", "clamp_offset_v", "mirror_current_rel", "nb_offset_v", "pb_current_rel", "buffer_offset_v")

CLAMP = ("sg13_hv_nmos", "w=50u l=10u ng=5")
MIRROR = ("sg13_hv_pmos", "w=64u l=8u ng=4")
NB = ("sg13_hv_nmos", "w=2u l=10u")
PB = ("sg13_hv_pmos", "w=16u l=10u")


def sigma(readings):
    """Sample standard deviation of a set of readings. Fewer than two readings, or any that is not a number, raise."""
    try:
        values = np.asarray(readings, dtype=float)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"unreadable readings ({error})") from None
    if values.ndim != 1 or values.size < 2:
        raise SimulationError(f"a spread needs at least two readings in a row, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SimulationError("a reading is not a number")
    return float(np.std(values, ddof=1))


def relative_sigma(readings):
    """Spread of the readings over their mean."""
    spread = sigma(readings)
    mean = float(np.mean(readings))
    if not mean > 0:
        raise SimulationError(f"the mean reading is {mean}, not positive")
    return spread / mean


def per_device(pair_sigma):
    """One device's share of the spread of a pair of independent, equal devices."""
    value = float(pair_sigma)
    if not math.isfinite(value) or value < 0:
        raise SimulationError(f"pair spread is {value}")
    return value / math.sqrt(2)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def ln_is_sigma(vbe, temp):
    """Spread of ln(IS) from the spread of VBE of diodes at equal current, with VT at the op-point temperature."""
    return sigma(vbe) / (NF * thermal_voltage(temp))


def mirror_sigma(copy_currents, reference_current):
    """Per-device current error of mirror pairs, each copy against its own reference."""
    if not reference_current > 0:
        raise SimulationError(f"reference current is {reference_current}")
    ratios = np.asarray(copy_currents, dtype=float) / reference_current
    return per_device(sigma(ratios - 1))


def stack(prefix, model, size, drain, gate, source, body, segments):
    """Segments in series with one gate, from the drain of the first to the source of the last."""
    nodes = [drain, *(f"{prefix}_{index}" for index in range(1, segments)), source]
    return [f"x{prefix}_{index} {nodes[index - 1]} {gate} {nodes[index]} {body} {model} {size}"
            for index in range(1, segments + 1)]


def mirror_pair(tag, index, device, segments, current, vdd):
    """Diode-connected reference stack and a copy stack on the same gate, the copy's drain held by a source."""
    gate = f"{tag}g{index}"
    drain = f"{tag}d{index}"
    return [
        f"i{tag}{index} {gate} 0 {current:g}",
        *stack(f"{tag}r{index}", *device, gate, gate, "vdd", "vdd", segments),
        *stack(f"{tag}c{index}", *device, drain, gate, "vdd", "vdd", segments),
        f"v{tag}{index} {drain} 0 {vdd - COPY_VSD:.6g}",
    ]


def circuit(copies, vdd):
    """Instances of every device group, each its own mismatch draw, and the vectors read from each group."""
    lines = [f"vdd vdd 0 {vdd:g}", f"vrlow rlow 0 {RES_LOW:g}", f"vcgate cgate 0 {CLAMP_GATE:g}", f"vcdrain cdrain 0 {CLAMP_DRAIN:g}",
             f"vbgate bgate 0 {NB_GATE:g}", f"vbdrain bdrain 0 {NB_DRAIN:g}"]
    indices = range(1, copies + 1)

    for index in indices:
        lines += [f"iq{index} 0 q{index} {NPN_CURRENT:g}", f"xq{index} q{index} q{index} 0 0 npn13G2 Nx=1"]
    for index in indices:
        lines += [f"ir{index} 0 r{index} {RES_CURRENT:g}", f"xr{index} r{index} rlow 0 rhigh w=2u l=4.725u"]
    for index in indices:
        lines += [f"ic{index} c{index} 0 {CLAMP_CURRENT:g}"]
        for half in "ab":
            lines += stack(f"c{index}{half}", *CLAMP, "cdrain", "cgate", f"c{index}", "0", 2)
    for index in indices:
        lines += mirror_pair("m", index, MIRROR, 4, MIRROR_CURRENT, vdd)
    for index in indices:
        lines += [f"ib{index} b{index} 0 {NB_CURRENT:g}",
                  *stack(f"b{index}", *NB, "bdrain", "bgate", f"b{index}", "0", 2)]
    for index in indices:
        lines += mirror_pair("p", index, PB, 2, PB_CURRENT, vdd)

    vectors = {
        "npn": [f"v(q{index})" for index in indices],
        "res": [f"v(r{index})" for index in indices],
        "clamp": [f"v(c{index})" for index in indices],
        "mirror": [f"i(vm{index})" for index in indices],
        "nb": [f"v(b{index})" for index in indices],
        "pb": [f"i(vp{index})" for index in indices],
    }
    return lines, vectors


def buffer_circuit(copies, vdd):
    """Copies of the buffer in unity gain on one bias and one input, and the output of each."""
    lines = [f"vdd vdd 0 {vdd:g}", f"ibias vpb 0 {PB_CURRENT:g}", *stack("bias", *PB, "vpb", "vpb", "vdd", "vdd", 2),
             f"vinput input 0 {BUFFER_INPUT:g}"]
    for index in range(1, copies + 1):
        lines += [f"xu{index} vdd 0 0 vpb input u{index} u{index} wraref_buffer",
                  f".nodeset v(u{index})={BUFFER_INPUT:g} v(xu{index}.vs)=1.9 v(xu{index}.vm)=0.9 v(xu{index}.vx)=0.6"]
    return lines, [f"v(u{index})" for index in range(1, copies + 1)]


def buffer_chunks(copies):
    """Sizes of the buffer decks that together hold copies buffers."""
    return [min(BUFFER_CHUNK, copies - start) for start in range(0, copies, BUFFER_CHUNK)]


def temp_tag(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def control_lines(vectors, prefix=""):
    lines = []
    for temp in TEMPS:
        # clear the last op point first, so a failed one makes wrdata fail instead of writing the last temperature again
        lines += ["destroy all", f"option temp={temp}", "op"]
        lines += [f"wrdata {prefix}{group}_{temp_tag(temp)}.dat {' '.join(names)}" for group, names in vectors.items()]
    return lines


def assemble(title, setting, seed, lines, vectors, includes=(), prefix=""):
    """A deck of the circuit lines on the corner's mismatch models, writing each vector group at every temperature."""
    libraries = model_libraries(setting["process"], setting["res"], setting["cap"], setting["hbt"], mismatch=True)
    return "\n".join([
        f"* {title}",
        *libraries,
        *(f".include {path}" for path in includes),
        f".option seed={seed}",
        *lines,
        *(f".save {' '.join(names)}" for names in vectors.values()),
        ".control",
        *control_lines(vectors, prefix),
        ".endc",
        ".end",
        "",
    ])


def deck(corner, setting, copies, seed):
    lines, vectors = circuit(copies, setting["vdd"])
    return assemble(f"wraref unit mismatch at {corner}, {copies} copies, seed {seed}", setting, seed, lines, vectors)


def buffer_deck(corner, setting, chunk, copies, seed):
    lines, outputs = buffer_circuit(copies, setting["vdd"])
    return assemble(f"wraref buffer mismatch at {corner}, deck {chunk}, {copies} copies, seed {seed}", setting, seed, lines,
                    {"buffer": outputs}, includes=(BUFFER_NETLIST,), prefix=f"chunk{chunk}_")


def readings(path, count):
    """The op-point values of count vectors saved with wrdata, each present and a number."""
    try:
        _, vectors = read_wrdata(path, count)
    except (OSError, MeasureError) as error:
        raise SimulationError(f"no readings from {Path(path).name} ({error})") from None
    if len(vectors) != count or any(vector.size != 1 for vector in vectors):
        raise SimulationError(f"{Path(path).name} does not hold one op point of {count} vectors")
    return np.array([vector[0] for vector in vectors])


def sigmas(folder, copies, temps=TEMPS):
    """Every mismatch sigma from the files of one run, one per temperature."""
    result = {name: [] for name in SOURCES}
    for temp in temps:
        group = {name: readings(Path(folder) / f"{name}_{temp_tag(temp)}.dat", copies) for name in GROUPS}
        result["npn_ln_is"].append(ln_is_sigma(group["npn"], temp))
        result["r_unit_rel"].append(relative_sigma((group["res"] - RES_LOW) / RES_CURRENT))
        result["clamp_offset_v"].append(sigma(group["clamp"]))
        result["mirror_current_rel"].append(mirror_sigma(group["mirror"], MIRROR_CURRENT))
        result["nb_offset_v"].append(sigma(group["nb"]))
        result["pb_current_rel"].append(mirror_sigma(group["pb"], PB_CURRENT))
        outputs = np.concatenate([readings(Path(folder) / f"chunk{chunk}_buffer_{temp_tag(temp)}.dat", size)
                                  for chunk, size in enumerate(buffer_chunks(copies))])
        result["buffer_offset_v"].append(sigma(outputs))
    return result


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: {"process": entry["process"], "vdd": entry["vdd"],
                            **{device: entry.get(device, "typ") for device in ("res", "cap", "hbt")}}
            for entry in limits["corner"]}


def measure(corner, copies=200, seed=1, folder=None):
    """Run the unit benches of one corner and return the record written to the json file."""
    settings = corners()
    if corner not in settings:
        raise SimulationError(f"no corner {corner} in {LIMITS.name}")
    if copies < 2:
        raise SimulationError(f"a spread needs at least two copies, got {copies}")
    folder = Path(folder or BUILD / f"mismatch_{corner}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    spiceinit(folder)
    run(folder, "mismatch", deck(corner, settings[corner], copies, seed))
    for chunk, size in enumerate(buffer_chunks(copies)):
        run(folder, f"buffer{chunk}", buffer_deck(corner, settings[corner], chunk, size, seed * 1000 + chunk))
    return {"corner": corner, "seed": seed, "copies": copies, "temps_c": list(TEMPS), **sigmas(folder, copies)}


def report(record):
    """One name = value line per source and temperature, as printed_values reads them."""
    return [f"{name}_{temp_tag(temp)}C = {value:.6g}"
            for name in SOURCES for temp, value in zip(record["temps_c"], record[name])]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wraref.mismatch",
                                     description="One-sigma mismatch of the unit devices, from the kit's models.")
    parser.add_argument("corner")
    parser.add_argument("--copies", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(arguments)
    out = options.out or BUILD / f"sigmas_{options.corner}.json"

    # every ngspice run must read the .spiceinit of its own folder
    os.environ.pop("SPICE_USERINIT_DIR", None)
    try:
        record = measure(options.corner, options.copies, options.seed)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=2) + "\n")
    except (OSError, KeyError, SimulationError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(record)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
