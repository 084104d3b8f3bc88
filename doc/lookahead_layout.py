# Run by KLayout: klayout -zz -rd gds=build/mag/lookahead_hi.gds -rd out=doc/lookahead_layout.png -r doc/lookahead_layout.py
import pya

# GDS layer: (fill colour, dither pattern), drawn bottom to top
LAYERS = [
    ((64, 20), 0xd0d0d0, 1),     # nwell
    ((65, 20), 0x30a030, 0),     # diffusion
    ((65, 44), 0x206020, 0),     # tap
    ((66, 20), 0xd02020, 0),     # poly
    ((68, 20), 0x2040e0, 2),     # metal1
    ((69, 20), 0xc040c0, 2),     # metal2
    ((70, 20), 0x10b0b0, 2),     # metal3
    ((71, 20), 0xe09010, 3),     # metal4
    ((89, 44), 0x805020, 4),     # MIM cap
]
SIZE = 640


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
    view.save_image(out, SIZE, SIZE)


main()
