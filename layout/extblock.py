import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

# magic writes rppd without the block that marks it for extraction
body = region(POLYRES).interacting(region(SALBLOCK))
poly = (region(GATPOLY) + body).merged().interacting(body)
salblock = region(SALBLOCK).interacting(body)
block = (poly.sized(180) + salblock).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
