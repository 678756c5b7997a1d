"""Layout primitives"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None
    tag: str = None

    def moved(self, dx):
        return Shape(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.net, self.tag)


def box(layer, cx, cy, half_x, half_y, net=None, tag=None):
    return Shape(layer, cx - half_x, cy - half_y, cx + half_x, cy + half_y, net, tag)


def metal_pad(rules, x, y, net, vertical=False):
    """Metal1 over a contact with M1.c1 endcaps along the wire, M1.c at the sides"""
    half = rules.Cnt.a / 2
    if vertical:
        return box("Metal1", x, y, half + rules.M1.c, half + rules.M1.c1, net, "pad")
    return box("Metal1", x, y, half + rules.M1.c1, half + rules.M1.c, net, "pad")


def diffusion_contact(rules, x, y, net, vertical=False):
    """Cont on Activ with its Metal1 pad"""
    half = rules.Cnt.a / 2
    return [box("Cont", x, y, half, half, net, "diffusion"), metal_pad(rules, x, y, net, vertical)]


def poly_contact(rules, x, y, net, vertical=False):
    """Cont on a GatPoly pad with its Metal1 pad"""
    half = rules.Cnt.a / 2
    return [box("Cont", x, y, half, half, net, "poly"),
            box("GatPoly", x, y, half + rules.Cnt.d, half + rules.Cnt.d, net, "pad"),
            metal_pad(rules, x, y, net, vertical)]


def gate_line(rules, x, length, y0, y1, net):
    return Shape("GatPoly", x - length / 2, y0, x + length / 2, y1, net, "gate")


def tap_strip(rules, width, rail):
    """Activ under a rail with contacts on the site pitch; VSS gets pSD"""
    t = rules.template
    y = t["vss_y"] if rail == "VSS" else t["vdd_y"]
    shapes = [Shape("Activ", 0, y - t["tap_half_height"], width, y + t["tap_half_height"], rail, "tap"),
              Shape("Metal1", 0, y - t["rail_width"] / 2, width, y + t["rail_width"] / 2, rail, "rail")]
    half = rules.Cnt.a / 2
    x = t["tap_contact_offset"] + half
    while x + half <= width - (t["tap_contact_offset"] - rules.Cnt.b / 2) + 1e-9:
        shapes.append(box("Cont", x, y, half, half, rail, "tap"))
        x = round(x + t["tap_contact_pitch"], 4)
    if rail == "VSS":
        shapes.append(Shape("pSD", -t["psd_overhang"], y - t["psd_tap_half_height"],
                            width + t["psd_overhang"], y + t["psd_tap_half_height"], None, "implant"))
    return shapes


def wells(rules, width):
    t = rules.template
    return [Shape("NWell", -t["nwell_overhang"], t["nwell_bottom"], width + t["nwell_overhang"], t["nwell_top"]),
            Shape("pSD", -t["psd_overhang"], t["psd_bottom"], width + t["psd_overhang"], t["psd_top"])]


def outline(rules, width):
    return Shape("prBoundary", 0, 0, width, rules.height)
