# Run by KLayout: klayout -zz -rd gds=build/mag/dffr.gds -rd out=doc/dffr_layout.png -r doc/dffr_layout.py
import pya

# GDS layer: (fill colour, dither pattern), drawn bottom to top
LAYERS = [
    ((64, 20), 0xd0d0d0, 1),     # nwell
    ((65, 20), 0x30a030, 0),     # diffusion
    ((65, 44), 0x206020, 0),     # tap
    ((66, 20), 0xd02020, 0),     # poly
    ((67, 20), 0xa08060, 2),     # li
    ((68, 20), 0x2040e0, 2),     # metal1
    ((68, 44), 0x000000, 0),     # via1
    ((69, 20), 0xc040c0, 2),     # metal2
]
WIDTH, HEIGHT = 720, 500


def main():
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)


main()
