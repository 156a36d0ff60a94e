#!/usr/bin/env python3
import re
from collections import defaultdict

from draw import BOUNDARY, METAL, ROOT, Drawing, pya

OUT = ROOT / "build/gds/wraref_top.gds"
REGISTER = ROOT / "build/flow/results/ihp-sg13g2/wraref_trimreg/base/6_final.gds"

# leaves left to right: the row under the channel with its pins up, the row over it mirrored so its pins face down
LOWER = ("wraref_bias", "wraref_buffer", "wraref_level", "wraref_trimreg")
UPPER = ("wraref_core", "wraref_startup")
MIRRORED = ("wraref_startup",)
GAP = 2.0

# clearance between the outline and any leaf's pin at its left end
MARGIN = 1.0

# channel tracks on Metal4 over Metal3 drops, supplies on wider tracks
TRACK_WIDTH, TRACK_SPACE = 0.24, 0.32
SUPPLY_WIDTH, SUPPLY_SPACE = 0.8, 0.4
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
    return order, above


def width(net):
    return SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH


def main():
    maps = instance_nets()
    maps["wraref_trimreg"] = None
    leaves = {}
    for name in LOWER + UPPER:
        path = REGISTER if name == "wraref_trimreg" else ROOT / f"build/gds/{name}.gds"
        leaves[name] = copy_leaf(path, name)

    def net_of(name, pin):
        net = register_net(pin) if maps[name] is None else maps[name].get(pin)
        if net is None:
            raise SystemExit(f"wraref_top: pin {pin} of {name} is no port")
        return net

    # lower row aligned on its top edge at y = row_top, the upper row found once the channel is known
    row_top = max(leaves[name][1].height() for name in LOWER)
    x, lower = MARGIN, {}
    for name in LOWER:
        _, box, _ = leaves[name]
        lower[name] = pya.DTrans(pya.DVector(x - box.left, row_top - box.top))
        x += box.width() + GAP
    x, upper = MARGIN, {}
    for name in UPPER:
        _, box, _ = leaves[name]
        # mirrored about the x axis, so the top edge comes down to y = 0 before the channel's height is added
        if name in MIRRORED:
            upper[name] = pya.DTrans(pya.DTrans.M0, pya.DVector(x - box.left, box.top))
        else:
            upper[name] = pya.DTrans(pya.DVector(x - box.left, -box.bottom))
        x += box.width() + GAP

    # pins facing the channel, lower from below and upper from above
    facing = {"bottom": [], "top": []}
    for side, row in (("bottom", lower), ("top", upper)):
        for name, trans in row.items():
            for pin, level, box in leaves[name][2]:
                moved = trans * box
                edge = row_top if side == "bottom" else 0.0
                if abs((moved.top if side == "bottom" else moved.bottom) - edge) < 0.01:
                    facing[side].append((net_of(name, pin), name, level, moved))
    nets = {net for side in facing.values() for net, *_ in side} | set(LEFT_PINS) | set(RIGHT_PINS)
    order, above = assign_tracks(nets, [(net, box.center().x) for net, _, _, box in facing["top"]],
                          [(net, box.center().x) for net, _, _, box in facing["bottom"]])

    # tracks bottom up
    heights, y, previous = {}, row_top + 1.2, None
    for net in order:
        space = SUPPLY_SPACE if net in SUPPLIES or previous in SUPPLIES else TRACK_SPACE

        # a drop from above ends on this track right over a drop from below ending on the previous one
        if previous in above[net]:
            space += 0.2
        y += (space if previous else 0.0) + width(net) / 2
        heights[net] = y
        y += width(net) / 2
        previous = net
    channel_top = y + 1.2
    lift = pya.DTrans(pya.DVector(0, channel_top))
    upper = {name: lift * trans for name, trans in upper.items()}
    facing["top"] = [(net, name, level, lift * box) for net, name, level, box in facing["top"]]

    for name, trans in {**lower, **upper}.items():
        cell = leaves[name][0]
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # drops from every pin to its track; pins on other metals get a stub out of the leaf before their via
    spans = defaultdict(list)
    for side, items in facing.items():
        for net, name, level, box in items:
            x = box.center().x
            end = box.center().y
            if level != 3:
                outward = 1.0 if side == "bottom" else -1.0
                edge = box.top if side == "bottom" else box.bottom
                drawing.rect(METAL[level], box.left, min(edge - 0.1 * outward, edge + 0.8 * outward),
                             box.right, max(edge - 0.1 * outward, edge + 0.8 * outward))
                end = edge + 0.6 * outward
                drawing.stack(net, x, end, min(level, 3), max(level, 3))
            track = heights[net]
            drawing.wire(3, net, x - 0.25, min(end, track), x + 0.25, max(end, track))
            drawing.stack(net, x, track, 3, 4)
            spans[net].append(x)

    # a drop from above and one from below of the same net that end less than a pitch apart leave a Metal3 notch
    # at their track, so their pads are bridged
    for net, xs in spans.items():
        xs = sorted(xs)
        for first, second in zip(xs, xs[1:]):
            if 0.001 < second - first < 1.0:
                drawing.wire(3, net, first - 0.25, heights[net] - 0.19, second + 0.25, heights[net] + 0.19)

    outline = drawing.top.dbbox()
    left, right = outline.left - MARGIN, outline.right
    for net in LEFT_PINS:
        spans[net].append(left + width(net) / 2)
    for net in RIGHT_PINS:
        spans[net].append(right - width(net) / 2)
    for net, xs in spans.items():
        half = width(net) / 2
        drawing.wire(4, net, min(xs) - half, heights[net] - half, max(xs) + half, heights[net] + half)

    # macro pins: supplies, enable and output at the channel's ends
    for net in LEFT_PINS + RIGHT_PINS:
        half = width(net) / 2
        x = left if net in LEFT_PINS else right - 1.0
        drawing.pin(net, 4, x, heights[net] - half, x + 1.0, heights[net] + half)

    # the register's ports on its bottom edge, carried down to the macro's edge
    bottom = outline.bottom
    for pin, level, box in leaves["wraref_trimreg"][2]:
        moved = lower["wraref_trimreg"] * box
        if abs(moved.top - row_top) > 0.01:
            net = register_net(pin)
            drawing.wire(level, net, moved.left, bottom, moved.right, moved.top)
            drawing.pin(net, level, moved.left, bottom, moved.right, bottom + 1.0)

    drawing.rect(BOUNDARY, left, bottom, right, outline.top)
    box = drawing.finish(OUT)
    print(f"area {box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
