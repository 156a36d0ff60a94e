#!/usr/bin/env python3
import math

from draw import NWELL, ROOT, VIA, Drawing

OUT = ROOT / "build/gds/wraref_startup.gds"
THICK_OXIDE = (44, 0)

# net tracks on Metal4
TRACKS = {
    "VSSA": 1.0, "NQS": 13.5, "NS1": 15.9, "EN": 24.0, "ENB": 25.0, "VGN": 26.0, "VNB": 27.0, "VC0": 28.0,
    "VGP": 31.0, "PS": 42.6, "VDDA": 46.5,
}

drawing = Drawing("wraref_startup")


def connect(terminal, name, x):
    drawing.connect(terminal, name, x, TRACKS[name])


def device(kind, w, l, ng, x, y, nets, drops, reach=0.0):
    """One device with its gate, outer and inner bars dropped at the given x."""
    placed = drawing.mos(kind, w, l, ng, x, y, reach=reach)
    for terminal, name, at in zip(("gate", "outer", "inner"), nets, drops):
        connect(placed[terminal], name, at)


def sources():
    """P1, P2B and P2C, P2S, IEP and PUG in one well on VDDA."""
    device("pmosHV", "20u", "10u", 2, 3.0, 33.0, ("VGP", "VDDA", "VC0"), (3.6, 4.4, 5.2))
    device("pmosHV", "0.5u", "10u", 1, 27.4, 39.5, ("VC0", "PS", "VNB"), (28.0, 29.6, 31.2))   # p2b
    device("pmosHV", "0.5u", "10u", 1, 27.4, 34.5, ("VC0", "PS", "VGN"), (32.8, 34.4, 36.8))   # p2c
    device("pmosHV", "1u", "0.5u", 1, 40.6, 34.5, ("ENB", "VDDA", "PS"), (40.0, 40.9, 41.6), reach=1.0)   # p2s
    device("pmosHV", "1u", "0.5u", 1, 43.4, 34.5, ("EN", "VDDA", "ENB"), (42.9, 43.7, 44.4), reach=1.0)   # iep
    device("pmosHV", "2u", "1u", 1, 46.2, 34.5, ("EN", "VDDA", "VGP"), (45.7, 46.5, 47.5), reach=1.0)    # pug
    drawing.rect(THICK_OXIDE, 27.4 - 0.62, 34.5 - 0.62, 46.2 + 1.68 + 0.62, 40.0 + 0.62)
    for x in (0.8, 25.2, 49.0):
        connect(drawing.tie("ntap1", x, 32.5, 11), "VDDA", x + 0.5)
    drawing.rect(NWELL, -1.0, 30.5, 51.8, 45.5)


def sense():
    """NS1 and NS2 stacked over the enable switches, QS beside them."""
    # both gates on one drop, and the middle node on one drop between the two bars
    device("nmosHV", "0.5u", "10u", 1, 31.0, 16.0, ("VNB", "VC0", "NS1"), (32.75, 36.15, 34.4))   # ns1
    device("nmosHV", "0.5u", "10u", 1, 31.0, 11.0, ("VNB", "NS1", "NQS"), (32.75, 34.4, 37.9))    # ns2

    # qs as two units in one column, emitters on VSSA
    cx = 47.0
    for cy in (14.5, 6.9):
        collector = drawing.diode(cx, cy)
        drawing.rect(VIA[2], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        drawing.net("VSSA").drop(cx, cy, 3, TRACKS["VSSA"])
        connect(collector, "NQS", cx + 0.7)


def switches():
    """IEN, ND0, NDG and NDB in one row under the sink."""
    y = 4.0
    device("nmosHV", "0.5u", "0.5u", 1, 31.0, y, ("EN", "VSSA", "ENB"), (30.5, 31.3, 32.0), reach=1.0)   # ien
    device("nmosHV", "4u", "0.5u", 2, 34.0, y, ("ENB", "VSSA", "VC0"), (33.5, 34.3, 35.3), reach=1.0)    # nd0
    device("nmosHV", "2u", "1u", 1, 37.5, y, ("ENB", "VSSA", "VGN"), (37.0, 37.8, 38.8), reach=1.0)      # ndg
    device("nmosHV", "2u", "1u", 1, 40.5, y, ("ENB", "VSSA", "VNB"), (40.0, 40.8, 41.8), reach=1.0)      # ndb
    drawing.rect(THICK_OXIDE, 31.0 - 0.27, y - 0.52, 40.5 + 1.68 + 0.27, y + 2.0 + 0.52)
    connect(drawing.tie("ptap1", 28.8, 2.5, 16.5), "VSSA", 29.3)


def timer():
    """C0 with its top plate to VC0 on the right and its bottom plate to VSSA on the left."""
    plates = drawing.cmim("18.4u", "18.4u", 5.0, 5.0, top="right", bottom="left")
    connect(plates["top"], "VC0", 26.9)
    connect(plates["bottom"], "VSSA", 2.95)


def main():
    sources()
    sense()
    switches()
    timer()

    edge = math.ceil(drawing.top.dbbox().top * 10) / 10 + 0.5
    for name, x in (("EN", 7.0), ("ENB", 10.0), ("VGN", 13.0), ("VNB", 16.0), ("VGP", 19.0), ("VSSA", 22.0),
                    ("VDDA", 24.6)):
        drawing.port(name, x, TRACKS[name], edge)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
