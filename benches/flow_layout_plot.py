"""Routed tx_logic drawn from a flow run's final GDS, run by klayout -zz -r."""

import pya

# gds, out and title come from klayout's -rd options
METALS = [("M1", 19, "#9e9e9e"), ("M2", 20, "#1f77b4"), ("M3", 30, "#d62728"), ("M4", 40, "#2ca02c"),
          ("M5", 50, "#9467bd"), ("M6", 60, "#ff7f0e"), ("M7", 70, "#8c564b")]
WIDTH = 720

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.clear_layers()
for name, layer, color in METALS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/0@{index + 1}"
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# Title above the die
die = view.cellview(index).cell.dbbox()
if die.empty():
    raise RuntimeError(f"{gds} holds an empty top cell")
headroom = die.height() * 0.08
title_line = pya.Annotation()
title_line.p1 = pya.DPoint(die.left, die.top + headroom / 2)
title_line.p2 = pya.DPoint(die.right, die.top + headroom / 2)
title_line.fmt = title
title_line.style = pya.Annotation.StyleLine
title_line.outline = pya.Annotation.OutlineDiag
view.insert_annotation(title_line)

side = die.width() * 0.02
target = pya.DBox(die.left - side, die.bottom, die.right + side, die.top + headroom)
height = round(WIDTH * target.height() / target.width())
view.save_image_with_options(out, WIDTH, height, 0, 1, 0, target, False)
