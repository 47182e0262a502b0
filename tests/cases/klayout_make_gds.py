"""Write a small test GDS from a JSON spec; run with $PYTHON_EXE (the Python
that has the klayout module).

Tests run under the project's Python, which has no klayout module, so they
call this script as a subprocess, write into build/, and commit no GDS.

    klayout_make_gds.py SPEC.json OUT.gds

SPEC (coordinates in um, database unit 1 nm):
    {"top": NAME,
     "copy": {"gds": PATH, "cell": CELL, "dx": 0, "dy": 0, "mirror_x": false},
     "rects": [[layer, datatype, x1, y1, x2, y2], ...],
     "cuts": [[layer, datatype, x1, y1, x2, y2], ...]}
"copy" (optional) starts from CELL of PATH and its subcells (not its
parents), mirrored about the x axis if asked, then moved by dx, dy; "rects"
are added after that; "cuts" (optional) are then erased from their layer
(its shapes, flattened into the top cell, minus the box).
"""
import json
import sys

import klayout.db as db


def main(spec_path, out):
    spec = json.load(open(spec_path))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(spec["top"])
    copy = spec.get("copy")
    if copy:
        src = db.Layout()
        src.read(copy["gds"])
        if not src.has_cell(copy["cell"]):
            sys.exit(f"klayout_make_gds: no cell {copy['cell']} in {copy['gds']}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            sys.exit(f"klayout_make_gds: {copy['gds']} has dbu {src.dbu}, expected 0.001")
        top.copy_tree(src.cell(copy["cell"]))
        top.transform(db.DCplxTrans(1.0, 0.0, bool(copy.get("mirror_x")),
                                    float(copy.get("dx", 0)), float(copy.get("dy", 0))))
    for layer, dtype, x1, y1, x2, y2 in spec.get("rects", []):
        top.shapes(ly.layer(layer, dtype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, dtype, x1, y1, x2, y2 in spec.get("cuts", []):
        li = ly.layer(layer, dtype)
        kept = db.Region(top.begin_shapes_rec(li)) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
        for c in ly.each_cell():
            c.shapes(li).clear()
        top.shapes(li).insert(kept)
    ly.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: klayout_make_gds.py SPEC.json OUT.gds")
    main(sys.argv[1], sys.argv[2])
