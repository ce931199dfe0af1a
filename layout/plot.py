import sys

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
]
TEXT_LAYER = (255, 0)
LABEL_LAYERS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def add_legend(layout, top):
    box = top.bbox().to_dtype(layout.dbu)
    legend = layout.create_cell("legend")
    x = box.right + 6.0
    y = box.top - 4.0
    text = layout.layer(*TEXT_LAYER)
    for name, layer, datatype, _, _ in LAYERS:
        shapes = legend.shapes(layout.layer(layer, datatype))
        shapes.insert(db.DBox(x, y, x + 4.0, y + 3.0))
        legend.shapes(text).insert(db.DText(name, x + 5.0, y + 1.5))
        y -= 5.0
    top.insert(db.DCellInstArray(legend.cell_index(), db.DTrans()))


def add_scale(view, box):
    length = 20.0
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 4.0)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - 4.0)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:.0f} um"
    view.insert_annotation(ruler)


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.bbox().to_dtype(layout.dbu)
    add_legend(layout, top)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2.5")
    view.set_config("ruler-color", "#000000")
    index = view.show_layout(layout, False)
    view.clear_layers()
    labels = [("text", *TEXT_LAYER, "#000000", 1)] + [("label", *pair, "#000000", 1) for pair in LABEL_LAYERS]
    for name, layer, datatype, color, pattern in LAYERS + labels:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    add_scale(view, box)
    view.zoom_box(top.bbox().to_dtype(layout.dbu).enlarged(4.0, 8.0))
    view.save_image_with_options(png, 1200, 760, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
