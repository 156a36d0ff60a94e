#!/usr/bin/env python3

import csv
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.design import CODE_MAX, CODE_MIN  # noqa: E402
from wraref.deck import (  # noqa: E402
    SimulationError, at_27, guarded_sweep, read_guarded_sweep, read_temperature_sweep, run, temperature_sweep, whole_circuit, with_ammeter,
    without_includes,
)
from wraref.measure import read_wrdata  # noqa: E402
from wraref.model import Loop, Model, Noise, Npn, Resistor, Switch, UNITS_Q0  # noqa: E402

sys.path.insert(0, str(ROOT / "netlist"))
from units import TRIM_UNIT, UNIT  # noqa: E402
from wraref.trim import choose_code  # noqa: E402

# npn bench currents, from q1's 11 nA a unit at slow_cold to q4's 3 uA a unit at fast_hot
NPN_CURRENTS = (0.01e-6, 0.02e-6, 0.05e-6, 0.125e-6, 0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 4e-6)

# the output resistors sit near 1.0 V, and the switches' sources follow the tap
PASSIVE_LEVEL = 1.0
PASSIVE_CURRENT = 2e-6

# spot frequencies of the noise model, and the integration band
SPOTS = (10.0, 100.0, 1e3, 10e3, 100e3)
BAND = (10.0, 100e3)


def block(folder, name, lines, control):
    deck = "\n".join([f"* wraref model, {name} bench", f".include {os.environ['SIGNOFF_HEADER']}", *lines, ".control", control, ".endc", ".end", ""])
    run(folder, name, deck)


def npn_bench(folder):
    lines = []
    for index, current in enumerate(NPN_CURRENTS):
        lines += [f"iq{index} 0 q{index} dc {current}", f"xq{index} q{index} q{index} 0 0 npn13G2 Nx=1"]
    vectors = " ".join(f"v(q{index})" for index in range(len(NPN_CURRENTS)))
    block(folder, "npn", lines, temperature_sweep("npn", vectors))
    temps, vbe = read_temperature_sweep(folder, "npn", len(NPN_CURRENTS))
    return Npn.fit(NPN_CURRENTS, temps, np.array(vbe))


def passive_bench(folder, name, device, low=f"vlow low 0 dc {PASSIVE_LEVEL}"):
    lines = [low, f"itest 0 high dc {PASSIVE_CURRENT}", device]
    block(folder, name, lines, temperature_sweep(name, "ohms", lets=(f"let ohms = (v(high) - v(low))/{PASSIVE_CURRENT}",)))
    temps, (ohms,) = read_temperature_sweep(folder, name, 1)
    return temps, ohms


def resistor_bench(folder, name="resistor", length=UNIT):
    temps, ohms = passive_bench(folder, name, f"xunit high low 0 rhigh w=2u l={length}")
    return Resistor.fit(temps, ohms)


def switch_bench(folder, temps, tap):
    """A switch on, its gate at the supply and its source at the tap voltage of the loop bench, which falls by 0.1 V from -40 C to 125 C."""
    c2, c1, c0 = np.polyfit(temps, tap, 2)
    low = f"blow low 0 v = {c0:.9g} + {c1:.9g}*temper + {c2:.9g}*temper*temper"
    temps, ohms = passive_bench(folder, "switch", "vgate gate 0 dc {vdd}\nxswitch high gate low 0 sg13_hv_nmos w=40u l=0.45u ng=8", low)
    return Switch.fit(temps, ohms)


LOOP_NODES = ("va", "vb", "vq1", "t4", "vq4")


