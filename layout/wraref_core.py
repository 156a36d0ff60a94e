#!/usr/bin/env python3
from draw import CONT, GATPOLY, METAL, NWELL, ROOT, TOPMETAL1, TOPVIA1, VIA, Drawing
from units import CORE, UNIT

OUT = ROOT / "build/gds/wraref_core.gds"

# unit counts from the table that types out the schematic's unit lines
UNITS = {name: series for name, _, _, _, series, _, _, _ in CORE}
ENDS = {name: (upper, lower) for name, upper, lower, *_ in CORE}

# the row's links and ends on Metal4, 0.9 um apart, under (y < 10) and over (y > 15) the units
RESISTOR_TRACKS = {
    ("ICT", "bottom"): 8.0, ("R2b_8", "bottom"): 7.1, ("R0_4", "bottom"): 7.1, ("R0_6", "bottom"): 7.1,
    ("VB", "bottom"): 6.2, ("R2a_12", "bottom"): 6.2, ("R2a_18", "bottom"): 6.2,
    ("R0_2", "bottom"): 5.3, ("T3", "bottom"): 5.3, ("VREFC", "bottom"): 4.4,
    ("R2a_6", "bottom"): 3.5, ("T2", "bottom"): 3.5, ("T4", "bottom"): 2.6, ("RT4_4", "bottom"): 1.7,
    ("T1", "bottom"): 0.8, ("R2b_22", "bottom"): -0.1, ("VQ1", "bottom"): -1.0, ("VQ4", "bottom"): -1.9,
    ("R2b_15", "top"): 17.5, ("T4", "top"): 17.5, ("T0", "top"): 18.4,
}

drawing = Drawing("wraref_core")


# riser columns, 1 um apart, at the left edge and between the resistor row and the trim columns
COLUMNS = {"left": 4.0, "right": 280.5}

# trim nets over the switch row
TRIM_TRACKS = {"T4": 113, "T3": 114, "T2": 115, "T1": 116, "T0": 117, "ICT": 118}


def riser(name, low, high, side="left"):
    drawing.riser(name, low, high, side, COLUMNS[side])


def mirror():
    """Twelve 64/8 um segments in two rows, each stack's centroid in the middle, dummies at both ends."""
    nodes = {
        "A": ["VDDA", "PA1", "PA2", "PA3", "PA"],
        "B": ["VDDA", "PB1", "PB2", "PB3", "PB"],
        "O": ["VDDA", "PO1", "PO2", "PO3", "PO"],
    }
    upper = ["D", "A1", "B1", "O1", "O2", "B2", "A2", "D"]  # two segments of each stack a row, mirrored about the centre
    lower = ["D", "O3", "B3", "A3", "A4", "B4", "O4", "D"]  # a inside, o outside, the reverse of the upper row
    tracks = {
        "upper": {"VDDA": 224.5, "PA1": 225.5, "PB1": 226.5, "PO1": 227.5, "PA2": 195, "PB2": 196, "PO2": 197,
                  "gate": 202.5, "dummy gate": 201},
        "lower": {"PA2": 195, "PB2": 196, "PO2": 197, "PA3": 198, "PB3": 199, "PO3": 200, "VDDA": 201,
                  "PA": 167, "PB": 168, "PO": 169, "gate": 172.5, "dummy gate": 201},
    }
    offsets = {"upper": (9, 14), "lower": (20, 25)}
    for row, y, pattern in (("upper", 205, upper), ("lower", 175, lower)):
        track = tracks[row]
        outer_x, inner_x = offsets[row]
        for column, name in enumerate(pattern):
            x = 30 + 38 * column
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
        last = drawing.tie("ntap1", 30 + 38 * len(pattern) - 2.2, y, 16)
        last.to("VDDA", 30 + 38 * len(pattern) - 1.7, track["VDDA"])
    drawing.rect(NWELL, 26, 172.5, 30 + 38 * 8, 223.5)
    riser("VDDA", 201, 224.5)
    riser("VGP", 172.5, 202.5)


