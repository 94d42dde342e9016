# Renders one cell of a GDS to a PNG (datasheets, reviews).
# klayout -zz -r png.py -rd input=X.gds -rd top_cell=NAME -rd output=X.png [-rd width=800]
import pya

colors = {(64, 20): 0x88aa88, (65, 20): 0x22aa22, (65, 44): 0x229922, (66, 20): 0xdd2222,
          (66, 44): 0x222222, (67, 20): 0x6666ff, (67, 44): 0x000000, (68, 20): 0xaa66cc,
          (93, 44): 0xffff88, (94, 20): 0xffcc88, (95, 20): 0xcccccc}
view = pya.LayoutView()
view.load_layout(input, 0)
view.max_hier()
lay = view.cellview(0).layout()
view.select_cell(lay.cell(top_cell).cell_index(), 0)
view.clear_layers()
for (l, d), c in colors.items():
    p = pya.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = c
    p.frame_color = c
    p.dither_pattern = 5 if l in (64, 93, 94, 95) else 1
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
w = int(globals().get("width", 800))
view.save_image(output, w, int(w * 1.0))
