"""Rule table"""

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import MappingProxyType

from leakmux import ROOT

DEFAULT_TABLE = ROOT / "tech" / "sg13g2_rules.toml"


class RuleError(ValueError):
    pass


class Group:
    """Read-only rule group, so that rules.M1.b reads as the kit's name M1.b"""

    def __init__(self, name, values):
        object.__setattr__(self, "_name", name)
        object.__setattr__(self, "_values", MappingProxyType(dict(values)))

    def __getattr__(self, key):
        try:
            return self._values[key]
        except KeyError:
            raise RuleError(f"rule {self._name}.{key} is not in the rule table") from None

    def __setattr__(self, key, value):
        raise AttributeError("the rule table is frozen")

    def items(self):
        return self._values.items()


@dataclass(frozen=True)
class RuleTable:
    kit: str
    grid: float
    groups: MappingProxyType
    template: MappingProxyType
    layers: MappingProxyType
    source: str = field(default="", compare=False)

    def __getattr__(self, name):
        groups = object.__getattribute__(self, "groups")
        if name in groups:
            return groups[name]
        raise AttributeError(name)

    def value(self, name):
        group, key = name.split(".", 1)
        return getattr(self.groups[group], key)

    def with_rule(self, name, value):
        """A copy with one rule changed, for the tests that cut a rule"""
        group, key = name.split(".", 1)
        if group not in self.groups or key not in dict(self.groups[group].items()):
            raise RuleError(f"rule {name} is not in the rule table")
        values = dict(self.groups[group].items())
        values[key] = value
        groups = dict(self.groups)
        groups[group] = Group(group, values)
        return replace(self, groups=MappingProxyType(groups))

    # grid
    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 4)

    def snap_up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 4)

    def layer(self, name):
        return tuple(self.layers[name])

    # derived template values
    @property
    def height(self):
        return self.template["height"]

    @property
    def site(self):
        return self.template["site"]

    def rail_edges(self):
        """Inner edges of the VSS and VDD rails"""
        half = self.template["rail_width"] / 2
        return self.template["vss_y"] + half, self.template["vdd_y"] - half

    def tracks(self):
        """Metal1 tracks on the 0.42 um grid that keep M1.b and M1.e from both rails"""
        t = self.template
        pitch = t["m1_pitch"]
        bottom, top = self.rail_edges()
        wide = t["rail_width"] > self.M1.e_w
        clearance = self.M1.e if wide else self.M1.b
        half = self.M1.a / 2
        legal = []
        for k in range(1, int(round(t["height"] / pitch))):
            y = round(k * pitch, 4)
            if y - half - bottom >= clearance - 1e-9 and top - (y + half) >= clearance - 1e-9:
                legal.append(y)
        return tuple(legal)

    def rows(self):
        """Inner Metal1 rows at the pitch M1.a + M1.b, down from the PMOS diffusion's top edge"""
        pitch = round(self.M1.a + self.M1.b, 4)
        bottom, top = self.rail_edges()
        clearance = self.M1.e if self.template["rail_width"] > self.M1.e_w else self.M1.b
        half = self.M1.a / 2
        rows = []
        y = self.template["pmos_top"]
        while y - half - bottom >= clearance - 1e-9:
            if top - (y + half) >= clearance - 1e-9:
                rows.append(y)
            y = round(y - pitch, 4)
        return tuple(reversed(rows))

    def nmos_top_limit(self):
        """Highest NMOS diffusion edge: NW.d below the well"""
        return round(self.template["nwell_bottom"] - self.NW.d, 4)

    def pmos_bottom_limit(self):
        """Lowest PMOS diffusion edge: NW.c inside the well"""
        return round(self.template["nwell_bottom"] + self.NW.c, 4)

    def gate_contact_band(self):
        """Range in y for a contact on GatPoly between the rows (Cnt.e from both)"""
        return (round(self.nmos_top_limit() + self.Cnt.e, 4),
                round(self.pmos_bottom_limit() - self.Cnt.e, 4))


def load(path=None, kit="ihp-sg13g2"):
    path = Path(path) if path else DEFAULT_TABLE
    if not path.is_file():
        raise RuleError(f"rule table {path} not found (run tools/make_rules.py)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} is not valid TOML: {error}") from None
    try:
        table_kit = data["source"]["kit"]
        grid = float(data["source"]["grid"])
        groups = {name: Group(name, values) for name, values in data["rules"].items()}
        template = MappingProxyType(dict(data["template"]))
        layers = MappingProxyType({k: tuple(v) for k, v in data["layers"].items()})
    except (KeyError, TypeError, ValueError) as error:
        raise RuleError(f"rule table {path} is incomplete: {error}") from None
    if table_kit != kit:
        raise RuleError(f"rule table {path} is for kit {table_kit!r}, not {kit!r}")
    return RuleTable(kit=table_kit, grid=grid, groups=MappingProxyType(groups),
                     template=template, layers=layers, source=str(path))