def cascodes():
    """Cascode halves 40/2 um in the pattern A B O O B A with dummies."""
    pattern = ["D", "A", "B", "O", "O", "B", "A", "D"]  # every cascode's centroid on the centre line
    nets = {"A": ("VN", "PA", "VDN"), "B": ("VCP", "PB", "VGP"), "O": ("VCP", "PO", "VREFC")}
    tracks = {"VN": 132.5, "VCP": 131.5, "PA": 167, "PB": 168, "PO": 169, "VDN": 161, "VGP": 172.5, "VREFC": 162, "VDDA": 163}
    y = 135
    for column, name in enumerate(pattern):
        x = 30 + 8 * column
        device = drawing.mos("pmosHV", "40u", "2u", 2, x, y)
        drawing.tie("ntap1", x - 2.0, y, 20).to("VDDA", x - 1.5, tracks["VDDA"])  # 0.39 um from the thick oxide on the left (TGO.b)
        if name == "D":
            for terminal, offset in (("gate", 1.0), ("outer", 2.5), ("inner", 4.0)):
                device[terminal].to("VDDA", x + offset, tracks["VDDA"])
            continue
        gate, source, drain = nets[name]
        device["gate"].to(gate, x + 1.0, tracks[gate])
        device["outer"].to(source, x + 2.5, tracks[source])
        device["inner"].to(drain, x + 4.0, tracks[drain])
    drawing.tie("ntap1", 30 + 8 * len(pattern) - 2.0, y, 20).to("VDDA", 30 + 8 * len(pattern) - 1.5, tracks["VDDA"])
    drawing.rect(NWELL, 26, 133, 30 + 8 * len(pattern), 157.5)
    riser("VDDA", 163, 201)


def clamp():
    """NM0 and NM1 as halves in the pattern A B B A between dummies, a tie strip under the row."""
    y = 105
    sizes = {"D": ("10u", 1), "A": ("50u", 5), "B": ("50u", 5)}
    nets = {"A": ("VA", "NA"), "B": ("VB", "NB")}
    tracks = {"VGN": 103, "VA": 118, "VB": 119, "NA": 120, "NB": 121, "VSSA": 122}
    x = 30.0
    for name in ["D", "A", "B", "B", "A", "D"]:  # common centroid of the pair, dummy fingers at both ends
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
    drawing.tie("ptap1", 28.0, y - 3.6, 1, width=x - 31.0).to("VSSA", 29.0, tracks["VSSA"])  # under the whole row, 14 um from the far drains


def cascode_pair():
    """NC0 and NC1 side by side between dummies, ties between the devices."""
    y = 92
    tracks = {"VNB": 89.5, "NA": 97.5, "NB": 98.5, "VDN": 96.5, "VGP": 99.5, "VSSA": 95.5}
    nets = {"A": ("NA", "VDN"), "B": ("NB", "VGP")}
    for column, name in enumerate(["D", "A", "B", "D"]):  # the pair side by side, dummies outside
        x = 32 + 6 * column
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
    drawing.tie("ptap1", 32 + 6 * 4 - 2.2, y, 3).to("VSSA", 32 + 6 * 4 - 1.7, tracks["VSSA"])
    for name in ("NA", "NB"):
        riser(name, tracks[name], {"NA": 120, "NB": 121}[name])
    riser("VDN", 96.5, 161)
    riser("VGP", 99.5, 172.5)
    riser("VSSA", 95.5, 122)


