#!/usr/bin/env python3
import math

from draw import METAL, NWELL, ROOT, Drawing

THICK_OXIDE = (44, 0)

OUT = ROOT / "build/gds/wraref_buffer.gds"

# net tracks on Metal4
TRACKS = {
    "VSSA": 0.5, "NM7": 2.0, "NL7": 4.1, "NM6": 6.2, "NL6": 8.3, "NM5": 10.4, "NL5": 12.5, "NM4": 14.6,
    "NL4": 16.7, "NM3": 18.8, "NL3": 20.9, "NM2": 23.0, "NL2": 25.1, "NM1": 27.2, "NL1": 29.3,
    "VX": 33.6, "VM": 34.4, "VREFC": 35.2, "VFB": 36.0, "MF": 50.0, "MI": 52.0,
    "VZ": 7.5, "ENB": 3.5, "VREF": 62.6, "VPB": 64.5, "VS": 70.5, "PT": 73.0, "VDDA": 77.2,
}

# mirror and pair columns, with a tie between the second and third
COLUMNS = [5.7, 17.7, 31.7, 43.7]

drawing = Drawing("wraref_buffer")


def slot(x, index):
    return x + 0.6 + 0.8 * index


def connect(terminal, name, x):
    drawing.connect(terminal, name, x, TRACKS[name])


def route(device, x, nets, slots):
    """Gate, outer and inner bar of a device to their tracks, each on its own slot."""
    for terminal, name, index in zip(("gate", "outer", "inner"), nets, slots):
        connect(device[terminal], name, slot(x, index))


def oxide(left, right, y, finger, margin):
    """One thick-oxide area over neighbouring hv devices, whose own areas would sit closer than TGO.e allows."""
    drawing.rect(THICK_OXIDE, left - margin, y - margin, right + margin, y + finger + margin)


def dummy(kind, w, x, y, tie_x):
    """A 1 um dummy at a row end, its gate and both strips strapped on Metal1 to the tie beside it."""
    finger = float(w.rstrip("u"))
    reach = max(0.0, x + 0.34 - (tie_x + 0.5))
    drawing.mos(kind, w, "1u", 1, x, y, reach=reach)
    left, right = min(tie_x + 0.5, x + 0.07), max(tie_x + 0.5, x + 1.61)
    drawing.rect(METAL[1], left, y + finger / 2 - 0.15, right, y + finger / 2 + 0.15)
    if tie_x > x:
        drawing.rect(METAL[1], x + 1.34, y - 1.18, tie_x + 0.5, y - 0.78)


def mirror():
    """NL and NM segments in four rows of L M M L and M L L M, dummies at the row ends."""
    rows = [
        (27.0, ["L1", "M1", "M2", "L2"]),
        (19.0, ["M3", "L3", "L4", "M4"]),
        (11.0, ["L5", "M5", "M6", "L6"]),
        (3.0, ["M7", "L7", "L8", "M8"]),
    ]
    chains = {"L": ["VM"] + [f"NL{index}" for index in range(1, 8)] + ["VSSA"],
              "M": ["VX"] + [f"NM{index}" for index in range(1, 8)] + ["VSSA"]}
    for row, (y, names) in enumerate(rows):
        for x, name in zip(COLUMNS, names):
            device = drawing.mos("nmosHV", "4u", "10u", 1, x, y)
            chain, segment = chains[name[0]], int(name[1])
            route(device, x, ("VM", chain[segment - 1], chain[segment]), (3 * row, 3 * row + 1, 3 * row + 2))
        dummy("nmosHV", "4u", 2.7, y, 0.5)
        dummy("nmosHV", "4u", 55.7, y, 58.5)
        oxide(2.7, COLUMNS[1] + 10.68, y, 4.0, 0.52)
        oxide(COLUMNS[2], 55.7 + 1.68, y, 4.0, 0.52)

    # ties at both ends and between the halves, every nmos within 12 um of one
    for x in (0.5, 29.5, 58.5):
        connect(drawing.tie("ptap1", x, 1.5, 31.5), "VSSA", x + 0.5)


