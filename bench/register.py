#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wraref_trimreg.sv"

BENCHES = {
    "bench": {
        "source": ROOT / "bench" / "register" / "trimreg_tb.sv",
        "top": "trimreg_tb",
        "marker": "register_tb: done",
        # counts have minimums to keep a bench that checked nothing from
        # passing as zero failures
        "figures": {
            "failures": None,
            "cycles": 5000,
            "checks": 10000,
            "reads": 300,
            "fuse_codes": 32,
            "mid_read_resets": 50,
            "read_test_events": 200,
            "stopped_events": 200,
        },
    },
    "reset": {
        "source": ROOT / "bench" / "register" / "trimreg_reset_tb.sv",
        "top": "trimreg_reset_tb",
        "marker": "register_reset_tb: done",
        "figures": {
            "unknown_outputs": None,
            "samples": 10000,
        },
    },
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+)$")
NOTE = "# "
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def parse_output(text, bench):
    spec = BENCHES[bench]
    figures = {}
    notes = []
    marker_seen = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if marker_seen:
            raise BenchError(f"line {number} after the completion marker: {line!r}")
        if line == spec["marker"]:
            marker_seen = True
            continue
        if line.startswith(NOTE):
            notes.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"line {number} is neither a figure, a note nor the marker: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in spec["figures"]:
            raise BenchError(f"line {number}: unknown figure {name!r}")
        if name in figures:
            raise BenchError(f"line {number}: figure {name!r} printed twice")
        figures[name] = value
    if not marker_seen:
        raise BenchError(f"no completion marker {spec['marker']!r}: the simulation did not finish")
    for name, minimum in spec["figures"].items():
        if name not in figures:
            raise BenchError(f"figure {name!r} missing")
        if figures[name] < 0:
            raise BenchError(f"figure {name!r} is negative: {figures[name]}")
        if minimum is not None and figures[name] < minimum:
            raise BenchError(f"{name} = {figures[name]}, below the minimum {minimum}: the bench checked too little")
    return {name: figures[name] for name in spec["figures"]}, notes


def work_folder(bench):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "register" / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(bench, rtl=RTL, seed=1):
    spec = BENCHES[bench]
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise BenchError(f"no RTL at {rtl}")
    folder = work_folder(bench)
    image = folder / f"{spec['top']}.vvp"
    if image.exists():
        image.unlink()

    # compile
    compile_cmd = ["iverilog", "-g2012", "-o", str(image), "-s", spec["top"], str(spec["source"]), str(rtl)]
    done = subprocess.run(compile_cmd, capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    (folder / f"{bench}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")

    # simulate
    done = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}"], capture_output=True, text=True,
                          cwd=folder, timeout=TIMEOUT_S)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed ({done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    if done.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{done.stderr[-2000:]}")

    # mismatches are not an error here because signoff judges the failures figure
    return parse_output(done.stdout, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of the trim register")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default=str(RTL), help="the register's RTL (default rtl/wraref_trimreg.sv)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        figures, notes = run(args.bench, args.rtl, args.seed)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"register {args.bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
