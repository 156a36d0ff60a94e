"""Pieces of the decks that the command benches and the curvature sweep write for ngspice."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|no such vector", re.I | re.M)
INSTANCE = "xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref"
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)

# core guard, also in bench/guard.inc
R0_DROP_RATIO = (0.5, 1.5)
VREF_WINDOW = (1.0, 1.4)

# every sweep starts at 25 C, because a dc sweep that starts at -40 C can lose the operating point
HALVES = (("cold", 25, -40, -5), ("hot", 25, 125, 5))


class SimulationError(RuntimeError):
    pass


def check_alive(vref, r0_drop, r0_nominal):
    """Raise SimulationError unless the drop on r0 is within 50 % of nf*vt*ln(24) and the core's vref is inside its window, at every point."""
    try:
        vref, r0_drop, r0_nominal = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (vref, r0_drop, r0_nominal))
    except (TypeError, ValueError) as error:
        raise SimulationError(f"core guard: unreadable input ({error})") from None
    if vref.size == 0 or not vref.shape == r0_drop.shape == r0_nominal.shape:
        raise SimulationError(f"core guard: vref, r0 drop and nominal drop have {vref.size}, {r0_drop.size} and {r0_nominal.size} points")
    for name, values in (("vref", vref), ("r0 drop", r0_drop), ("nominal r0 drop", r0_nominal)):
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"core guard: {name} is not a number")
    if np.any(r0_nominal <= 0):
        raise SimulationError("core guard: nominal r0 drop is not positive")

    low, high = R0_DROP_RATIO
    ratio = r0_drop / r0_nominal
    if np.any((ratio <= low) | (ratio >= high)):
        worst = ratio[np.argmax(np.abs(ratio - (low + high) / 2))]
        raise SimulationError(f"core off: r0 drop is {worst:.3g} times nf*vt*ln(24), outside {low} to {high}")
    low, high = VREF_WINDOW
    if np.any((vref <= low) | (vref >= high)):
        worst = vref[np.argmax(np.abs(vref - (low + high) / 2))]
        raise SimulationError(f"core off: vref is {worst:.4g} V, outside {low} V to {high} V")


def printed_values(text):
    """Figures printed as name = number. A value that is not a number raises SimulationError."""
    values = {}
    for name, value in VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise SimulationError(f"{name} = {value} is not a number") from None
    return values


def without_includes(path):
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lower().startswith(".include"))


def subcircuit(netlist, cell):
    """The .subckt to .ends block of cell in a netlist's text. Raises unless there is exactly one, closed."""
    blocks = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", netlist, re.I | re.M | re.S)
    opened = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s", netlist, re.I | re.M)
    if len(blocks) != 1 or len(opened) != 1:
        raise SimulationError(f"{cell}: {len(opened)} definitions, {len(blocks)} closed by .ends")
    if len(re.findall(r"^\.subckt\s", blocks[0], re.I | re.M)) != 1:
        raise SimulationError(f"{cell}: another .subckt starts before its .ends")
    return blocks[0]


def replace_cell(netlist, cell, replacement):
    """The netlist with the definition of cell swapped for replacement, which must define that cell once."""
    subcircuit(replacement, cell)
    return netlist.replace(subcircuit(netlist, cell), replacement.strip(), 1)


def fixture(code):
    """Supply, trim pins, load, node sets and the instance, at one trim code."""
    return "\n".join([without_includes(ROOT / "bench" / "dut.inc"), INSTANCE, f".param code={code}"])


def temperature_sweep(tag, vectors, lets=()):
    """Control lines for the two halves of a -40 C to 125 C sweep, each saved with wrdata."""
    lines = []
    for half, start, stop, step in HALVES:
        lines += [f"dc temp {start} {stop} {step}", *lets, f"wrdata {tag}_{half}.dat {vectors}"]
    return "\n".join(lines)


def guarded_sweep(tag, vectors="", lets=()):
    """Control lines of a -40 C to 125 C sweep of Vref at the pin and the core guard's vectors, then any others."""
    guard = ("let r0_drop = v(xdut.xcore.vb) - v(xdut.xcore.vq1)", "let r0_nominal = 1.018*v(thermal)*ln(24)")
    return temperature_sweep(tag, f"v(vref) v(xdut.vrefc) r0_drop r0_nominal {vectors}".strip(), lets=(*guard, *lets))


