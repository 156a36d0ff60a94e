#!/usr/bin/env python3
from draw import METAL, NWELL, ROOT, VIA, Drawing
from units import CORE, NPN, TRIM_UNIT, UNIT

OUT = ROOT / "build/gds/wraref_core.gds"

# unit counts and lengths from the tables that type out the schematic's unit lines
UNITS = {name: series for name, _, _, _, series, _, _, _ in CORE}
ENDS = {name: (upper, lower) for name, upper, lower, *_ in CORE}
LENGTHS = {name: float(length.rstrip("u")) for name, _, _, length, *_ in CORE}
DIODES = {net: count for _, net, count, *_ in NPN}

# resistor array: rb rows above and below the middle row, which holds r0, r2a, r2b and the trim segments
PITCH = 3.0
RB_X = 16.0
RB_POSITIONS = 102
MIDDLE_X = RB_X + 19.5
LOWER_Y, MIDDLE_Y, UPPER_Y = 0.0, 7.0, 14.0
LONG = float(UNIT.rstrip("u"))

# r0, r2a, r2b and rt4 in groups spread symmetrically along the middle row, the trim segments in its centre
GROUPS = [("R2b", 8), ("R0", 3), ("R2a", 7), ("RT4", 4), ("R2b", 7), ("R0", 3), ("R2a", 6),
          ("RT3", 4), ("RT2", 2), ("RT1", 1), ("RT0", 2),
          ("R2a", 6), ("R0", 3), ("R2b", 7), ("RT4", 4), ("R2a", 7), ("R0", 3), ("R2b", 8)]

# the array's links and ends on Metal4 tracks 0.9 um apart over its rows, ground under them
RESISTOR_TRACKS = [round(-0.2 + 0.9 * index, 2) for index in range(23)]
RESISTOR_VSSA, RB_LINK = -1.1, 9.7

# npn array under cc beside the clamp rows; cascodes, clamp cascode pair and trim switches in a row above both
NPN_X, NPN_Y = 19.5, 28.5
CC_X, CC_Y = 104.0, 23.5
CLAMP_X, CLAMP_Y, CLAMP_PITCH = 178.0, 28.5, 16.5
ROW_Y = 93.5
CASCODE_X, PAIR_X, TRIM_X = 84.0, 192.0, 222.0
MIRROR_X, MIRROR_Y, MIRROR_PITCH = 18.5, 110.0, 20.0
WELL_LEFT, WELL_RIGHT = MIRROR_X - 2.7, MIRROR_X + 38 * 8 - 0.7
EDGE = LOWER_Y - 1.6

# cascode sources on tracks under the mirror's lower row
SOURCES = {"PO": MIRROR_Y - 3.9, "PB": MIRROR_Y - 3.0, "PA": MIRROR_Y - 2.1}

# where nets leave the resistor array: joins into the blocks above and ports on the bottom edge
NPN_WINDOW = (NPN_X + 100.5, NPN_X + 142.0)
CLAMP_WINDOW = (CLAMP_X, CLAMP_X + 60.0)
CASCODE_WINDOW = (CASCODE_X + 30.0, CASCODE_X + 80.0)
TRIM_WINDOW = (TRIM_X - 4.0, TRIM_X + 99.0)
PORT_WINDOW = (MIDDLE_X, MIDDLE_X + 30.0)
WINDOWS = {"VQ1": [NPN_WINDOW], "VQ4": [NPN_WINDOW], "VB": [CLAMP_WINDOW], "VREFC": [CASCODE_WINDOW, PORT_WINDOW],
           "ICT": [TRIM_WINDOW, PORT_WINDOW], "NRB": [(RB_X + 4.0, RB_X + 30.0)]}
WINDOWS.update({f"T{bit}": [TRIM_WINDOW] for bit in range(5)})

drawing = Drawing("wraref_core")


def join(name, low, high, first, last):
    """A riser between two tracks of a net at the first free column from first to last."""
    candidates = [first + 0.5 * step for step in range(int((last - first) / 0.5) + 1)]
    x = drawing.free_column(name, low, high, candidates)
    drawing.net(name).riser(x, low, high)
    return x


