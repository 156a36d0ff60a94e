#!/usr/bin/env python3
from draw import METAL, NWELL, ROOT, VIA, Drawing
from units import CORE, UNIT

OUT = ROOT / "build/gds/wraref_core.gds"

# unit counts from the table that types out the schematic's unit lines
UNITS = {name: series for name, _, _, _, series, _, _, _ in CORE}
ENDS = {name: (upper, lower) for name, upper, lower, *_ in CORE}

# resistor array: rb rows above and below the middle row, which holds r0, r2a, r2b and the trim segments
PITCH = 3.0
RB_X = 16.0
RB_POSITIONS = 102
MIDDLE_X = RB_X + PITCH * 10
LOWER_Y, MIDDLE_Y, UPPER_Y = 0.0, 23.5, 39.5

# the middle row's links and ends on Metal4, 0.9 um apart, under and over its units
RESISTOR_TRACKS = {
    ("ICT", "bottom"): 21.5, ("R2b_8", "bottom"): 20.6, ("R0_4", "bottom"): 20.6, ("R0_6", "bottom"): 20.6,
    ("VB", "bottom"): 19.7, ("R2a_12", "bottom"): 19.7, ("R2a_18", "bottom"): 19.7,
    ("R0_2", "bottom"): 18.8, ("T3", "bottom"): 18.8, ("VREFC", "bottom"): 17.9,
    ("R2a_6", "bottom"): 17.0, ("T2", "bottom"): 17.0, ("T4", "bottom"): 16.1, ("RT4_4", "bottom"): 15.2,
    ("T1", "bottom"): 14.3, ("R2b_22", "bottom"): 13.4, ("VQ1", "bottom"): 12.5, ("VQ4", "bottom"): 11.6,
    ("R2b_15", "top"): 31.0, ("T4", "top"): 31.0, ("T0", "top"): 31.9,
}
LOWER_VSSA, MIDDLE_VSSA_BOTTOM, NRB_TRACK, MIDDLE_VSSA_TOP, RB_LINK = -2.0, 6.5, 35.0, 38.3, 26.0

# band above the array: npn array under cc, the clamp pair in two rows under the cascodes, the trim switches
NPN_X, NPN_Y = 18.0, 53.0
CLAMP_X, CLAMP_Y = 84.0, 52.0
TRIM_X, TRIM_Y = 226.0, 52.0
CASCODE_X, CASCODE_Y = 113.5, 96.0
MIRROR_X, MIRROR_Y = 18.0, 120.0

# riser columns 1 um apart: left of everything, and right of the middle row
LEFT, RIGHT = 10.0, 294.5

# trim nets over the switch row
TRIM_TRACKS = {"T4": TRIM_Y + 8, "T3": TRIM_Y + 9, "T2": TRIM_Y + 10, "T1": TRIM_Y + 11, "T0": TRIM_Y + 12,
               "ICT": TRIM_Y + 13}

drawing = Drawing("wraref_core")


def riser(name, low, high, side="left"):
    drawing.riser(name, low, high, side, {"left": LEFT, "right": RIGHT}[side])


