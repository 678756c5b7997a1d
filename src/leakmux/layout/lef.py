"""GDS and LEF writers"""

import datetime

import gdstk

from leakmux.netlist import SUPPLIES

TIMESTAMP = datetime.datetime(2000, 1, 1)
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def write_gds(rules, layout, path):
    library = gdstk.Library("leakmux", unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for shape in sorted(layout.shapes, key=lambda s: (s.layer, s.x0, s.y0, s.x1, s.y1, s.net or "")):
        layer, datatype = rules.layer(shape.layer)
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    pin_layer = rules.layer("Metal1_pin")
    text_layer = rules.layer("Metal1_text")
    for net, shape in sorted(pin_shapes(rules, layout).items()):
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=pin_layer[0], datatype=pin_layer[1]))
        cell.add(gdstk.Label(net, ((shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2),
                             layer=text_layer[0], texttype=text_layer[1]))
    library.write_gds(str(path), timestamp=TIMESTAMP)


def pin_shapes(rules, layout):
    pins = dict(layout.pins)
    for shape in layout.shapes:
        if shape.tag == "rail":
            pins[shape.net] = shape
    return pins


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def write_lef(rules, layout, path):
    metal = {}
    for shape in layout.shapes:
        if shape.layer == "Metal1":
            metal.setdefault(shape.net, set()).add((shape.x0, shape.y0, shape.x1, shape.y1))
    lines = [
        f"# {layout.name}: written by leakmux.layout.lef from the generated layout",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {layout.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {layout.name} 0 0 ;",
        f"  SIZE {number(layout.width)} BY {number(rules.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for net in layout.ports:
        if net not in metal:
            raise ValueError(f"{layout.name}: port {net} has no Metal1")
        if net in SUPPLIES:
            direction, use = "INOUT", "POWER" if net == "VDD" else "GROUND"
        else:
            direction = DIRECTIONS.get(layout.directions.get(net, "I"), "INPUT")
            use = "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for x0, y0, x1, y1 in sorted(metal[net]):
            lines.append(f"        RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;")
        lines += ["    END", f"  END {net}"]
    obstruction = sorted(r for net, rects in metal.items() if net not in layout.pins and net not in SUPPLIES for r in rects)
    if obstruction:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for x0, y0, x1, y1 in obstruction:
            lines.append(f"      RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;")
        lines.append("  END")
    lines += [f"END {layout.name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
