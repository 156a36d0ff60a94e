#!/usr/bin/env python3
import re
from collections import defaultdict

from draw import BOUNDARY, METAL, ROOT, VIA, Drawing, pya

OUT = ROOT / "build/gds/wraref_top.gds"
REGISTER = ROOT / "build/flow/results/ihp-sg13g2/wraref_trimreg/base/6_final.gds"

# leaves of the bottom row, left to right, and the gap between neighbours
ROW = ("wraref_bias", "wraref_startup", "wraref_buffer", "wraref_level", "wraref_trimreg")
GAP = 3.0

# channel tracks on Metal4 over Metal3 drops, supplies on wider tracks
TRACK_PITCH = 0.9
SUPPLY_WIDTH = 1.0
SUPPLIES = ("VDDA", "VSSA", "DVDD")

# the register block's own names for the macro's nets
REGISTER_NETS = {"VDD": "DVDD", "VSS": "VSSA"}

# macro pins on the channel's ends, the rest on the register's bottom edge
LEFT_PINS = ("VDDA", "VSSA", "EN")
RIGHT_PINS = ("DVDD", "VREF")

drawing = Drawing("wraref_top")


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt {name} ([^\n]*)$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"wraref_top: no subckt {name} in {path.name}")
    return [token for token in match.group(1).split() if "=" not in token]


def instance_nets():
    """Each leaf's port names mapped to the macro's nets, from the analog level's instance lines."""
    text = re.sub(r"\n\+", " ", (ROOT / "netlist/wraref.spice").read_text())
    body = text[text.index(".subckt wraref "):text.index(".ends wraref")]
    maps = {}
    for line in body.splitlines()[1:]:
        tokens = [token for token in line.split() if "=" not in token]
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        cell = tokens[-1]
        ports = subckt_ports(ROOT / f"netlist/{cell}.spice", cell)
        if len(ports) != len(tokens) - 2:
            raise SystemExit(f"wraref_top: {tokens[0]} has {len(tokens) - 2} nets for {len(ports)} ports of {cell}")
        maps[cell] = dict(zip(ports, tokens[1:-1]))
    return maps


def register_net(name):
    name = REGISTER_NETS.get(name, name)
    return re.sub(r"\[(\d+)\]", r"\1", name)


def copy_leaf(path, name):
    """The leaf's cell tree copied into the macro, with its labelled pins: name, layer, box."""
    if not path.is_file():
        raise SystemExit(f"wraref_top: {path} is missing")
    source = pya.Layout()
    source.read(str(path))
    cell = source.cell(name)
    if cell is None:
        raise SystemExit(f"wraref_top: {path.name} has no cell {name}")
    target = drawing.layout.create_cell(name)
    target.copy_tree(cell)
    pins = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25:
            continue
        level = next((level for level, spec in METAL.items() if spec[0] == info.layer), None)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = pya.DPoint(shape.text.x * source.dbu, shape.text.y * source.dbu)
            box = pin_box(source, cell, info.layer, point)
            pins.append((shape.text.string, level, box))
    return target, cell.dbbox(), pins


def pin_box(source, cell, layer, point):
    for datatype in (2, 0):
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each_overlapping(pya.DBox(point, point).enlarged(0.001, 0.001).to_itype(source.dbu)):
            return shape.dbbox()
    raise SystemExit(f"wraref_top: no pin shape under the label at {point}")


def assign_tracks(nets, top_pins, bottom_pins):
    """Order the channel tracks so that no drop from the top crosses a drop from the bottom at the same x.

    A top pin's net must lie above a bottom pin's net wherever their drops come closer than a pitch."""
    above = defaultdict(set)
    for top_net, top_x in top_pins:
        for bottom_net, bottom_x in bottom_pins:
            if top_net != bottom_net and abs(top_x - bottom_x) < 1.0:
                above[top_net].add(bottom_net)
    order, done, visiting = [], set(), set()

    def visit(net):
        if net in done:
            return
        if net in visiting:
            raise SystemExit(f"wraref_top: the channel's drops of {net} cross in a cycle; move a leaf")
        visiting.add(net)
        for lower in sorted(above[net]):
            visit(lower)
        visiting.discard(net)
        done.add(net)
        order.append(net)

    for net in sorted(nets):
        visit(net)
    return order


