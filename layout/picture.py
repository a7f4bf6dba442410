# Layout picture
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS as a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's .lyp file")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--hide", nargs="*", default=[], metavar="LAYER/DATATYPE",
                        help="more layers to hide, for example the cell labels of a routed block")
    args = parser.parse_args()
    for path in (args.gds, args.layers):
        if not os.path.isfile(path):
            sys.exit(f"picture: no such file: {path}")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, args.layers, True)
    view.max_hier()
    view.zoom_fit()

    # hide the implants and markers, which cover the devices
    hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (235, 4), (64, 18),
              (75, 20), (125, 20), (81, 60)}
    for name in args.hide:
        layer, _, datatype = name.partition("/")
        if not (layer.isdigit() and datatype.isdigit()):
            sys.exit(f"picture: not a LAYER/DATATYPE pair: {name}")
        hidden.add((int(layer), int(datatype)))
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False

    # write to a temporary name, so a failed run leaves no half-written picture
    box = view.active_cellview().cell.dbbox().enlarged(8.0, 3.0)
    height = round(args.width * box.height() / box.width())
    temporary = args.png + ".part"
    view.save_image_with_options(temporary, args.width, height, 0, 0, 0, box, False)
    os.replace(temporary, args.png)
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
