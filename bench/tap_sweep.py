#!/usr/bin/env python3
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from curvature import chosen_ratio, own_corner, simulate  # noqa: E402
from wraref.deck import SimulationError  # noqa: E402

# r2b lengths in um around the chosen one, about 0.15 % a step near it
LENGTHS = (141.1, 142.4, 142.8, 143.1, 143.4, 143.8, 145.0)
R2B = re.compile(r"^(XR2b ICT VQ4 VSSA rhigh w=2u l=)(\S+)u", re.M)


def sweep(corner):
    print("| R2b length (um) | code | box TC (ppm/C) | bow (mV) |")
    print("|---|---|---|---|")
    for length in LENGTHS:
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            header, netlist = own_corner(folder, corner)
            cells, count = R2B.subn(rf"\g<1>{length}u", netlist.read_text())
            if count != 1:
                raise SimulationError("R2b is not found in wraref_core")
            netlist.write_text(cells)
            (row,) = simulate(folder, header, netlist, [chosen_ratio()])
        print(f"| {length:.1f} | {row['code']:.2f} | {row['tc']:.3f} | {row['bow']:.4f} |")


if __name__ == "__main__":
    try:
        sweep(sys.argv[1] if len(sys.argv) > 1 else "typical")
    except Exception as error:
        print(f"tap_sweep: {error}", file=sys.stderr)
        sys.exit(1)
