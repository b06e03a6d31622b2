# Picture of a drawn cell for the docs, with its pin names and a scale bar
# klayout -zz -r layout_png.py -rd input=A.gds -rd output=A.png -rd layers=sg13g2.lyp
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.set_config("default-text-size", "0")
index = view.load_layout(input, True)
view.load_layer_props(layers)
view.max_hier()

layout = view.cellview(index).layout()
top = layout.top_cell()
box = top.dbbox()
margin = 0.08 * max(box.width(), box.height())

# pin names from the top cell's own labels, each with an arrow from outside;
# a label that would land on another one is moved along the edge
pins = {}
for layer in layout.layer_indexes():
    for shape in top.shapes(layer).each():
        if shape.is_text():
            pins.setdefault(shape.text_string, shape.dtext.trans.disp)
if not pins:
    raise SystemExit(f"{input}: no labels in the top cell {top.name}")
placed = []
for name, at in sorted(pins.items(), key=lambda item: (item[1].x, item[1].y)):
    dx = -1 if at.x < box.center().x - box.width() / 4 else (1 if at.x > box.center().x + box.width() / 4 else 0)
    dy = -1 if at.y < box.center().y - box.height() / 4 else (1 if at.y > box.center().y + box.height() / 4 else 0)
    if dx == 0 and dy == 0:
        dy = 1
    start = db.DPoint(at.x + dx * 0.6 * margin, at.y + dy * 0.6 * margin)
    while any(start.distance(other) < 0.3 * margin for other in placed):
        start = start + (db.DVector(0.4 * margin, 0) if dy != 0 else db.DVector(0, -0.25 * margin))
    placed.append(start)
    arrow = lay.Annotation()
    arrow.p1 = start
    arrow.p2 = at
    arrow.style = lay.Annotation.StyleArrowEnd
    arrow.outline = lay.Annotation.OutlineDiag
    arrow.fmt = name
    arrow.main_position = lay.Annotation.PositionP1
    view.insert_annotation(arrow)

# scale bar of 100 um under the cell's right end, clear of the bottom pins' names
scale = lay.Annotation()
scale.p1 = db.DPoint(box.right - 100.0, box.bottom - 0.75 * margin)
scale.p2 = db.DPoint(box.right, box.bottom - 0.75 * margin)
scale.style = lay.Annotation.StyleRuler
scale.fmt = "100 um"
view.insert_annotation(scale)

view.zoom_box(box.enlarged(margin, margin))
view.save_image(output, 1400, int(1400 * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
print(f"wrote {output}")
