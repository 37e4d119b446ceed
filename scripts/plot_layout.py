# ============================================================================
# plot_layout.py  --  writes doc/cap_array.png from the array's GDS
# ============================================================================
#
# Run in KLayout's batch mode, which provides pya:
#   klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/cap_array.gds -rd out=doc/cap_array.png

import os

import pya

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

WIDTH = 1100
HEIGHT = 1300
OUTLINE = (255, 0)
SHOWN = [
    (8, 0),      # Metal1
    (10, 0),     # Metal2
    (30, 0),     # Metal3
    (50, 0),     # Metal4
    (67, 0),     # Metal5
    (36, 0),     # MIM
    (129, 0),    # Vmim
    (125, 0),    # TopVia1
    (126, 0),    # TopMetal1
    (1, 0),      # Activ
    (14, 0),     # pSD
]


def main():
    source = globals().get("gds", "build/layout/cap_array.gds")
    target = globals().get("out", "doc/cap_array.png")
    properties = os.path.join(os.environ["PDK_ROOT"],
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = pya.LayoutView()
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.load_layer_props(properties)

    # Kit colours for the layers that matter, every other layer hidden
    wanted = {pya.LayerInfo(layer, datatype).to_s() for layer, datatype in SHOWN}
    node = view.begin_layers()
    while not node.at_end():
        entry = node.current()
        name = pya.LayerInfo(entry.source_layer, entry.source_datatype).to_s()
        entry.visible = name in wanted
        node.next()

    # Cell outline on a layer of its own
    box = top.bbox()
    outline = layout.layer(*OUTLINE)
    frame = pya.Path([box.p1, pya.Point(box.left, box.top), box.p2,
                      pya.Point(box.right, box.bottom), box.p1],
                     int(1.0 / layout.dbu))
    top.shapes(outline).insert(frame)
    entry = pya.LayerPropertiesNode()
    entry.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    entry.name = "cell outline"
    entry.frame_color = 0x000000
    entry.fill_color = 0x000000
    view.insert_layer(view.end_layers(), entry)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(4.0, 4.0))
    view.save_image(target, WIDTH, HEIGHT)
    print(f"wrote {target}")


main()
