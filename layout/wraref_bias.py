#!/usr/bin/env python3
from draw import METAL, NWELL, ROOT, Drawing, pya

OUT = ROOT / "build/gds/wraref_bias.gds"
PSD, NSD, EXTBLOCK, THICK_OXIDE = (14, 0), (7, 0), (111, 0), (44, 0)

# device origins of each row, the npn row by its centre
RESISTOR_Y, NPN_Y, BIAS_Y, REPLICA_Y, MIRROR_Y, SOURCE_Y = 2.8, 25.6, 24.0, 31.3, 47.1, 58.4

# metal4 tracks, one height for each net
TRACKS = {
    "VDDA": 4.8, "NH1": 5.6, "NH2": 6.4, "NT1": 7.2, "NT2": 8.0, "VSSA": 20.81,
    "NRB": 22.0, "VNB": 23.02, "NB1": 24.0, "NB2": 24.8, "NQB": 25.6, "VPB": 26.7, "VCP": 28.4, "VN": 29.2,
    "VGN": 31.0, "NR1": 34.0, "NQR1": 34.8, "NR2": 35.6, "NQR2": 36.4,
}
MIRROR_TRACKS = {"VDDA": 47.4, "NT1": 48.2, "MT1": 49.0, "VCP": 49.8, "NT2": 50.6, "TW1": 51.4, "VN": 52.2}
SOURCE_TRACKS = {"VPB": 59.0, "VCP": 59.8, "VDDA": 60.6, "PB1": 61.4, "PB2": 62.2, "PB3": 63.0, "VNB": 63.8,
                 "PC3": 64.6, "EN": 73.0, "ICT": 74.0}

# pins along the top edge 2 um apart, the inner risers between them at the right
PINS = {"EN": 102.0, "ICT": 108.6, "VGN": 117.5, "VSSA": 119.5, "VNB": 121.5, "VPB": 123.5, "NRB": 125.5,
        "VCP": 127.5, "VN": 129.5, "VDDA": 131.5}
RISERS = {"PC3": 124.5, "NT1": 126.5, "NT2": 128.5}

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
    drawing.rect(PSD, 0.62, 21.14, 101.38, 21.5)  # closes the 0.23 um gap to the tie's pSD (pSD.b)


def npn(cx, cy, name):
    """One npn13G2 as a diode, emitter to VSSA through its plate and its own substrate ring."""
    collector = drawing.diode(cx, cy)
    drawing.net("VSSA").drop(cx, cy, 2, TRACKS["VSSA"])
    collector.to(name, cx + 0.7, TRACKS[name])


def bias_row():
    """NB1 and NB2 as D 1a 2a 2b 1b D, NCR1 and NCR2 between dummies, then the npn diodes."""
    y = BIAS_Y
    dummy("nmosHV", "2u", "10u", 1, 1.0, y, "VSSA", TRACKS["VSSA"], at=8.0)
    segment("nmosHV", "2u", "10u", 1, 12.6, y, "VNB", "NB1", "VNB", TRACKS)
    segment("nmosHV", "2u", "10u", 1, 24.2, y, None, "NB2", "VPB", TRACKS, reach=1.7)
    segment("nmosHV", "2u", "10u", 1, 35.8, y, None, "NRB", "NB2", TRACKS, reach=1.7)
    segment("nmosHV", "2u", "10u", 1, 47.4, y, None, "NQB", "NB1", TRACKS, reach=1.7)
    dummy("nmosHV", "2u", "10u", 1, 59.0, y, "VSSA", TRACKS["VSSA"], at=8.0)

    # cascode pair, gates joined across the gap where vnb drops
    dummy("nmosHV", "3u", "1u", 1, 71.4, y, "VSSA", TRACKS["VSSA"], at=0.85)
    segment("nmosHV", "3u", "1u", 1, 74.2, y, None, "NR1", "VCP", TRACKS, at=(0, 0.25, 1.45))
    segment("nmosHV", "3u", "1u", 1, 77.0, y, "VNB", "NR2", "VN", TRACKS, at=(-0.9, 0.25, 1.45), reach=1.9)
    dummy("nmosHV", "3u", "1u", 1, 79.8, y, "VSSA", TRACKS["VSSA"], at=0.85)

    # qb beside nb1b, qr1 and qr2 between dummies
    for cx, name in ((86.4, "NQB"), (93.7, "VSSA"), (101.0, "NQR1"), (108.3, "NQR2"), (115.6, "VSSA")):
        npn(cx, NPN_Y, name)

    # substrate tie under the nmos rows
    drawing.tie("ptap1", 0.6, 21.4, 1, width=81.4).to("VSSA", 10.0, TRACKS["VSSA"])


def replica_row():
    """NR1 and NR2, 50/10 um in five fingers each, side by side between dummies, gates joined."""
    y = REPLICA_Y
    dummy("nmosHV", "10u", "10u", 1, 1.0, y, "VSSA", TRACKS["VSSA"], at=0.5)
    segment("nmosHV", "50u", "10u", 5, 12.8, y, None, "NQR1", "NR1", TRACKS, at=(0, 25.0, 30.0))
    nr2 = segment("nmosHV", "50u", "10u", 5, 66.3, y, None, "NQR2", "NR2", TRACKS, at=(0, 25.0, 30.0), reach=2.0)
    nr2["gate"].to("VGN", PINS["VGN"], TRACKS["VGN"])
    dummy("nmosHV", "10u", "10u", 1, 119.8, y, "VSSA", TRACKS["VSSA"], at=0.7)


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
    """CPC right of the resistors, its bottom plate to VSSA on the left and its top plate to PC3 on the right."""
    plates = drawing.cmim("16u", "16u", 105.0, 2.5, top="right", bottom="left", length=3.5)
    plates["bottom"].to("VSSA", 102.0, TRACKS["VSSA"])
    plates["top"].to("PC3", plates["top"].x, SOURCE_TRACKS["PC3"])


def close_thick_oxide():
    """Thick oxide of neighbouring segments merged, since gaps under 0.86 um are refused (TGO.e)."""
    layer = drawing.layer(THICK_OXIDE)
    oxide = pya.Region(drawing.top.begin_shapes_rec(layer)).merged()
    grow = round(0.5 / drawing.layout.dbu)
    drawing.top.shapes(layer).insert(oxide.sized(grow).sized(-grow) - oxide)


def main():
    resistors()
    capacitor()
    bias_row()
    replica_row()
    mirror_row()
    source_row()
    close_thick_oxide()

    # inner nets up the right edge
    drawing.net("NT1").riser(RISERS["NT1"], TRACKS["NT1"], MIRROR_TRACKS["NT1"])
    drawing.net("NT2").riser(RISERS["NT2"], TRACKS["NT2"], MIRROR_TRACKS["NT2"])

    # port nets joined up their pin columns
    for name, levels in (("VDDA", (TRACKS["VDDA"], MIRROR_TRACKS["VDDA"], SOURCE_TRACKS["VDDA"])),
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