def main():
    maps = instance_nets()
    maps["wraref_trimreg"] = None

    # leaves and their pins
    leaves = {}
    for name in ("wraref_core",) + ROW:
        path = REGISTER if name == "wraref_trimreg" else ROOT / f"build/gds/{name}.gds"
        leaves[name] = copy_leaf(path, name)

    # bottom row aligned on its top edge, then the channel, then the core
    row_top = max(box.height() for name, (_, box, _) in leaves.items() if name != "wraref_core")
    x = 0.0
    offsets = {}
    for name in ROW:
        _, box, _ = leaves[name]
        offsets[name] = (x - box.left, row_top - box.top)
        x += box.width() + GAP
    row_right = x - GAP

    pins = {"top": [], "bottom": []}
    placed = defaultdict(list)
    for name in ROW:
        _, _, leaf_pins = leaves[name]
        dx, dy = offsets[name]
        for pin, level, box in leaf_pins:
            net = register_net(pin) if maps[name] is None else maps[name].get(pin)
            if net is None:
                raise SystemExit(f"wraref_top: pin {pin} of {name} is no port")
            moved = box.moved(dx, dy)
            placed[net].append((name, level, moved))
            if abs(moved.top - row_top) < 0.01:
                pins["bottom"].append((net, moved.center().x))

    core_cell, core_box, core_pins = leaves["wraref_core"]
    nets = {net for net, _ in pins["bottom"]}
    core_nets = [(maps["wraref_core"][pin], box) for pin, _, box in core_pins]
    nets |= {net for net, _ in core_nets}
    nets |= set(LEFT_PINS) | set(RIGHT_PINS)

    # core centred over the row
    core_dx = (row_right - core_box.width()) / 2 - core_box.left
    for net, box in core_nets:
        pins["top"].append((net, box.center().x + core_dx))
    order = assign_tracks(nets, pins["top"], pins["bottom"])

    # tracks bottom up, supplies at the outside of the order
    heights, y = {}, row_top + 2.0
    for net in order:
        width = SUPPLY_WIDTH if net in SUPPLIES else 0.5
        heights[net] = y + width / 2
        y += width + TRACK_PITCH - 0.5
    channel_top = y + 1.5
    core_dy = channel_top - core_box.bottom
    for net, box in core_nets:
        placed[net].append(("wraref_core", 3, box.moved(core_dx, core_dy)))

    # place
    for name in ROW:
        cell, _, _ = leaves[name]
        drawing.place(cell, *offsets[name])
    drawing.place(core_cell, core_dx, core_dy)

    # drops from every pin to its track
    left, right = min(0.0, core_dx + core_box.left), max(row_right, core_dx + core_box.right)
    spans = defaultdict(list)
    for net, items in placed.items():
        for name, level, box in items:
            if abs(box.top - row_top) < 0.01 or name == "wraref_core":
                x = box.center().x
                track = heights[net]
                end = box.center().y

                # pins on other metals get a stub out of the leaf before their via to Metal3
                if level != 3:
                    drawing.rect(METAL[level], box.left, box.top - 0.1, box.right, box.top + 1.0)
                    end = box.top + 0.7
                    drawing.stack(net, x, end, min(level, 3), max(level, 3))
                drawing.wire(3, net, x - 0.25, min(end, track), x + 0.25, max(end, track))
                drawing.stack(net, x, track, 3, 4)
                spans[net].append(x)
    for net in LEFT_PINS:
        spans[net].append(left)
    for net in RIGHT_PINS:
        spans[net].append(right)
    for net, xs in spans.items():
        half = (SUPPLY_WIDTH if net in SUPPLIES else 0.5) / 2
        drawing.wire(4, net, min(xs) - half, heights[net] - half, max(xs) + half, heights[net] + half)

    # macro pins: supplies, enable and output at the channel's ends
    for net in LEFT_PINS + RIGHT_PINS:
        half = (SUPPLY_WIDTH if net in SUPPLIES else 0.5) / 2
        x = left if net in LEFT_PINS else right - 1.0
        drawing.pin(net, 4, x, heights[net] - half, x + 1.0, heights[net] + half)

    # the register's ports on its bottom edge, carried down to the macro's edge
    bottom = 0.0
    for net, items in placed.items():
        for name, level, box in items:
            if name == "wraref_trimreg" and abs(box.top - row_top) > 0.01:
                drawing.wire(level, net, box.left, bottom, box.right, box.top)
                drawing.pin(net, level, box.left, bottom, box.right, bottom + 1.0)

    outline = pya.DBox(left, bottom, right, core_dy + core_box.top)
    drawing.rect(BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
    box = drawing.finish(OUT)
    print(f"area {box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