def port(name, track, first, last):
    candidates = [first + 0.5 * step for step in range(int((last - first) / 0.5) + 1)]
    x = drawing.free_column(name, track, EDGE, candidates)
    drawing.port(name, x, track, EDGE)


def mirror():
    """Twelve 64/8 um segments in two rows, each stack's centroid in the middle, dummies at both ends."""
    nodes = {
        "A": ["VDDA", "PA1", "PA2", "PA3", "PA"],
        "B": ["VDDA", "PB1", "PB2", "PB3", "PB"],
        "O": ["VDDA", "PO1", "PO2", "PO3", "PO"],
    }
    upper = ["D", "A1", "B1", "O1", "O2", "B2", "A2", "D"]  # two segments of each stack a row, mirrored about the centre
    lower = ["D", "O3", "B3", "A3", "A4", "B4", "O4", "D"]  # a inside, o outside, the reverse of the upper row
    top = MIRROR_Y + MIRROR_PITCH

    # tracks over the rows, the gates between them; the lower row reaches up to the upper row's second nodes
    tracks = {
        "upper": {"PO2": top + 2.0, "PB2": top + 2.9, "PA2": top + 3.8, "PO1": top + 12.5, "PB1": top + 13.4,
                  "PA1": top + 14.3, "VDDA": top + 15.2, "gate": top - 1.7},
        "lower": {"PO3": MIRROR_Y + 12.5, "PB3": MIRROR_Y + 13.4, "PA3": MIRROR_Y + 14.3, "VDDA": MIRROR_Y + 15.2,
                  "gate": top - 1.7, **SOURCES},
    }
    tracks["lower"].update({name: tracks["upper"][name] for name in ("PO2", "PB2", "PA2")})
    offsets = {"upper": (9, 14), "lower": (20, 25)}
    for row, y, pattern in (("upper", top, upper), ("lower", MIRROR_Y, lower)):
        track = tracks[row]
        outer_x, inner_x = offsets[row]
        for column, name in enumerate(pattern):
            x = MIRROR_X + 38 * column
            device = drawing.mos("pmosHV", "64u", "8u", 4, x, y)
            tie_strip = drawing.tie("ntap1", x - 2.2, y, 16)  # a well tie beside every segment, at most 17 um from any p+
            tie_strip.to("VDDA", x - 1.7, track["VDDA"])
            if name == "D":
                device["gate"].to("VDDA", x + 3, track["VDDA"])
                device["outer"].to("VDDA", x + outer_x, track["VDDA"])
                device["inner"].to("VDDA", x + inner_x, track["VDDA"])
                continue
            stack_nodes, segment = nodes[name[0]], int(name[1])
            device["gate"].to("VGP", x + 3, track["gate"])
            device["outer"].to(stack_nodes[segment - 1], x + outer_x, track[stack_nodes[segment - 1]])
            device["inner"].to(stack_nodes[segment], x + inner_x, track[stack_nodes[segment]])
        last = drawing.tie("ntap1", MIRROR_X + 38 * len(pattern) - 2.2, y, 16)
        last.to("VDDA", MIRROR_X + 38 * len(pattern) - 1.7, track["VDDA"])
    drawing.rect(NWELL, WELL_LEFT, MIRROR_Y - 2.5, WELL_RIGHT, top + 18.0)
    join("VDDA", tracks["lower"]["VDDA"], tracks["upper"]["VDDA"], MIRROR_X - 1.7, WELL_RIGHT)
    return tracks["lower"]


