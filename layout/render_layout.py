import os

import pya

LAYERS = ["1/0", "5/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0", "31/0"]


def render(gds, pictures, extra=()):
    view = pya.LayoutView()
    view.load_layer_props(os.path.join(
        os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Metal 4 and 5 hide the devices, so only the layers up to metal 3 are shown
    for node in view.each_layer():
        source = "%d/%d" % (node.source_layer, node.source_datatype)
        node.visible = source in LAYERS or source in extra

    for cell, image, width, height in pictures:
        view.select_cell(layout.cell(cell).cell_index(), index)
        view.max_hier()
        view.zoom_fit()
        view.save_image(image, width, height)


# ONE QUAD, THE WHOLE ARRAY, THE MACRO, THE COLUMN
render("build/gds/pixel_array.gds", (("pixel_quad", "doc/pixel_quad.png", 1200, 320),
                                     ("pixel_array", "doc/pixel_array.png", 640, 640)))
render("build/gds/pixel_tile.gds", (("pixel_tile", "doc/pixel_tile.png", 560, 800),))

# The column adds Metal4 of its own (bit-line crossings, channel rows), so that layer is shown too
render("build/gds/pixel_column.gds", (("pixel_column", "doc/pixel_column.png", 240, 880),), extra=("50/0",))
