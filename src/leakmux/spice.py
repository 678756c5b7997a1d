"""ngspice runs on the kit's models"""

import math
import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from leakmux import ROOT

KIT = "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "leakmux.limits.toml"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_lib: str
    lib: str

    @property
    def section(self):
        return f"mos_{self.process}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C.lib", "leakmux_tt_1p20V_25C.lib"),
    "ss": Corner("ss", "ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib", "leakmux_ss_1p08V_125C.lib"),
}


def corner(name):
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def check_signoff_corner(name, environment):
    """A command bench's corner against the supply and temperature that signoff gives it"""
    found = corner(name)
    for key, value in (("SIGNOFF_VDD", found.vdd), ("SIGNOFF_TEMP", found.temp)):
        if environment.get(key) and abs(float(environment[key]) - value) > 1e-6:
            raise SpiceError(f"corner {name} has {key[8:].lower()} {value:g}, but {key} is {environment[key]}")
    return found


def block_phase(name, environment, limits=LIMITS):
    """Half the corner's prbs_clock_ns, the high or low phase of the block's clock: signoff's parameter,
    else the locked limits'"""
    if environment.get("SIGNOFF_PRBS_CLOCK_NS"):
        return float(environment["SIGNOFF_PRBS_CLOCK_NS"]) / 2
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {limits}: {error}") from None
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            clock = entry.get("params", {}).get("prbs_clock_ns")
            if clock is None:
                raise SpiceError(f"{limits}: corner {name} has no prbs_clock_ns")
            return float(clock) / 2
    raise SpiceError(f"{limits} has no corner {name}")


# kit files

def kit_root(pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    base = Path(root) / kit
    if not base.is_dir():
        raise SpiceError(f"kit {kit} not found under {root}")
    return base


def kit_file(*parts, pdk_root=None, kit=KIT):
    path = kit_root(pdk_root, kit).joinpath(*parts)
    if not path.exists():
        raise SpiceError(f"kit file missing: {path}")
    return path


def kit_liberty(corner_name, pdk_root=None, kit=KIT):
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", corner(corner_name).kit_lib, pdk_root=pdk_root, kit=kit)


def model_lines(corner_name, pdk_root=None, kit=KIT):
    models = kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib", pdk_root=pdk_root, kit=kit)
    section = corner(corner_name).section
    if not re.search(rf"^\s*\.lib\s+{section}\b", models.read_text(), re.M | re.I):
        raise SpiceError(f"{models} has no section {section}")
    return [f".lib {models} {section}"]


def osdi_lines(pdk_root=None, kit=KIT):
    """The osdi lines of the kit's .spiceinit, with its variables expanded and each file checked"""
    spiceinit = kit_file("libs.tech", "ngspice", ".spiceinit", pdk_root=pdk_root, kit=kit)
    root = kit_root(pdk_root, kit).parent
    lines = []
    for raw in spiceinit.read_text().splitlines():
        text = raw.strip()
        if not text.lower().startswith("osdi"):
            continue
        path = text.split(None, 1)[1].strip().strip("'\"")
        path = path.replace("$PDK_ROOT", str(root)).replace("$PDK", kit)
        if not Path(path).is_file():
            raise SpiceError(f"OSDI model missing: {path} (named in {spiceinit})")
        lines.append(f"osdi '{path}'")
    if not any("psp103" in line for line in lines):
        raise SpiceError(f"{spiceinit} loads no PSP model")
    return lines


def spiceinit(pdk_root=None, kit=KIT):
    return "\n".join(["set num_threads=1"] + osdi_lines(pdk_root, kit)) + "\n"


# netlists

def subckt(path, name):
    """The text of one .subckt of a netlist, and its port names"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"netlist missing: {path} (run `signoff extract signoff/leakmux.toml {name}`)")
    lines = path.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            start = number
        elif start is not None and fields and fields[0].lower() == ".ends":
            body = lines[start:number + 1]
            ports = []
            for part in body:
                words = part.split()
                if part is body[0]:
                    ports += words[2:]
                elif words and words[0] == "+":
                    ports += words[1:]
                else:
                    break
            return "\n".join(body) + "\n", ports
    if start is None:
        raise SpiceError(f"{path} has no .subckt {name}")
    raise SpiceError(f"{path}: .subckt {name} has no .ends")


def extracted(cell, folder=EXTRACTED):
    return subckt(Path(folder) / f"{cell}.spice", cell)


# measures

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"


def read_values(text, names, where):
    """Every named value printed as 'name = number', each finite; a missing one is an error"""
    found = {}
    for match in re.finditer(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\b", text, re.M | re.I):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    bad = [name for name in names if name.lower() in found and not math.isfinite(found[name.lower()])]
    if missing or bad:
        errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
        said = f"\nngspice said: {errors[0]}" if errors else ""
        parts = []
        if missing:
            parts.append("missing " + ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else ""))
        if bad:
            parts.append("not finite " + ", ".join(bad[:8]))
        raise SpiceError(f"{where}: measure failed: {'; '.join(parts)}{said}")
    return {name: found[name.lower()] for name in names}


class Runner:
    """ngspice in batch mode, one run folder a deck; counts the runs and their CPU time"""

    def __init__(self, folder, init=None):
        self.folder = Path(folder)
        self.init = init if init is not None else spiceinit()
        self.count = 0
        self.cpu = 0.0
        self.lock = threading.Lock()

    def run(self, name, deck):
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "deck.cir").write_text(deck)

        # wait for this child alone, so that its CPU time is its own
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=out, stderr=err,
                                       env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.count += 1
            self.cpu += usage.ru_utime + usage.ru_stime
        text = (folder / "ngspice.out").read_text() + "\n" + (folder / "ngspice.err").read_text()
        if code != 0:
            tail = "\n".join(text.strip().splitlines()[-6:])
            raise SpiceError(f"{folder}: ngspice exit {code}\n{tail}")
        return text


def read_optional(text, name):
    """A value printed as 'name = number', or None where the measure failed"""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\b", text, re.M | re.I)
    if not match:
        return None
    value = float(match.group(1))
    return value if math.isfinite(value) else None