def cascodes():
    """Cascode halves 40/2 um in the pattern A B O O B A with dummies, under the mirror."""
    pattern = ["D", "A", "B", "O", "O", "B", "A", "D"]  # every cascode's centroid on the centre line
    nets = {"A": ("VN", "PA", "VDN"), "B": ("VCP", "PB", "VGP"), "O": ("VCP", "PO", "VREFC")}
    y = ROW_Y
    tracks = {"VN": y - 3.4, "VCP": y - 4.3, "VDN": y + 4.5, "VGP": y + 7.5, "VREFC": y + 8.4, "VDDA": y + 9.3,
              **SOURCES}
    for column, name in enumerate(pattern):
        x = CASCODE_X + 13 * column
        device = drawing.mos("pmosHV", "40u", "2u", 4, x, y)
        drawing.tie("ntap1", x - 2.0, y, 10).to("VDDA", x - 1.5, tracks["VDDA"])  # 0.39 um from the thick oxide on the left (TGO.b)
        if name == "D":
            for terminal, offset in (("gate", 1.0), ("outer", 2.5), ("inner", 4.0)):
                device[terminal].to("VDDA", x + offset, tracks["VDDA"])
            continue
        gate, source, drain = nets[name]
        device["gate"].to(gate, x + 1.0, tracks[gate])
        device["outer"].to(source, x + 2.5, tracks[source])
        device["inner"].to(drain, x + 4.0, tracks[drain])
    last = CASCODE_X + 13 * len(pattern)
    drawing.tie("ntap1", last - 2.0, y, 10).to("VDDA", last - 1.5, tracks["VDDA"])
    drawing.rect(NWELL, CASCODE_X - 4, y - 2, last, MIRROR_Y - 2.5)
    return tracks


def clamp():
    """NM0 (A) and NM1 (B) in four rows between dummies, a tie strip under each row.

    Every half is a drain segment (1) in an outer row and a source segment (2) in the inner row next to it, so both
    devices and both kinds of segment share the centre."""
    rows = [["D", "B1", "A1", "D"], ["D", "A2", "B2", "D"], ["D", "B2", "A2", "D"], ["D", "A1", "B1", "D"]]
    # the inner node of each half, at the row and column of both its segments
    halves = {(3, 1): "NM0A", (3, 2): "NM1A", (0, 2): "NM0B", (0, 1): "NM1B",
              (2, 2): "NM0A", (2, 1): "NM1A", (1, 1): "NM0B", (1, 2): "NM1B"}
    ends = {"A": ("NA", "VA"), "B": ("NB", "VB")}
    sizes = {"D": ("10u", 1), "A": ("50u", 5), "B": ("50u", 5)}
    slots = (2.8, 4.6, 6.4, 8.2)
    found = []
    for index, pattern in enumerate(rows):
        y = CLAMP_Y + CLAMP_PITCH * index
        tracks = {"VGN": y - 2.0, "VSSA": y + 1.0}
        x = CLAMP_X
        for column, name in enumerate(pattern):
            width, ng = sizes[name[0]]
            device = drawing.mos("nmosHV", width, "10u", ng, x, y)
            if name == "D":
                device["gate"].to("VSSA", x + 2, tracks["VSSA"])
                device["outer"].to("VSSA", x + 5, tracks["VSSA"])
                device["inner"].to("VSSA", x + 8, tracks["VSSA"])
            else:
                drain, source = ends[name[0]]
                inner = halves[(index, column)]
                if name[1] == "1":
                    source = inner
                else:
                    drain = inner
                for net in (drain, source):
                    if net not in tracks:
                        tracks[net] = y + slots[len(tracks) - 2]
                device["gate"].to("VGN", x + 3, tracks["VGN"])
                device["outer"].to(source, x + 10, tracks[source])
                device["inner"].to(drain, x + 20, tracks[drain])
            x = device["right"] + 3.0
        # under the whole row, 14 um from the far drains
        drawing.tie("ptap1", CLAMP_X - 2.0, y - 3.6, 1, width=x - CLAMP_X - 1.0).to("VSSA", CLAMP_X - 1.0, tracks["VSSA"])
        found.append(tracks)
    return found, x


def cascode_pair():
    """NC0 and NC1 side by side between dummies, ties between the devices, beside the cascodes."""
    y = ROW_Y
    tracks = {"VNB": y - 2.5, "VSSA": y + 3.5, "VDN": y + 4.5, "NA": y + 5.5, "NB": y + 6.5, "VGP": y + 7.5}
    nets = {"A": ("NA", "VDN"), "B": ("NB", "VGP")}
    for column, name in enumerate(["D", "A", "B", "D"]):  # the pair side by side, dummies outside
        x = PAIR_X + 2 + 6 * column
        device = drawing.mos("nmosHV", "3u", "1u", 1, x, y)
        drawing.tie("ptap1", x - 2.2, y, 3).to("VSSA", x - 1.7, tracks["VSSA"])
        if name == "D":
            device["gate"].to("VSSA", x + 0.4, tracks["VSSA"])
            device["outer"].to("VSSA", x + 0.4, tracks["VSSA"])
            device["inner"].to("VSSA", x + 1.3, tracks["VSSA"])
            continue
        source, drain = nets[name]
        device["gate"].to("VNB", x + 0.84, tracks["VNB"])
        device["outer"].to(source, x + 0.4, tracks[source])
        device["inner"].to(drain, x + 1.3, tracks[drain])
    x = PAIR_X + 2 + 6 * 4
    drawing.tie("ptap1", x - 2.2, y, 3).to("VSSA", x - 1.7, tracks["VSSA"])
    return tracks


