"""pq_core layout picture"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Draw the routing and device layers, top metal last
layers = [
    ("65/20", "#2e7d32", "diff"), ("66/20", "#c62828", "poly"), ("67/20", "#8e24aa", "li1"),
    ("68/20", "#1565c0", "met1"), ("69/20", "#f9a825", "met2"), ("70/20", "#00838f", "met3"),
    ("89/44", "#6d4c41", "capm"), ("71/20", "#5e35b1", "met4"), ("72/20", "#9e9e9e", "met5"),
]

print(f"render: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.max_hier()
for source, colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{source}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 2 if name in ("met4", "met5", "capm") else 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1000, 800)
print(f"render: wrote {png}")
