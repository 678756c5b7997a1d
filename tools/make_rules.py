#!/usr/bin/env python3
"""Rule table generator"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import gdstk

RULES = {
    "NW": ["c", "d"],
    "Act": ["a", "b", "c"],
    "Gat": ["a", "b", "c", "d"],
    "pSD": ["c", "d", "j"],
    "Cnt": ["a", "b", "c", "d", "e", "f"],
    "M1": ["a", "b", "c", "c1", "d", "e", "e_w"],
    "V1": ["a", "c", "c1"],
}

LAYERS = {
    "Activ": "activ_drw",
    "GatPoly": "gatpoly_drw",
    "Cont": "cont_drw",
    "Metal1": "metal1_drw",
    "Metal1_pin": "metal1_pin",
    "Metal1_text": "metal1_text",
    "pSD": "psd_drw",
    "NWell": "nwell_drw",
}

TEMPLATE_CELLS = ("sg13g2_inv_1", "sg13g2_mux2_1")


class KitError(RuntimeError):
    pass


def kit_paths(pdk_root, kit="ihp-sg13g2"):
    base = Path(pdk_root) / kit
    if not base.is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT {pdk_root}")
    paths = {
        "json": base / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layers": base / "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
        "gds": base / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "lef": base / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "tech_lef": base / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    return paths


def read_rule_values(json_path):
    data = json.loads(Path(json_path).read_text())
    values = data["drc_rules"]
    table = {"grid": float(values["grid"])}
    for group, names in RULES.items():
        table[group] = {}
        for name in names:
            key = f"{group}_{name}"
            if key not in values:
                raise KitError(f"rule {group}.{name} missing from {json_path}")
            table[group][name] = float(values[key])
    return table


def read_layers(drc_path):
    text = Path(drc_path).read_text()
    layers = {}
    for name, variable in LAYERS.items():
        match = re.search(rf"^{variable}\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M)
        if not match:
            raise KitError(f"layer {variable} missing from {drc_path}")
        layers[name] = [int(match.group(1)), int(match.group(2))]
    return layers


def read_lef_pitches(tech_lef):
    text = Path(tech_lef).read_text()
    pitches = {}
    for layer in ("Metal1", "Metal2"):
        match = re.search(rf"LAYER {layer}\s.*?PITCH\s+([\d.]+)", text, re.S)
        if not match:
            raise KitError(f"no PITCH for {layer} in {tech_lef}")
        pitches[layer] = float(match.group(1))
    return pitches


def read_lef_sizes(lef):
    sizes = {}
    for match in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", Path(lef).read_text(), re.S):
        sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not sizes:
        raise KitError(f"no MACRO SIZE in {lef}")
    return sizes


def boxes(cell, layer):
    out = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == tuple(layer):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            out.append(tuple(round(v, 4) for v in (x0, y0, x1, y1)))
    return out


def measure_template(gds_path, layers, sizes, pitches):
    library = gdstk.read_gds(str(gds_path))
    cells = {cell.name: cell for cell in library.cells}
    measured = []
    for name in TEMPLATE_CELLS:
        if name not in cells:
            raise KitError(f"template cell {name} missing from {gds_path}")
        cell = cells[name]
        width, height = sizes[name]
        active = boxes(cell, layers["Activ"])
        taps = [b for b in active if b[0] == 0 and abs(b[2] - width) < 1e-6]
        devices = [b for b in active if b not in taps]
        pins = boxes(cell, layers["Metal1_pin"])
        rails = [b for b in pins if b[0] == 0 and abs(b[2] - width) < 1e-6]
        well = boxes(cell, layers["NWell"])
        implant = boxes(cell, layers["pSD"])
        contacts = boxes(cell, layers["Cont"])
        outline = [(p.layer, p.datatype) for p in cell.polygons if p.layer == 189]
        if len(taps) != 2 or len(rails) != 2 or len(well) != 1 or len(implant) != 2 or len(outline) != 1:
            raise KitError(f"{name}: template shapes not as expected")
        taps.sort(key=lambda b: b[1])
        rails.sort(key=lambda b: b[1])
        implant.sort(key=lambda b: b[1])
        tap_contacts = sorted({c[0] for c in contacts if c[1] < 0 < c[3]})
        nmos = [b for b in devices if b[3] < well[0][1]]
        pmos = [b for b in devices if b[1] > well[0][1]]
        measured.append({
            "height": height,
            "rail_width": round(rails[0][3] - rails[0][1], 4),
            "vss_y": round((rails[0][1] + rails[0][3]) / 2, 4),
            "vdd_y": round((rails[1][1] + rails[1][3]) / 2, 4),
            "tap_half_height": round((taps[0][3] - taps[0][1]) / 2, 4),
            "tap_contact_offset": tap_contacts[0],
            "tap_contact_pitch": round(tap_contacts[1] - tap_contacts[0], 4),
            "nwell_bottom": well[0][1],
            "nwell_top": well[0][3],
            "nwell_overhang": round(-well[0][0], 4),
            "psd_tap_half_height": round((implant[0][3] - implant[0][1]) / 2, 4),
            "psd_bottom": implant[1][1],
            "psd_top": implant[1][3],
            "psd_overhang": round(-implant[1][0], 4),
            "nmos_bottom": min(b[1] for b in nmos),
            "pmos_top": max(b[3] for b in pmos),
            "outline": list(outline[0]),
        })
    template = {}
    for key in measured[0]:
        values = [m[key] for m in measured]
        if key == "pmos_top":
            template[key] = min(values)
        elif key == "nmos_bottom":
            template[key] = max(values)
        elif any(v != values[0] for v in values):
            raise KitError(f"template value {key} differs between {TEMPLATE_CELLS}: {values}")
        else:
            template[key] = values[0]

    # site and tracks from the tech LEF; every kit cell must sit on the site
    site = pitches["Metal2"]
    for name, (width, height) in sizes.items():
        if name.startswith("sg13g2_") and abs(width / site - round(width / site)) > 1e-6:
            raise KitError(f"{name} width {width} is not a multiple of the site {site}")
    template["site"] = site
    template["m1_pitch"] = pitches["Metal1"]
    template["m2_pitch"] = pitches["Metal2"]
    return template


def render(values, layers, template, kit):
    lines = [
        "# Generated by tools/make_rules.py from the KLayout DRC rule values and sg13g2_stdcell of "
        f"{kit}; do not edit.",
        "",
        "[source]",
        f'kit = "{kit}"',
        f"grid = {values['grid']}",
        "",
    ]
    for group in RULES:
        lines.append(f"[rules.{group}]")
        for name, value in values[group].items():
            lines.append(f"{name} = {value}")
        lines.append("")
    lines.append("[template]")
    for key, value in template.items():
        lines.append(f"{key} = {json.dumps(value)}")
    lines.append("")
    lines.append("[layers]")
    for name, pair in layers.items():
        lines.append(f"{name} = {json.dumps(pair)}")
    lines.append(f"prBoundary = {json.dumps(template['outline'])}")
    return "\n".join(lines) + "\n"


def build(pdk_root, kit="ihp-sg13g2"):
    paths = kit_paths(pdk_root, kit)
    values = read_rule_values(paths["json"])
    layers = read_layers(paths["layers"])
    sizes = read_lef_sizes(paths["lef"])
    pitches = read_lef_pitches(paths["tech_lef"])
    template = measure_template(paths["gds"], layers, sizes, pitches)
    return render(values, layers, template, kit)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write tech/sg13g2_rules.toml from the kit")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.toml"))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("make_rules: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        text = build(pdk_root, args.kit)
    except KitError as error:
        print(f"make_rules: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"make_rules: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
