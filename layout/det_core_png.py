import os

import klayout.lay as lay

SOURCE = "build/layout/det_core.gds"
OUTPUT = "doc/det_core_layout.png"
SHOWN = {1, 5, 128, 8, 10, 30, 50, 67, 126, 31, 36}  # diffusion, poly, resistor poly, metals, well and MIM

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info[0] in SHOWN and info[1] == 0
view.max_hier()
outline = view.cellview(0).cell.dbbox()
width, height = 900, round(900 * outline.height() / outline.width())
view.resize(width, height)
view.zoom_box(outline.enlarged(2.0, 2.0))
view.save_image(OUTPUT, width, height)
print(f"wrote {OUTPUT}: {os.path.getsize(OUTPUT) // 1024} kB")