def mirror():
    """Twelve 64/8 um segments in two rows, each stack's centroid in the middle, dummies at both ends."""
    nodes = {
        "A": ["VDDA", "PA1", "PA2", "PA3", "PA"],
        "B": ["VDDA", "PB1", "PB2", "PB3", "PB"],
        "O": ["VDDA", "PO1", "PO2", "PO3", "PO"],
    }
    upper = ["D", "A1", "B1", "O1", "O2", "B2", "A2", "D"]  # two segments of each stack a row, mirrored about the centre
    lower = ["D", "O3", "B3", "A3", "A4", "B4", "O4", "D"]  # a inside, o outside, the reverse of the upper row
    base = MIRROR_Y - 175
    tracks = {
        "upper": {"VDDA": 221.5, "PA1": 222.3, "PB1": 223.1, "PO1": 223.9, "PA2": 194.0, "PB2": 194.8, "PO2": 195.6,
                  "gate": 200.3, "dummy gate": 198.8},
        "lower": {"PA2": 194.0, "PB2": 194.8, "PO2": 195.6, "PA3": 196.4, "PB3": 197.2, "PO3": 198.0, "VDDA": 198.8,
                  "PA": 167, "PB": 168, "PO": 169, "gate": 172.5, "dummy gate": 198.8},
    }
    tracks = {row: {name: base + y for name, y in items.items()} for row, items in tracks.items()}
    offsets = {"upper": (9, 14), "lower": (20, 25)}
    for row, y, pattern in (("upper", MIRROR_Y + 27, upper), ("lower", MIRROR_Y, lower)):
        track = tracks[row]
        outer_x, inner_x = offsets[row]
        for column, name in enumerate(pattern):
            x = MIRROR_X + 38 * column
            device = drawing.mos("pmosHV", "64u", "8u", 4, x, y)
            tie_strip = drawing.tie("ntap1", x - 2.2, y, 16)  # a well tie beside every segment, at most 17 um from any p+
            tie_strip.to("VDDA", x - 1.7, track["VDDA"])
            if name == "D":
                device["gate"].to("VDDA", x + 3, track["dummy gate"])
                device["outer"].to("VDDA", x + outer_x, track["VDDA"])
                device["inner"].to("VDDA", x + inner_x, track["VDDA"])
                continue
            stack_nodes, segment = nodes[name[0]], int(name[1])
            device["gate"].to("VGP", x + 3, track["gate"])
            device["outer"].to(stack_nodes[segment - 1], x + outer_x, track[stack_nodes[segment - 1]])
            device["inner"].to(stack_nodes[segment], x + inner_x, track[stack_nodes[segment]])
        last = drawing.tie("ntap1", MIRROR_X + 38 * len(pattern) - 2.2, y, 16)
        last.to("VDDA", MIRROR_X + 38 * len(pattern) - 1.7, track["VDDA"])
    drawing.rect(NWELL, MIRROR_X - 4, base + 172.5, MIRROR_X + 38 * 8, base + 220.5)
    riser("VDDA", base + 198.8, base + 221.5)
    riser("VGP", base + 172.5, base + 200.3)
    return tracks


def cascodes():
    """Cascode halves 40/2 um in the pattern A B O O B A with dummies, over the clamp pair."""
    pattern = ["D", "A", "B", "O", "O", "B", "A", "D"]  # every cascode's centroid on the centre line
    nets = {"A": ("VN", "PA", "VDN"), "B": ("VCP", "PB", "VGP"), "O": ("VCP", "PO", "VREFC")}
    y = CASCODE_Y
    tracks = {"VN": y - 2.5, "VCP": y - 3.5, "PA": MIRROR_Y - 8, "PB": MIRROR_Y - 7, "PO": MIRROR_Y - 6,
              "VDN": y + 13, "VGP": MIRROR_Y - 2.5, "VREFC": y + 14, "VDDA": y + 15}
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
    drawing.rect(NWELL, CASCODE_X - 4, y - 2, last, y + 12.5)
    return tracks