def trim():
    """Five switch columns, each with its switch, its inverter and a tie, bit 4 nearest the resistors."""
    tracks = TRIM_TRACKS
    for column, bit in enumerate((4, 3, 2, 1, 0)):
        x = 292 + 16 * column
        upper, lower = f"T{bit}", f"T{bit - 1}" if bit else "ICT"
        gate, control = f"G{bit}", f"TRIM{bit}"

        switch = drawing.mos("nmosHV", "20u", "0.45u", 4, x, 105)
        switch["gate"].to(gate, x + 0.6, 120.5)
        switch["outer"].to(lower, x + 1.5, tracks[lower])
        switch["inner"].to(upper, x + 2.5, tracks[upper])
        drawing.tie("ptap1", x - 2.2, 105, 5).to("VSSA", x - 1.7, 122)
        drawing.tie("ptap1", x + 4.5, 105, 5).to("VSSA", x + 5.0, 122)

        inverter_n = drawing.mos("nmosHV", "0.5u", "0.5u", 1, x + 7, 105, reach=1.6)
        inverter_n["gate"].to(control, x + 6.0, 100.5)
        inverter_n["outer"].to("VSSA", x + 7.3, 122)
        inverter_n["inner"].to(gate, x + 7.9, 120.5)

        inverter_p = drawing.mos("pmosHV", "1u", "0.5u", 1, x + 11, 135, reach=1.6)
        inverter_p["gate"].to(control, x + 10.0, 141.5)
        inverter_p["outer"].to("VDDA", x + 11.3, 163)
        inverter_p["inner"].to(gate, x + 11.9, 120.5)
        drawing.tie("ntap1", x + 13.5, 135, 3).to("VDDA", x + 14.0, 163)
        drawing.net(control).riser(x + 15.0, 100.5, 141.5)
        drawing.net(control).label(100.5)
    drawing.rect(NWELL, 290, 133, 292 + 16 * 5, 140)


def resistors():
    """Unit resistors of R0, R2a, R2b and the trim array interdigitated in one row, two dummies at each end."""
    # r0, r2a, r2b and rt4 in groups spread symmetrically along the row, so the ratios see the same gradient
    groups = [("R2b", 8), ("R0", 2), ("R2a", 6), ("RT4", 4), ("R2b", 7), ("R0", 2), ("R2a", 6),
              ("RT3", 4), ("RT2", 2), ("RT1", 1), ("RT0", 2),
              ("R2a", 6), ("R0", 2), ("R2b", 7), ("RT4", 4), ("R2a", 5), ("R0", 2), ("R2b", 8)]
    unit = drawing.pcell("rhigh", w="2u", l=UNIT)
    y = 10.0
    heads = {"bottom": (y - 0.41, y - 0.15), "top": (y + 4.875, y + 5.135)}

    def head(position, side):
        x = 30 + 3.0 * position
        low, high = heads[side]
        return drawing.terminal(1, x + 0.02, low, x + 1.98, high), x + 1.0

    def strap(position, side):
        x = 30 + 3.0 * position
        low, high = heads[side]
        drawing.rect(METAL[1], x + 1.9, low, x + 3.1, high)

    def dummy(position):
        drawing.place(unit, 30 + 3.0 * position, y)
        for side in ("bottom", "top"):
            terminal, x = head(position, side)
            terminal.to("VSSA", x, -7.0 if side == "bottom" else 24.8)

    dummy(0)
    dummy(1)
    position = 2
    done = {name: 0 for name in ENDS}
    entry_side = {name: "bottom" for name in ENDS}
    links = []
    for name, count in groups:
        first = position
        for index in range(count):
            drawing.place(unit, 30 + 3.0 * position, y)
            position += 1
        if name == "RT0":
            strap(first, "top")
            strap(first, "bottom")
            links.append(("T0", "top", first))
            links.append(("ICT", "bottom", first))
            continue
        side = entry_side[name]
        other = {"top": "bottom", "bottom": "top"}
        for index in range(count - 1):
            strap(first + index, other[side] if index % 2 == 0 else side)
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
    return links, head