def pair():
    """MF and MI in the pattern F I I F in their own well on VS, dummies at the ends."""
    y = 37.5
    devices = [
        ("VFB", "VM", "MF"),     # mf1
        ("VREFC", "VX", "MI"),   # mi1
        ("VREFC", "MI", "VS"),   # mi2
        ("VFB", "MF", "VS"),     # mf2
    ]
    for x, nets in zip(COLUMNS, devices):
        device = drawing.mos("pmosHV", "30u", "10u", 1, x, y)
        route(device, x, nets, (0, 2, 4))
    dummy("pmosHV", "30u", 2.7, y, 0.5)
    dummy("pmosHV", "30u", 55.7, y, 58.5)
    oxide(2.7, COLUMNS[1] + 10.68, y, 30.0, 0.62)
    oxide(COLUMNS[2], 55.7 + 1.68, y, 30.0, 0.62)

    # well ties at the ends and in the middle, every p+ within 12 um of one
    for x in (0.5, 29.5, 58.5):
        connect(drawing.tie("ntap1", x, 36.0, 32), "VS", x + 0.5)
    drawing.rect(NWELL, -1.3, 35.0, 61.3, 70.0)


def output_devices():
    """NO, NDX and NDV under the capacitor, with their own substrate tie."""
    y = 6.0
    connect(drawing.tie("ptap1", 69.8, 4.5, 9), "VSSA", 70.3)
    for kind_w, length, x, (gate, outer, inner) in (
        ("6u", "1u", 72.0, ("VX", "VSSA", "VREF")),     # no
        ("1u", "1u", 76.0, ("ENB", "VSSA", "VX")),      # ndx
        ("1u", "0.5u", 80.0, ("ENB", "VSSA", "VREF")),  # ndv
    ):
        device = drawing.mos("nmosHV", kind_w, length, 1, x, y, reach=1.2)
        connect(device["gate"], gate, x - 0.6)
        connect(device["outer"], outer, x + 0.3)
        connect(device["inner"], inner, x + 1.0 if length == "0.5u" else x + 1.3)


def sources():
    """PT1, PT2 and PO above the capacitor in one well on VDDA."""
    y = 65.5
    for x, w, ng, nets in (
        (68.2, "8u", 1, ("VPB", "VDDA", "PT")),    # pt1
        (80.2, "8u", 1, ("VPB", "PT", "VS")),      # pt2
        (94.2, "18u", 2, ("VPB", "VDDA", "VREF")),  # po
    ):
        device = drawing.mos("pmosHV", w, "10u", ng, x, y)
        route(device, x, nets, (0, 2, 4))
    oxide(68.2, 80.2 + 10.68, y, 8.0, 0.62)
    for x in (66.0, 92.0, 116.4):
        connect(drawing.tie("ntap1", x, 65.0, 9.5), "VDDA", x + 0.5)
    drawing.rect(NWELL, 64.2, 63.0, 119.2, 78.0)


def compensation():
    """CC with RZ bent under it; RZ's heads are both at its lower end."""
    plates = drawing.cmim("58u", "58u", 66.0, 3.0, top="left", along=28.5, bottom="bottom")
    connect(plates["top"], "VX", 62.5)
    connect(plates["bottom"], "VZ", 95.0)

    # six stripes of 40.22 um give the straight resistor's 250 um; at 0.4 um spacing the heads' implants notch (pSD.b)
    left, right = drawing.resistor("rhigh", "1u", "40.22u", 104.0, 10.0, bends=5, space="0.7u")
    connect(left, "VZ", 104.5)
    connect(right, "VREF", 113.0)


def main():
    mirror()
    pair()
    output_devices()
    sources()
    compensation()

    edge = math.ceil(drawing.top.dbbox().top * 10) / 10 + 0.5
    for name, x in (("VREFC", 23.9), ("VSSA", 29.0), ("VFB", 50.7), ("VPB", 75.0), ("ENB", 87.0),
                    ("VREF", 100.0), ("VDDA", 110.0)):
        drawing.port(name, x, TRACKS[name], edge)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
