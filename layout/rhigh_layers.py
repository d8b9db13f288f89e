# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0); both are added here, sized as the kit's PCell draws them.
# Run as: klayout -b -r layout/rhigh_layers.py -rd gds=build/gds/tl_core.gds
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
nm = int(round(1 / (1000 * layout.dbu)))


def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()


body = region(128)
bars = (body + region(5).interacting(body.sized(1))).merged()
top.shapes(layout.layer(7, 0)).insert(bars.sized(180 * nm))
top.shapes(layout.layer(111, 0)).insert(bars.sized(200 * nm, 180 * nm, 2))
layout.write(gds)
