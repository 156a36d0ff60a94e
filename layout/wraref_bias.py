#!/usr/bin/env python3
from draw import CONT, METAL, NWELL, ROOT, VIA, Drawing, pya

OUT = ROOT / "build/gds/wraref_bias.gds"
PSD, NSD, EXTBLOCK, THICK_OXIDE = (14, 0), (7, 0), (111, 0), (44, 0)

# device origins of each row
RESISTOR_Y, BIAS_Y = 2.8, 22.55
REPLICA_Y = {"drain": BIAS_Y + 5.11, "source": BIAS_Y + 19.41}
MIRROR_Y = REPLICA_Y["source"] + 14.4
SOURCE_Y = MIRROR_Y + 11.3

# npn array right of the resistors, unit centres
NPN_X = (105.5, 112.8, 120.1, 127.4)
NPN_Y = (3.6, 11.2, 18.8)

# metal4 tracks, one height for each net in a band
TRACKS = {
    "VDDA": 4.8, "NH1": 5.6, "NH2": 6.4, "NT1": 7.2, "NT2": 8.0, "VSSA": 20.81,
    **{name: BIAS_Y + offset for name, offset in (("VNB", -0.98), ("NB1", 0.0), ("NB2", 0.8), ("NQB", 1.6),
                                                  ("VPB", 2.7), ("VCP", 4.4), ("VN", 5.2), ("NRB", 6.1),
                                                  ("VGN", 7.0))},
}
NPN_TRACKS = {"VSSA": 2.0, "NQB": 5.5, "NQR1": 14.3, "NQR2": 15.1}
REPLICA_TRACKS = {
    row: {name: REPLICA_Y[row] + offset for name, offset in zip(names, (2.9, 3.7, 4.5, 5.3))}
    for row, names in (("drain", ("NR1", "NR1S", "NR2", "NR2S")), ("source", ("NR2S", "NQR2", "NR1S", "NQR1")))
}
MIRROR_TRACKS = {name: MIRROR_Y + offset for name, offset in
                 (("VDDA", 0.3), ("NT1", 1.1), ("MT1", 1.9), ("VCP", 2.7), ("NT2", 3.5), ("TW1", 4.3), ("VN", 5.1))}
SOURCE_TRACKS = {name: SOURCE_Y + offset for name, offset in
                 (("VPB", 0.6), ("VCP", 1.4), ("VDDA", 2.2), ("PB1", 3.0), ("PB2", 3.8), ("PB3", 4.6), ("VNB", 5.4),
                  ("PC3", 6.2), ("EN", 14.6), ("ICT", 15.6))}

# pins along the top edge 2 um apart, and the columns of the inner risers
PINS = {"EN": 102.0, "ICT": 108.6, "VGN": 117.5, "VSSA": 119.5, "VNB": 121.5, "VPB": 123.5, "NRB": 125.5,
        "VCP": 127.5, "VN": 129.5, "VDDA": 131.5}
RISERS = {"VDDA": 102.3, "NT1": 103.3, "NT2": 104.3, "NR1S": 60.0, "NR2S": 61.0, "NQR1": 109.0, "NQR2": 110.0,
          "NQB": 116.5}

drawing = Drawing("wraref_bias")


def dummy(kind, w, l, ng, x, y, rail, track, at=2.0):
    """A dummy segment with gate, source and drain on its rail, dropped once."""
    device = drawing.mos(kind, w, l, ng, x, y, reach=0.4)
    drawing.rect(METAL[1], x + 0.07, y - 1.18, x + 0.23, y + 0.2)
    inner, outer = device["inner"], device["outer"]
    drawing.rect(METAL[2], inner.x1, inner.y1, inner.x1 + 0.4, outer.y2)
    outer.to(rail, x + at, track)
    return device


def segment(kind, w, l, ng, x, y, gate, outer, inner, tracks, at=(5.0, 2.0, 8.0), reach=0.0):
    device = drawing.mos(kind, w, l, ng, x, y, reach=reach)
    for terminal, net, offset in (("gate", gate, at[0]), ("outer", outer, at[1]), ("inner", inner, at[2])):
        if net is not None:
            device[terminal].to(net, x + offset, tracks[net])
    return device