def npn_array():
    """Q0, Q1 and Q4 in a 4 x 5 common centroid inside a ring of dummies, every unit's ring contacted."""
    pattern = ["11111", "10141", "14101", "11111"]  # q0 and q4 cross-coupled about the centre
    nets = {"0": "VA", "1": "VQ1", "4": "VQ4"}
    offsets = {"VA": 1.9, "VQ4": 2.7, "VQ1": 3.5}
    risers = {"VA": 83.5, "VQ4": 86.5, "VQ1": 89.5}
    unit = drawing.npn()
    rows, columns = len(pattern) + 2, len(pattern[0]) + 2
    bottom, top_track = 27.5, 34 + 8 * (rows - 1) + 4.3
    tracks = {name: [] for name in nets.values()}
    for row in range(rows):
        for column in range(columns):
            cx, cy = 30 + 8 * column, 34 + 8 * row
            drawing.place(unit, cx, cy)
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            name = nets[pattern[row - 1][column - 1]] if inner else "VSSA"

            # diode strap, base bar to collector bar on the left
            drawing.rect(METAL[1], cx - 0.975, cy - 1.26, cx - 0.775, cy + 1.25)

            # substrate ring contacted on its right side and joined to the emitter
            drawing.rect(METAL[1], cx + 2.7, cy - 2.6, cx + 3.1, cy + 3.05)
            for index in range(11):
                contact_y = cy - 2.4 + 0.5 * index
                drawing.rect(CONT, cx + 2.82, contact_y - 0.08, cx + 2.98, contact_y + 0.08)
            drawing.rect(METAL[1], cx + 0.3, cy - 0.15, cx + 2.8, cy + 0.15)

            # emitter plate down to the column's VSSA stripe
            drawing.rect(VIA[2], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

            if name == "VSSA":
                drawing.stack("VSSA", cx, cy + 1.18, 1, 3)
                continue
            track = cy + offsets[name]
            drawing.terminal(1, cx - 0.925, cy + 1.11, cx + 0.925, cy + 1.25).to(name, cx + 0.7, track)
            if track not in tracks[name]:
                tracks[name].append(track)

    # emitters and dummies on one Metal3 stripe a column
    for column in range(columns):
        cx = 30 + 8 * column
        drawing.wire(3, "VSSA", cx - 0.15, bottom - 0.145, cx + 0.15, top_track)
        drawing.stack("VSSA", cx, bottom, 3, 4)
        drawing.net("VSSA").spans.setdefault(bottom, []).append(cx)

    # each net's row tracks joined on its own column right of the array
    for name, ys in tracks.items():
        ys.sort()
        for low, high in zip(ys, ys[1:]):
            drawing.net(name).riser(risers[name], low, high)
    return tracks


def capacitor():
    """Cc beside the npn array, its bottom plate to VSSA and its top plate through a tab to VGN."""
    x, y = 200.0, 30.0
    drawing.place(drawing.pcell("cmim", w="58u", l="58u"), x, y)
    drawing.rect(METAL[5], x - 4.0, y + 10.0, x - 0.5, y + 12.0)
    drawing.net("VSSA").drop(x - 3.0, y + 11.0, 5, 24.8)

    drawing.rect(TOPMETAL1, x + 57.0, y + 26.0, x + 63.0, y + 29.0)
    drawing.rect(TOPVIA1, x + 61.29, y + 27.29, x + 61.71, y + 27.71)
    drawing.rect(METAL[5], x + 60.5, y + 26.5, x + 62.5, y + 28.5)
    drawing.net("VGN").drop(x + 61.5, y + 27.5, 5, 103)


def main():
    mirror()
    cascodes()
    clamp()
    cascode_pair()
    npn_tracks = npn_array()
    trim()
    links, head = resistors()

    # link tracks under and over the resistor row
    for name, side, position in links:
        terminal, x = head(position, side)
        terminal.to(name, x, RESISTOR_TRACKS[(name, side)])

    # resistor ends to their loads
    for (name, side), slot in RESISTOR_TRACKS.items():
        if name in ("VB",):
            drawing.net(name).riser(95.5, slot, 119)
        elif name == "VQ1":
            drawing.net(name).riser(89.5, slot, min(npn_tracks["VQ1"]))
        elif name == "VQ4":
            drawing.net(name).riser(86.5, slot, min(npn_tracks["VQ4"]))
        elif name in ("T4", "T3", "T2", "T1", "T0", "ICT"):
            riser(name, slot, TRIM_TRACKS[name], "right")
        elif name == "VREFC":
            riser(name, slot, 162, "right")
    drawing.net("VA").riser(83.5, max(npn_tracks["VA"]), 118)

    # supplies
    riser("VSSA", -7.0, 24.8)
    riser("VSSA", 24.8, 27.5)
    riser("VSSA", 27.5, 95.5)
    capacitor()

    for name, track in (("VDDA", 224.5), ("VSSA", -7.0), ("VGN", 103), ("VDN", 161), ("VGP", 172.5), ("VCP", 131.5),
                        ("VN", 132.5), ("VNB", 89.5), ("ICT", 118), ("VREFC", 162)):
        drawing.net(name).label(track)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
