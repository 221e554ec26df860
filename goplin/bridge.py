# ----------------------------------------------------------------------------
# bridge.py  Copy of gdstk cells into klayout.db layouts
# ----------------------------------------------------------------------------

import klayout.db as db


def copy_gdstk_cell(source, layout, kit=None):
    """Copy a flat gdstk cell into layout under its own name, keeping layers, datatypes and labels."""
    if layout.has_cell(source.name):
        raise ValueError(f"cell {source.name} is in the layout already")
    target = layout.create_cell(source.name)
    scale = 1.0 / layout.dbu
    for polygon in source.polygons:
        points = [db.Point(round(x * scale), round(y * scale)) for x, y in polygon.points]
        layer = layout.layer(polygon.layer, polygon.datatype)
        target.shapes(layer).insert(db.Polygon(points))
    for label in source.labels:
        layer = layout.layer(label.layer, label.texttype)
        x, y = label.origin
        target.shapes(layer).insert(db.Text(label.text, db.Trans(round(x * scale), round(y * scale))))
    if source.references:
        raise ValueError(f"cell {source.name} holds references; only flat cells are copied")
    return target
