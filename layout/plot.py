import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sawlume_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sawlume_core.png"
window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) > 6 else None

# drawing layers of the kit, lowest first
LAYERS = [
    ("nwell", 64, 20, "#a0a0ff"),
    ("diff", 65, 20, "#40c040"),
    ("tap", 65, 44, "#208020"),
    ("poly", 66, 20, "#e03030"),
    ("li", 67, 20, "#c080ff"),
    ("met1", 68, 20, "#4060ff"),
    ("met2", 69, 20, "#ff60a0"),
    ("met3", 70, 20, "#00c0c0"),
    ("capm", 89, 44, "#808000"),
    ("met4", 71, 20, "#ffa000"),
]

view = lay.LayoutView()
view.load_layout(gds)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
area = db.DBox(*window) if window else view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(area)
height = 500
view.save_image(png, max(100, round(height * area.width() / area.height())), height)
