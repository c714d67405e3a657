"""Small cells drawn for the LU.b and wide-metal spacing tests."""

import gdstk

# SG13G2 layers, from the kit's sg13g2.map and layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def box(layer, x0, y0, x1, y1):
    return [(layer, (x0, y0), (x1, y1))]


def ptap(x0, y0, x1, y1):
    return box("Activ", x0, y0, x1, y1) + box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def lines(layer, width, neighbour, space, run, y=0.0):
    """A line of the given width and, above it, a neighbour over the given parallel run from x = 0."""
    return box(layer, 0, y, run + 10, y + width) + box(layer, 0, y + width + space, run, y + width + space + neighbour)


def write(path, shapes, placed=(), name="sutmix_core"):
    """Write shapes into the top cell, and the placed shapes into a child cell that the top cell places at origin."""
    library = gdstk.Library()
    top = library.new_cell(name)
    for layer, corner, opposite in shapes:
        number, datatype = LAYERS[layer]
        top.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
    if placed:
        child_shapes, origin = placed
        child = library.new_cell(name + "_part")
        for layer, corner, opposite in child_shapes:
            number, datatype = LAYERS[layer]
            child.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
        top.add(gdstk.Reference(child, origin))
    library.write_gds(str(path))
    return path