def resistors():
    """RT1 and RT2 as bent halves in the order A B B A, a straight dummy stripe at each end."""
    for x in (0.8, 99.2):
        bottom, top = drawing.resistor("rhigh", "2u", "19.73u", x, RESISTOR_Y - 2.0)
        bottom.to("VSSA", x + 0.7, TRACKS["VSSA"])
        top.to("VSSA", x + 0.7, TRACKS["VSSA"])
    halves = [("VDDA", "NH1"), ("VDDA", "NH2"), ("NH2", "NT2"), ("NH1", "NT1")]
    for index, (left, right) in enumerate(halves):
        x = 3.2 + 24.0 * index
        first, last = drawing.resistor("rhigh", "2u", "15.73u", x, RESISTOR_Y, bends=9)
        first.to(left, x + 1.0, TRACKS[left])
        last.to(right, x + 22.6, TRACKS[right])

    # implants and EXTBlock over the gaps between stripes of neighbouring cells, as inside a cell
    for layer in (PSD, NSD, EXTBLOCK):
        drawing.rect(layer, 0.62, 0.19, 101.38, 21.14)


def npn_array():
    """QB, QR1 and QR2 in three rows of four units, QB between dummies under QR1 and QR2 cross-coupled."""
    pattern = ["DBBD", "D21D", "D12D"]  # bottom row first
    nets = {"B": "NQB", "1": "NQR1", "2": "NQR2"}
    for row, cy in enumerate(NPN_Y):
        for column, cx in enumerate(NPN_X):
            name = pattern[row][column]
            collector = drawing.diode(cx, cy, dummy=name == "D")
            drawing.rect(VIA[2], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            if name == "D":
                drawing.stack("VSSA", cx, cy + 1.18, 1, 3)
                continue

            # the top row drops down on the other side of its stripe, clear of the drops up from the row below
            offset = -0.7 if row == len(NPN_Y) - 1 else 0.7
            collector.to(nets[name], cx + offset, NPN_TRACKS[nets[name]])

    # emitters and dummies on one Metal3 stripe a column, joined under the array. Only the dummy columns run on up
    # to the VSSA track, because the third would pass 0.2 um from the VSSA pin column
    for column, cx in enumerate(NPN_X):
        outer = column in (0, len(NPN_X) - 1)
        end = TRACKS["VSSA"] if outer else NPN_Y[-1]
        drawing.wire(3, "VSSA", cx - 0.15, NPN_TRACKS["VSSA"] - 0.145, cx + 0.15, end + 0.145)
        drawing.stack("VSSA", cx, NPN_TRACKS["VSSA"], 3, 4)
        drawing.net("VSSA").spans.setdefault(NPN_TRACKS["VSSA"], []).append(cx)
        if outer:
            drawing.stack("VSSA", cx, end, 3, 4)
            drawing.net("VSSA").spans.setdefault(end, []).append(cx)

    drawing.net("NQB").riser(RISERS["NQB"], NPN_TRACKS["NQB"], TRACKS["NQB"])
    for name in ("NQR1", "NQR2"):
        drawing.net(name).riser(RISERS[name], NPN_TRACKS[name], REPLICA_TRACKS["source"][name])


def bias_row():
    """NB1 and NB2 as D 1a 2a 2b 1b D, NCR1 and NCR2 between dummies."""
    y = BIAS_Y
    dummy("nmosHV", "2u", "10u", 1, 1.0, y, "VSSA", TRACKS["VSSA"], at=8.0)
    segment("nmosHV", "2u", "10u", 1, 12.6, y, "VNB", "NB1", "VNB", TRACKS)
    segment("nmosHV", "2u", "10u", 1, 24.2, y, None, "NB2", "VPB", TRACKS, reach=1.7)
    segment("nmosHV", "2u", "10u", 1, 35.8, y, None, "NRB", "NB2", TRACKS, reach=1.7)
    segment("nmosHV", "2u", "10u", 1, 47.4, y, None, "NQB", "NB1", TRACKS, reach=1.7)
    dummy("nmosHV", "2u", "10u", 1, 59.0, y, "VSSA", TRACKS["VSSA"], at=8.0)

    # cascode pair, gates joined across the gap where vnb drops
    dummy("nmosHV", "3u", "1u", 1, 71.4, y, "VSSA", TRACKS["VSSA"], at=0.85)
    tracks = {**TRACKS, **REPLICA_TRACKS["drain"]}
    segment("nmosHV", "3u", "1u", 1, 74.2, y, None, "NR1", "VCP", tracks, at=(0, 0.25, 1.45))
    segment("nmosHV", "3u", "1u", 1, 77.0, y, "VNB", "NR2", "VN", tracks, at=(-0.9, 0.25, 1.45), reach=1.9)
    dummy("nmosHV", "3u", "1u", 1, 79.8, y, "VSSA", TRACKS["VSSA"], at=0.85)


def open_gate(device, left, right, contact):
    """Metal1 and contacts taken off a gate bar from left to right, where the bar passes over the cascode pair, and
    one more contact left of them on its poly so the bar's Metal1 still joins the segment on its left."""
    gate = device["gate"]
    bar = pya.DBox(gate.x1, gate.y1, gate.x2, gate.y2)
    window = pya.DBox(left, gate.y1, right, gate.y2)
    for spec in (METAL[1], CONT):
        shapes = drawing.top.shapes(drawing.layer(spec))
        found = [shape for shape in shapes.each_overlapping(window.to_itype(drawing.layout.dbu))
                 if spec == CONT or shape.dbbox() == bar]
        for shape in found:
            shapes.erase(shape)
    drawing.rect(METAL[1], gate.x1, gate.y1, left, gate.y2)
    drawing.rect(METAL[1], right, gate.y1, gate.x2, gate.y2)
    drawing.rect(CONT, contact - 0.08, gate.y1 + 0.12, contact + 0.08, gate.y1 + 0.28)


def replica_rows():
    """NR1 and NR2 as 50/10 um segments of five fingers, 1a 2a over 2b 1b between dummies, gates joined."""
    rows = {"drain": (("NR1S", "NR1"), ("NR2S", "NR2")), "source": (("NQR2", "NR2S"), ("NQR1", "NR1S"))}
    for row, (left, right) in rows.items():
        y, tracks = REPLICA_Y[row], {**TRACKS, **REPLICA_TRACKS[row]}
        dummy("nmosHV", "10u", "10u", 1, 1.0, y, "VSSA", TRACKS["VSSA"], at=0.5)
        segment("nmosHV", "50u", "10u", 5, 12.8, y, None, *left, tracks, at=(0, 25.0, 30.0))
        device = segment("nmosHV", "50u", "10u", 5, 66.3, y, None, *right, tracks, at=(0, 25.0, 30.0), reach=2.0)
        device["gate"].to("VGN", PINS["VGN"], TRACKS["VGN"])

        # the lower row's gate bar passes 0.8 um under the tops of the cascode pair, on poly alone
        if row == "drain":
            open_gate(device, 67.5, 81.7, 67.0)
        dummy("nmosHV", "10u", "10u", 1, 119.8, y, "VSSA", TRACKS["VSSA"], at=0.7)

    # the only substrate tie of the nmos rows, since the bias row's N+ lies within 18.1 um of it (LU.b allows 20)
    y = REPLICA_Y["drain"] + 11.9
    drawing.tie("ptap1", 0.6, y, 1, width=130.0).to("VSSA", 1.5, TRACKS["VSSA"])

    for name in ("NR1S", "NR2S"):
        drawing.net(name).riser(RISERS[name], REPLICA_TRACKS["drain"][name], REPLICA_TRACKS["source"][name])


def mirror_row():
    """MT and MTW as D a Wa Wb b D, so both stacks centre on the row."""
    y = MIRROR_Y
    pattern = [None, ("VCP", "NT1", "MT1"), ("VN", "NT2", "TW1"), ("VN", "TW1", "VN"), ("VCP", "MT1", "VCP"), None]
    for column, nets in enumerate(pattern):
        x = 1.6 + 18.6 * column
        if nets is None:
            dummy("pmosHV", "16u", "8u", 2, x, y, "VDDA", MIRROR_TRACKS["VDDA"])
            continue
        segment("pmosHV", "16u", "8u", 2, x, y, *nets, MIRROR_TRACKS, at=(4.0, 2.0, 12.0))
    drawing.tie("ntap1", 0.6, y - 2.5, 1, width=112.4).to("VDDA", 19.5, MIRROR_TRACKS["VDDA"])


def source_row():
    """PB1, PB2 and PB3 as D 1a 2a 3a 3b 2b 1b D, then PUB and PC3."""
    y = SOURCE_Y
    pattern = [None, ("VDDA", "PB1"), ("VDDA", "PB2"), ("VDDA", "PB3"), ("PB3", "PC3"), ("PB2", "VPB"),
               ("PB1", "VNB"), None]
    for column, nets in enumerate(pattern):
        x = 1.6 + 12.5 * column
        if nets is None:
            dummy("pmosHV", "16u", "10u", 1, x, y, "VDDA", SOURCE_TRACKS["VDDA"])
            continue
        segment("pmosHV", "16u", "10u", 1, x, y, "VPB", *nets, SOURCE_TRACKS)

    segment("pmosHV", "2u", "1u", 1, 103.0, y, "EN", "VDDA", "VPB", SOURCE_TRACKS, at=(-1.0, 0.3, 1.6), reach=1.6)
    segment("pmosHV", "25u", "0.5u", 2, 107.0, y, "VCP", "PC3", "ICT", SOURCE_TRACKS, at=(-1.0, 0.2, 1.6), reach=1.6)
    drawing.tie("ntap1", 0.6, y + 18.1, 1, width=109.4).to("VDDA", 13.2, SOURCE_TRACKS["VDDA"])
    drawing.rect(NWELL, 0.0, MIRROR_Y - 3.1, 114.0, y + 19.4)


def capacitor():
    """CPC beside the mirror and source rows over the pin columns, its top plate to PC3 and its bottom plate to
    the VSSA pin."""
    plates = drawing.cmim("16u", "16u", 114.5, MIRROR_Y + 1.7, top="left", bottom="top", at=PINS["VSSA"] - 114.5)
    plates["top"].to("PC3", plates["top"].x, SOURCE_TRACKS["PC3"])
    plates["bottom"].to("VSSA", PINS["VSSA"], TRACKS["VSSA"])


def close_thick_oxide():
    """Thick oxide of neighbouring segments merged, since gaps under 0.86 um are refused (TGO.e)."""
    layer = drawing.layer(THICK_OXIDE)
    oxide = pya.Region(drawing.top.begin_shapes_rec(layer)).merged()
    grow = round(0.5 / drawing.layout.dbu)
    drawing.top.shapes(layer).insert(oxide.sized(grow).sized(-grow) - oxide)


def main():
    resistors()
    npn_array()
    bias_row()
    replica_rows()
    mirror_row()
    source_row()
    capacitor()
    close_thick_oxide()

    # resistor nets up beside the npn array
    for name in ("VDDA", "NT1", "NT2"):
        drawing.net(name).riser(RISERS[name], TRACKS[name], MIRROR_TRACKS[name])

    # port nets joined up their pin columns
    for name, levels in (("VDDA", (MIRROR_TRACKS["VDDA"], SOURCE_TRACKS["VDDA"])),
                         ("VNB", (TRACKS["VNB"], SOURCE_TRACKS["VNB"])),
                         ("VPB", (TRACKS["VPB"], SOURCE_TRACKS["VPB"])),
                         ("VCP", (TRACKS["VCP"], MIRROR_TRACKS["VCP"], SOURCE_TRACKS["VCP"])),
                         ("VN", (TRACKS["VN"], MIRROR_TRACKS["VN"]))):
        for low, high in zip(levels, levels[1:]):
            drawing.net(name).riser(PINS[name], low, high)

    edge = drawing.top.dbbox().top + 0.2
    lowest = {"EN": SOURCE_TRACKS["EN"], "ICT": SOURCE_TRACKS["ICT"], "VGN": TRACKS["VGN"],
              "VSSA": TRACKS["VSSA"], "NRB": TRACKS["NRB"], "VDDA": SOURCE_TRACKS["VDDA"],
              "VNB": SOURCE_TRACKS["VNB"], "VPB": SOURCE_TRACKS["VPB"], "VCP": SOURCE_TRACKS["VCP"],
              "VN": MIRROR_TRACKS["VN"]}
    for name in ("VDDA", "VSSA", "EN", "VGN", "VNB", "VPB", "VCP", "VN", "ICT", "NRB"):
        drawing.port(name, PINS[name], lowest[name], edge)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