def trim():
    """Five switch columns, each with its switch, its inverter and ties, bit 4 nearest the cascodes."""
    y = ROW_Y
    tracks = {"T4": y + 1.0, "T3": y + 1.9, "T2": y + 2.8, "T1": y + 3.7, "T0": y + 4.6, "ICT": y + 5.5,
              "VSSA": y + 7.3, "gate": y + 8.2, "VDDA": y + 10.4, "control": y - 4.5}
    for column, bit in enumerate((4, 3, 2, 1, 0)):
        x = TRIM_X + 20 * column
        upper, lower = f"T{bit}", f"T{bit - 1}" if bit else "ICT"
        gate, control = f"G{bit}", f"TRIM{bit}"

        switch = drawing.mos("nmosHV", "40u", "0.45u", 8, x, y)
        switch["gate"].to(gate, x + 0.6, tracks["gate"])
        switch["outer"].to(lower, x + 1.5, tracks[lower])
        switch["inner"].to(upper, x + 2.5, tracks[upper])
        drawing.tie("ptap1", x - 2.2, y, 5).to("VSSA", x - 1.7, tracks["VSSA"])
        drawing.tie("ptap1", x + 8.0, y, 5).to("VSSA", x + 8.5, tracks["VSSA"])

        inverter_n = drawing.mos("nmosHV", "0.5u", "0.5u", 1, x + 10.5, y, reach=1.6)
        inverter_n["gate"].to(control, x + 9.5, tracks["control"])
        inverter_n["outer"].to("VSSA", x + 10.8, tracks["VSSA"])
        inverter_n["inner"].to(gate, x + 11.4, tracks["gate"])

        inverter_p = drawing.mos("pmosHV", "1u", "0.5u", 1, x + 14.5, y + 10, reach=1.6)
        inverter_p["gate"].to(control, x + 13.5, tracks["control"])
        inverter_p["outer"].to("VDDA", x + 14.8, tracks["VDDA"])
        inverter_p["inner"].to(gate, x + 15.4, tracks["gate"])
        drawing.tie("ntap1", x + 17.0, y + 10, 3).to("VDDA", x + 17.5, tracks["VDDA"])
    drawing.rect(NWELL, TRIM_X - 2, y + 7.5, WELL_RIGHT, MIRROR_Y - 2.5)
    return tracks


def heads(y, length):
    return {"bottom": (y - 0.41, y - 0.15), "top": (y + length + 0.15, y + length + 0.41)}


def head(x0, y, position, side, length=LONG):
    """A unit's head as a terminal and the x of its drop: the top heads' drops left of the bottom heads'."""
    x = x0 + PITCH * position
    low, high = heads(y, length)[side]
    return drawing.terminal(1, x + 0.02, low, x + 1.98, high), x + (0.6 if side == "top" else 1.4)


def strap(x0, y, position, side, length=LONG):
    """Metal1 across the heads of two neighbouring units."""
    x = x0 + PITCH * position
    low, high = heads(y, length)[side]
    drawing.rect(METAL[1], x + 1.9, low, x + 3.1, high)


