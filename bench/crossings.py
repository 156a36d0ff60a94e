#!/usr/bin/env python3

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.deck import SimulationError, model_libraries, printed_values, run, spiceinit, without_includes  # noqa: E402

CONFIG = ROOT / "signoff" / "wraref.toml"
BUILD = ROOT / "build" / "crossings"
EXTRACTED = ROOT / "build" / "extracted"
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)

CROSSINGS = {
    "sf_cold_3v6": {"process": "sf", "temp": -40, "vdd": 3.6, "dvdd": 1.08, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    "fs_hot_3v0": {"process": "fs", "temp": 125, "vdd": 3.0, "dvdd": 1.32, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
    "ff_hot_3v0": {"process": "ff", "temp": 125, "vdd": 3.0, "dvdd": 1.32, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_cold_3v6": {"process": "ss", "temp": -40, "vdd": 3.6, "dvdd": 1.08, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}
# run name, bench, and the deck parameters it overrides
RUNS = (
    ("vref", "vref", {}),
    ("startup", "startup", {}),
    ("startup_20p", "startup", {"cload": "20p"}),
    ("tc", "tc", {}),
    ("buffer_2p", "buffer_loop", {}),
    ("buffer_20p", "buffer_loop", {"cload": "20p"}),
    ("enable", "enable", {}),
    ("shifter_1u", "shifter", {"tramp": "1u"}),
    ("shifter_1m", "shifter", {"tramp": "1m"}),
)
BENCHES = tuple(dict.fromkeys(bench for _, bench, _ in RUNS))
COLUMNS = (
    ("core current (uA)", "vref", "core_ua"),
    ("Vref (V)", "vref", "vref_v"),
    ("clamp VDS (V)", "vref", "clamp_vds_v"),
    ("saturation margin (V)", "vref", "sat_margin_v"),
    ("start-up settle (us)", "startup", "settle_us"),
    ("start-up settle at 20 pF (us)", "startup_20p", "settle_us"),
    ("overshoot at 20 pF (%)", "startup_20p", "overshoot_pct"),
    ("TC after trim (ppm/C)", "tc", "tc_ppm"),
    ("trim margin (LSB)", "tc", "trim_margin_lsb"),
    ("trim error (mV)", "tc", "trim_error_mv"),
    ("buffer margin at 2 pF (deg)", "buffer_2p", "pm_deg"),
    ("buffer margin at 20 pF (deg)", "buffer_20p", "pm_deg"),
    ("buffer output resistance (ohm)", "buffer_2p", "rout_ohm"),
    ("enable settle (us)", "enable", "settle_us"),
    ("EN pulse recovery (us)", "enable", "pulse_recovery_us"),
    ("code, DVDD at 0 V, 1 us ramp", "shifter_1u", "code"),
    ("code, DVDD at 0 V, 1 ms ramp", "shifter_1m", "code"),
)

PARALLEL = 2


def load_config():
    config = tomllib.loads(CONFIG.read_text())
    unsupported = set(config.get("spice", {})) - {"options", "include"}
    if unsupported:
        raise SimulationError(f"[spice] {', '.join(sorted(unsupported))} in {CONFIG.name} is not built into the crossing runs")
    benches = {bench["name"]: bench for bench in config["bench"]}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise SimulationError(f"{CONFIG.name} has no bench {', '.join(missing)}")
    return config, benches


def expand(path, depth=0):
    if depth > 8:
        raise SimulationError(f"includes nested too deep at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()

        # the cells come from cells.spice, so a netlist keeps only its own cards
        if target.parent == ROOT / "netlist":
            lines.append(without_includes(target))
        else:
            lines.append(expand(target, depth + 1))
    return "\n".join(lines)


def shell(command, folder, environment, log_name):
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    log = folder / log_name
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"'{command}' exited with {done.returncode}, see {log}")
    return done.stdout


def override(deck, parameters):
    """The deck with each named .param line set to its new value. A parameter that the deck does not set raises."""
    for parameter, value in parameters.items():
        deck, count = re.subn(rf"^\.param\s+{parameter}\s*=.*$", f".param {parameter}={value}", deck, flags=re.I | re.M)
        if count != 1:
            raise SimulationError(f"the deck sets .param {parameter} {count} times, not once")
    return deck


def run_bench(run_name, name, bench, setting, folder, header, cells, parameters):
    folder.mkdir(parents=True)
    spiceinit(folder)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                   "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": setting["process"], "SIGNOFF_VDD": str(setting["vdd"]),
                   "SIGNOFF_TEMP": str(setting["temp"]), "SIGNOFF_DVDD": str(setting["dvdd"])}

    printed = ""
    if "deck" in bench:
        body = override(expand(ROOT / bench["deck"]).split("\n", 1)[1], parameters)
        deck = "\n".join([f"* wraref {run_name} at {name}", f".include {header}", f".include {cells}", body, ""])
        printed += run(folder, "run", deck)
    if "post" in bench:
        printed += shell(bench["post"], folder, environment, "post.log")
    if "command" in bench:
        if parameters:
            raise SimulationError(f"{run_name}: a command bench takes no deck parameters")
        printed += shell(bench["command"], folder, environment, "command.log")

    figures = printed_values(printed)
    wanted = [figure for _, owner, figure in COLUMNS if owner == run_name]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        seen = ", ".join(f"{key} = {value:.6g}" for key, value in figures.items()) or "nothing"
        raise SimulationError(f"printed no {', '.join(missing)} (printed {seen})")
    garbled = [figure for figure in wanted if figure in figures and not math.isfinite(figures[figure])]
    if garbled:
        raise SimulationError(f"printed {', '.join(garbled)} that is not a number")
    return figures


def run_crossing(name, config, benches):
    setting = CROSSINGS[name]
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        header = folder / "header.spice"
        header.write_text("\n".join([
            f"* {name}",
            *model_libraries(setting["process"], setting["res"], setting["cap"], setting["hbt"]),
            f".option seed=1 {config.get('spice', {}).get('options', '')}",
            f".temp {setting['temp']}",
            f".param vdd={setting['vdd']}",
            f".param dvdd={setting['dvdd']}",
            *(f'.include "{os.path.expandvars(path)}"' for path in config.get("spice", {}).get("include", [])),
            "",
        ]))
        cells = folder / "cells.spice"
        cells.write_text("\n".join(without_includes(netlist(config, cell)) for cell in config["library"]["cells"]) + "\n")
    except (OSError, KeyError, SimulationError) as error:
        return {run_name: f"no header or cells ({error})" for run_name, _, _ in RUNS}

    results = {}
    for run_name, bench, parameters in RUNS:
        try:
            results[run_name] = run_bench(run_name, name, benches[bench], setting, folder / run_name, header, cells, parameters)
        except Exception as error:
            results[run_name] = str(error) or type(error).__name__
    return results


def drawn(config):
    return [entry["name"] for entry in config.get("cell", []) if entry.get("layout")]


def netlist(config, cell):
    """The extracted netlist of a drawn cell, else its schematic."""
    if cell in drawn(config):
        return EXTRACTED / f"{cell}.spice"
    return ROOT / config["library"]["schematic"].format(cell=cell)


def table(outcomes):
    rows = ["| crossing | " + " | ".join(title for title, *_ in COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for name, results in outcomes.items():
        cells = []
        for _, bench, figure in COLUMNS:
            result = results[bench]
            cells.append("failed" if isinstance(result, str) else f"{result[figure]:.4g}")
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main():
    # every ngspice run must read the .spiceinit of its own folder
    os.environ.pop("SPICE_USERINIT_DIR", None)
    config, benches = load_config()
    BUILD.mkdir(parents=True, exist_ok=True)
    if drawn(config):
        subprocess.run(["signoff", "extract", str(CONFIG), *drawn(config)], cwd=ROOT, check=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run_crossing, name, config, benches) for name in CROSSINGS}
        outcomes = {name: future.result() for name, future in futures.items()}

    failures = [f"- {name} {bench}: {result}" for name, results in outcomes.items()
                for bench, result in results.items() if isinstance(result, str)]
    text = table(outcomes) + "\n"
    if failures:
        text += "\nFailed runs:\n\n" + "\n".join(failures) + "\n"
    print(text, end="")
    (BUILD / "table.md").write_text(text)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, SimulationError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
