"""Block netlist check"""

import argparse
import functools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from leakmux import ROOT, liberty

SHARED_OUTPUTS = ("out_p", "out_n")
LM_LIBERTY = ROOT / "lib" / "leakmux_tt_1p20V_25C.lib"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

DECLARATIONS = {"input", "output", "inout", "wire", "tri", "reg", "supply0", "supply1"}
UNSUPPORTED = {"always", "initial", "generate", "function", "task", "specify", "parameter",
               "localparam", "defparam", "integer", "primitive", "if", "case", "for"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<directive>`[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=#])
  | (?P<other>.)
""", re.S | re.X)


class BlockError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict          # pin -> list of bits
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)      # port -> input, output or inout
    vectors: dict = field(default_factory=dict)         # name -> list of bits, most significant first
    supplies: dict = field(default_factory=dict)        # net -> supply0 or supply1
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)         # (bit, bit or constant, line)


# Verilog reader

def tokens(text):
    position = 0
    line = 1
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            found.append(("name", value[1:], line))
        elif kind == "constant":
            found.append(("constant", re.sub(r"\s", "", value), line))
        elif kind not in ("space", "comment", "directive"):
            found.append((kind if kind != "punct" else value, value, line))
        line += value.count("\n")
        position = match.end()
    return found


def constant_bits(text, where):
    width, _, rest = text.partition("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise BlockError(f"{where}: cannot read the constant {text}")
        bits = bin(int(digits))[2:]
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += ("z" if digit == "?" else digit) * size
            else:
                try:
                    bits += format(int(digit, 1 << size), f"0{size}b")
                except ValueError:
                    raise BlockError(f"{where}: cannot read the constant {text}") from None
    count = int(width) if width else max(len(bits), 32)
    bits = bits.rjust(count, bits[0] if bits[0] in "xz" else "0")[-count:]
    return [f"1'b{bit}" for bit in bits]


class Parser:
    def __init__(self, text, where):
        self.where = where
        self.stream = tokens(text)
        self.position = 0

    def fail(self, message):
        line = self.stream[min(self.position, len(self.stream) - 1)][2] if self.stream else 1
        raise BlockError(f"{self.where}:{line}: {message}")

    def peek(self, offset=0):
        index = self.position + offset
        return self.stream[index] if index < len(self.stream) else ("end", "end of file", None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            self.fail(f"unexpected end of file, expected {value or kind}")
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"expected {value or kind}, found {token[1]!r}")
        self.position += 1
        return token

    def modules(self):
        modules = {}
        while self.peek()[0] != "end":
            keyword = self.take("name")
            if keyword[1] != "module":
                self.position -= 1
                self.fail(f"expected module, found {keyword[1]!r}")
            module = self.module()
            if module.name in modules:
                self.fail(f"module {module.name} is defined twice")
            modules[module.name] = module
        if not modules:
            raise BlockError(f"{self.where}: no module")
        return modules

    def range(self):
        self.take("[")
        high = int(self.take("number")[1])
        if self.peek()[0] == ":":
            self.take(":")
            low = int(self.take("number")[1])
        else:
            low = high
        self.take("]")
        return high, low

    def module(self):
        module = Module(self.take("name")[1])
        if self.peek()[0] == "#":
            self.fail("parameterised modules are not read")
        if self.peek()[0] == "(":
            self.take("(")
            while self.peek()[0] != ")":
                if self.peek()[1] in ("input", "output", "inout"):
                    self.declaration(module, ansi=True)
                else:
                    module.ports.append(self.take("name")[1])
                if self.peek()[0] == ",":
                    self.take(",")
                elif self.peek()[0] != ")":
                    self.fail(f"expected , or ) in the port list, found {self.peek()[1]!r}")
            self.take(")")
        self.take(";")
        while True:
            kind, value, _ = self.peek()
            if kind == "end":
                self.fail(f"module {module.name} has no endmodule")
            if kind != "name":
                self.fail(f"unexpected {value!r}")
            if value == "endmodule":
                self.take()
                break
            if value in UNSUPPORTED:
                self.fail(f"{value} is not part of a gate-level netlist")
            if value in DECLARATIONS:
                self.declaration(module)
            elif value == "assign":
                self.assign(module)
            else:
                self.instance(module)
        for port in module.ports:
            if port not in module.directions:
                raise BlockError(f"{self.where}: port {port} of module {module.name} has no direction")
        return module

    def declaration(self, module, ansi=False):
        keyword = self.take("name")[1]
        if keyword in ("input", "output", "inout") and self.peek()[1] in ("wire", "reg", "tri"):
            self.take()
        if self.peek()[1] == "signed":
            self.take()
        bounds = self.range() if self.peek()[0] == "[" else None
        while True:
            name = self.take("name")[1]
            if bounds:
                high, low = bounds
                step = -1 if high >= low else 1
                bits = [f"{name}[{index}]" for index in range(high, low + step, step)]
            else:
                bits = [name]
            known = module.vectors.get(name)
            if known is not None and known != bits:
                self.fail(f"{name} is declared twice with different widths")
            module.vectors[name] = bits
            if keyword in ("input", "output", "inout"):
                module.directions[name] = keyword
                if ansi:
                    module.ports.append(name)
            elif keyword.startswith("supply"):
                for bit in bits:
                    module.supplies[bit] = keyword
            # an ANSI port list may name several ports after one direction
            following = self.peek(1)
            if self.peek()[0] != "," or ansi and (following[0] != "name" or following[1] in DECLARATIONS):
                break
            self.take(",")
        if not ansi:
            self.take(";")

    def expression(self, module):
        kind, value, _ = self.peek()
        if kind == "constant":
            self.take()
            return constant_bits(value, f"{self.where}:{self.peek(-1)[2]}")
        if kind == "{":
            self.take("{")
            bits = []
            while True:
                if self.peek()[0] == "number" and self.peek(1)[0] == "{":
                    self.fail("replication is not read")
                bits.extend(self.expression(module))
                if self.peek()[0] == "}":
                    break
                self.take(",")
            self.take("}")
            return bits
        name = self.take("name")[1]
        vector = module.vectors.get(name, [name])
        if self.peek()[0] != "[":
            return list(vector)
        high, low = self.range()
        step = -1 if high >= low else 1
        bits = [f"{name}[{index}]" for index in range(high, low + step, step)]
        missing = [bit for bit in bits if name in module.vectors and bit not in vector]
        if missing:
            self.fail(f"{missing[0]} is outside the declared range of {name}")
        return bits

    def assign(self, module):
        self.take("name", "assign")
        while True:
            line = self.peek()[2]
            left = self.expression(module)
            self.take("=")
            right = self.expression(module)
            if len(left) != len(right):
                self.fail(f"assign of {len(right)} bits to {len(left)} bits")
            if any(bit.startswith("1'b") for bit in left):
                self.fail("assign to a constant")
            module.assigns.extend((target, source, line) for target, source in zip(left, right))
            if self.peek()[0] != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module):
        cell = self.take("name")[1]
        if self.peek()[0] == "#":
            self.fail(f"parameters on an instance of {cell} are not read")
        name, line = self.take("name")[1:]
        if self.peek()[0] == "[":
            self.fail(f"instance array {name} is not read")
        self.take("(")
        pins = {}
        while self.peek()[0] != ")":
            if self.peek()[0] != ".":
                self.fail(f"instance {name}: connections must be named (.PIN(net))")
            self.take(".")
            pin = self.take("name")[1]
            self.take("(")
            bits = [] if self.peek()[0] == ")" else self.expression(module)
            self.take(")")
            if pin in pins:
                self.fail(f"instance {name}: pin {pin} is connected twice")
            pins[pin] = bits
            if self.peek()[0] == ",":
                self.take(",")
            elif self.peek()[0] != ")":
                self.fail(f"instance {name}: expected , or ), found {self.peek()[1]!r}")
        self.take(")")
        self.take(";")
        module.instances.append(Instance(name, cell, pins, line))


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} not found")
    return Parser(path.read_text(), str(path)).modules()


# cell pins from Liberty

def default_liberty():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BlockError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return [LM_LIBERTY, Path(pdk_root) / KIT_LIBERTY]


# The modification time is part of the cache key, so an edited file is read again.
@functools.lru_cache(maxsize=8)
def library_pins(path, modified):
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise BlockError(str(error)) from None
    cells = {}
    for group in library.all("cell"):
        pins = {}
        for pin in group.all("pin"):
            direction = pin.attrs.get("direction")
            if direction not in ("input", "output", "inout", "internal"):
                raise BlockError(f"{path}: pin {pin.name} of {group.name} has no direction")
            for name in pin.args:
                pins[name] = (direction, "three_state" in pin.attrs)
        cells[group.name] = pins
    return cells


def cell_pins(paths):
    """Pin direction and three-state flag of every cell, by cell and pin"""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BlockError(f"Liberty file {path} not found")
        cells.update(library_pins(str(path), path.stat().st_mtime_ns))
    return cells


# checks

class Nets:
    """Union of bits joined by assign"""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def net_name(bits):
    """The most readable name of a net: a port or a named wire before a generated one"""
    return min(bits, key=lambda bit: (bit.startswith(("_", "1'b")), bit.startswith("net"), bit))


def pick_top(modules, top, where):
    if top is not None:
        if top not in modules:
            raise BlockError(f"{where}: no module {top} (modules: {', '.join(sorted(modules))})")
        return modules[top]
    if len(modules) != 1:
        raise BlockError(f"{where}: {len(modules)} modules ({', '.join(sorted(modules))}); name the top one")
    return next(iter(modules.values()))


def check(path, liberty_paths=None, top=None, drivers=None, shared_outputs=SHARED_OUTPUTS):
    """Check the drivers of a gate-level netlist; returns the drivers of each shared output"""
    modules = read_verilog(path)
    module = pick_top(modules, top, path)
    pins = cell_pins(liberty_paths if liberty_paths is not None else default_liberty())

    # join the bits that assign connects
    nets = Nets()
    constants = []
    for target, source, line in module.assigns:
        if source.startswith("1'b"):
            if source != "1'bz":
                constants.append((target, f"constant {source} (line {line})"))
        else:
            nets.join(target, source)

    # collect the drivers of every net
    driven = {}
    members = {}
    for bits in module.vectors.values():
        for bit in bits:
            members.setdefault(nets.find(bit), set()).add(bit)
    for instance in module.instances:
        if instance.cell in modules:
            raise BlockError(f"{path}:{instance.line}: instance {instance.name} of module {instance.cell}: "
                             "hierarchical netlists are not read, flatten them first")
        if instance.cell not in pins:
            raise BlockError(f"{path}:{instance.line}: cell {instance.cell} of instance {instance.name} "
                             "is in none of the Liberty files")
        for pin, bits in instance.pins.items():
            if pin not in pins[instance.cell]:
                raise BlockError(f"{path}:{instance.line}: {instance.cell} has no pin {pin} "
                                 f"(instance {instance.name})")
            if len(bits) > 1:
                raise BlockError(f"{path}:{instance.line}: pin {pin} of instance {instance.name} "
                                 f"is connected to {len(bits)} bits")
            direction, three_state = pins[instance.cell][pin]
            for bit in bits:
                if bit.startswith("1'b"):
                    if direction in ("output", "inout"):
                        raise BlockError(f"{path}:{instance.line}: output {pin} of instance "
                                         f"{instance.name} is tied to {bit}")
                    continue
                members.setdefault(nets.find(bit), set()).add(bit)
                if direction in ("output", "inout"):
                    allowed = instance.cell.startswith("lm_") and three_state
                    text = f"{instance.name} ({instance.cell} {pin})"
                    driven.setdefault(nets.find(bit), []).append((text, allowed))
    for port, direction in module.directions.items():
        if direction in ("input", "inout"):
            for bit in module.vectors[port]:
                driven.setdefault(nets.find(bit), []).append((f"{direction} port {bit}", False))
    for bit, supply in module.supplies.items():
        driven.setdefault(nets.find(bit), []).append((f"{supply} {bit}", False))
    for bit, text in constants:
        driven.setdefault(nets.find(bit), []).append((text, False))

    # shared outputs
    problems = []
    shared_nets = {}
    for port in shared_outputs:
        if module.directions.get(port) != "output":
            problems.append(f"{port} is not an output port of {module.name}")
            continue
        if len(module.vectors[port]) != 1:
            problems.append(f"{port} is a vector of {len(module.vectors[port])} bits, not one bit")
            continue
        net = nets.find(port)
        if net in shared_nets:
            problems.append(f"{port} is joined to {shared_nets[net]}")
            continue
        shared_nets[net] = port
        found = driven.get(net, [])
        others = [text for text, allowed in found if not allowed]
        if others:
            problems.append(f"{port} is driven by {', '.join(others)}, "
                            "which is not a three-state output of an lm_ cell")
        if not found:
            problems.append(f"{port} has no driver")
        elif drivers is not None and len(found) != drivers:
            problems.append(f"{port} has {len(found)} drivers ({', '.join(text for text, _ in found)}), "
                            f"not {drivers}")

    # every other net
    for net, found in sorted(driven.items()):
        if net in shared_nets or len(found) < 2:
            continue
        name = net_name(members.get(net, {net}))
        problems.append(f"net {name} has {len(found)} drivers: {', '.join(text for text, _ in found)}")

    if problems:
        raise BlockError(f"{path}: " + "; ".join(problems))
    return {port: [text for text, _ in driven[net]] for net, port in shared_nets.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leakmux.block",
                                     description="Check the drivers of a gate-level block netlist")
    parser.add_argument("netlist")
    parser.add_argument("--liberty", action="append", help="Liberty file for the cell pins "
                        "(default: the lm_ tt Liberty and the kit's typical one)")
    parser.add_argument("--top", help="top module (default: the only module)")
    parser.add_argument("--drivers", type=int, help="drivers required on each shared output")
    options = parser.parse_args(argv)
    try:
        found = check(options.netlist, options.liberty, options.top, options.drivers)
    except (BlockError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for port, texts in found.items():
        print(f"block: {port} driven by {', '.join(texts)}")
    print(f"block: {options.netlist} passes, no other net has two drivers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