def clamp():
    """NM0 and NM1 as halves in two rows, A B over B A between dummies, a tie strip under each row."""
    sizes = {"D": ("10u", 1), "A": ("50u", 5), "B": ("50u", 5)}
    nets = {"A": ("VA", "NA"), "B": ("VB", "NB")}
    rows = []
    for y, pattern in ((CLAMP_Y, ["D", "A", "B", "D"]), (CLAMP_Y + 22, ["D", "B", "A", "D"])):
        tracks = {"VGN": y - 2, "VA": y + 13, "VB": y + 14, "NA": y + 15, "NB": y + 16, "VSSA": y + 17}
        x = CLAMP_X
        for name in pattern:
            width, ng = sizes[name]
            device = drawing.mos("nmosHV", width, "10u", ng, x, y)
            if name == "D":
                device["gate"].to("VSSA", x + 2, tracks["VSSA"])
                device["outer"].to("VSSA", x + 5, tracks["VSSA"])
                device["inner"].to("VSSA", x + 8, tracks["VSSA"])
            else:
                source, drain = nets[name]
                device["gate"].to("VGN", x + 3, tracks["VGN"])
                device["outer"].to(source, x + 10, tracks[source])
                device["inner"].to(drain, x + 20, tracks[drain])
            x = device["right"] + 3.0
        # under the whole row, 14 um from the far drains
        drawing.tie("ptap1", CLAMP_X - 2.0, y - 3.6, 1, width=x - CLAMP_X - 1.0).to("VSSA", CLAMP_X - 1.0, tracks["VSSA"])
        rows.append(tracks)
    return rows, x


def cascode_pair():
    """NC0 and NC1 side by side between dummies, ties between the devices, over the clamp rows."""
    y = CLAMP_Y + 45
    tracks = {"VNB": y - 2.5, "VSSA": y + 3.5, "VDN": y + 4.5, "NA": y + 5.5, "NB": y + 6.5, "VGP": y + 7.5}
    nets = {"A": ("NA", "VDN"), "B": ("NB", "VGP")}
    for column, name in enumerate(["D", "A", "B", "D"]):  # the pair side by side, dummies outside
        x = CLAMP_X + 2 + 6 * column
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
    x = CLAMP_X + 2 + 6 * 4
    drawing.tie("ptap1", x - 2.2, y, 3).to("VSSA", x - 1.7, tracks["VSSA"])
    return tracks


def trim():
    """Five switch columns, each with its switch, its inverter and a tie, bit 4 nearest the resistors."""
    y = TRIM_Y
    for column, bit in enumerate((4, 3, 2, 1, 0)):
        x = TRIM_X + 16 * column
        upper, lower = f"T{bit}", f"T{bit - 1}" if bit else "ICT"
        gate, control = f"G{bit}", f"TRIM{bit}"

        switch = drawing.mos("nmosHV", "20u", "0.45u", 4, x, y)
        switch["gate"].to(gate, x + 0.6, y + 15.5)
        switch["outer"].to(lower, x + 1.5, TRIM_TRACKS[lower])
        switch["inner"].to(upper, x + 2.5, TRIM_TRACKS[upper])
        drawing.tie("ptap1", x - 2.2, y, 5).to("VSSA", x - 1.7, y + 17)
        drawing.tie("ptap1", x + 4.5, y, 5).to("VSSA", x + 5.0, y + 17)

        inverter_n = drawing.mos("nmosHV", "0.5u", "0.5u", 1, x + 7, y, reach=1.6)
        inverter_n["gate"].to(control, x + 6.0, y - 4.5)
        inverter_n["outer"].to("VSSA", x + 7.3, y + 17)
        inverter_n["inner"].to(gate, x + 7.9, y + 15.5)

        inverter_p = drawing.mos("pmosHV", "1u", "0.5u", 1, x + 11, y + 24, reach=1.6)
        inverter_p["gate"].to(control, x + 10.0, y + 30.5)
        inverter_p["outer"].to("VDDA", x + 11.3, y + 36)
        inverter_p["inner"].to(gate, x + 11.9, y + 15.5)
        drawing.tie("ntap1", x + 13.5, y + 24, 3).to("VDDA", x + 14.0, y + 36)
        drawing.net(control).riser(x + 15.0, y - 4.5, y + 30.5)
    drawing.rect(NWELL, TRIM_X - 2, y + 22, TRIM_X + 16 * 5, y + 29)


def unit_heads(y):
    return {"bottom": (y - 0.41, y - 0.15), "top": (y + 4.875, y + 5.135)}


