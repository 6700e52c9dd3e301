# SKY130 rule capm.10: capm must not straddle nwell, diff, tap, poly, li1 and met1
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"capm straddle: cannot run: {error}")
    sys.exit(2)

LAYERS = [("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44),
          ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
CAPM = (89, 44)
SHOWN = 3


def bad_input(message):
    print(f"capm straddle: bad input: {message}")
    sys.exit(2)


# read the GDS
if len(sys.argv) != 2:
    bad_input("usage: capm_straddle.py GDS")
path = sys.argv[1]
try:
    with open(path, "rb") as chan:
        head = chan.read(4)
except OSError as error:
    bad_input(f"cannot read {path}: {error.strerror}")

# KLayout would read OASIS, DXF or CIF as well, so we insist on the GDS
# header record before handing the file over.
if head != b"\x00\x06\x00\x02":
    bad_input(f"{path} is not GDS")
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    bad_input(f"cannot read {path}: {error}")
tops = list(layout.top_cells())
if len(tops) != 1:
    bad_input(f"{path} has {len(tops)} top cells, not one")
top = tops[0]


def merged(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


capm = merged(*CAPM)
if capm.is_empty():
    print(f"no capm in {top.name}")
    print("capm straddle: PASS")
    sys.exit(0)

# Reading: a shape straddles when it overlaps a unit and neither lies wholly inside the other.
# Note that the kit's FEOL deck reads the rule more strictly. It flags any edge
# of nwell, diff, tap or poly inside capm, so a shape wholly under a unit fails
# there too.
total = 0
for name, layer, datatype in LAYERS:
    shapes = merged(layer, datatype)
    partly_covered = capm.overlapping(shapes).not_inside(shapes)
    straddling = shapes.overlapping(partly_covered).not_inside(capm)
    boxes = sorted(str(shape.bbox().to_dtype(layout.dbu)) for shape in straddling.each())
    total += len(boxes)
    print(f"{name} {layer}/{datatype}: {len(boxes)}", *boxes[:SHOWN])

if total:
    print(f"capm straddle: FAIL ({total} shapes)")
    sys.exit(1)
print("capm straddle: PASS")
