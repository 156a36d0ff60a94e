import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "bench" / "register.py"

spec = importlib.util.spec_from_file_location("register", RUNNER)
register = importlib.util.module_from_spec(spec)
spec.loader.exec_module(register)

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"


def run_runner(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(RUNNER), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return done, figures


def good_output(bench):
    spec = register.BENCHES[bench]
    lines = ["# seed 1"]
    lines += [f"{name} = {0 if minimum is None else minimum}" for name, minimum in spec["figures"].items()]
    lines.append(spec["marker"])
    return "\n".join(lines) + "\n"


def test_bench_on_the_rtl_has_no_failures(tmp_path):
    done, figures = run_runner(tmp_path, "bench")
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == 0
    assert figures["cycles"] >= register.BENCHES["bench"]["figures"]["cycles"]
    assert figures["fuse_codes"] == 32


def test_reset_on_the_rtl_has_no_unknown_outputs(tmp_path):
    done, figures = run_runner(tmp_path, "reset")
    assert done.returncode == 0, done.stderr
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] >= register.BENCHES["reset"]["figures"]["samples"]


def patched_copy(tmp_path, patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "wraref_trimreg.sv", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "rtl" / "wraref_trimreg.sv"


def test_bench_counts_an_early_sample(tmp_path):
    rtl = patched_copy(tmp_path, CASES / "trimreg_early_sample.patch")
    assert "LAST_READ - 3'd1" in rtl.read_text()
    done, figures = run_runner(tmp_path / "run", "bench", "--rtl", str(rtl))
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


def test_planted_fault_no_xor_is_counted(tmp_path):
    rtl = patched_copy(tmp_path, FAULTS / "register_no_xor.patch")
    assert "code      <= FUSE;" in rtl.read_text()
    done, figures = run_runner(tmp_path / "run", "bench", "--rtl", str(rtl))
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


def test_compile_error_exits_nonzero(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module wraref_trimreg (input logic CLK; endmodule\n")
    done, figures = run_runner(tmp_path / "run", "bench", "--rtl", str(broken))
    assert done.returncode != 0
    assert figures == {}


def test_missing_rtl_exits_nonzero(tmp_path):
    done, _ = run_runner(tmp_path, "reset", "--rtl", str(tmp_path / "none.sv"))
    assert done.returncode != 0


@pytest.mark.parametrize("bench", sorted(register.BENCHES))
def test_parser_reads_whole_output(bench):
    figures, notes = register.parse_output(good_output(bench), bench)
    assert list(figures) == list(register.BENCHES[bench]["figures"])
    assert notes == ["# seed 1"]


@pytest.mark.parametrize("bench, broken", [
    ("bench", lambda text: text.replace("failures = 0", "failures = many")),       # garbled figure
    ("bench", lambda text: text.replace("failures = 0\n", "")),                    # missing figure
    ("bench", lambda text: text.replace("failures = 0", "failures = 0.5")),        # not a count
    ("bench", lambda text: text.replace("register_tb: done\n", "")),               # no marker
    ("bench", lambda text: text.replace("cycles = 5000", "cycles = 12")),          # checked too little
    ("bench", lambda text: text + "stray output\n"),                               # after the marker
    ("bench", lambda text: "ERROR: something\n" + text),                           # unparsed line
    ("bench", lambda text: "failures = 0\n" + text),                               # printed twice
    ("reset", lambda text: text.replace("unknown_outputs = 0", "unknown_outputs =")),
    ("reset", lambda text: text.replace("unknown_outputs = 0\n", "")),
    ("reset", lambda text: text.replace("samples = 10000", "samples = 0")),
    ("reset", lambda text: text.replace("register_reset_tb: done\n", "")),
])
def test_parser_rejects_broken_output(bench, broken):
    with pytest.raises(register.BenchError):
        register.parse_output(broken(good_output(bench)), bench)


def test_parser_rejects_empty_output():
    with pytest.raises(register.BenchError):
        register.parse_output("", "bench")
