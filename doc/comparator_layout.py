# Run by KLayout: klayout -zz -rd gds=build/mag/comparator.gds -rd out=doc/comparator_layout.png -r doc/comparator_layout.py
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
]
WIDTH = 1100                    # the cell turned a quarter, its inputs at the left


def main():
    view = pya.LayoutView()
    index = view.load_layout(gds, 0)
    layout = view.cellview(index).layout()
    cell = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R90)))
    view.select_cell(turned.cell_index(), index)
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
    box = turned.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    height = round(WIDTH * box.height() / box.width() * 1.02) + 10
    view.save_image(out, WIDTH, height)


main()
