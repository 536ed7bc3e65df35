# ============================================================================
# layout_png.py   PNG picture of a GDS layout
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, as GDS layer and datatype
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (125, 20), (78, 44),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"layout_png: no GDS file {args.gds}", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        print(f"layout_png: no layer properties {layers}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    tops = [cell for cell in layout.top_cells() if not args.cell or cell.name == args.cell]
    if len(tops) != 1:
        print(f"layout_png: expected one top cell, found {[c.name for c in tops]}", file=sys.stderr)
        return 1
    view.cellview(index).cell = tops[0]
    view.load_layer_props(layers)

    # hide implants, markers and text so that the devices and wiring stay readable
    shown = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) in SHOWN:
            shown.add(layer)
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        node.visible = node.layer_index() in shown
        view.set_layer_properties(props, node)
        props.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png):
        print(f"layout_png: {args.png} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
