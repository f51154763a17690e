# ----------------------------------------------------------------------
# lef.py   LEF abstract writer
# ----------------------------------------------------------------------

from brasc.layout import sky130
from brasc.layout.shapes import CellError


def _um(nm):
    return f"{nm / 1000:.3f}"


def _rect(rect):
    return f"RECT {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)} ;"


def text(cell, header):
    x0, y0, x1, y1 = cell.bbox()
    if (x0, y0) != (0, 0):
        raise CellError(f"cell {cell.name}: bounding box starts at ({x0}, {y0}), not the origin")
    lines = [
        f"# {header}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(x1)} BY {_um(y1)} ;",
    ]

    # pins, each with its labelled shape
    for pin in cell.pins:
        lines += [
            f"  PIN {pin.net}",
            f"    DIRECTION {pin.direction.upper()} ;",
            f"    USE {pin.use.upper()} ;",
            "    PORT",
            f"      LAYER {sky130.layer(pin.rect.layer).lef} ;",
            f"        {_rect(pin.rect)}",
            "    END",
            f"  END {pin.net}",
        ]

    # every other metal shape is an obstruction
    pin_rects = {pin.rect for pin in cell.pins}
    lines.append("  OBS")
    for metal in sky130.METALS:
        shapes = [rect for rect in cell.flat_rects() if rect.layer == metal and rect not in pin_rects]
        if shapes:
            lines.append(f"    LAYER {sky130.layer(metal).lef} ;")
            lines += [f"      {_rect(rect)}" for rect in sorted(set(shapes), key=lambda r: r.box)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(cell, path, header):
    with open(path, "w") as handle:
        handle.write(text(cell, header))
