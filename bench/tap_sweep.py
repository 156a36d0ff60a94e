#!/usr/bin/env python3
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "netlist"))

from curvature import chosen_ratio, own_corner, simulate  # noqa: E402
from units import CORE, group  # noqa: E402
from wraref.deck import SimulationError  # noqa: E402

# rb segment lengths in um around the chosen one, a 5 nm step moves rb by 0.1 %
LENGTHS = (4.65, 4.695, 4.71, 4.715, 4.72, 4.725, 4.73, 4.745, 4.79)
RB = re.compile(r"^XRB_1 .*\n(?:XRB_\d+ .*\n)*", re.M)


def chain(length):
    name, upper, lower, _, series, parallel, _, _ = next(entry for entry in CORE if entry[0] == "RB")
    return "\n".join(group(name, upper, lower, f"{length}u", series, parallel, None, None)) + "\n"


def sweep(corner):
    print("| Rb segment length (um) | code | box TC (ppm/C) | bow (mV) |")
    print("|---|---|---|---|")
    for length in LENGTHS:
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            header, netlist = own_corner(folder, corner)
            cells, count = RB.subn(chain(length), netlist.read_text())
            if count != 1:
                raise SimulationError("the Rb chain is not found in wraref_core")
            netlist.write_text(cells)
            (row,) = simulate(folder, header, netlist, [chosen_ratio()])
        print(f"| {length:.3f} | {row['code']:.2f} | {row['tc']:.3f} | {row['bow']:.4f} |")


if __name__ == "__main__":
    try:
        sweep(sys.argv[1] if len(sys.argv) > 1 else "typical")
    except Exception as error:
        print(f"tap_sweep: {error}", file=sys.stderr)
        sys.exit(1)