def head(x0, y, position, side):
    x = x0 + PITCH * position
    low, high = unit_heads(y)[side]
    return drawing.terminal(1, x + 0.02, low, x + 1.98, high), x + 1.0


def strap(x0, y, position, side):
    """Metal1 across the heads of two neighbouring units."""
    x = x0 + PITCH * position
    low, high = unit_heads(y)[side]
    drawing.rect(METAL[1], x + 1.9, low, x + 3.1, high)


def middle_row(unit):
    """Unit resistors of R0, R2a, R2b and the trim array interdigitated in one row, two dummies at each end."""
    # r0, r2a, r2b and rt4 in groups spread symmetrically along the row, so the ratios see the same gradient
    groups = [("R2b", 8), ("R0", 2), ("R2a", 6), ("RT4", 4), ("R2b", 7), ("R0", 2), ("R2a", 6),
              ("RT3", 4), ("RT2", 2), ("RT1", 1), ("RT0", 2),
              ("R2a", 6), ("R0", 2), ("R2b", 7), ("RT4", 4), ("R2a", 5), ("R0", 2), ("R2b", 8)]
    x0, y = MIDDLE_X, MIDDLE_Y

    def dummy(position):
        drawing.place(unit, x0 + PITCH * position, y)
        for side in ("bottom", "top"):
            terminal, x = head(x0, y, position, side)
            terminal.to("VSSA", x, MIDDLE_VSSA_BOTTOM if side == "bottom" else MIDDLE_VSSA_TOP)

    dummy(0)
    dummy(1)
    position = 2
    done = {name: 0 for name in ENDS}
    entry_side = {name: "bottom" for name in ENDS}
    links = []
    for name, count in groups:
        first = position
        for index in range(count):
            drawing.place(unit, x0 + PITCH * position, y)
            position += 1
        if name == "RT0":
            strap(x0, y, first, "top")
            strap(x0, y, first, "bottom")
            links.append(("T0", "top", first))
            links.append(("ICT", "bottom", first))
            continue
        side = entry_side[name]
        other = {"top": "bottom", "bottom": "top"}
        for index in range(count - 1):
            strap(x0, y, first + index, other[side] if index % 2 == 0 else side)
        exit_side = side if count % 2 == 0 else other[side]
        start, finish = ENDS[name]
        entry_net = start if done[name] == 0 else f"{name}_{done[name]}"
        done[name] += count
        exit_net = finish if done[name] == UNITS[name] else f"{name}_{done[name]}"
        links.append((entry_net, side, first))
        links.append((exit_net, exit_side, first + count - 1))
        entry_side[name] = exit_side

    dummy(position)
    dummy(position + 1)

    for name, side, position in links:
        terminal, x = head(x0, y, position, side)
        terminal.to(name, x, RESISTOR_TRACKS[(name, side)])


def rb_rows(unit):
    """Rb in two rows around the middle row, 98 units over it from NRB and 97 under it down to VSSA."""
    upper = range(2, 100)
    lower = range(98, 1, -1)
    assert len(upper) + len(lower) == UNITS["RB"]

    # dummy pairs at both ends of both rows, strapped on the far side, their near heads on VSSA
    for y, far, near, track in ((UPPER_Y, "top", "bottom", MIDDLE_VSSA_TOP), (LOWER_Y, "top", "bottom", LOWER_VSSA)):
        for first in (0, RB_POSITIONS - 2):
            for position in (first, first + 1):
                drawing.place(unit, RB_X + PITCH * position, y)
                terminal, x = head(RB_X, y, position, near)
                terminal.to("VSSA", x, track)
            strap(RB_X, y, first, far)

    # upper row from NRB, left to right, an even count so it leaves on its bottom heads
    for index, position in enumerate(upper):
        drawing.place(unit, RB_X + PITCH * position, UPPER_Y)
        if index < len(upper) - 1:
            strap(RB_X, UPPER_Y, position, "top" if index % 2 == 0 else "bottom")
    terminal, x = head(RB_X, UPPER_Y, upper[0], "bottom")
    terminal.to("NRB", x, NRB_TRACK)
    terminal, x = head(RB_X, UPPER_Y, upper[-1], "bottom")
    terminal.to("RB_98", x, RB_LINK)

    # lower row back from the right, entered on its top heads, an odd count so it leaves on its bottom heads
    for index, position in enumerate(lower):
        drawing.place(unit, RB_X + PITCH * position, LOWER_Y)
        if index < len(lower) - 1:
            strap(RB_X, LOWER_Y, position - 1, "bottom" if index % 2 == 0 else "top")
    terminal, x = head(RB_X, LOWER_Y, lower[0], "top")
    terminal.to("RB_98", x, RB_LINK)
    terminal, x = head(RB_X, LOWER_Y, lower[-1], "bottom")
    terminal.to("VSSA", x, LOWER_VSSA)


