"""Areas of layers of one cell of a GDS; run with $PYTHON_EXE (the Python
that has the klayout module). Tests use it to know a kit cell's areas
without the module under test.

    klayout_areas.py SPEC.json OUT.json

SPEC: {"gds": PATH, "cell": CELL,
       "queries": [[layer, datatype, [x1, y1, x2, y2] or null], ...]}
OUT: one area in um2 a query: the layer's shapes in CELL and its subcells,
merged, within the box if one is given.
With "cells": [CELL, ...] in place of "cell", OUT is {CELL: [areas], ...}.
"""
import json
import sys

import klayout.db as db


def main(spec_path, out):
    spec = json.load(open(spec_path))
    ly = db.Layout()
    ly.read(spec["gds"])
    names = spec["cells"] if "cells" in spec else [spec["cell"]]
    result = {}
    for name in names:
        if not ly.has_cell(name):
            sys.exit(f"klayout_areas: no cell {name} in {spec['gds']}")
        cell = ly.cell(name)
        areas = []
        for layer, dtype, box in spec["queries"]:
            li = ly.find_layer(layer, dtype)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
            if box is not None:
                r = r & db.Region(db.DBox(*box).to_itype(ly.dbu))
            areas.append(r.area() * ly.dbu ** 2)
        result[name] = areas
    json.dump(result if "cells" in spec else result[names[0]], open(out, "w"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: klayout_areas.py SPEC.json OUT.json")
    main(sys.argv[1], sys.argv[2])
