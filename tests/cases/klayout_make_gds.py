"""Write a small test GDS from a JSON spec; run with $PYTHON_EXE (the Python
that has the klayout module).

Tests run under the project's Python, which has no klayout module, so they
call this script as a subprocess, write into build/, and commit no GDS.

    klayout_make_gds.py SPEC.json OUT.gds

SPEC (coordinates in um, database unit 1 nm):
    {"top": NAME,
     "copy": {"gds": PATH, "cell": CELL, "dx": 0, "dy": 0, "mirror_x": false, "angle": 0},
     "copies": [{...as "copy"...}, ...],
     "rects": [[layer, datatype, x1, y1, x2, y2], ...],
     "polygons": [[layer, datatype, [x1, y1, x2, y2, ...]], ...],
     "cuts": [[layer, datatype, x1, y1, x2, y2], ...]}
"copy" (optional) starts from CELL of PATH and its subcells (not its
parents), mirrored about the x axis if asked, rotated by angle degrees
(a multiple of 90; mirror_x with angle 180 mirrors about the y axis), then
moved by dx, dy. "copies" (optional) are more such copies, each flattened
into the top cell. "rects" and "polygons" are added after that; "cuts" (optional) are then
erased from their layer (its shapes, flattened into the top cell, minus the box).
"""
import json
import sys

import klayout.db as db


def main(spec_path, out):
    spec = json.load(open(spec_path))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(spec["top"])
    copies = ([spec["copy"]] if spec.get("copy") else []) + list(spec.get("copies", []))
    sources = {}
    for i, copy in enumerate(copies):
        if copy["gds"] not in sources:
            sources[copy["gds"]] = db.Layout()
            sources[copy["gds"]].read(copy["gds"])
        src = sources[copy["gds"]]
        if not src.has_cell(copy["cell"]):
            sys.exit(f"klayout_make_gds: no cell {copy['cell']} in {copy['gds']}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            sys.exit(f"klayout_make_gds: {copy['gds']} has dbu {src.dbu}, expected 0.001")
        if float(copy.get("angle", 0)) % 90 != 0:
            sys.exit(f"klayout_make_gds: copy {i} angle {copy['angle']} is not a multiple of 90")
        part = ly.create_cell(f"{spec['top']}__copy{i}")
        part.copy_tree(src.cell(copy["cell"]))
        part.flatten(-1, True)
        part.transform(db.DCplxTrans(1.0, float(copy.get("angle", 0)), bool(copy.get("mirror_x")),
                                     float(copy.get("dx", 0)), float(copy.get("dy", 0))))
        top.copy_shapes(part)
        ly.delete_cell(part.cell_index())
    for layer, dtype, x1, y1, x2, y2 in spec.get("rects", []):
        top.shapes(ly.layer(layer, dtype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, dtype, xy in spec.get("polygons", []):
        pts = [db.DPoint(xy[i], xy[i + 1]) for i in range(0, len(xy), 2)]
        top.shapes(ly.layer(layer, dtype)).insert(db.DPolygon(pts))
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
