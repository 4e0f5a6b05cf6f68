# Latch-up reach and wide-metal spacing

import math
import os
import sys
import xml.etree.ElementTree as tree

import pya

# LU.b: N+ outside a well within this reach of a substrate tie, in um
TIE_REACH = 20.0

# Wide-metal spacing: layer, width and parallel run that must both be passed, space, in um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Layers that every checked cell must hold
REQUIRED = ["Activ", "pSD", "Metal1"]
OPTIONAL = ["NWell", "nSD.block", "PWell.block", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def kit_layers(table=None):
    """Layer and datatype of each drawing layer, from the kit's KLayout layer table."""
    if table is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("rules: PDK_ROOT is not set, so the kit's layer table cannot be read")
        table = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(table):
        raise RuntimeError("rules: no layer table at " + table)
    found = {}
    for entry in tree.parse(table).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    names = {name: name + ".drawing" for name in REQUIRED + OPTIONAL}
    names.update({"nSD.block": "nSD.block", "PWell.block": "PWell.block"})
    missing = [key for key, name in names.items() if name not in found]
    if missing:
        raise RuntimeError("rules: the layer table has no " + ", ".join(missing))
    return {key: found[name] for key, name in names.items()}


def regions(layout, cell, layers):
    """Flat merged region of every named layer, in the layout's database units."""
    shapes = {}
    for key, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
        shapes[key] = region.merged()
    empty = [key for key in REQUIRED if shapes[key].is_empty()]
    if empty:
        raise RuntimeError("rules: %s holds no %s" % (cell.name, ", ".join(empty)))
    return shapes


def disc(radius):
    """A polygon inside a circle of the given radius, so that reach is never overstated."""
    points = [pya.Point(round(radius * math.cos(2 * math.pi * k / 128)), round(radius * math.sin(2 * math.pi * k / 128)))
              for k in range(128)]
    return pya.Polygon(points)


def beyond_tie_reach(shapes, dbu):
    """Pieces of N+ active outside every well that lie more than TIE_REACH from every substrate tie."""
    extent = pya.Region(shapes["Activ"].bbox().enlarged(round(2 * TIE_REACH / dbu), round(2 * TIE_REACH / dbu)))
    pwell = extent - shapes["NWell"] - shapes["PWell.block"]
    n_active = (shapes["Activ"] - shapes["pSD"] - shapes["nSD.block"]) & pwell
    ties = (shapes["Activ"] & shapes["pSD"]) & pwell
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)) if not ties.is_empty() else pya.Region()
    return (n_active - reach).merged()


def wide_spacing(shapes, dbu):
    """Places where metal comes closer to a wide line than its space, over each rule's parallel run."""
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = shapes[name]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Check unshielded, because the wide line's own edge lies on the wide part's edge
        # and would hide it. Two wide lines then give the same gap twice, so merge the markers.
        pairs = metal.separation_check(wide, round(space / dbu), False, pya.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        found += [(name, width, marker) for marker in pairs.polygons(1).merged().each()]
    return found


def netlist_ports(path, cell_name):
    """Ports of the cell's subcircuit in a SPICE netlist, continuation lines joined."""
    if not os.path.isfile(path):
        raise RuntimeError("rules: no netlist at " + path)
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word]
    raise RuntimeError("rules: %s has no subcircuit %s" % (path, cell_name))


def check(path, cell_name, table=None, netlist=None):
    """Measure a cell of a GDS file; return the far N+ pieces and the close wide-metal pairs.
    With a netlist, first make sure that the cell is labelled with the subcircuit's ports."""
    if not os.path.isfile(path):
        raise RuntimeError("rules: no layout at " + path)
    layout = pya.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuntimeError("rules: %s holds no cell %s" % (path, cell_name))
    if netlist:
        labels = set()
        for index in layout.layer_indexes():
            labels.update(text.string for text in pya.Texts(cell.shapes(index)).each())
        unlabelled = [port for port in netlist_ports(netlist, cell_name) if port not in labels]
        if unlabelled:
            raise RuntimeError("rules: %s labels none of the ports %s" % (cell_name, " ".join(unlabelled)))
    shapes = regions(layout, cell, kit_layers(table))
    return beyond_tie_reach(shapes, layout.dbu), wide_spacing(shapes, layout.dbu), layout.dbu


if __name__ == "__main__":
    print("rules: reading %s, cell %s" % (gds, cell))
    far, close, dbu = check(gds, cell, netlist=globals().get("netlist"))
    for piece in far.each():
        print("rules: N+ beyond tie reach at %s" % piece.bbox().to_dtype(dbu))
    for name, width, marker in close:
        print("rules: %s beside a line wider than %g um at %s" % (name, width, marker.bbox().to_dtype(dbu)))
    print("n_active_beyond_tie_reach = %d" % far.count())
    print("wide_metal_too_close = %d" % len(close))
