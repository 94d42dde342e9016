# Renders cells of a GDS to PNGs (datasheets) in the kit's layer colours (its .lyp), with the
# pin labels drawn: klayout -b -r png.py -rd input=X.gds -rd lyp=KIT.lyp
#   -rd cells=A,B,... -rd outdir=DIR [-rd ppu=90]
# writes DIR/<cell>.png per cell, ppu pixels per um.
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "false")
view.set_config("bitmap-oversampling", "1")
view.load_layout(input, 0)
view.load_layer_props(lyp)
view.max_hier()
lay = view.cellview(0).layout()
ppu = float(globals().get("ppu", "90"))
for name in cells.split(","):
    view.select_cell(lay.cell(name).cell_index(), 0)
    view.zoom_fit()
    b = lay.cell(name).dbbox()
    view.save_image(f"{outdir}/{name}.png", round(b.width() * ppu), round(b.height() * ppu))
