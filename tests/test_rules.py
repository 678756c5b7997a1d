"""Rule table tests"""

import importlib.util
import json
import os
import re
import tomllib
from pathlib import Path

import gdstk
import pytest

from leakmux import cli
from leakmux import ROOT
from leakmux import rules as rule_table
from leakmux.layout import draw, lef

TABLE = ROOT / "tech" / "sg13g2_rules.toml"
CASES = ROOT / "tests" / "cases" / "rules"
KIT = "ihp-sg13g2"
DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TEMPLATE_CELLS = ("sg13g2_inv_1", "sg13g2_mux2_1")
TOLERANCE = 1e-6

# Read the committed table once, for the parameter lists
TABLE_DATA = tomllib.loads(TABLE.read_text())
RULE_NAMES = [f"{group}.{name}" for group, values in TABLE_DATA["rules"].items() for name in values]


def load_make_rules():
    spec = importlib.util.spec_from_file_location("make_rules", ROOT / "tools" / "make_rules.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_rules = load_make_rules()


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    return repr(value)


def write_table(data, path):
    """Write the nested dictionaries of a rule table back as TOML"""
    lines = []

    def section(name, values):
        scalars = {k: v for k, v in values.items() if not isinstance(v, dict)}
        if scalars or not values:
            lines.append(f"[{name}]")
            lines.extend(f"{key} = {toml_value(value)}" for key, value in scalars.items())
            lines.append("")
        for key, value in values.items():
            if isinstance(value, dict):
                section(f"{name}.{key}", value)

    for name, values in data.items():
        section(name, values)
    path.write_text("\n".join(lines))
    return path


def doctored(tmp_path, change, name="doctored.toml"):
    data = tomllib.loads(TABLE.read_text())
    change(data)
    return write_table(data, tmp_path / name)


def table_mismatches(table, drc_rules):
    """Every rule value and the grid of a parsed table against the deck's default JSON"""
    problems = []
    if not table.get("rules"):
        problems.append("the table holds no [rules] groups")
    kit_grid = float(drc_rules["grid"])
    if abs(table["source"]["grid"] - kit_grid) > TOLERANCE:
        problems.append(f"grid = {table['source']['grid']} in the table, {kit_grid} in the kit")
    for group, values in table.get("rules", {}).items():
        for name, value in values.items():
            key = f"{group}_{name}"
            if key not in drc_rules:
                problems.append(f"{group}.{name} is not in the kit's JSON")
            elif abs(value - float(drc_rules[key])) > TOLERANCE:
                problems.append(f"{group}.{name} = {value} in the table, {drc_rules[key]} in the kit")
    return problems


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the rule table tests read the kit under $PDK_ROOT/ihp-sg13g2")
    if not (Path(root) / KIT).is_dir():
        pytest.fail(f"kit {KIT} not found under PDK_ROOT {root}")
    return Path(root)


def kit_file(pdk_root, relative):
    path = pdk_root / KIT / relative
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


@pytest.fixture(scope="module")
def drc_rules(pdk_root):
    return json.loads(kit_file(pdk_root, DECK_JSON).read_text())["drc_rules"]


# Rule values against the kit

def test_table_matches_kit(drc_rules):
    assert len(RULE_NAMES) >= 25
    assert table_mismatches(TABLE_DATA, drc_rules) == []


@pytest.mark.parametrize("name", RULE_NAMES)
def test_rule_equals_kit(name, drc_rules, rules):
    group, key = name.split(".")
    assert f"{group}_{key}" in drc_rules, f"{name} is not in the kit's JSON"
    assert rules.value(name) == pytest.approx(float(drc_rules[f"{group}_{key}"]), abs=TOLERANCE)


def test_grid_equals_kit(drc_rules, rules):
    assert TABLE_DATA["source"]["grid"] == pytest.approx(float(drc_rules["grid"]), abs=TOLERANCE)
    assert rules.grid == pytest.approx(0.005, abs=TOLERANCE)


@pytest.mark.parametrize("step", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("name", RULE_NAMES)
def test_one_grid_step_is_detected(name, step, drc_rules, tmp_path):
    group, key = name.split(".")

    def change(data):
        data["rules"][group][key] = round(data["rules"][group][key] + step * data["source"]["grid"], 4)

    path = doctored(tmp_path, change)
    problems = table_mismatches(tomllib.loads(path.read_text()), drc_rules)
    assert len(problems) == 1
    assert problems[0].startswith(f"{name} = ")


def test_grid_change_is_detected(drc_rules, tmp_path):
    def change(data):
        data["source"]["grid"] = 0.01

    path = doctored(tmp_path, change)
    problems = table_mismatches(tomllib.loads(path.read_text()), drc_rules)
    assert problems == ["grid = 0.01 in the table, 0.005 in the kit"]


def test_empty_rules_are_detected(drc_rules, tmp_path):
    def change(data):
        data["rules"] = {}

    path = doctored(tmp_path, change)
    assert table_mismatches(tomllib.loads(path.read_text()), drc_rules) == ["the table holds no [rules] groups"]


# Generated file up to date

def test_table_is_current(pdk_root):
    generated = make_rules.build(str(pdk_root), KIT)
    assert generated == TABLE.read_text()


def test_first_line_names_generator():
    first = TABLE.read_text().splitlines()[0]
    assert first.startswith("# Generated by tools/make_rules.py")


# Template measured from the kit

def bounding_boxes(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append(tuple(round(v, 4) for v in (x0, y0, x1, y1)))
    return boxes


def measure(cell):
    outline = bounding_boxes(cell, (189, 4))
    assert len(outline) == 1, f"{cell.name}: {len(outline)} prBoundary shapes"
    left, bottom, right, top = outline[0]
    spanning = lambda box: abs(box[0] - left) < TOLERANCE and abs(box[2] - right) < TOLERANCE

    rails = sorted((b for b in bounding_boxes(cell, (8, 2)) if spanning(b)), key=lambda b: b[1])
    assert len(rails) == 2, f"{cell.name}: {len(rails)} Metal1 pin shapes span the cell"

    well = bounding_boxes(cell, (31, 0))
    assert len(well) == 1, f"{cell.name}: {len(well)} NWell shapes"
    well_bottom = well[0][1]

    implant = bounding_boxes(cell, (14, 0))
    taps = [b for b in implant if b[1] < 0 < b[3]]
    pmos_implant = [b for b in implant if b[1] > 0]
    assert len(taps) == 1 and len(pmos_implant) == 1, f"{cell.name}: pSD shapes {implant}"

    active = [b for b in bounding_boxes(cell, (1, 0)) if not spanning(b)]
    nmos = [b for b in active if b[3] < well_bottom]
    pmos = [b for b in active if b[1] > well_bottom]
    assert nmos and pmos, f"{cell.name}: no device diffusion found"

    return {
        "width": right - left,
        "height": round(top - bottom, 4),
        "rail_widths": [round(b[3] - b[1], 4) for b in rails],
        "vss_y": round((rails[0][1] + rails[0][3]) / 2, 4),
        "vdd_y": round((rails[1][1] + rails[1][3]) / 2, 4),
        "nwell_bottom": well_bottom,
        "nwell_top": well[0][3],
        "nwell_overhang": [round(left - well[0][0], 4), round(well[0][2] - right, 4)],
        "psd_tap": (taps[0][1], taps[0][3]),
        "psd_bottom": pmos_implant[0][1],
        "psd_top": pmos_implant[0][3],
        "psd_overhang": [round(left - b[0], 4) for b in implant] + [round(b[2] - right, 4) for b in implant],
        "nmos_bottom": min(b[1] for b in nmos),
        "pmos_top": max(b[3] for b in pmos),
    }


@pytest.fixture(scope="module")
def kit_cells(pdk_root):
    library = gdstk.read_gds(str(kit_file(pdk_root, STDCELL_GDS)))
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name in TEMPLATE_CELLS if name not in cells]
    assert not missing, f"template cells missing from the kit GDS: {missing}"
    return {name: measure(cells[name]) for name in TEMPLATE_CELLS}


def lef_pitch(text, layer):
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S)
    assert block, f"no LAYER {layer} block in the tech LEF"
    pitch = re.search(r"^\s*PITCH\s+([\d.]+)", block.group(1), re.M)
    assert pitch, f"no PITCH in LAYER {layer} of the tech LEF"
    return float(pitch.group(1))


@pytest.mark.parametrize("cell", TEMPLATE_CELLS)
def test_rails_match_kit(cell, kit_cells):
    measured = kit_cells[cell]
    template = TABLE_DATA["template"]
    assert measured["rail_widths"] == pytest.approx([template["rail_width"]] * 2, abs=TOLERANCE)
    assert measured["vss_y"] == pytest.approx(template["vss_y"], abs=TOLERANCE)
    assert measured["vdd_y"] == pytest.approx(template["vdd_y"], abs=TOLERANCE)
    assert measured["height"] == pytest.approx(template["height"], abs=TOLERANCE)


@pytest.mark.parametrize("cell", TEMPLATE_CELLS)
def test_nwell_matches_kit(cell, kit_cells):
    measured = kit_cells[cell]
    template = TABLE_DATA["template"]
    assert measured["nwell_bottom"] == pytest.approx(template["nwell_bottom"], abs=TOLERANCE)
    assert measured["nwell_top"] == pytest.approx(template["nwell_top"], abs=TOLERANCE)
    assert measured["nwell_overhang"] == pytest.approx([template["nwell_overhang"]] * 2, abs=TOLERANCE)


@pytest.mark.parametrize("cell", TEMPLATE_CELLS)
def test_psd_matches_kit(cell, kit_cells):
    measured = kit_cells[cell]
    template = TABLE_DATA["template"]
    half = template["psd_tap_half_height"]
    assert measured["psd_tap"] == pytest.approx((-half, half), abs=TOLERANCE)
    assert measured["psd_bottom"] == pytest.approx(template["psd_bottom"], abs=TOLERANCE)
    assert measured["psd_top"] == pytest.approx(template["psd_top"], abs=TOLERANCE)
    assert measured["psd_overhang"] == pytest.approx([template["psd_overhang"]] * 4, abs=TOLERANCE)


def test_device_rows_match_kit(kit_cells):
    # The table keeps the narrower of the two cells' rows, so both cells fit inside it
    template = TABLE_DATA["template"]
    nmos = [kit_cells[cell]["nmos_bottom"] for cell in TEMPLATE_CELLS]
    pmos = [kit_cells[cell]["pmos_top"] for cell in TEMPLATE_CELLS]
    assert max(nmos) == pytest.approx(template["nmos_bottom"], abs=TOLERANCE)
    assert min(pmos) == pytest.approx(template["pmos_top"], abs=TOLERANCE)


def test_pitches_match_tech_lef(pdk_root, kit_cells):
    text = kit_file(pdk_root, TECH_LEF).read_text()
    template = TABLE_DATA["template"]
    assert lef_pitch(text, "Metal1") == pytest.approx(template["m1_pitch"], abs=TOLERANCE)
    assert lef_pitch(text, "Metal2") == pytest.approx(template["m2_pitch"], abs=TOLERANCE)
    for cell in TEMPLATE_CELLS:
        sites = kit_cells[cell]["width"] / template["site"]
        assert sites == pytest.approx(round(sites), abs=TOLERANCE), f"{cell} is not a whole number of sites"


# Block tracks and gate-contact band

def test_six_tracks(rules):
    assert rules.tracks() == pytest.approx((0.84, 1.26, 1.68, 2.10, 2.52, 2.94), abs=TOLERANCE)


def test_gate_contact_band(rules):
    assert rules.gate_contact_band() == pytest.approx((1.58, 1.92), abs=TOLERANCE)


def test_m1e_one_step_up_keeps_six_tracks(rules):
    # The tracks at 0.84 and 2.94 are 0.54 from the rail edges, far from M1.e = 0.22
    raised = rules.with_rule("M1.e", round(rules.M1.e + rules.grid, 4))
    assert len(raised.tracks()) == 6


@pytest.mark.parametrize("clearance, expected", [
    (0.54, (0.84, 1.26, 1.68, 2.10, 2.52, 2.94)),
    (0.545, (1.26, 1.68, 2.10, 2.52)),
], ids=["at_limit", "one_step_past"])
def test_m1e_outer_track_limit(rules, clearance, expected):
    assert rules.with_rule("M1.e", clearance).tracks() == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("clearance, expected", [
    (0.12, (0.42, 0.84, 1.26, 1.68, 2.10, 2.52, 2.94, 3.36)),
    (0.125, (0.84, 1.26, 1.68, 2.10, 2.52, 2.94)),
], ids=["at_limit", "one_step_past"])
def test_m1e_rail_track_limit(rules, clearance, expected):
    assert rules.with_rule("M1.e", clearance).tracks() == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("rail_width, count", [(1.08, 6), (1.09, 4)], ids=["at_limit", "one_step_past"])
def test_rail_width_limit(tmp_path, rail_width, count):
    # The rail is centred on its supply line, so two grid steps of width move its edge by one
    def change(data):
        data["template"]["rail_width"] = rail_width

    wide = rule_table.load(doctored(tmp_path, change))
    tracks = wide.tracks()
    assert len(tracks) == count
    assert (0.84 in tracks) == (count == 6)
    assert (2.94 in tracks) == (count == 6)


@pytest.mark.parametrize("wide_width, count", [(0.44, 4), (0.435, 6)], ids=["rail_not_wider", "rail_wider"])
def test_wide_rail_threshold(rules, wide_width, count):
    # M1.e applies only to a line wider than M1.e_w; otherwise M1.b sets the clearance
    doctored_rules = rules.with_rule("M1.b", 0.545).with_rule("M1.e_w", wide_width)
    assert len(doctored_rules.tracks()) == count


@pytest.mark.parametrize("name, step, moves", [
    ("NW.d", -1, (1, 0)),
    ("NW.d", 1, (-1, 0)),
    ("NW.c", -1, (0, -1)),
    ("NW.c", 1, (0, 1)),
    ("Cnt.e", 1, (1, -1)),
], ids=["NW.d_down", "NW.d_up", "NW.c_down", "NW.c_up", "Cnt.e_up"])
def test_band_follows_rules(rules, name, step, moves):
    # The band is measured from the row limits, so a larger NW.d or NW.c leaves more room for it
    low, high = rules.gate_contact_band()
    changed = rules.with_rule(name, round(rules.value(name) + step * rules.grid, 4))
    expected = (low + moves[0] * rules.grid, high + moves[1] * rules.grid)
    assert changed.gate_contact_band() == pytest.approx(expected, abs=TOLERANCE)


def test_band_row_at_limit(rules):
    # Cnt.e = 0.16 puts the band's high edge exactly at the top of the contact on row 1.82
    raised = rules.with_rule("Cnt.e", 0.16)
    at_limit = draw.geometry(raised)
    row = at_limit["rows"][at_limit["band"]]
    print(f"Cnt.e = 0.16: band {raised.gate_contact_band()}, row {row}")
    assert row == pytest.approx(1.82, abs=TOLERANCE)
    assert raised.gate_contact_band()[1] == pytest.approx(row + rules.Cnt.a / 2, abs=TOLERANCE)
    with pytest.raises(draw.LayoutError, match="gate-contact band"):
        draw.geometry(rules.with_rule("Cnt.e", 0.165))


# Metal1 rows inside a cell

EIGHT_ROWS = (0.80, 1.14, 1.48, 1.82, 2.16, 2.50, 2.84, 3.18)


def test_eight_rows(rules):
    rows = rules.rows()
    print("rows", rows)
    assert rows == pytest.approx(EIGHT_ROWS, abs=TOLERANCE)
    pitch = rules.M1.a + rules.M1.b
    assert pitch == pytest.approx(0.34, abs=TOLERANCE)
    assert all(b - a == pytest.approx(pitch, abs=TOLERANCE) for a, b in zip(rows, rows[1:]))
    assert rows[-1] == pytest.approx(rules.template["pmos_top"], abs=TOLERANCE)


def test_one_row_in_the_band(rules):
    low, high = rules.gate_contact_band()
    half = rules.Cnt.a / 2
    inside = [y for y in rules.rows() if low <= y <= high]
    contacts = [y for y in rules.rows() if y - half >= low - TOLERANCE and y + half <= high + TOLERANCE]
    print(f"band {low} to {high}: rows {inside}, contacts {contacts}")
    assert inside == pytest.approx([1.82], abs=TOLERANCE)
    assert contacts == inside
    geo = draw.geometry(rules)
    assert geo["rows"][geo["band"]] == pytest.approx(1.82, abs=TOLERANCE)


@pytest.mark.parametrize("step", [-1, 1], ids=["cut", "raised"])
def test_m1b_step_changes_the_pitch(rules, step):
    changed = rules.with_rule("M1.b", round(rules.M1.b + step * rules.grid, 4))
    rows = changed.rows()
    pitch = round(0.34 + step * rules.grid, 4)
    print(f"M1.b = {changed.M1.b}: rows {rows}")
    assert rows != pytest.approx(rules.rows(), abs=TOLERANCE)
    assert rows[-1] == pytest.approx(rules.template["pmos_top"], abs=TOLERANCE)
    assert all(b - a == pytest.approx(pitch, abs=TOLERANCE) for a, b in zip(rows, rows[1:]))


# One spacing cut changes the GDS
# A small case keeps these three builds short; every rule it draws with is in the table.
SMALL_CELL = "lm_inverter_1"
SMALL_CASES = Path(__file__).parent / "cases" / "generator"

# A cut rule changes a GDS only where it binds: Cnt.f sets the contact pitch beside the wide
# step of lm_widestep_1, while the routing of lm_inverter_1 puts Metal1 side by side there.
CUT_CELLS = {"Cnt.f": "lm_widestep_1", "M1.b": SMALL_CELL}


def write_small(rules, path, cell=SMALL_CELL):
    layout = cli.layout_of(cell, rules, SMALL_CASES)
    lef.write_gds(rules, layout, path)
    return path.read_bytes()


@pytest.fixture(scope="module")
def small_gds(rules, tmp_path_factory):
    return write_small(rules, tmp_path_factory.mktemp("gds") / f"{SMALL_CELL}.gds")


def test_gds_repeats(rules, small_gds, tmp_path):
    again = write_small(rules, tmp_path / f"{SMALL_CELL}.gds")
    assert len(small_gds) > 0
    assert again == small_gds


@pytest.mark.parametrize("name", sorted(CUT_CELLS))
def test_spacing_cut_changes_gds(rules, tmp_path, name):
    cell = CUT_CELLS[name]
    cut = rules.with_rule(name, round(rules.value(name) - rules.grid, 4))
    assert cut.value(name) == pytest.approx(rules.value(name) - 0.005, abs=TOLERANCE)
    before = write_small(rules, tmp_path / f"{cell}.gds", cell)
    after = write_small(cut, tmp_path / f"{cell}_cut.gds", cell)
    assert after != before, f"cutting {name} by one grid step leaves {cell} unchanged"


# Bad inputs

def test_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(rule_table.RuleError, match="absent.toml"):
        rule_table.load(path)


def test_garbled_table():
    path = CASES / "garbled.toml"
    with pytest.raises(rule_table.RuleError, match="not valid TOML") as error:
        rule_table.load(path)
    assert "garbled.toml" in str(error.value)


def test_incomplete_table(tmp_path):
    def change(data):
        del data["template"]

    path = doctored(tmp_path, change)
    with pytest.raises(rule_table.RuleError, match="incomplete") as error:
        rule_table.load(path)
    assert "template" in str(error.value)


def test_table_for_other_kit(tmp_path):
    def change(data):
        data["source"]["kit"] = "nokit"

    path = doctored(tmp_path, change)
    with pytest.raises(rule_table.RuleError, match="nokit"):
        rule_table.load(path)


def test_load_for_other_kit():
    with pytest.raises(rule_table.RuleError, match="nokit"):
        rule_table.load(TABLE, kit="nokit")


def test_rule_not_in_table(rules):
    with pytest.raises(rule_table.RuleError, match="M1.z"):
        rules.with_rule("M1.z", 0.1)
    with pytest.raises(rule_table.RuleError, match="M1.z"):
        rules.M1.z


def test_kit_paths_unknown_kit(pdk_root):
    with pytest.raises(make_rules.KitError, match="nokit"):
        make_rules.kit_paths(str(pdk_root), "nokit")


def test_main_without_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "rules.toml"
    assert make_rules.main(["--out", str(out)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not out.exists()


def test_main_with_empty_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    out = tmp_path / "rules.toml"
    assert make_rules.main(["--out", str(out)]) == 2
    assert KIT in capsys.readouterr().err
    assert not out.exists()


def test_json_missing_rule(pdk_root, tmp_path):
    data = json.loads(kit_file(pdk_root, DECK_JSON).read_text())
    del data["drc_rules"]["Cnt_f"]
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text(json.dumps(data))
    with pytest.raises(make_rules.KitError, match=r"Cnt\.f"):
        make_rules.read_rule_values(path)
