import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path.insert(0, str(KIT / "libs.tech/klayout/python"))
sys.path.insert(0, str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python"))

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))

# the kit's pcell library writes and deletes fixed file names in the temporary folder, so drawings that run at
# once each get a folder of their own
tempfile.tempdir = tempfile.mkdtemp(prefix="draw-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
GATPOLY, CONT, NWELL, EMWIND = (5, 0), (6, 0), (31, 0), (33, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
BOUNDARY = (189, 4)

# routing shapes closer than this to another net's on Metal2 to Metal4 stop the script
SPACE = 0.25


class Drawing:
    """One cell drawn from the kit's PCells, with its nets routed on Metal3 drops and Metal4 tracks."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = {2: [], 3: [], 4: []}
        self.nets = {}
        self.columns = {}
        self.npn_cell = None
        self.dummy_cell = None

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def pin(self, net, level, x1, y1, x2, y2):
        spec = METAL[level]
        self.rect(spec, x1, y1, x2, y2)
        self.rect((spec[0], 2), x1, y1, x2, y2)
        text = pya.DText(net, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layer((spec[0], 25))).insert(text)

    def claim(self, level, name, box):
        grown = box.enlarged(SPACE - 0.001, SPACE - 0.001)
        for other, owner in self.shapes[level]:
            if owner != name and grown.overlaps(other):
                raise SystemExit(f"{self.name}: metal{level}: {name} at {box} runs into {owner} at {other}")
        self.shapes[level].append((box, name))

    def wire(self, level, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if level in self.shapes:
            self.claim(level, name, box)
        self.rect(METAL[level], box.left, box.bottom, box.right, box.top)

    def stack(self, name, x, y, low, high):
        """Vias from metal low up to metal high at one point, on pads big enough for the minimum area."""
        for level in range(low, high + 1):
            half = 0.145 if level == 1 else 0.19
            self.wire(level, name, x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = Net(self, name)
        return self.nets[name]

    def terminal(self, level, x1, y1, x2, y2):
        return Terminal(self, level, x1, y1, x2, y2)

    def connect(self, terminal, name, x, track):
        """A terminal's drop to a track; a short one is drawn as wide as its pads, since the narrow wire between them leaves a Metal3 notch."""
        terminal.to(name, x, track)
        low, high = sorted((terminal.y, track))
        if high - low < 0.6:
            self.wire(3, name, x - 0.19, low - 0.19, x + 0.19, high + 0.19)

    def riser(self, name, low, high, side, first):
        """Join two tracks of a net on its own column of a group of columns 1 um apart."""
        taken = self.columns.setdefault(side, {})
        if name not in taken:
            taken[name] = first + 1.0 * len(taken)
        self.net(name).riser(taken[name], low, high)

    def mos(self, kind, w, l, ng, x, y, reach=0.0):
        """One hv MOS PCell, its gate bar below and its two Metal2 bars above (even strips outer, odd inner)."""
        width, length = float(w.rstrip("u")), float(l.rstrip("u"))
        self.place(self.pcell(kind, w=w, l=l, ng=ng), x, y)
        finger = width / ng
        pitch = length + 0.38
        strips = [x + 0.07 + index * pitch for index in range(ng + 1)]
        right = strips[-1] + 0.16
        gate_left, gate_right = x + 0.34, x + 0.34 + (ng - 1) * pitch + length

        # gate fingers joined by a poly bar below the channel
        for index in range(ng):
            gate = gate_left + index * pitch
            self.rect(GATPOLY, gate, y - 0.18, gate + length, y - 0.78)
        self.rect(GATPOLY, gate_left, y - 1.18, gate_right, y - 0.78)
        self.rect(METAL[1], gate_left - reach, y - 1.18, gate_right, y - 0.78)
        for index in range(ng):
            centre = gate_left + index * pitch + length / 2
            self.rect(CONT, centre - 0.08, y - 1.06, centre + 0.08, y - 0.9)

        # strips up to their bars
        inner, outer = y + finger + 0.7, y + finger + 1.6
        for index, strip in enumerate(strips):
            bar = inner if index % 2 else outer
            self.rect(METAL[1], strip, y + finger - 0.1, strip + 0.16, bar + 0.145)
            self.rect(METAL[1], strip + 0.08 - 0.145, bar - 0.145, strip + 0.08 + 0.145, bar + 0.145)
            self.rect(VIA[1], strip + 0.08 - 0.095, bar - 0.095, strip + 0.08 + 0.095, bar + 0.095)
        self.rect(METAL[2], strips[0] - 0.065, inner - 0.2, right + 0.065, inner + 0.2)
        self.rect(METAL[2], strips[0] - 0.065, outer - 0.2, right + 0.065, outer + 0.2)
        return {
            "gate": self.terminal(1, gate_left - reach, y - 1.18, gate_right, y - 0.78),
            "inner": self.terminal(2, strips[0], inner - 0.2, right, inner + 0.2),
            "outer": self.terminal(2, strips[0], outer - 0.2, right, outer + 0.2),
            "right": right,
        }

    def tie(self, kind, x, y, length, width=1.0):
        """A substrate or well tie strip, 1 um wide unless told."""
        self.place(self.pcell(kind, w=f"{width:.2f}u", l=f"{length}u"), x, y)
        return self.terminal(1, x + 0.08, y + 0.03, x + width - 0.08, y + length - 0.03)

    def npn(self):
        """The kit's own npn13G2 cell, since its npn generators draw what the rule deck refuses."""
        if self.npn_cell is None:
            kit = pya.Layout()
            kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            self.npn_cell = self.layout.create_cell("npn13G2")
            self.npn_cell.copy_tree(kit.cell("npn13G2"))
        return self.npn_cell

    def dummy_npn(self):
        """The kit's npn13G2 without its emitter window, which neither Magic nor the rule deck takes for a device."""
        if self.dummy_cell is None:
            self.dummy_cell = self.layout.create_cell("npn13G2_dummy")
            self.dummy_cell.copy_tree(self.npn())
            self.dummy_cell.flatten(True)
            self.dummy_cell.shapes(self.layer(EMWIND)).clear()
        return self.dummy_cell

    def diode(self, cx, cy, dummy=False):
        """An npn13G2 as a diode with its collector bar as a Metal1 terminal; the emitter is left to the caller.
        A dummy is the same unit without its emitter window."""
        self.place(self.dummy_npn() if dummy else self.npn(), cx, cy)

        # base bar to collector bar on the left
        self.rect(METAL[1], cx - 0.975, cy - 1.26, cx - 0.775, cy + 1.25)

        # the deck waives CntB.h1 only inside a device, so a dummy's bars get 0.05 um of Metal1 beyond their contacts
        if dummy:
            self.rect(METAL[1], cx - 0.975, cy - 1.27, cx + 0.975, cy - 1.01)
            self.rect(METAL[1], cx - 0.975, cy + 1.0, cx + 0.925, cy + 1.26)

        # substrate ring contacted on its right side and joined to the emitter
        self.rect(METAL[1], cx + 2.7, cy - 2.6, cx + 3.1, cy + 3.05)
        for index in range(11):
            contact_y = cy - 2.4 + 0.5 * index
            self.rect(CONT, cx + 2.82, contact_y - 0.08, cx + 2.98, contact_y + 0.08)
        self.rect(METAL[1], cx + 0.3, cy - 0.15, cx + 2.8, cy + 0.15)
        return self.terminal(1, cx - 0.925, cy + 1.11, cx + 0.925, cy + 1.25)

    def port(self, name, x, track, edge):
        """A net's pin at the cell's edge: a Metal3 drop from its track to the edge, labelled there."""
        self.stack(name, x, track, 3, 4)
        self.wire(3, name, x - 0.25, min(track, edge), x + 0.25, max(track, edge))
        self.net(name).spans.setdefault(track, []).append(x)
        low, high = (edge - 1.0, edge) if edge > track else (edge, edge + 1.0)
        self.pin(name, 3, x - 0.25, low, x + 0.25, high)

    def free_column(self, name, low, high, candidates):
        """The first x of candidates where a Metal3 wire of the net from low to high runs into no other net."""
        for x in candidates:
            box = pya.DBox(x - 0.19, min(low, high) - 0.19, x + 0.19, max(low, high) + 0.19)
            grown = box.enlarged(SPACE - 0.001, SPACE - 0.001)
            # the net's own shapes too, unless on the same column, to avoid notches and crowded vias
            if all(not grown.overlaps(other) or (owner == name and abs(other.center().x - x) < 1e-6)
                   for other, owner in self.shapes[3]):
                return x
        raise SystemExit(f"{self.name}: no free column for {name} from {low} to {high}")

    def finish(self, path):
        for item in self.nets.values():
            item.draw()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, "
              f"{box.width():.1f} x {box.height():.1f} um")
        return box

    def cmim(self, w, l, x, y, top="left", along=None, reach=3.5, pad=2.0, width=3.0, overhang=1.5,
             bottom="bottom", at=None, length=3.1):
        """A cmim, its plates as Metal5 terminals: the top plate through a TopMetal1 tab to a pad beside one side,
        the bottom plate on a 2 um wide tab beside another, or on the rim of that side when length is 0."""
        cell = self.pcell("cmim", w=w, l=l)
        self.place(cell, x, y)
        right, upper = x + float(w.rstrip("u")), y + float(l.rstrip("u"))
        sizes = {"left": upper - y, "right": upper - y, "bottom": right - x, "top": right - x}

        def beside(side, offset, near, far, half):
            """A box from near to far beyond a side, centred at offset along it (its middle unless told)."""
            centre = sizes[side] / 2 if offset is None else offset
            if side == "left":
                return x - far, y + centre - half, x - near, y + centre + half
            if side == "right":
                return right + near, y + centre - half, right + far, y + centre + half
            if side == "bottom":
                return x + centre - half, y - far, x + centre + half, y - near
            return x + centre - half, upper + near, x + centre + half, upper + far

        # top plate: tab from 1 um inside the edge out past its pad
        plate = cell.dbbox_per_layer(self.layer(TOPMETAL1))
        first, last = (plate.bottom, plate.top) if top in ("left", "right") else (plate.left, plate.right)
        centre = sizes[top] / 2 if along is None else along
        if not first + width / 2 <= centre <= last - width / 2:
            raise SystemExit(f"{self.name}: cmim tab {centre} um along its {top} side leaves its top plate")
        self.rect(TOPMETAL1, *beside(top, along, -1.0, reach + overhang, width / 2))
        self.rect(TOPVIA1, *beside(top, along, reach - 0.21, reach + 0.21, 0.21))
        box = beside(top, along, reach - pad / 2, reach + pad / 2, pad / 2)
        self.rect(METAL[5], *box)
        plates = {"top": self.terminal(5, *box)}

        # bottom plate
        if length:
            box = beside(bottom, at, 0.5, 0.5 + length, 1.0)
            self.rect(METAL[5], *box)
        else:
            rim = -cell.dbbox_per_layer(self.layer(METAL[5])).left
            box = beside(bottom, None, 0.0, rim, sizes[bottom] / 2 + rim)
        plates["bottom"] = self.terminal(5, *box)
        return plates

    def resistor(self, kind, w, l, x, y, bends=0, space="0.4u"):
        """A rppd or rhigh PCell, bent when asked, with its two heads as Metal1 terminals, the left and lower first."""
        cell = self.pcell(kind, w=w, l=l, b=str(bends), ps=space)
        self.place(cell, x, y)
        heads = sorted((polygon.bbox() for polygon in pya.Region(cell.shapes(self.layer((8, 2)))).each()),
                       key=lambda box: (box.left, box.bottom))
        dbu = self.layout.dbu
        return [self.terminal(1, x + head.left * dbu, y + head.bottom * dbu, x + head.right * dbu, y + head.top * dbu)
                for head in heads]


class Net:
    """A net's Metal4 tracks, its Metal3 drops from terminals and its Metal3 risers between tracks."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.name = name
        self.spans = {}

    def drop(self, x, y, level, track):
        drawing = self.drawing
        drawing.stack(self.name, x, y, min(level, 3), max(level, 3))
        drawing.wire(3, self.name, x - 0.15, min(y, track) - 0.145, x + 0.15, max(y, track) + 0.145)
        drawing.stack(self.name, x, track, 3, 4)
        self.spans.setdefault(track, []).append(x)

    def riser(self, x, low, high):
        self.drop(x, low, 4, high)
        self.spans.setdefault(low, []).append(x)

    def draw(self):
        for track, xs in self.spans.items():
            if len(xs) > 1:
                self.drawing.wire(4, self.name, min(xs) - 0.25, track - 0.25, max(xs) + 0.25, track + 0.25)

    def label(self, track):
        x = min(self.spans[track])
        self.drawing.pin(self.name, 4, x - 0.25, track - 0.25, x + 0.25, track + 0.25)


class Terminal:
    def __init__(self, drawing, level, x1, y1, x2, y2):
        self.drawing = drawing
        self.level, self.x1, self.y1, self.x2, self.y2 = level, x1, y1, x2, y2
        self.name = None

    @property
    def x(self):
        return (self.x1 + self.x2) / 2

    @property
    def y(self):
        return (self.y1 + self.y2) / 2

    def to(self, name, x, track):
        if not self.x1 <= x <= self.x2:
            raise SystemExit(f"{name}: drop at {x} misses its terminal from {self.x1} to {self.x2}")
        if self.level in self.drawing.shapes and self.name is None:
            self.drawing.claim(self.level, name, pya.DBox(self.x1, self.y1, self.x2, self.y2))
        self.name = name
        self.drawing.net(name).drop(x, self.y, self.level, track)
