# Drain resistance of the drawn switch, D pin to each instance: $PYTHON_EXE scripts/drain_sum.py build/gds/pa_core.gds [cold]
import sys

import klayout.db as db
import numpy as np

# geometry of layout/pa_switch.tcl, um
STEP = 0.25
WIDTH, HEIGHT = 82.0, 126.0
STRIP = (0, 0, 25.0, 125.5)
RIGHT_EDGE = 34.165 + 3 * 13.47 + 7.165
STRIPES = [(10.0, 38.6), (50.9, 79.5), (91.8, 119.0)]
CLAMP_PAD = (40.0, 119.0, 68.0, 125.5)
FIELDS = [(10.32, 18.6), (30.0, 38.28), (51.22, 59.5), (70.9, 79.18), (92.12, 100.4)]
COLUMNS = [34.165 + 13.47 * i for i in range(4)]
FIELD_X = (27.4, 81.34)
INSTANCES = len(FIELDS) * len(COLUMNS)

# SG13G2 Process Specification 2.13 and 2.14, maximum; TC1 of each metal,
# the Metal2 TC1 for the vias
hot = not (len(sys.argv) > 2 and sys.argv[2] == "cold")
rise = 58.0 if hot else 0.0
sheet_tm1 = 21e-3 * (1 + 3700e-6 * rise)
sheet_tm2 = 14.5e-3 * (1 + 3800e-6 * rise)
topvia2 = 2.2 * (1 + 3500e-6 * rise)

nx, ny = int(round(WIDTH / STEP)), int(round(HEIGHT / STEP))
xs, ys = np.meshgrid((np.arange(nx) + 0.5) * STEP, (np.arange(ny) + 0.5) * STEP, indexing="ij")


def inside(x1, y1, x2, y2):
    return (xs >= x1) & (xs < x2) & (ys >= y1) & (ys < y2)


tm2 = inside(*STRIP)
tm1 = inside(*STRIP) | inside(*CLAMP_PAD)
for y1, y2 in STRIPES:
    tm1 |= inside(0, y1, RIGHT_EDGE, y2)

# TopVia2 cuts as drawn, over the D strip
layout = db.Layout()
layout.read(sys.argv[1])
cuts = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(133, 0)))
cuts &= db.Region(db.Box(0, 0, int(STRIP[2] / layout.dbu), int(STRIP[3] / layout.dbu)))
via = np.zeros((nx, ny))
for cut in cuts.each():
    centre = cut.bbox().center()
    via[int(centre.x * layout.dbu / STEP), int(centre.y * layout.dbu / STEP)] += 1 / topvia2

# each instance draws 1/20 of the current through its TopVia1 field
sink = np.zeros((nx, ny))
fields = {}
for row, (y1, y2) in enumerate(FIELDS, 1):
    for column, x in enumerate(COLUMNS, 1):
        area = inside(max(x - 6.735, FIELD_X[0]), y1, min(x + 6.735, FIELD_X[1]), y2) & tm1
        fields[(row, column)] = area
        sink[area] += 1 / INSTANCES / area.sum()

pin = tm2 & (xs < STEP)
free = np.array([tm2 & ~pin, tm1])


def neighbours(mask, axis):
    pair = mask & np.roll(mask, -1, axis)
    if axis == 0:
        pair[-1, :] = False
    else:
        pair[:, -1] = False
    return pair


def outflow(v, mask, sheet):
    out = np.zeros_like(v)
    for axis in (0, 1):
        current = (np.roll(v, -1, axis) - v) * neighbours(mask, axis) / sheet
        out += np.roll(current, 1, axis) - current
    return out


def apply(v):
    top = outflow(v[0], tm2, sheet_tm2) + via * (v[0] - v[1])
    bottom = outflow(v[1], tm1, sheet_tm1) + via * (v[1] - v[0])
    return np.where(free, np.array([top, bottom]), 0)




def links(mask):
    return sum(neighbours(mask, a) + np.roll(neighbours(mask, a), 1, a) for a in (0, 1))


diagonal = np.where(free, np.array([links(tm2) / sheet_tm2 + via, links(tm1) / sheet_tm1 + via]), 1)

# conjugate gradients, 1 A drawn in all
v = np.zeros((2, nx, ny))
residual = np.where(free, np.array([np.zeros((nx, ny)), -sink]), 0)
z = residual / diagonal
direction = z.copy()
rz = (residual * z).sum()
for _ in range(50000):
    product = apply(direction)
    alpha = rz / (direction * product).sum()
    v += alpha * direction
    residual -= alpha * product
    if np.sqrt((residual * residual).sum()) < 1e-12:
        break
    z = residual / diagonal
    rz, previous = (residual * z).sum(), rz
    direction = z + rz / previous * direction
else:
    sys.exit("drain_sum: no convergence")

drops = {key: -v[1][area].mean() for key, area in fields.items()}
for row in range(1, len(FIELDS) + 1):
    print("row %d: %s mOhm" % (row, " ".join("%.2f" % (1e3 * drops[(row, c)]) for c in range(1, len(COLUMNS) + 1))))
far = max(drops, key=drops.get)
cut_current = via * (v[0] - v[1])
print("farthest instance: row %d, column %d, %.2f mOhm at %s" % (*far, 1e3 * drops[far], "85 C" if hot else "27 C"))
print("TopVia2: %d cuts, the most loaded carries %.2f %% of the current" % (len(list(cuts.each())), 100 * cut_current.max()))