def npn_array():
    """Q0, Q1 and Q4 in a 4 x 5 common centroid inside a ring of dummies, every unit's ring contacted."""
    pattern = ["11111", "10141", "14101", "11111"]  # q0 and q4 cross-coupled about the centre
    nets = {"0": "VA", "1": "VQ1", "4": "VQ4"}
    offsets = {"VA": 1.9, "VQ4": 2.7, "VQ1": 3.5}
    risers = {"VA": NPN_X + 53.5, "VQ4": NPN_X + 56.5, "VQ1": NPN_X + 59.5}
    rows, columns = len(pattern) + 2, len(pattern[0]) + 2
    bottom, top_track = NPN_Y - 6.5, NPN_Y + 8 * (rows - 1) + 4.3
    tracks = {name: [] for name in nets.values()}
    for row in range(rows):
        for column in range(columns):
            cx, cy = NPN_X + 8 * column, NPN_Y + 8 * row
            collector = drawing.diode(cx, cy)
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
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
        drawing.wire(3, "VSSA", cx - 0.15, bottom - 0.145, cx + 0.15, top_track)
        drawing.stack("VSSA", cx, bottom, 3, 4)
        drawing.net("VSSA").spans.setdefault(bottom, []).append(cx)

    # each net's row tracks joined on its own column right of the array
    for name, ys in tracks.items():
        ys.sort()
        for low, high in zip(ys, ys[1:]):
            drawing.net(name).riser(risers[name], low, high)
    return tracks, risers, bottom


def capacitor():
    """Cc over the npn array, its bottom plate a VSSA shield, its top plate through a tab to VGN."""
    x, y = NPN_X - 3.0, NPN_Y - 5.0
    plates = drawing.cmim("58u", "58u", x, y, top="right", along=27.5, reach=7.5, bottom="bottom", at=11.0, length=3.5)
    drawing.net("VSSA").drop(x + 11.0, y - 3.0, 5, NPN_Y - 6.5)
    return plates["top"].x, plates["top"].y


def join(name, low, high, first, last):
    """A riser between two tracks of a net at the first free column from first to last."""
    candidates = [first + 0.5 * step for step in range(int((last - first) / 0.5) + 1)]
    x = drawing.free_column(name, low, high, candidates)
    drawing.net(name).riser(x, low, high)
    return x


def port(name, track, first, last, edge):
    candidates = [first + 0.5 * step for step in range(int((last - first) / 0.5) + 1)]
    x = drawing.free_column(name, track, edge, candidates)
    drawing.port(name, x, track, edge)