def read_guarded_sweep(folder, tag, count=0):
    """Temperatures, Vref at the pin and the count other vectors of a guarded sweep. Raises if the core left its operating point."""
    temps, (vref, core_output, drop, nominal, *others) = read_temperature_sweep(folder, tag, 4 + count)
    try:
        check_alive(core_output, drop, nominal)
    except SimulationError as error:
        raise SimulationError(f"{tag}: the core left its operating point during the temperature sweep ({error})") from None
    return temps, vref, others


def read_temperature_sweep(folder, tag, count):
    """Temperatures from -40 C to 125 C and the saved vectors, joined at 25 C."""
    halves = []
    for half, *_ in HALVES:
        temps, columns = read_wrdata(Path(folder) / f"{tag}_{half}.dat", count)
        halves.append(np.column_stack([temps, *columns]))
    table = np.vstack([halves[0][::-1], halves[1][1:]])
    if table[0, 0] > -40 + 1e-6 or table[-1, 0] < 125 - 1e-6 or np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError("the sweep did not reach -40 C and 125 C in order")
    return table[:, 0], list(table[:, 1:].T)


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"


def model_libraries(process, res, cap, hbt, mismatch=False):
    """The .lib lines of one corner, with the kit's mismatch sections if mismatch is true.

    The diode library has only tt, ss and ff, so sf and fs take its tt section. It has no mismatch section.
    """
    diode = process if process in ("ss", "ff") else "tt"
    suffix = "_mismatch" if mismatch else ""
    sections = (("MOSlv", f"mos_{process}{suffix}"), ("MOShv", f"mos_{process}{suffix}"), ("RES", f"res_{res}{suffix}"),
                ("CAP", f"cap_{cap}{suffix}"), ("HBT", f"hbt_{hbt}{suffix}"), ("DIO", f"dio_{diode}"))
    lines = []
    for part, section in sections:
        path = kit_models() / f"corner{part}.lib"
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(), re.I | re.M):
            raise SimulationError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return lines


def spiceinit(folder):
    """Start-up file for ngspice runs in folder: one thread and the kit's compiled models."""
    osdi = sorted((kit_models().parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled osdi models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    """Run one deck in folder with ngspice and return its log. Any error, or the transient fallback, raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise SimulationError(f"ngspice failed in {name}, see {path}")
    return log


def with_ammeter(netlist, instance, net, source):
    """The netlist with a zero-volt source named source in the wire from one instance's port net to the rest of net.

    The instance keeps its side under a new name, so the source's current is positive out of that port. No drawn
    leaf is touched, so the current can be read whether the leaves are schematic or extracted.
    """
    lines = netlist.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise SimulationError(f"ammeter: {len(found)} instances named {instance}")
    index = found[0]
    words = lines[index].split()
    ports = [position for position, word in enumerate(words[1:-1], 1) if word.lower() == net.lower()]
    if len(ports) != 1:
        raise SimulationError(f"ammeter: {instance} has {len(ports)} ports on {net}")
    inner = f"{net}_{instance}"
    if any(word.lower() == inner.lower() for line in lines for word in line.split()):
        raise SimulationError(f"ammeter: the netlist already has a net {inner}")
    words[ports[0]] = inner
    lines[index:index + 1] = [" ".join(words), f"{source} {inner} {net} dc 0"]
    return "\n".join(lines)


def whole_circuit(folder, name, code, control, top=None):
    """Run the macro at one trim code through the signoff header and netlist. The control lines run only while the core guard holds.

    top, if given, is the text of the macro's own level in place of netlist/wraref.spice.
    """
    guard = (ROOT / "bench" / "guard.inc").read_text()
    deck = "\n".join([
        f"* wraref {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        top if top is not None else without_includes(ROOT / "netlist" / "wraref.spice"),
        fixture(code),
        ".control",
        "op",
        guard,
        "if alive",
        control,
        "end",
        ".endc",
        ".end",
        "",
    ])
    values = printed_values(run(folder, name, deck))
    if "core_ua" not in values:
        raise SimulationError(f"{name}: no operating point figures")
    return values


def at_27(code, tag):
    """Control lines that print vref_TAG, Vref at 27 C and the given code."""
    return f"""alterparam code={code}
reset
dc temp 27 27 1
let vref_{tag} = v(vref)
echo "vref_{tag} = $&vref_{tag}"
"""