def middle_plan():
    """Units, straps and links of the middle row, two dummies at each end: positions, sides and nets."""
    other = {"top": "bottom", "bottom": "top"}
    units, straps, links = [], [], []
    position = 2
    done = {name: 0 for name in ENDS}
    entry_side = {name: "bottom" for name in ENDS}
    for name, count in GROUPS:
        first = position
        units.extend((first + index, name) for index in range(count))
        position += count
        if name == "RT0":
            straps.extend(((first, "top", name), (first, "bottom", name)))
            links.extend((("T0", "top", first, name), ("ICT", "bottom", first, name)))
            continue
        side = entry_side[name]
        straps.extend((first + index, other[side] if index % 2 == 0 else side, name) for index in range(count - 1))
        exit_side = side if count % 2 == 0 else other[side]
        start, finish = ENDS[name]
        entry_net = start if done[name] == 0 else f"{name}_{done[name]}"
        done[name] += count
        exit_net = finish if done[name] == UNITS[name] else f"{name}_{done[name]}"
        links.extend(((entry_net, side, first, name), (exit_net, exit_side, first + count - 1, name)))
        entry_side[name] = exit_side
    assert all(done[name] == UNITS[name] for name, _ in GROUPS if name != "RT0")
    return units, straps, links, position


def allocate(spans, reserved):
    """Tracks for the array's nets, each net's span on the first track that is free along it."""
    taken = {y: [span] for y, span in reserved.items()}
    tracks = {}
    for name, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for y in RESISTOR_TRACKS:
            if all(high + 1.0 <= start or low - 1.0 >= stop for start, stop in taken.get(y, [])):
                taken.setdefault(y, []).append((low, high))
                tracks[name] = y
                break
        else:
            raise SystemExit(f"wraref_core: no resistor track left for {name}")
    return tracks


def resistor_array(long_unit, short_unit):
    """The middle row between the two rows of rb, all links on tracks over the rows."""
    units, straps, links, end = middle_plan()

    # each net's span from its drops and the windows where it leaves the array
    spans = {}
    for net, side, position, name in links:
        _, x = head(MIDDLE_X, MIDDLE_Y, position, side, LENGTHS[name])
        spans.setdefault(net, []).append(x)
    spans["NRB"] = [RB_X + PITCH * 2 + 1.4]
    for net, windows in WINDOWS.items():
        for window in windows:
            spans[net].extend(window)
    spans = {net: (min(xs), max(xs)) for net, xs in spans.items()}
    link_x = RB_X + PITCH * (RB_POSITIONS - 3)
    tracks = allocate(spans, {RB_LINK: (link_x, link_x + 2.0)})

    # middle row
    def dummy(position):
        drawing.place(long_unit, MIDDLE_X + PITCH * position, MIDDLE_Y)
        for side in ("bottom", "top"):
            terminal, x = head(MIDDLE_X, MIDDLE_Y, position, side)
            terminal.to("VSSA", x, RESISTOR_VSSA)

    for position in (0, 1, end, end + 1):
        dummy(position)
    for position, name in units:
        cell = short_unit if LENGTHS[name] != LONG else long_unit
        drawing.place(cell, MIDDLE_X + PITCH * position, MIDDLE_Y)
    for position, side, name in straps:
        strap(MIDDLE_X, MIDDLE_Y, position, side, LENGTHS[name])
    for net, side, position, name in links:
        terminal, x = head(MIDDLE_X, MIDDLE_Y, position, side, LENGTHS[name])
        terminal.to(net, x, tracks[net])

    rb_rows(long_unit, tracks)
    return tracks


def rb_rows(unit, tracks):
    """Rb in two rows around the middle row, 98 units over it from NRB and 98 under it down to VSSA."""
    upper = range(2, RB_POSITIONS - 2)
    lower = range(RB_POSITIONS - 3, 1, -1)
    assert len(upper) + len(lower) == UNITS["RB"]

    # dummy pairs at both ends of both rows, strapped on the top, their bottom heads on VSSA
    for y in (UPPER_Y, LOWER_Y):
        for first in (0, RB_POSITIONS - 2):
            for position in (first, first + 1):
                drawing.place(unit, RB_X + PITCH * position, y)
                terminal, x = head(RB_X, y, position, "bottom")
                terminal.to("VSSA", x, RESISTOR_VSSA)
            strap(RB_X, y, first, "top")

    # upper row from NRB, left to right, an even count so it leaves on its bottom heads
    for index, position in enumerate(upper):
        drawing.place(unit, RB_X + PITCH * position, UPPER_Y)
        if index < len(upper) - 1:
            strap(RB_X, UPPER_Y, position, "top" if index % 2 == 0 else "bottom")
    terminal, x = head(RB_X, UPPER_Y, upper[0], "bottom")
    terminal.to("NRB", x, tracks["NRB"])
    terminal, x = head(RB_X, UPPER_Y, upper[-1], "bottom")
    terminal.to("RB_98", x, RB_LINK)

    # lower row back from the right, entered on its top heads, an even count so it leaves on its top heads
    for index, position in enumerate(lower):
        drawing.place(unit, RB_X + PITCH * position, LOWER_Y)
        if index < len(lower) - 1:
            strap(RB_X, LOWER_Y, position - 1, "bottom" if index % 2 == 0 else "top")
    terminal, x = head(RB_X, LOWER_Y, lower[0], "top")
    terminal.to("RB_98", x, RB_LINK)
    terminal, x = head(RB_X, LOWER_Y, lower[-1], "top")
    terminal.to("VSSA", x, RESISTOR_VSSA)