def main():
    unit = drawing.pcell("rhigh", w="2u", l=UNIT)
    middle_row(unit)
    rb_rows(unit)
    npn_tracks, npn_risers, npn_bottom = npn_array()
    clamp_rows, clamp_right = clamp()
    pair = cascode_pair()
    trim()
    cascode_tracks = cascodes()
    mirror_tracks = mirror()
    tab_x, tab_y = capacitor()
    lower, upper = clamp_rows
    right = TRIM_X + 80
    cascode_right = CASCODE_X + 104

    # clamp gates and cc
    vgn = drawing.net("VGN")
    vgn.drop(tab_x, tab_y, 5, lower["VGN"])
    vgn.riser(tab_x, lower["VGN"], upper["VGN"])

    # clamp rows joined, then to the npn array, r0 and the cascode pair
    for name in ("VA", "VB", "NA", "NB"):
        join(name, lower[name], upper[name], clamp_right, clamp_right + 6)
    join("NA", upper["NA"], pair["NA"], CLAMP_X + 20, clamp_right)
    join("NB", upper["NB"], pair["NB"], CLAMP_X + 20, clamp_right)
    drawing.net("VA").riser(npn_risers["VA"], max(npn_tracks["VA"]), upper["VA"])
    riser("VB", RESISTOR_TRACKS[("VB", "bottom")], lower["VB"])
    for name in ("VQ1", "VQ4"):
        join(name, RESISTOR_TRACKS[(name, "bottom")], min(npn_tracks[name]), NPN_X + 48, npn_risers[name])

    # ground tracks
    for low, high in ((LOWER_VSSA, MIDDLE_VSSA_BOTTOM), (MIDDLE_VSSA_BOTTOM, MIDDLE_VSSA_TOP),
                      (MIDDLE_VSSA_TOP, npn_bottom), (npn_bottom, lower["VSSA"]), (lower["VSSA"], upper["VSSA"])):
        riser("VSSA", low, high)
    join("VSSA", upper["VSSA"], pair["VSSA"], CLAMP_X, CLAMP_X + 26)

    # trim taps and vrefc from the middle row up through the trim columns
    for (name, side), track in RESISTOR_TRACKS.items():
        if name in TRIM_TRACKS:
            join(name, track, TRIM_TRACKS[name], TRIM_X, right + 12)
    join("VREFC", RESISTOR_TRACKS[("VREFC", "bottom")], cascode_tracks["VREFC"], CASCODE_X, cascode_right)

    # cascode pair and supply up to the cascodes and the mirror
    join("VDN", pair["VDN"], cascode_tracks["VDN"], CLAMP_X, clamp_right)
    join("VGP", pair["VGP"], cascode_tracks["VGP"], CLAMP_X, clamp_right)
    join("VDDA", TRIM_Y + 36, mirror_tracks["lower"]["VDDA"], TRIM_X, right)
    join("VDDA", cascode_tracks["VDDA"], mirror_tracks["lower"]["VDDA"], CASCODE_X, cascode_right)

    # ports on the bottom edge
    edge = LOWER_Y - 3.0
    port("VSSA", LOWER_VSSA, RB_X, RB_X + 20, edge)
    port("NRB", NRB_TRACK, RB_X + 4, RB_X + 30, edge)
    for name in ("VDDA", "VGP"):
        x = drawing.columns["left"][name]
        port(name, mirror_tracks["lower"]["VDDA" if name == "VDDA" else "gate"], x, x, edge)
    port("VGN", lower["VGN"], tab_x, clamp_right, edge)
    port("VDN", pair["VDN"], CLAMP_X, clamp_right, edge)
    port("VNB", pair["VNB"], CLAMP_X, clamp_right, edge)
    port("ICT", RESISTOR_TRACKS[("ICT", "bottom")], MIDDLE_X, right + 12, edge)
    port("VREFC", RESISTOR_TRACKS[("VREFC", "bottom")], MIDDLE_X, right + 12, edge)
    port("VCP", cascode_tracks["VCP"], CASCODE_X, cascode_right, edge)
    port("VN", cascode_tracks["VN"], CASCODE_X, cascode_right, edge)
    for bit in range(5):
        x = TRIM_X + 16 * (4 - bit) + 15.0
        port(f"TRIM{bit}", TRIM_Y - 4.5, x - 9, x, edge)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
