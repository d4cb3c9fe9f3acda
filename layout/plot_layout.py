"""PNG of the drawn core, with the met5 light shield as an outline."""
import argparse
import sys

import klayout.db as kdb
import klayout.lay as klay

# layer, datatype, name, fill colour
LAYERS = [
    (64, 20, "nwell", 0xc8e6c9),
    (65, 20, "diff", 0x43a047),
    (65, 44, "tap", 0x2e7d32),
    (66, 20, "poly", 0xe53935),
    (67, 20, "li1", 0x8e24aa),
    (68, 20, "met1", 0x1e88e5),
    (69, 20, "met2", 0xfb8c00),
    (70, 20, "met3", 0x00acc1),
    (89, 44, "capm", 0x6d4c41),
    (71, 20, "met4", 0x5e35b1),
]
SHIELD = (72, 20, "met5 shield", 0x000000)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(args.gds, True)
    except RuntimeError as failure:
        print(f"plot_layout.py: {failure}", file=sys.stderr)
        return 1
    layout = view.cellview(index).layout()
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    if (SHIELD[0], SHIELD[1]) not in present:
        print("plot_layout.py: no met5 shield in the layout", file=sys.stderr)
        return 1
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS + [SHIELD]:
        if (layer, datatype) not in present:
            continue
        props = klay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        if (layer, datatype, name, colour) == SHIELD:
            props.dither_pattern = 1
            props.width = 3
        else:
            props.dither_pattern = 0
            props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
