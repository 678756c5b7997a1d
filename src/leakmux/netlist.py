"""CDL reader"""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "N", "sg13_lv_pmos": "P"}
SUPPLIES = ("VDD", "VSS")

# sizes in um; a bare number is in metres, as SPICE reads it
UNITS = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "N" or "P"
    drain: str
    gate: str
    source: str
    bulk: str
    width: float         # um, all fingers together
    length: float        # um
    fingers: int = 1


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    directions: dict
    devices: tuple
    path: str

    def row(self, kind):
        return [device for device in self.devices if device.kind == kind]

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES]


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in UNITS:
        raise NetlistError(f"{where}: cannot read the size {text!r}")
    return round(float(match.group(1)) * UNITS[match.group(2).lower()], 6)


def read_cdl(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic {path} not found")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (number, lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    name = ports = None
    directions = {}
    devices = []
    ended = False
    for number, line in lines:
        where = f"{path}:{number}"
        text = line.strip()
        upper = text.upper()
        if upper.startswith("*.PININFO"):
            for item in text.split()[1:]:
                pin, _, direction = item.partition(":")
                directions[pin] = direction
            continue
        if not text or text.startswith("*"):
            continue
        if upper.startswith(".SUBCKT"):
            if name is not None:
                raise NetlistError(f"{where}: a second .SUBCKT; one cell a file")
            fields = text.split()
            if len(fields) < 3:
                raise NetlistError(f"{where}: .SUBCKT without ports")
            name, ports = fields[1], tuple(fields[2:])
            continue
        if upper.startswith(".ENDS"):
            ended = True
            continue
        if name is None or ended:
            raise NetlistError(f"{where}: line outside the .SUBCKT: {text!r}")
        if upper[0] != "M":
            raise NetlistError(f"{where}: only MOS devices are drawn, not {text!r}")
        fields = text.split()
        if len(fields) < 6:
            raise NetlistError(f"{where}: MOS line needs four nets and a model: {text!r}")
        label, drain, gate, source, bulk, model = fields[:6]
        if model not in MODELS:
            raise NetlistError(f"{where}: unknown device model {model!r}")
        params = {}
        for item in fields[6:]:
            key, sep, value = item.partition("=")
            if not sep:
                raise NetlistError(f"{where}: cannot read the parameter {item!r}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {label} has no {key}")
        if params.get("m", "1") not in ("1", "1.0"):
            raise NetlistError(f"{where}: {label} has m={params['m']}; write parallel devices as fingers (ng)")
        fingers = params.get("ng", "1")
        if not re.fullmatch(r"[1-9][0-9]*", fingers):
            raise NetlistError(f"{where}: {label} has ng={fingers}, not a whole number of fingers")
        kind = MODELS[model]
        if bulk != ("VSS" if kind == "N" else "VDD"):
            raise NetlistError(f"{where}: {label} bulk must be on its rail, not {bulk}")
        devices.append(Device(label, kind, drain, gate, source, bulk,
                              _length(params["w"], where), _length(params["l"], where), int(fingers)))

    if name is None:
        raise NetlistError(f"{path}: no .SUBCKT")
    if not ended:
        raise NetlistError(f"{path}: .SUBCKT {name} has no .ENDS")
    if cell and name != cell:
        raise NetlistError(f"{path}: holds {name}, not {cell}")
    if not devices:
        raise NetlistError(f"{path}: {name} has no devices")
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{path}: {name} has no {supply} port")
    used = {net for device in devices for net in (device.drain, device.gate, device.source)}
    for port in ports:
        if port not in used and port not in SUPPLIES:
            raise NetlistError(f"{path}: port {port} is not connected to any device")
    for port in ports:
        if port not in SUPPLIES and directions.get(port) not in ("I", "O", "B"):
            raise NetlistError(f"{path}: port {port} has no direction (I, O or B) in a *.PININFO line")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: device names repeat")
    return Cell(name, ports, directions, tuple(devices), str(path))
