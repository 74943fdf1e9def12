# ----------------------------------------------------------------------------
# render_png.py    plot of the slice layout for the documents
# ----------------------------------------------------------------------------

import sys

import klayout.lay as lay

# layer, datatype, colour, stipple (0 solid, 1 hollow); drawn bottom to top
LAYERS = [
    (64, 20, 0xc8e6c9, 0),   # nwell
    (65, 20, 0x43a047, 0),   # diffusion
    (66, 20, 0xe53935, 0),   # poly
    (68, 20, 0x1e40af, 1),   # metal1
    (69, 20, 0xd0a030, 0),   # metal2
    (70, 20, 0x30b0c0, 0),   # metal3
    (71, 20, 0xc050a0, 0),   # metal4
]

WIDTH = 700


def main():
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()

    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    main()
