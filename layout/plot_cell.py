import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
PROPERTIES = os.path.join(KIT, "tech/sg13g2.lyp")
WIDTH = 1000

# FALLBACK COLOURS
COLOURS = {
    (31, 0): 0x9ccc65, (1, 0): 0x2e7d32, (5, 0): 0xc62828, (8, 0): 0x1565c0, (10, 0): 0x8e24aa,
    (30, 0): 0xef6c00, (50, 0): 0x00838f, (67, 0): 0x6d4c41, (36, 0): 0xf9a825, (126, 0): 0x546e7a,
    (128, 0): 0xd81b60,
}

source, target = sys.argv[1], sys.argv[2]
if not os.path.isfile(source):
    sys.exit(f"no layout at {source}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(source, True)
view.max_hier()

# kit layer properties where they load, plain colours otherwise
loaded = False
if os.path.isfile(PROPERTIES):
    try:
        view.load_layer_props(PROPERTIES)
        loaded = any(True for _ in view.each_layer())
    except RuntimeError:
        loaded = False
if not loaded:
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(target, WIDTH, height, 0, 0, 0, db.DBox(), False)
size = os.path.getsize(target)
print(f"{target}: {WIDTH} x {height} px, {size // 1024} kB")
