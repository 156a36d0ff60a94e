#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.deck import SimulationError, run, whole_circuit, without_includes  # noqa: E402
from wraref.design import CODE_MID  # noqa: E402
from wraref.measure import MeasureError, read_wrdata, settle_time  # noqa: E402

# fuse bits of the part, and the code that the register must apply
FUSE = 0b01101
CODE = FUSE ^ CODE_MID

# supplies ramp together, the register leaves reset after the ramp, a quarter period away from a clock edge, and
# the clock runs from 1 us before the release for 40 cycles, long past READY
RAMP = 10e-6
RELEASE = 12.025e-6
CLOCK_START = 11e-6
CLOCK_PERIOD = 100e-9
CLOCK_CYCLES = 40
EDGE = 1e-9
RECORD = 60e-6
BAND = 0.01

NETLISTS = ("wraref.spice", "wraref_trimreg.spice", "wraref_top.spice")
PORTS = ("vdda 0 dvdd en vref clk rst_n fuse4 fuse3 fuse2 fuse1 fuse0 test_en "
         "test_code4 test_code3 test_code2 test_code1 test_code0 fuse_read ready")
SWITCH_GATES = [f"v(xdut.xanalog.h{bit})" for bit in range(4, -1, -1)]
REGISTER_OUTPUTS = [f"v(xdut.trim{bit})" for bit in range(4, -1, -1)]


def fuse_block():
    """The chip's fuse block as sources: each bit is valid while its strobe, FUSE_READ delayed by 2 ns, is high."""
    lines = ["rstrobe fuse_read strobe 10k", "cstrobe strobe 0 200f"]
    for bit in range(5):
        level = (FUSE >> bit) & 1
        lines += [f"bfuse{bit} fuse_drive{bit} 0 v={level}*v(dvdd)*(v(strobe) > 0.5*v(dvdd) ? 1 : 0)",
                  f"rfuse{bit} fuse_drive{bit} fuse{bit} 1k"]
    return lines


def clock_wave():
    """A piecewise-linear clock of CLOCK_CYCLES cycles. A pulse source would go on placing breakpoints after the
    clock stops and hold the whole record to nanosecond steps."""
    points = ["0 0"]
    for cycle in range(CLOCK_CYCLES):
        rise = CLOCK_START + cycle * CLOCK_PERIOD
        fall = rise + CLOCK_PERIOD / 2
        points += [f"{rise:.9g} 0", f"{rise + EDGE:.9g} 1", f"{fall:.9g} 1", f"{fall + EDGE:.9g} 0"]
    return f"vclock clock_wave 0 pwl({' '.join(points)})"


def deck():
    netlists = [without_includes(ROOT / "netlist" / name) for name in NETLISTS]
    record = f"v(vref) v(fuse_read) v(ready) {' '.join(SWITCH_GATES)} {' '.join(REGISTER_OUTPUTS)}"
    return "\n".join([
        "* wraref power-up with its trim register",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *netlists,
        "",
        f"xdut {PORTS} wraref_top",
        "",
        "* supplies",
        f"vsupply supply 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "rsupply supply vdda 10",
        f"vdvdd dvdd 0 pwl(0 0 {RAMP:g} {{dvdd}})",
        "eenable enable_drive 0 vdda 0 1",
        "renable enable_drive en 1k",
        "",
        "* reset and clock at dvdd levels, through 1 kohm",
        f"vreset reset_wave 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} 1)",
        "breset reset_drive 0 v=v(dvdd)*v(reset_wave)",
        "rreset reset_drive rst_n 1k",
        clock_wave(),
        "bclock clock_drive 0 v=v(dvdd)*v(clock_wave)",
        "rclock clock_drive clk 1k",
        "",
        "* fuse block",
        *fuse_block(),
        "",
        "* production test inputs idle",
        "rtest_en test_en 0 1k",
        *(f"rtest_code{bit} test_code{bit} 0 1k" for bit in range(5)),
        "",
        "cload vref 0 2p",
        "cready ready 0 10f",
        "",
        "* c0 has no dc path of its own while p1 is off. the flops miss clock edges at the default trtol",
        ".option rshunt=1e12 trtol=1",
        "",
        ".control",
        f"save {record}",
        f"tran 20n {RECORD:g}",
        f"wrdata powerup.dat {record}",
        ".endc",
        ".end",
        "",
    ])


def code_of(levels, high):
    return sum(int(level > high) << bit for bit, level in zip(range(4, -1, -1), levels))


def first_rise(time, signal, level):
    above = np.flatnonzero(signal > level)
    if not above.size:
        return None
    return float(time[above[0]])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])

    reference = whole_circuit(folder, "reference", CODE, 'echo "vref_code_v = $&vref_op"')
    if "vref_code_v" not in reference:
        raise SimulationError("reference: no vref at the fuse code")
    target = reference["vref_code_v"]

    run(folder, "powerup", deck())
    time, columns = read_wrdata(folder / "powerup.dat", 3 + 2 * len(SWITCH_GATES))
    vref, fuse_read, ready = columns[:3]
    switch_gates = [column[-1] for column in columns[3:3 + len(SWITCH_GATES)]]
    register_outputs = [column[-1] for column in columns[3 + len(SWITCH_GATES):]]

    ready_at = first_rise(time, ready, dvdd / 2)
    read_start = first_rise(time, fuse_read, dvdd / 2)
    print(f"fuse_code = {FUSE}")
    print(f"expected_code = {CODE}")
    print(f"register_code = {code_of(register_outputs, dvdd / 2)}")
    print(f"trim_code = {code_of(switch_gates, vdd / 2)}")
    print(f"vref_code_v = {target:.6g}")
    print(f"vref_end_v = {vref[-1]:.6g}")
    if ready_at is None or read_start is None:
        print("the register never raised FUSE_READ or READY")
    else:
        print(f"fuse_read_cycles = {(ready_at - read_start) / CLOCK_PERIOD:.6g}")
        print(f"ready_us = {ready_at * 1e6:.6g}")

    # a record that ends outside the band gets its own length, a lower bound that fails the row
    try:
        settled = settle_time(time, vref, target, band=BAND)
    except MeasureError as error:
        print(f"vref has not settled by the end of the record ({error})")
        settled = time[-1]
    print(f"settle_us = {settled * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
