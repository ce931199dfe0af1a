import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, "#9cc89c", 1),
    ("diff", 65, 20, "#20a020", 2),
    ("poly", 66, 20, "#d02020", 2),
    ("li1", 67, 20, "#a050e0", 5),
    ("met1", 68, 20, "#2060ff", 5),
    ("met2", 69, 20, "#e040c0", 7),
    ("met3", 70, 20, "#20c0c0", 8),
    ("met4", 71, 20, "#806000", 9),
    ("met5", 72, 20, "#f0a000", 10),
]
LEGEND_LAYER = (255, 0)


def add_legend(layout, top, box):
    legend = layout.create_cell("legend")
    text = layout.layer(*LEGEND_LAYER)
    step = box.height() / 14.0
    x = box.right + step
    y = box.top - step
    for name, layer, datatype, _, _ in LAYERS:
        legend.shapes(layout.layer(layer, datatype)).insert(db.DBox(x, y, x + step, y + 0.7 * step))
        legend.shapes(text).insert(db.DText(name, x + 1.3 * step, y + 0.35 * step))
        y -= 1.4 * step
    top.insert(db.DCellInstArray(legend.cell_index(), db.DTrans()))


def add_scale(view, box):
    length = 10.0 * round(box.width() / 40.0)
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 0.04 * box.height())
    ruler.p2 = db.DPoint(box.left + length, box.bottom - 0.04 * box.height())
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:.0f} um"
    view.insert_annotation(ruler)


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    add_legend(layout, top, box)

    # cell pin labels are left out because thousands of them hide the drawing
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", f"{0.03 * box.height():.1f}")
    view.set_config("ruler-color", "#000000")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS + [("legend", *LEGEND_LAYER, "#000000", 1)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    add_scale(view, box)
    view.zoom_box(top.dbbox().enlarged(0.03 * box.width(), 0.08 * box.height()))
    view.save_image_with_options(png, 1000, 800, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