def npn_array():
    """Q0, Q1 and Q4 in a 6 x 17 common centroid inside a ring of dummies without emitters, every unit's ring contacted."""
    middle = ["1" * 7 + "040" + "1" * 7] * 2
    pattern = ["1" * 17] * 2 + middle + ["1" * 17] * 2  # q0 on both sides of q4 in the centre column
    nets = {"0": "VA", "1": "VQ1", "4": "VQ4"}
    assert all(sum(line.count(key) for line in pattern) == DIODES[net] for key, net in nets.items())
    offsets = {"VA": 1.9, "VQ4": 2.7, "VQ1": 3.5}
    rows, columns = len(pattern) + 2, len(pattern[0]) + 2
    bottom, top = NPN_Y - 6.5, NPN_Y + 8 * (rows - 1) + 1.6
    tracks = {name: [] for name in nets.values()}
    for row in range(rows):
        for column in range(columns):
            cx, cy = NPN_X + 8 * column, NPN_Y + 8 * row
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            collector = drawing.diode(cx, cy, dummy=not inner)
            name = nets[pattern[row - 1][column - 1]] if inner else "VSSA"

            # emitter plate down to the column's VSSA stripe
            drawing.rect(VIA[2], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

            if name == "VSSA":
                drawing.stack("VSSA", cx, cy + 1.18, 1, 3)
                continue
            track = cy + offsets[name]
            collector.to(name, cx + 0.7, track)
            if track not in tracks[name]:
                tracks[name].append(track)

    # emitters and dummies on one Metal3 stripe a column
    for column in range(columns):
        cx = NPN_X + 8 * column
        drawing.wire(3, "VSSA", cx - 0.15, bottom - 0.145, cx + 0.15, top)
        drawing.stack("VSSA", cx, bottom, 3, 4)
        drawing.net("VSSA").spans.setdefault(bottom, []).append(cx)

    # each net's row tracks joined inside the array
    for name, ys in tracks.items():
        ys.sort()
        for low, high in zip(ys, ys[1:]):
            join(name, low, high, NPN_X + 1.5, NPN_X + 8 * (columns - 1))
    return tracks, bottom, NPN_X + 8 * (columns - 1) + 3.5


def capacitor(tap):
    """Cc over the npn array, its bottom plate a VSSA shield, its top plate through a tab to VGN."""
    # the bottom tab between two of the array's ground stripes
    plates = drawing.cmim("58u", "58u", CC_X, CC_Y, top="right", along=tap - CC_Y, reach=7.5, bottom="bottom", at=15.5,
                          length=3.5)
    drawing.net("VSSA").drop(CC_X + 15.5, CC_Y - 3.0, 5, NPN_Y - 6.5)
    return plates["top"].x, plates["top"].y


def main():
    long_unit = drawing.pcell("rhigh", w="2u", l=UNIT)
    short_unit = drawing.pcell("rhigh", w="2u", l=TRIM_UNIT)
    resistor_tracks = resistor_array(long_unit, short_unit)
    npn_tracks, npn_bottom, npn_right = npn_array()
    clamp_rows, clamp_right = clamp()
    pair = cascode_pair()
    trim_tracks = trim()
    cascode_tracks = cascodes()
    mirror_tracks = mirror()
    tab_x, tab_y = capacitor(clamp_rows[1]["VGN"])

    # clamp gates and cc
    vgn = drawing.net("VGN")
    vgn.drop(tab_x, tab_y, 5, clamp_rows[1]["VGN"])
    for lower, upper in zip(clamp_rows, clamp_rows[1:]):
        vgn.riser(tab_x, lower["VGN"], upper["VGN"])

    # ground: the array, the npn ring and cc's shield, then the clamp's ties up its left side
    join("VSSA", RESISTOR_VSSA, npn_bottom, RB_X + 1.4, RB_X + 20)
    drawing.net("VSSA").riser(CLAMP_X - 1.0, npn_bottom, clamp_rows[0]["VSSA"])
    for lower, upper in zip(clamp_rows, clamp_rows[1:]):
        drawing.net("VSSA").riser(CLAMP_X - 1.0, lower["VSSA"], upper["VSSA"])
    join("VSSA", clamp_rows[-1]["VSSA"], pair["VSSA"], PAIR_X, PAIR_X + 26)
    join("VSSA", clamp_rows[-1]["VSSA"], trim_tracks["VSSA"], *TRIM_WINDOW)

    # clamp rows joined, then to the npn array, r0 and the cascode pair
    for name in ("NM0A", "NM1A", "NM0B", "NM1B", "VA", "VB", "NA", "NB"):
        rows = [tracks[name] for tracks in clamp_rows if name in tracks]
        for low, high in zip(rows, rows[1:]):
            join(name, low, high, CLAMP_X, clamp_right)
    join("NA", clamp_rows[-1]["NA"], pair["NA"], PAIR_X, PAIR_X + 26)
    join("NB", clamp_rows[-1]["NB"], pair["NB"], PAIR_X, PAIR_X + 26)
    join("VA", max(npn_tracks["VA"]), clamp_rows[2]["VA"], npn_right, CLAMP_X - 1.5)
    join("VB", resistor_tracks["VB"], clamp_rows[1]["VB"], *CLAMP_WINDOW)
    for name in ("VQ1", "VQ4"):
        join(name, resistor_tracks[name], min(npn_tracks[name]), *NPN_WINDOW)

    # trim taps from the middle row up to the switches, vrefc up to its cascodes
    for name in ("T4", "T3", "T2", "T1", "T0", "ICT"):
        join(name, resistor_tracks[name], trim_tracks[name], *TRIM_WINDOW)
    join("VREFC", resistor_tracks["VREFC"], cascode_tracks["VREFC"], *CASCODE_WINDOW)

    # supply and mirror gate from the cascode row up to the mirror
    join("VGP", cascode_tracks["VGP"], mirror_tracks["gate"], CASCODE_X, CASCODE_X + 104)
    join("VDDA", cascode_tracks["VDDA"], mirror_tracks["VDDA"], CASCODE_X, CASCODE_X + 104)
    join("VDDA", trim_tracks["VDDA"], mirror_tracks["VDDA"], *TRIM_WINDOW)

    # ports on the bottom edge
    port("VSSA", RESISTOR_VSSA, RB_X, RB_X + 20)
    port("NRB", resistor_tracks["NRB"], *WINDOWS["NRB"][0])
    port("VDDA", cascode_tracks["VDDA"], CASCODE_X, CASCODE_X + 104)
    port("VGP", cascode_tracks["VGP"], CASCODE_X, CASCODE_X + 104)
    port("ICT", resistor_tracks["ICT"], *PORT_WINDOW)
    port("VREFC", resistor_tracks["VREFC"], *PORT_WINDOW)
    port("VGN", clamp_rows[0]["VGN"], tab_x + 1, CLAMP_X - 1.5)
    port("VCP", cascode_tracks["VCP"], CASCODE_X, CASCODE_X + 104)
    port("VN", cascode_tracks["VN"], CASCODE_X, CASCODE_X + 104)
    port("VNB", pair["VNB"], PAIR_X, PAIR_X + 26)
    port("VDN", pair["VDN"], PAIR_X, PAIR_X + 26)
    for bit in range(5):
        x = TRIM_X + 20 * (4 - bit)
        port(f"TRIM{bit}", trim_tracks["control"], x + 9, x + 19)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
