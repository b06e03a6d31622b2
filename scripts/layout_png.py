# Picture of a layout for the docs: klayout -zz -r layout_png.py -rd input=A.gds -rd output=A.png -rd layers=sg13g2.lyp
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(input, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1600, 420)
print(f"wrote {output}")
