"""Phase generator layout plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS layer and datatype
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"plot: no layout at {source}")

    # load the layout and the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    print(f"plot: read {source}")

    # hide every layer but the drawn ones
    shown = 0
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        visible = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.visible = visible
        shown += visible
        view.set_layer_properties(node, layer)
        node.next()
    if shown == 0:
        sys.exit("plot: none of the drawn layers is in the layer list")

    # draw the whole hierarchy and write a small image
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1400, 520)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"plot: {target} was not written")
    print(f"plot: wrote {target}, {os.path.getsize(target) // 1024} kB")


if __name__ == "__main__":
    main()
