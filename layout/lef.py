#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# routing layers by their GDS numbers, drawing datatype 0, pin 2, label 25
LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
BOUNDARY = (189, 4)
POWER = {"VDDA": "POWER", "DVDD": "POWER", "VSSA": "GROUND"}
INPUTS = {"EN", "CLK", "RST_N", "TEST_EN", *(f"FUSE{bit}" for bit in range(5)), *(f"TEST_CODE{bit}" for bit in range(5))}
OUTPUTS = {"VREF", "FUSE_READ", "READY"}


class AbstractError(Exception):
    pass


def read_macro(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"{path}: cannot be read ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise AbstractError(f"{path}: no cell {name}")
    return layout, cell


def outline(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    boxes = [shape.dbbox() for shape in cell.shapes(index).each()] if index is not None else []
    if len(boxes) != 1:
        raise AbstractError(f"{cell.name}: {len(boxes)} boundary shapes on {BOUNDARY[0]}/{BOUNDARY[1]}, one needed")
    return boxes[0]


def pins(layout, cell):
    """Every label of the top cell on a routing layer with the pin shape under it."""
    found = {}
    for number, layer in LAYERS.items():
        labels = layout.find_layer(number, 25)
        shapes = layout.find_layer(number, 2)
        if labels is None:
            continue
        for text in cell.shapes(labels).each():
            if not text.is_text():
                continue
            point = db.DBox(text.text.x * layout.dbu, text.text.y * layout.dbu, text.text.x * layout.dbu,
                            text.text.y * layout.dbu).enlarged(0.001, 0.001)
            under = [shape.dbbox() for shape in cell.shapes(shapes).each_overlapping(point.to_itype(layout.dbu))] \
                if shapes is not None else []
            if not under:
                raise AbstractError(f"{cell.name}: label {text.text.string} on {layer} has no pin shape")
            name = text.text.string
            if name in found:
                raise AbstractError(f"{cell.name}: pin {name} is labelled twice")
            found[name] = (layer, under[0])
    return found


def obstructions(layout, cell, box, found):
    """Each routing layer that the macro uses, covered whole except where its pins are."""
    blocked = {}
    for number, layer in LAYERS.items():
        index = layout.find_layer(number, 0)
        if index is None or db.Region(cell.begin_shapes_rec(index)).is_empty():
            continue
        region = db.Region(box.to_itype(layout.dbu))
        for _, (pin_layer, pin_box) in found.items():
            if pin_layer == layer:
                region -= db.Region(pin_box.to_itype(layout.dbu))
        blocked[layer] = [trapezoid.bbox().to_dtype(layout.dbu) for trapezoid in region.decompose_trapezoids()]
    return blocked


def direction(name):
    if name in POWER:
        return "INOUT"
    return "INPUT" if name in INPUTS else "OUTPUT" if name in OUTPUTS else None


def write(name, box, found, blocked):
    def rect(item):
        return f"RECT {item.left - box.left:.3f} {item.bottom - box.bottom:.3f} {item.right - box.left:.3f} {item.top - box.bottom:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {name} {-box.left:.3f} {-box.bottom:.3f} ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;", "  SYMMETRY X Y ;"]
    for pin, (layer, shape) in sorted(found.items()):
        kind = direction(pin)
        if kind is None:
            raise AbstractError(f"{name}: pin {pin} is no port of the macro")
        lines += [f"  PIN {pin}", f"    DIRECTION {kind} ;", f"    USE {POWER.get(pin, 'SIGNAL')} ;", "    PORT",
                  f"      LAYER {layer} ;", f"        {rect(shape)}", "    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, rects in blocked.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(item)}" for item in rects]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/lef.py", description="Abstract view of a drawn macro.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("lef", type=Path)
    arguments = parser.parse_args(argv)
    try:
        layout, cell = read_macro(arguments.gds, arguments.cell)
        box = outline(layout, cell)
        found = pins(layout, cell)
        text = write(arguments.cell, box, found, obstructions(layout, cell, box, found))
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    arguments.lef.parent.mkdir(parents=True, exist_ok=True)
    arguments.lef.write_text(text)
    print(f"wrote {arguments.lef}, {box.width():.2f} x {box.height():.2f} um, {len(found)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
