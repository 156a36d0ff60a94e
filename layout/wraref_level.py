#!/usr/bin/env python3
from draw import NWELL, ROOT, Drawing

THICK_OXIDE = (44, 0)

OUT = ROOT / "build/gds/wraref_level.gds"

# one column a bit, bit 4 on the left
PITCH = 11.4
BITS = (4, 3, 2, 1, 0)

# device rows
INVERTER_Y, PULLDOWN_Y, MPB_Y, MPA_Y, CAPACITOR_Y = 2.0, 9.6, 18.0, 23.8, 29.9

# metal4 tracks
TRACKS = {
    "DVDD": 5.5, "TRIM": 6.4, "TRIMB": 7.3,
    "VSSA": 14.1, "Z": 15.0, "ZB": 15.9,
    "VDDA": 21.0, "ZB upper": 21.9,
    "VDDA upper": 26.6, "Z upper": 27.5, "VSSA upper": 28.4,
}

# port columns in a bit's column, supplies right of the last one
TRIM_PORT_X, H_PORT_X = 1.6, 8.0
SUPPLY_PORT_X = {"VSSA": 0.6, "VDDA": 2.6, "DVDD": 4.6}

drawing = Drawing("wraref_level")


def nets_of(bit):
    """Shifter nodes of one bit; bit 4 has its inputs and outputs swapped, so it powers up high."""
    trim, trimb = f"TRIM{bit}", f"TRIMB{bit}"
    if bit == 4:
        return {"TRIM": trim, "TRIMB": trimb, "A": trimb, "AB": trim, "Z": "HB4", "ZB": "H4", "H": "H4"}
    return {"TRIM": trim, "TRIMB": trimb, "A": trim, "AB": trimb, "Z": f"H{bit}", "ZB": f"HB{bit}", "H": f"H{bit}"}


def track(net_name, nets):
    role = [role for role in ("TRIM", "TRIMB", "Z", "ZB") if nets[role] == net_name][0]
    return TRACKS[role]


def inverter_row(x0, nets):
    """DVDD well with the inverter's PMOS and its well tie."""
    y = INVERTER_Y
    drawing.tie("ntap1", x0 + 0.2, y - 0.25, 1.5).to("DVDD", x0 + 0.7, TRACKS["DVDD"])
    xp = drawing.mos("pmosHV", "1u", "0.4u", 1, x0 + 2.2, y, reach=1.2)
    xp["gate"].to(nets["TRIM"], x0 + TRIM_PORT_X, TRACKS["TRIM"])
    xp["outer"].to("DVDD", x0 + 2.35, TRACKS["DVDD"])
    xp["inner"].to(nets["TRIMB"], x0 + 3.1, TRACKS["TRIMB"])
    drawing.rect(NWELL, x0 - 0.42, y - 0.87, x0 + 3.9, y + 1.87)
    drawing.rect(THICK_OXIDE, x0 - 0.1, y - 0.62, x0 + 3.9, y + 1.62)


def pulldown_row(x0, nets):
    """Substrate tie, the inverter's NMOS, both pull-downs and the keeper."""
    y = PULLDOWN_Y
    drawing.tie("ptap1", x0 + 0.2, y, 2.0).to("VSSA", x0 + 0.7, TRACKS["VSSA"])

    xn = drawing.mos("nmosHV", "0.5u", "0.45u", 1, x0 + 2.2, y, reach=1.2)
    xn["gate"].to(nets["TRIM"], x0 + TRIM_PORT_X, TRACKS["TRIM"])
    xn["outer"].to("VSSA", x0 + 2.35, TRACKS["VSSA"])
    xn["inner"].to(nets["TRIMB"], x0 + 3.1, TRACKS["TRIMB"])

    mnzb = drawing.mos("nmosHV", "2u", "0.45u", 1, x0 + 3.8, y)
    mnzb["gate"].to(nets["A"], x0 + 4.36, track(nets["A"], nets))
    mnzb["outer"].to("VSSA", x0 + 3.95, TRACKS["VSSA"])
    mnzb["inner"].to(nets["ZB"], x0 + 4.75, TRACKS["ZB"])

    mnz = drawing.mos("nmosHV", "2u", "0.45u", 1, x0 + 5.6, y)
    mnz["gate"].to(nets["AB"], x0 + 6.16, track(nets["AB"], nets))
    mnz["outer"].to("VSSA", x0 + 5.75, TRACKS["VSSA"])
    mnz["inner"].to(nets["Z"], x0 + 6.55, TRACKS["Z"])

    mkz = drawing.mos("nmosHV", "0.5u", "0.45u", 1, x0 + 8.0, y, reach=1.0)
    mkz["gate"].to(nets["ZB"], x0 + 7.5, TRACKS["ZB"])
    mkz["outer"].to("VSSA", x0 + 8.15, TRACKS["VSSA"])
    mkz["inner"].to(nets["Z"], x0 + 8.95, TRACKS["Z"])
    drawing.rect(THICK_OXIDE, x0 - 0.1, y - 0.52, x0 + 9.4, y + 2.52)


