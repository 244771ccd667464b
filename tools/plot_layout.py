#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  picture of the drawn core with its device rows
# ---------------------------------------------------------------------------
"""Render qvco_core's GDS to PNG through KLayout, labels hidden, rows marked.

    plot_layout.py GDS PNG [WIDTH HEIGHT]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                "libs.tech", "klayout", "tech", "sg13g2.lyp")
TEXT_DATATYPE = 25
SIZE          = (640, 800)
LABEL_MARGIN  = 62.0
SCALE_MARGIN  = 16.0
PAD           = 0.8
MARK_COLOUR   = "#ffffff"

# Rows of qvco_osc from the bottom up, as layout/qvco_core.py places them,
# each with the PCell that every device of the row is made from. Rows of
# one name are outlined together.
OSCILLATOR_ROWS = (
    ("bank drivers N", "nmos"),
    ("bank drivers P", "pmos"),
    ("resistors",      "rppd"),
    ("tails",          "pmos"),
    ("PMOS pairs",     "pmos"),
    ("NMOS pairs",     "nmos"),
    ("bank switches",  "nmos"),
    ("varactors",      "pmos"),
    ("varactors",      "pmos"),
    ("varactors",      "pmos"),
    ("varactors",      "pmos"),
    ("varactor caps",  "cmim"),
    ("bank caps",      "cmim"),
    ("bank caps",      "cmim"),
    ("bank caps",      "cmim"),
    ("coupling caps",  "cmim"),
    ("gate caps",      "cmim"),
    ("fixed cap",      "cmim"),
)
TOP_ROWS = (("enable inverter", ("nmos", "pmos")),)
TIES     = ("ptap1", "ntap1")


# ---------------------------------------------------------------------------
# Rows from the placed devices
# ---------------------------------------------------------------------------

def device_rows(cell, expected, owner):
    """Bounding box of each named row of cell, from the device instances
    that share one y, checked against the expected PCell of each row."""
    by_y = {}
    for instance in cell.each_inst():
        kind = instance.cell.name.split("_")[0]
        if kind in TIES or instance.cell.name == "qvco_osc":
            continue
        y = round(instance.dcplx_trans.disp.y, 3)
        by_y.setdefault(y, []).append((kind, instance.dbbox()))
    if len(by_y) != len(expected):
        raise ValueError(f"{owner} holds {len(by_y)} rows of devices, {len(expected)} are named here; "
                         "the row list must follow layout/qvco_core.py")

    rows = {}
    for (name, kinds), y in zip(expected, sorted(by_y)):
        kinds = (kinds,) if isinstance(kinds, str) else kinds
        found = {kind for kind, _ in by_y[y]}
        if not found <= set(kinds):
            raise ValueError(f"row {name} of {owner} at y = {y} um holds {', '.join(sorted(found))}, "
                             f"expected {', '.join(kinds)}")
        box = rows.get(name, db.DBox())
        for _, instance_box in by_y[y]:
            box += instance_box
        rows[name] = box
    return rows


def marked_rows(layout):
    """Row boxes in top-cell coordinates: both oscillators and the top cell's own."""
    top = layout.cell("qvco_core")
    oscillator = layout.cell("qvco_osc")
    if top is None or oscillator is None:
        raise ValueError("the GDS holds no qvco_core with qvco_osc inside")
    inner = device_rows(oscillator, OSCILLATOR_ROWS, "qvco_osc")
    placements = [instance.dcplx_trans for instance in top.each_inst() if instance.cell.name == "qvco_osc"]
    if len(placements) != 2:
        raise ValueError(f"qvco_core places qvco_osc {len(placements)} times, expected 2")

    # I first, so that its rows carry the labels
    placements.sort(key=lambda trans: (trans * inner["tails"]).left)
    marks = []
    for index, trans in enumerate(placements):
        for name, box in inner.items():
            marks.append((name if index == 0 else "", trans * box))
    marks += list(device_rows(top, TOP_ROWS, "qvco_core").items())
    return marks


# ---------------------------------------------------------------------------
# View
# ---------------------------------------------------------------------------

def label_layers(layout):
    """Layers of text purpose, and layers that hold nothing but text."""
    hidden = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts = shapes = 0
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    texts += 1
                else:
                    shapes += 1
        if info.datatype == TEXT_DATATYPE or (texts and not shapes):
            hidden.add((info.layer, info.datatype))
    return hidden


def outline(view, box, text, margin):
    """Box around a row, and its label in the margin at x = margin with a
    leader to the box."""
    mark = lay.Annotation()
    mark.p1 = box.p1
    mark.p2 = box.p2
    mark.style = lay.Annotation.StyleLine
    mark.outline = lay.Annotation.OutlineBox
    mark.fmt = mark.fmt_x = mark.fmt_y = ""
    view.insert_annotation(mark)
    if text:
        tag = lay.Annotation()
        tag.p1 = db.DPoint(margin, box.center().y)
        tag.p2 = db.DPoint(box.left, box.center().y)
        tag.style = lay.Annotation.StyleLine
        tag.outline = lay.Annotation.OutlineDiag
        tag.fmt = text
        tag.fmt_x = tag.fmt_y = ""
        tag.main_position = lay.Annotation.PositionP1
        tag.main_xalign = lay.Annotation.AlignLeft
        tag.main_yalign = lay.Annotation.AlignBottom
        view.insert_annotation(tag)


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    gds, png = sys.argv[1:3]
    width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) == 5 else SIZE
    for path in (gds, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} not found")

    layout = db.Layout()
    layout.read(gds)
    try:
        marks = marked_rows(layout)
    except ValueError as error:
        sys.exit(f"plot_layout: {error}")
    hidden = label_layers(layout)

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # PCells also put text on drawn layers, so text is switched off as a whole
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in hidden:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    cell = view.active_cellview().cell.dbbox()
    # room on the left for labels and below for the scale bar
    area = db.DBox(cell.left - LABEL_MARGIN, cell.bottom - SCALE_MARGIN, cell.right + 4.0, cell.top + 4.0)
    view.set_config("ruler-color", MARK_COLOUR)
    for text, box in marks:
        outline(view, box.enlarged(PAD, PAD), text, area.left + 2.0)

    view.zoom_box(area)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
