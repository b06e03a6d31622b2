# EXTBlock (111/0) over rppd resistors, drawn as the kit's rppd PCell does
# Run as: klayout -zz -r extblock.py -rd input=A.gds -rd output=B.gds
import klayout.db as db

layout = db.Layout()
layout.read(input)
unit = layout.dbu

poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# PCell rules: SalBlock over the body (Sal_c), pSD around each head (Rppd_b)
body_margin = round(0.20 / unit)
head_margin = round(0.18 / unit)
# EXTB.b wants 0.31 um space or notch, so gaps between resistors side by side
# and the step where head meets body are filled as Magic's own rule does
close = round(0.155 / unit)


def head_cover(head, body):
    """The head grown on its three outer sides, never back over the body."""
    box = head.bbox()
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if box.bottom >= body.top:
        return db.Box(left - head_margin, body.top, right + head_margin, top + head_margin)
    if box.top <= body.bottom:
        return db.Box(left - head_margin, bottom - head_margin, right + head_margin, body.bottom)
    if box.left >= body.right:
        return db.Box(body.right, bottom - head_margin, right + head_margin, top + head_margin)
    return db.Box(left - head_margin, bottom - head_margin, body.left, top + head_margin)


# Work cell by cell, so that every placement of a resistor cell gets it
bodies_done = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres)).merged()
    if bodies.is_empty():
        continue
    heads = (db.Region(cell.shapes(poly)) - bodies).merged()
    cover = db.Region()
    for body_polygon in bodies.each():
        body = body_polygon.bbox()
        vertical = body.height() >= body.width()
        touching = heads.interacting(db.Region(body.enlarged(1, 1)))
        ends = [head.bbox() for head in touching.each()]
        # the heads tell the current direction; a square body relies on them
        if ends:
            vertical = all(end.bottom >= body.top or end.top <= body.bottom for end in ends)
        if vertical:
            cover.insert(db.Box(body.left - body_margin, body.bottom, body.right + body_margin, body.top))
        else:
            cover.insert(db.Box(body.left, body.bottom - body_margin, body.right, body.top + body_margin))
        for head in touching.each():
            cover.insert(head_cover(head, body))
        bodies_done += 1
    for polygon in cover.merged().sized(close).sized(-close).each():
        cell.shapes(extblock).insert(polygon)

print(f"extblock: {bodies_done} rppd bodies covered")
layout.write(output)
