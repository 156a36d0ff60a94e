#!/usr/bin/env python3
"""Plots of the datasheet, drawn from a finished signoff run and the trim-yield dice.

The PNGs in doc/datasheet/ are written by this script. Regenerate them after a new run rather than editing them.
"""

import argparse
import csv
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wraref.measure import MeasureError, integrated_noise, read_wrdata  # noqa: E402
from wraref.post import BROWNOUT_LEVELS  # noqa: E402
from wraref.run_files import RunError, logged, number, read_table, require, transistor_samples  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
LIMITS = ROOT / "signoff" / "wraref.limits.toml"
DICE_COLUMNS = ("corner", "die", "untrimmed_v", "ideal_code", "code", "in_range", "tc_ppm")
AGREEMENT_COLUMNS = ("temp_c", "vref_transistors_v", "vref_model_v")

SIZE = (6.4, 4.0)
DPI = 100
TRANSISTORS = "extracted core"
MODEL_AND_TRANSISTORS = "model and extracted core"


# readers

def read_dice(path):
    """The model's dice of dice.csv, as {corner: {column: array}}."""
    dice = {}
    for row in read_table(path, DICE_COLUMNS):
        values = {column: number(path, row, column) for column in DICE_COLUMNS[1:]}
        if values["in_range"] not in (0.0, 1.0):
            raise RunError(f"{path}: in_range = {row['in_range']!r} is not 0 or 1")
        for column, value in values.items():
            dice.setdefault(row["corner"], {}).setdefault(column, []).append(value)

    result = {}
    for corner, columns in dice.items():
        result[corner] = {column: np.array(values) for column, values in columns.items()}
        if np.unique(result[corner]["die"]).size != result[corner]["die"].size:
            raise RunError(f"{path}: a die number repeats at {corner}")
    return result


def read_agreement(path):
    """Temperature and the transistor and model Vref of agreement.csv, in rising temperature."""
    rows = read_table(path, AGREEMENT_COLUMNS)
    table = np.array([[number(path, row, column) for column in AGREEMENT_COLUMNS] for row in rows])
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path} needs at least two rows in rising temperature")
    return table[:, 0], table[:, 1], table[:, 2]


def read_values(path):
    """(row, where, value) of the run's spec/values.csv."""
    with open(path, encoding="utf-8", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} lacks the columns row, where and value")
        return [(row["row"], row["where"], row["value"]) for row in reader]


def limit(rows, name, bound):
    for row in rows:
        if row.get("name") == name:
            if bound not in row:
                raise RunError(f"{LIMITS} row {name} has no {bound}")
            return float(row[bound])
    raise RunError(f"{LIMITS} has no row {name}")


# inputs

def worst_brownout(values_path):
    figures = {}
    for row, where, value in read_values(values_path):
        if row == "brownout" and where in CORNERS:
            try:
                figures[where] = float(value)
            except ValueError:
                raise RunError(f"{values_path}: brownout at {where} is {value!r}") from None
    if not figures:
        raise RunError(f"{values_path} has no brownout row")
    return max(figures, key=figures.get)