def loop_bench(folder, npn, resistor):
    """Core and bias loops at code 0, every trim switch on, over temperature."""
    # the bias current is read in the wire from nb2's source to rb, since a drawn bias leaf has no device names
    top = with_ammeter(without_includes(ROOT / "netlist" / "wraref.spice"), "xbias", "NRB", "vbias")
    nodes = " ".join(f"v(xdut.xcore.{node})" for node in LOOP_NODES) + " v(xdut.ict) v(xdut.xbias.nqb) v(xdut.nrb) v(xdut.vrefc)"
    control = "\n".join([
        f"save v(vref) v(xdut.xcore.vb) v(xdut.xcore.vq1) v(thermal) {nodes} v.xdut.vbias#branch",
        guarded_sweep("loop", f"{nodes} bias_current", lets=("let bias_current = abs(i(v.xdut.vbias))",)),
    ])
    whole_circuit(folder, "loop", CODE_MIN, control, top=top)
    temps, vref, (va, vb, vq1, t4, vq4, ict, nqb, nrb, core_output, bias_current) = read_guarded_sweep(folder, "loop", 10)

    core = (vb - vq1) / resistor.chain("R0", temps)
    output = (core_output - t4) / resistor.chain("R2a", temps)
    tap = (ict - vq4) / resistor.chain("R2b", temps) - output
    loop = Loop.fit(
        temps,
        mirror_a=npn.current(va, temps, UNITS_Q0) / core - 1,
        mirror_o=output / core - 1,
        clamp_offset=va - vb,
        bias_offset=nrb - nqb,
        copy_error=tap / bias_current - 1,
        buffer_offset=vref - core_output,
    )
    return temps, vref, ict, loop


def trimmed_sweep(folder):
    """Production trim from readings at codes 0 and 31, then Vref over temperature at the chosen code."""
    readings = whole_circuit(folder, "trim", CODE_MIN, at_27(CODE_MIN, "low") + at_27(CODE_MAX, "high"))
    code = choose_code([(CODE_MIN, readings["vref_low"]), (CODE_MAX, readings["vref_high"])]).code
    whole_circuit(folder, "sweep", code, guarded_sweep("sweep"))
    temps, vref, _ = read_guarded_sweep(folder, "sweep")
    return code, temps, vref


def noise_bench(folder, code):
    control = "\n".join([
        f"noise v(vref) vsupply dec 20 {BAND[0]} {BAND[1]}",
        "setplot noise1",
        "wrdata noise_spectrum.dat onoise_spectrum",
        "setplot noise2",
        "let vn = 1e6*onoise_total",
        'echo "vn_uvrms = $&vn"',
    ])
    total = whole_circuit(folder, "noise", code, control)["vn_uvrms"]
    frequency, (density,) = read_wrdata(Path(folder) / "noise_spectrum.dat", 1)
    if frequency[0] > SPOTS[0] * 1.001 or frequency[-1] < SPOTS[-1] * 0.999:
        raise SimulationError(f"the noise spectrum covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, not every spot frequency")
    return frequency, density, total


def write_agreement(path, temps, transistors, model):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vref_transistors_v", "vref_model_v"])
        for row in zip(temps, transistors, model):
            writer.writerow([f"{value:.10g}" for value in row])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    npn, npn_residual = npn_bench(folder)
    resistor = resistor_bench(folder)
    trim = resistor_bench(folder, "trim", TRIM_UNIT)
    loop_temps, loop_vref, tap, loop = loop_bench(folder, npn, resistor)
    switch = switch_bench(folder, loop_temps, tap)
    model = Model(npn, resistor, trim, switch, loop)

    code, temps, vref = trimmed_sweep(folder)
    predicted = model.vref(temps, code)
    closure = model.vref(loop_temps, CODE_MIN) - loop_vref

    frequency, density, transistor_noise = noise_bench(folder, code)
    noise = Noise.fit(SPOTS, np.exp(np.interp(np.log(SPOTS), np.log(frequency), np.log(density))))

    write_agreement(folder / "agreement.csv", temps, vref, predicted)
    (folder / "model.json").write_text(json.dumps({"code": code, "model": model.to_dict(), "noise": asdict(noise)}, indent=1) + "\n")

    print(f"trim_code = {code}")
    print(f"npn_fit_uv = {npn_residual * 1e6:.6g}")
    print(f"closure_mv = {np.abs(closure).max() * 1e3:.6g}")
    print(f"vref_27c_v = {float(np.interp(27, temps, vref)):.6g}")
    print(f"vref_model_27c_v = {float(model.vref(27.0, code)):.6g}")
    print(f"agree_mv = {np.abs(predicted - vref).max() * 1e3:.6g}")
    print(f"vn_uvrms = {transistor_noise:.6g}")
    print(f"vn_model_uvrms = {noise.integrated(*BAND) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
