import argparse

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, "#9cc89c", 1),
    ("diff", 65, 20, "#20a020", 2),
    ("tap", 65, 44, "#60d060", 2),
    ("poly", 66, 20, "#d02020", 2),
    ("li", 67, 20, "#a050e0", 5),
    ("met1", 68, 20, "#2060ff", 5),
    ("met2", 69, 20, "#e040c0", 7),
    ("met3", 70, 20, "#20c0c0", 8),
    ("capm", 89, 44, "#f0a000", 2),
    ("met4", 71, 20, "#806000", 9),
    ("met5", 72, 20, "#ff7f00", 10),
]
TEXT_LAYER = (255, 0)
LABEL_LAYERS = [(68, 5), (69, 5), (70, 5), (71, 5)]
# legend, scale and text are laid out in um for the oscillator cell, about 76 um tall, and a routed
# block scales them by its height over this
CELL_HEIGHT = 76.0
CELL_IMAGE = (1200, 760)
ROUTED_IMAGE = (1000, 800)


def drawn(layout):
    return [entry for entry in LAYERS if layout.find_layer(entry[1], entry[2]) is not None]


def drawing_unit(box, routed):
    return box.height() / CELL_HEIGHT if routed else 1.0


def ruler_length(size):
    return 10.0 * max(1, round(2.0 * size))


def add_legend(layout, top, box, layers, size):
    legend = layout.create_cell("legend")
    text = layout.layer(*TEXT_LAYER)
    x = box.right + 6.0 * size
    y = box.top - 4.0 * size
    for name, layer, datatype, _, _ in layers:
        legend.shapes(layout.layer(layer, datatype)).insert(db.DBox(x, y, x + 4.0 * size, y + 3.0 * size))
        legend.shapes(text).insert(db.DText(name, x + 5.0 * size, y + 1.5 * size))
        y -= 5.0 * size
    top.insert(db.DCellInstArray(legend.cell_index(), db.DTrans()))


def add_scale(view, box, size):
    length = ruler_length(size)
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 4.0 * size)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - 4.0 * size)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:.0f} um"
    view.insert_annotation(ruler)


def main(gds, png, routed=False):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    size = drawing_unit(box, routed)
    layers = drawn(layout)
    add_legend(layout, top, box, layers, size)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", f"{2.5 * size:.3g}")
    view.set_config("ruler-color", "#000000")
    index = view.show_layout(layout, False)
    view.clear_layers()

    # the cells' pin labels of a routed block are left out, because thousands of them hide the drawing
    labels = [("text", *TEXT_LAYER, "#000000", 1)]
    if not routed:
        labels += [("label", *pair, "#000000", 1) for pair in LABEL_LAYERS]
    for name, layer, datatype, color, pattern in layers + labels:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    add_scale(view, box, size)
    view.zoom_box(top.dbbox().enlarged(4.0 * size, 8.0 * size))
    width, height = ROUTED_IMAGE if routed else CELL_IMAGE
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="layout/plot.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--routed", action="store_true",
                        help="a routed block: legend, scale and text follow its size, and pin labels are left out")
    options = parser.parse_args()
    main(options.gds, options.png, options.routed)