def gather(run, dice_path):
    spec = run / "spec"
    with open(require(LIMITS), "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    dice = read_dice(require(dice_path))
    if "typical" not in dice:
        raise RunError(f"{dice_path} has no typical dice")

    data = {
        "agreement": {},
        "codes": {},
        "psrr": {},
        "startup": {},
        "powerup": {},
        "dice": dice["typical"],
        "limits": {"tc": limit(rows, "tc", "max"), "tc_mismatch": limit(rows, "tc_mismatch", "max"), "psrr": limit(rows, "psrr", "min")},
    }
    data["untrimmed"], data["tc"] = transistor_samples(spec)

    for corner in CORNERS:
        model = spec / "model" / corner
        data["agreement"][corner] = read_agreement(require(model / "agreement.csv"))
        code = logged(require(model / "command.log"), "trim_code")
        if code != int(code):
            raise RunError(f"{model}/command.log: trim_code = {code} is not a whole number")
        data["codes"][corner] = int(code)

        psrr = spec / "psrr" / corner
        curves = []
        for name in ("psrr_mid.dat", "psrr_code0.dat", "psrr_code31.dat"):
            freq, (gain,) = read_wrdata(require(psrr / name), 1)
            curves.append((freq, -gain))
        data["psrr"][corner] = curves

        time, (vref, _, _) = read_wrdata(require(spec / "startup" / corner / "startup.dat"), 3)
        data["startup"][corner] = (time, vref)

        powerup = spec / "powerup" / corner
        time, (vref, *_) = read_wrdata(require(powerup / "powerup.dat"), 13)
        data["powerup"][corner] = (time, vref, logged(require(powerup / "command.log"), "vref_code_v"),
                                   logged(powerup / "command.log", "ready_us"))

    freq, (density,) = read_wrdata(require(spec / "noise" / "typical" / "noise.dat"), 1)
    data["noise"] = (freq, density)

    corner = worst_brownout(require(spec / "values.csv"))
    dips = {}
    for level in BROWNOUT_LEVELS:
        time, (vref, _, _, supply, _, _) = read_wrdata(require(spec / "brownout" / corner / f"brownout_{level:.1f}"), 6)
        dips[level] = (time, vref, supply)
    data["brownout"] = (corner, dips)
    return data


def run_stamp(run):
    made = datetime.fromtimestamp(require(run / "report.json").stat().st_mtime, timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except OSError as error:
        raise RunError(f"no commit to name ({error})") from None
    except subprocess.CalledProcessError as error:
        raise RunError(f"no commit to name ({error.stderr.strip() or error})") from None
    if not commit:
        raise RunError("git gave no commit to name")
    return f"signoff run of {made:%Y-%m-%d %H:%M} UTC, commit {commit}"


# plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for ax in np.atleast_1d(axes):
        ax.grid(True, color="0.85")
    return figure, axes


def finish(figure, kind, stamp):
    figure.text(0.01, 0.01, f"{kind}; {stamp}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def rug(ax, values, colour):
    ax.vlines(values, 0, 0.06, transform=ax.get_xaxis_transform(), colors=colour, linewidth=1)


def vref_temperature(data, stamp):
    figure, ax = new_figure()
    for corner in CORNERS:
        temps, transistors, model = data["agreement"][corner]
        colour = COLOURS[corner]
        ax.plot(temps, model, color=colour, linewidth=1.2)
        ax.plot(temps, transistors, "o", color=colour, markersize=3.5)
    handles = [Line2D([], [], color=COLOURS[corner], marker="o", markersize=3.5, label=f"{corner}, code {data['codes'][corner]}") for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", marker="o", linestyle="none", markersize=3.5, label="transistors"),
                Line2D([], [], color="0.3", label="model")]
    ax.legend(handles=handles, fontsize=8, ncol=2)
    ax.set_xlim(-40, 125)
    ax.ticklabel_format(axis="y", useOffset=False)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trimmed Vref (V)")
    ax.set_title("Trimmed Vref")
    return finish(figure, MODEL_AND_TRANSISTORS, stamp)


def histogram(data, column, samples, xlabel, title):
    figure, ax = new_figure()
    dice = data["dice"]
    ax.hist(dice[column], bins=40, color="tab:blue", alpha=0.6, label=f"model, {dice[column].size} dice")
    rug(ax, samples, "black")
    handles, _ = ax.get_legend_handles_labels()
    handles.append(Line2D([], [], color="black", marker="|", linestyle="none", markersize=10, label=f"transistors, {samples.size} samples"))
    ax.set_xlabel(xlabel)
    ax.set_ylabel("dice")
    ax.set_title(title)
    return figure, ax, handles


def vref_untrimmed(data, stamp):
    figure, ax, handles = histogram(data, "untrimmed_v", data["untrimmed"], "untrimmed Vref (V)", "Untrimmed Vref at mid-scale, 27 C, typical")
    ax.legend(handles=handles, fontsize=8)
    return finish(figure, MODEL_AND_TRANSISTORS, stamp)


def tc_distribution(data, stamp):
    figure, ax, handles = histogram(data, "tc_ppm", data["tc"], "TC after trim (ppm/C)", "TC after trim, -40 C to 125 C, typical")
    outside = int((data["dice"]["in_range"] == 0).sum())
    if outside:
        handles[0].set_label(f"{handles[0].get_label()}, {outside} outside the trim range")
    for name, style, label in (("tc_mismatch", "--", "limit, worst of 30 samples"), ("tc", ":", "limit at the corners")):
        value = data["limits"][name]
        handles.append(ax.axvline(value, color="tab:red", linestyle=style, label=f"{label} ({value:g} ppm/C)"))
    ax.set_xlim(0, max(data["limits"]["tc_mismatch"], data["dice"]["tc_ppm"].max(), data["tc"].max()) * 1.1)
    ax.legend(handles=handles, fontsize=8)
    return finish(figure, MODEL_AND_TRANSISTORS, stamp)


def psrr(data, stamp):
    figure, ax = new_figure()
    for corner in CORNERS:
        (freq, mid), (freq_zero, zero), (freq_full, full) = data["psrr"][corner]
        ax.semilogx(freq, mid, color=COLOURS[corner], label=corner)
        ax.semilogx(freq_zero, zero, color=COLOURS[corner], linestyle="--")
        ax.semilogx(freq_full, full, color=COLOURS[corner], linestyle=":")
    ax.plot(10e3, data["limits"]["psrr"], "v", color="black", label=f"limit at 10 kHz ({data['limits']['psrr']:g} dB)")
    handles, _ = ax.get_legend_handles_labels()
    handles[3:3] = [Line2D([], [], color="0.3", label="mid-scale"), Line2D([], [], color="0.3", linestyle="--", label="code 0"),
                    Line2D([], [], color="0.3", linestyle=":", label="code 31")]
    ax.legend(handles=handles, fontsize=8)
    ax.set_xlim(100, 1e6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.set_title("PSRR at VREF with a 2 pF load")
    return finish(figure, TRANSISTORS, stamp)


def noise(data, stamp):
    figure, ax = new_figure()
    freq, density = data["noise"]
    total = integrated_noise(freq, density, 10, 100e3)
    ax.loglog(freq, density * 1e9, color=COLOURS["typical"], label=f"typical, {total * 1e6:.0f} uV rms from 10 Hz to 100 kHz")
    ax.grid(True, which="minor", color="0.93")
    ax.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    ax.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    ax.yaxis.set_minor_formatter(NullFormatter())
    ax.set_xlim(10, 100e3)
    ax.legend(fontsize=8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/sqrt(Hz))")
    ax.set_title("Output noise density")
    return finish(figure, TRANSISTORS, stamp)


def startup(data, stamp):
    figure, ax = new_figure()
    ax.axvspan(0, 10, color="0.92", label="supply ramp")
    for corner in CORNERS:
        time, vref = data["startup"][corner]
        ax.plot(time * 1e6, vref, color=COLOURS[corner], label=corner)
    ax.set_xlim(0, time[-1] * 1e6)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_xlabel("time from the start of the supply ramp (us)")
    ax.set_ylabel("Vref (V)")
    ax.set_title("Start-up")
    return finish(figure, TRANSISTORS, stamp)


def powerup(data, stamp):
    figure, ax = new_figure()
    ax.axvspan(0, 10, color="0.92", label="supply ramp")
    for corner in CORNERS:
        time, vref, target, ready = data["powerup"][corner]
        ax.plot(time * 1e6, vref, color=COLOURS[corner], label=corner)
        ax.axhline(target, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    ax.axvline(ready, color="0.3", linestyle="--", linewidth=0.8, label="READY")
    ax.set_xlim(0, time[-1] * 1e6)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_xlabel("time from the start of the supply ramps (us)")
    ax.set_ylabel("Vref (V)")
    ax.set_title("Power-up with the trim register, fuses 01101b (code 29)")
    return finish(figure, TRANSISTORS, stamp)


def brownout(data, stamp):
    corner, dips = data["brownout"]
    figure, (top, bottom) = new_figure(rows=2)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.85, len(dips)))
    for colour, (level, (time, vref, supply)) in zip(colours, dips.items()):
        top.plot(time * 1e6, supply, color=colour, label=f"dip to {level:.1f} V")
        bottom.plot(time * 1e6, vref, color=colour)
    top.set_ylabel("supply (V)")
    top.legend(fontsize=8, ncol=2, loc="lower right")
    top.set_title(f"Brown-out recovery, {corner}")
    bottom.set_xlim(0, time[-1] * 1e6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("Vref (V)")
    return finish(figure, TRANSISTORS, stamp)


PLOTS = {
    "vref_temperature.png": vref_temperature,
    "vref_untrimmed.png": vref_untrimmed,
    "tc_distribution.png": tc_distribution,
    "psrr.png": psrr,
    "noise.png": noise,
    "startup.png": startup,
    "powerup.png": powerup,
    "brownout.png": brownout,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots.")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/wraref", help="folder of a finished signoff run")
    parser.add_argument("--yield", dest="dice", metavar="YIELD", type=Path, default=ROOT / "build/yield", help="folder of the trim-yield output")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet", help="folder for the PNGs")
    arguments = parser.parse_args(argv)

    # every input is read before the first PNG is written, so a failure leaves the old set whole
    try:
        data = gather(arguments.run, arguments.dice / "dice.csv")
        stamp = run_stamp(arguments.run)
        figures = {name: plot(data, stamp) for name, plot in PLOTS.items()}
    except (OSError, MeasureError, RunError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"trim code at {corner}: {data['codes'][corner]}")
    print(f"brown-out plotted at {data['brownout'][0]}, the corner of the slowest recovery")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        path = arguments.out / name
        figure.savefig(path, dpi=DPI, metadata={"Software": "doc/figures.py", "Source": stamp})
        plt.close(figure)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