def pullup_rows(x0, nets):
    """MPB and MPA in the VDDA well, a well tie beside each."""
    drawing.tie("ntap1", x0 + 0.2, MPB_Y - 0.25, 1.5).to("VDDA", x0 + 0.7, TRACKS["VDDA"])
    mpb = drawing.mos("pmosHV", "0.5u", "4u", 1, x0 + 2.0, MPB_Y)
    mpb["gate"].to(nets["Z"], x0 + 3.5, TRACKS["Z"])
    mpb["outer"].to("VDDA", x0 + 2.35, TRACKS["VDDA"])
    mpb["inner"].to(nets["ZB"], x0 + 6.5, TRACKS["ZB"])
    mpb["inner"].to(nets["ZB"], x0 + 6.5, TRACKS["ZB upper"])

    drawing.tie("ntap1", x0 + 0.2, MPA_Y - 0.25, 1.5).to("VDDA", x0 + 0.7, TRACKS["VDDA upper"])
    mpa = drawing.mos("pmosHV", "0.3u", "8u", 1, x0 + 2.0, MPA_Y)
    mpa["gate"].to(nets["ZB"], x0 + 4.0, TRACKS["ZB upper"])
    mpa["outer"].to("VDDA", x0 + 2.35, TRACKS["VDDA upper"])
    mpa["inner"].to(nets["Z"], x0 + 10.5, TRACKS["Z upper"])
    mpa["inner"].to(nets["Z"], x0 + 10.5, TRACKS["Z"])

    # one thick-oxide area a row, over the ties too, so that no gap is left under the merge width
    drawing.rect(THICK_OXIDE, x0 - 0.1, MPB_Y - 0.62, x0 + 7.3, MPB_Y + 1.55)
    drawing.rect(THICK_OXIDE, x0 - 0.1, MPA_Y - 0.62, x0 + 11.3, MPA_Y + 1.55)


def capacitors(x0, nets):
    """CZB on the left, CZ on the right; bottom plates tapped in their rim, top plates through a tab."""
    y = CAPACITOR_Y
    for origin, top, bottom, top_x, bottom_x, top_track, bottom_track in (
            (0.8, nets["ZB"], "VDDA", 3.2, 0.7, "ZB upper", "VDDA upper"),
            (6.26, nets["Z"], "VSSA", 9.2, 6.0, "Z upper", "VSSA upper")):
        # the narrowest tab the rules allow, its Metal5 island just clear of the bottom plate
        plates = drawing.cmim("4u", "4u", x0 + origin, y, top="top", along=top_x - origin,
                              reach=1.12, pad=0.62, width=1.64, overhang=0.63, bottom="bottom", length=0)
        plates["bottom"].to(bottom, x0 + bottom_x, TRACKS[bottom_track])
        plates["top"].to(top, x0 + top_x, TRACKS[top_track])


def main():
    for column, bit in enumerate(BITS):
        x0 = column * PITCH
        nets = nets_of(bit)
        inverter_row(x0, nets)
        pulldown_row(x0, nets)
        pullup_rows(x0, nets)
        capacitors(x0, nets)

    # wells across the row
    width = len(BITS) * PITCH
    drawing.rect(NWELL, -0.42, MPB_Y - 0.87, width - 0.1, MPA_Y + 1.87)

    # supplies joined and taken up at the right end
    supply_x = {name: width + offset for name, offset in SUPPLY_PORT_X.items()}
    drawing.net("VSSA").riser(supply_x["VSSA"], TRACKS["VSSA"], TRACKS["VSSA upper"])
    drawing.net("VDDA").riser(supply_x["VDDA"], TRACKS["VDDA"], TRACKS["VDDA upper"])

    edge = round(drawing.top.dbbox().top + 0.3, 2)
    for column, bit in enumerate(BITS):
        x0 = column * PITCH
        nets = nets_of(bit)
        drawing.port(f"TRIM{bit}", x0 + TRIM_PORT_X, TRACKS["TRIM"], edge)
        drawing.port(nets["H"], x0 + H_PORT_X, TRACKS["Z upper" if bit != 4 else "ZB upper"], edge)
    drawing.port("VSSA", supply_x["VSSA"], TRACKS["VSSA upper"], edge)
    drawing.port("VDDA", supply_x["VDDA"], TRACKS["VDDA upper"], edge)
    drawing.port("DVDD", supply_x["DVDD"], TRACKS["DVDD"], edge)
    drawing.finish(OUT)


if __name__ == "__main__":
    main()
