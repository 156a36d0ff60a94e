import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# drawing layers as the kit's layer map numbers them
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Ind": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
SHORT_NAMES = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal2": "TM2"}
METALS = tuple(SHORT_NAMES)

TIE_REACH = 20.0
CIRCLE_VERTICES = 512

WideRule = namedtuple("WideRule", "name suffix layers width run space")
WIDE_RULES = (
    WideRule("m1_wide_space_violations", "e", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("m2_m5_wide_space_violations", "e", METALS[1:5], 0.39, 1.0, 0.24),
    WideRule("wide10_space_violations", "f", METALS[:5], 10.0, 10.0, 0.6),
    WideRule("tm2_wide_space_violations", "bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)

# box is (left, bottom, right, top) in um
Violation = namedtuple("Violation", "rule layer box detail")


class LayoutError(Exception):
    pass


class CellShapes:
    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: cannot be read ({error})") from None
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
        self.name = cell_name

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def require(self, name):
        shapes = self.region(name)
        if shapes.is_empty():
            layer, datatype = LAYERS[name]
            raise LayoutError(f"cell {self.name} has no {name} ({layer}/{datatype})")
        return shapes

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def microns(self, box):
        scale = self.layout.dbu
        return (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)


def circle(radius):
    # vertices are truncated towards the centre, so the polygon never reaches past the true circle
    # and falls short of it by less than 2 nm
    step = 2 * math.pi / CIRCLE_VERTICES
    return db.Polygon([db.Point(int(radius * math.cos(k * step)), int(radius * math.sin(k * step)))
                       for k in range(CIRCLE_VERTICES)])


def measure_ties(shapes):
    activ = shapes.require("Activ")

    # substrate, N+ and ties as the kit's deck derives pwell, nact_fet and ptap, with its 1 nm cut at the DigiSub edge
    edge = shapes.dbu(0.001)
    digisub = shapes.region("DigiSub")
    pwell = (db.Region(shapes.cell.bbox()) - shapes.region("PWell.block") - shapes.region("NWell")
             - (digisub - digisub.sized(-edge)))
    psd = shapes.region("pSD")
    nplus = (activ - (psd + shapes.region("nSD.block"))) & pwell
    ties = activ & psd & pwell
    if ties.is_empty():
        raise LayoutError(f"cell {shapes.name} has no substrate tie (Activ under pSD outside NWell)")

    # the deck keeps nBuLay, an npn's own ring and isolated PWell inside pwell, and its tie needs no
    # contact, and both are followed here. The deck only flags an N+ area with no tie in reach at all,
    # whereas every separate piece of N+ beyond the reach is counted here.
    reach = ties.minkowski_sum(circle(shapes.dbu(TIE_REACH))).merged()
    beyond = (nplus - reach).merged()
    return sorted(Violation("LU.b", "Activ", shapes.microns(piece.bbox()),
                            f"N+ Activ more than {TIE_REACH:g} um from every substrate tie")
                  for piece in beyond.each())


def measure_wide_space(shapes, rule):
    found = []
    for layer in rule.layers:
        metal = shapes.region(layer)
        if metal.is_empty():
            continue
        lines = metal - shapes.region("Ind") if layer == "TopMetal2" else metal

        # wide parts by opening, as the deck derives them
        half = shapes.dbu(rule.width / 2)
        wide = lines.sized(-half).sized(half)
        wide_edges = wide.edges()

        # the deck checks the metal against its own wide parts, where coincident edges shield each other,
        # so two wide lines facing each other are never flagged. The metal is checked against itself here,
        # and a pair counts when the part of one of its edges on a wide line runs longer than the limit.
        run_limit = shapes.dbu(rule.run)
        pairs = metal.space_check(shapes.dbu(rule.space), False, db.Metrics.Projection, None, run_limit + 1, None)
        for pair in pairs.interacting(wide).each():
            nearby = wide_edges.interacting(db.Region(pair.bbox().enlarged(1, 1)))
            runs = [part.length() for edge in (pair.first, pair.second)
                    for part in (db.Edges([edge]) & nearby).each()]
            if not runs or max(runs) <= run_limit:
                continue
            space = pair.distance() * shapes.layout.dbu
            run = max(runs) * shapes.layout.dbu
            detail = (f"space {space:.3f} um beside a line wider than {rule.width:g} um "
                      f"over a {run:.3f} um run, {rule.space:g} um needed")
            found.append(Violation(f"{SHORT_NAMES[layer]}.{rule.suffix}", layer,
                                   shapes.microns(pair.bbox()), detail))
    return sorted(found)


def measure(shapes):
    shapes.require("Activ")
    shapes.require("Metal1")
    found = {"lub_violations": measure_ties(shapes)}
    for rule in WIDE_RULES:
        found[rule.name] = measure_wide_space(shapes, rule)
    return found


def tie_violations(path, cell_name):
    return measure_ties(CellShapes(path, cell_name))


def wide_space_violations(path, cell_name):
    shapes = CellShapes(path, cell_name)
    shapes.require("Metal1")
    return {rule.name: measure_wide_space(shapes, rule) for rule in WIDE_RULES}


def violations(path, cell_name):
    return measure(CellShapes(path, cell_name))


def describe(violation):
    left, bottom, right, top = violation.box
    return (f"{violation.rule} on {violation.layer} at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}): "
            f"{violation.detail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wraref.layout_rules",
                                     description="Latch-up tie distance and wide-line spacing of drawn cells, summed.")
    parser.add_argument("cells", nargs="+", metavar="GDS CELL", help="pairs of a layout file and its cell")
    arguments = parser.parse_args(argv)
    if len(arguments.cells) % 2:
        parser.error("give a cell after every layout file")
    pairs = list(zip(arguments.cells[::2], arguments.cells[1::2]))

    totals, places = {}, []
    for path, cell in pairs:
        try:
            shapes = CellShapes(path, cell)
            found = measure(shapes)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 1

        # an unused metal is legal, but say so to avoid mistaking it for a measured clean layer
        for layer in METALS:
            if shapes.region(layer).is_empty():
                print(f"layout_rules: cell {cell} has no {layer}, so nothing is measured on it", file=sys.stderr)
        for name, items in found.items():
            totals[name] = totals.get(name, 0) + len(items)
            places.extend((cell, violation) for violation in items)

    for name, count in totals.items():
        print(f"{name} = {count}")
    for cell, violation in places:
        print(f"{cell}: {describe(violation)}" if len(pairs) > 1 else describe(violation))
    return 0


if __name__ == "__main__":
    sys.exit(main())
