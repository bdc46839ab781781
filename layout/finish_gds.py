"""Adds EXTBlock over the rppd bodies of the core's GDS and writes the two leaves.

Magic leaves EXTBlock (111/0) off its rppd cells, so we add it 0.18 um around
their poly, merged across the divider bars. The leaves are written here rather
than by Magic, because a second GDS write in one Magic session loses the rppd pSD.
"""

import sys

import klayout.db as db

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_cmfb.gds"

layout = db.Layout()
layout.read(GDS)
grow, merge = round(0.18 / layout.dbu), round(0.155 / layout.dbu)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        poly = db.Region(cell.shapes(layout.layer(5, 0))) + db.Region(cell.shapes(layout.layer(128, 0)))
        cell.shapes(layout.layer(111, 0)).insert(poly.sized(grow + merge).sized(-merge))
layout.write(GDS)

folder = GDS.rsplit("/", 1)[0]
for name in ("ota", "cmfb"):
    if layout.cell(name) is None:
        raise SystemExit(f"finish_gds: {GDS} has no cell {name}")
    options = db.SaveLayoutOptions()
    options.add_cell(layout.cell(name).cell_index())
    layout.write(f"{folder}/{name}.gds", options)
