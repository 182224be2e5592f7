#!/usr/bin/env python3
import fnmatch
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from settle import MeasurementError

SUPPLY_NETS = {"vdd", "vss", "vccd", "0"}
SUPPORT_CELLS = {"bias", "level_shifter"}  # no signal passes through them
SHIFTER_CELL = "level_shifter"
KIT_PREFIX = "sky130_fd_"
MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)

NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|is not a valid .* line|"
                           r"Unable to open|^Undefined parameter|Warning from checkvalid|"
                           r"Transient op finished|^Too (few|many) parameters|"
                           r"no such vector|no such parameter", re.MULTILINE)


# NETLIST READING

@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Every .subckt of a SPICE text by lower-case name, each with its element lines as tokens."""
    found = {}
    current = None
    for number, line in enumerate(join_continuations(text), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"line {number}: .subckt {tokens[1]} inside {current.name}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"line {number}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append([token.lower() for token in tokens])
    if current is not None:
        raise MeasurementError(f"{current.name} is not closed by .ends")
    return found


def bare_tokens(tokens):
    bare = []
    for token in tokens[1:]:
        if "=" in token:
            break
        bare.append(token)
    return bare


def size_of(tokens):
    sizes = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if key in ("w", "l", "nf"):
                sizes[key] = value
    return sizes


# FLATTENING

@dataclass
class Mos:
    path: str       # instance path below the deck's top, xdut.xinput.xmn1
    cell: str       # project cell that holds the line
    top_cell: str   # project cell instantiated in the top level
    drain: str
    gate: str
    source: str
    body: str
    model: str
    wrapped: bool   # the kit's model subcircuit around one device
    sizes: dict

    @property
    def name(self):
        """Path below the top instance, as written in tables: xinput.xmn1."""
        return self.path.split(".", 1)[1]

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    def vector(self, parameter):
        inner = f".m{self.model}" if self.wrapped else ""
        return f"@m.{self.path}{inner}[{parameter}]"

    def size_text(self):
        parts = [f"{key.upper() if key != 'nf' else 'nf'} {self.sizes[key]}" for key in ("w", "l", "nf")
                 if key in self.sizes]
        return ", ".join(parts)


@dataclass
class Instance:
    path: str
    cell: str
    nets: dict      # port to flattened net


def flatten(subcircuits, cell, path, nets, devices, instances, top_cell=None):
    """Devices and project instances below one instance of cell, with flattened net names."""
    definition = subcircuits[cell]

    def net(name):
        if name in nets:
            return nets[name]
        if name == "0":
            return "0"
        return f"{path}.{name}"

    for tokens in definition.elements:
        kind = tokens[0][0]
        bare = bare_tokens(tokens)
        if kind == "x" and bare:
            model = bare[-1]
            nodes = bare[:-1]
            if model in subcircuits:
                inner = subcircuits[model]
                if len(nodes) != len(inner.ports):
                    raise MeasurementError(f"{path}.{tokens[0]} gives {len(nodes)} nodes to {model}, "
                                           f"which has {len(inner.ports)} ports")
                mapped = {port: net(node) for port, node in zip(inner.ports, nodes)}
                child = f"{path}.{tokens[0]}"
                instances.append(Instance(child, model, mapped))
                flatten(subcircuits, model, child, mapped, devices, instances, top_cell or model)
            elif not model.startswith(KIT_PREFIX):
                raise MeasurementError(f"{path}.{tokens[0]} is an instance of {model}, which is in no netlist")
            elif MOS_MODEL.search(model):
                if len(nodes) != 4:
                    raise MeasurementError(f"{path}.{tokens[0]}: MOS with {len(nodes)} nodes")
                devices.append(Mos(f"{path}.{tokens[0]}", cell, top_cell or cell, *map(net, nodes), model,
                                   True, size_of(tokens)))
        elif kind == "m" and len(bare) >= 5:
            devices.append(Mos(f"{path}.{tokens[0]}", cell, top_cell or cell, *map(net, bare[:4]), bare[4],
                               False, size_of(tokens)))
    return devices, instances


def read_circuit(texts, top="wisgm", path="xdut"):
    """Devices and instances of the top cell, from the SPICE texts that define it and its cells."""
    subcircuits = {}
    for text in texts:
        subcircuits.update(read_subcircuits(text))
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top} in the netlists")
    nets = {port: port for port in subcircuits[top].ports}
    devices, instances = flatten(subcircuits, top, path, nets, [], [])
    if not devices:
        raise MeasurementError(f"{top} holds no MOS device")
    return subcircuits, devices, instances


# CLASSIFICATION

def enable_nets(instances):
    """Nets that a level shifter touches, other than supplies: the enables on both sides."""
    nets = set()
    for instance in instances:
        if instance.cell == SHIFTER_CELL:
            nets.update(net for net in instance.nets.values() if net not in SUPPLY_NETS)
    if not nets:
        raise MeasurementError("no level shifter, so the enable lines are unknown")
    return nets


def role(device, enables):
    """'signal', or why the device is left out of the table."""
    if device.top_cell in SUPPORT_CELLS:
        return "support"
    if device.drain == device.source:
        return "capacitor"
    if device.gate in enables:
        return "switch"
    return "signal"


def signal_devices(devices, instances):
    enables = enable_nets(instances)
    chosen = [device for device in devices if role(device, enables) == "signal"]
    if not chosen:
        raise MeasurementError("no signal-path device found")
    return chosen


def instance_nets(instances, cell):
    return [instance for instance in instances if instance.cell == cell]


def match(name, patterns):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)


# SIMULATION

def run_ngspice(folder, deck, minutes, transient_op=False):
    """Runs ngspice in batch on deck inside folder; returns its output, or fails on any error.

    Output and messages keep their order. A transient operating point is an error unless transient_op
    allows it, and then the caller must find and mark the points that used one.
    """
    log = Path(folder) / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(deck)], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"ngspice ran past {minutes} minutes") from error
    except OSError as error:
        raise MeasurementError(f"cannot run ngspice: {error}") from error
    text = done.stdout
    log.write_text(text)
    problems = [found.group(0).strip() for found in NGSPICE_ERROR.finditer(text)
                if not (transient_op and found.group(0).startswith("Transient op finished"))]
    if done.returncode != 0 or problems:
        cause = problems[0] if problems else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed ({cause}), see {log}")
    return text


def read_rows(text, tag, width):
    """Rows 'tag v1 v2 ...' that a deck echoed, as lists of floats of the given width."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise MeasurementError(f"'{line.strip()}' has {len(fields) - 1} values, expected {width}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError as error:
            raise MeasurementError(f"'{line.strip()}': {error}") from error
        if any(value != value or value in (float("inf"), float("-inf")) for value in values):
            raise MeasurementError(f"'{line.strip()}' holds a value that is not finite")
        rows.append(values)
    return rows


# COMMON-MODE WALK

def walk(start, targets, stride):
    """Source values from start through every target in order, in steps of at most stride.

    Yields (value, index of the target reached or None).
    """
    if stride <= 0:
        raise MeasurementError("the walk needs a positive stride")
    here = start
    for index, target in enumerate(targets):
        while abs(target - here) > stride * (1 + 1e-9):
            here += stride if target > here else -stride
            yield here, None
        here = target
        yield here, index


def device_echo(devices, parameters, point):
    """Control lines that print 'dev POINT K value...' for every device at the present operating point."""
    lines = []
    for number, device in enumerate(devices):
        names = []
        for slot, parameter in enumerate(parameters):
            lines.append(f"let p{slot} = {device.vector(parameter)}")
            names.append(f"$&p{slot}")
        lines.append(f'echo "dev {point} {number} {" ".join(names)}"')
    return lines


def closed_loop_walk(vdd, targets, devices, parameters, stride=0.05, extra=None):
    """Control lines that walk the gain-one loop's input common mode through targets.

    The source common mode is 2 Vicm - vocm with vocm at vdd/2. Each operating point starts from the
    last one, because a cold start at a far common mode can settle with both outputs railed.
    """
    vocm = vdd / 2
    lines = ['echo "supply $&vddc"']
    for value, index in walk(vocm, targets, stride):
        lines.append(f"alter vsrc dc = {2 * value - vocm:.9g}")
        lines.append(f'echo "step {value:.9g}"')
        lines.append("op")
        if index is not None:
            lines.append(f'echo "point {index} {value:.9g} {2 * value - vocm:.9g}"')
            lines.append("let vout = (v(outp) + v(outm)) / 2")
            lines.append("let vin = (v(inp) + v(inm)) / 2")
            lines.append(f'echo "nodes {index} $&vin $&vout"')
            lines.extend(device_echo(devices, parameters, index))
            if extra:
                lines.extend(extra(index))
        lines.append("destroy all")
    return lines


def closed_loop_circuit(header, netlist, root):
    """The whole circuit in its gain-one network, enables high through the kit buffers."""
    return f""".include "{header}"
.include "{netlist}"
.include "{root}/spice/wisgm.spice"
.include "{root}/benches/common/fixtures.spice"
.csparam vddc={{vdd}}

* SUPPLIES
vdd vdd 0 {{vdd}}
vccd vccd 0 {{vccd}}
vocm vocm 0 {{vdd/2}}

* AMPLIFIER IN ITS NETWORK
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet src src inp inm outp outm 0 gain_one_network
vsrc src 0 {{vdd/2}}
.nodeset v(outp)={{vdd/2}} v(outm)={{vdd/2}}
"""


def check_walk(text, vdd, targets):
    """The points that the deck reached, checked against the corner's supply and the targets."""
    supply = read_rows(text, "supply", 1)
    if len(supply) != 1 or abs(supply[0][0] - vdd) > 1e-6 * vdd:
        raise MeasurementError(f"the deck ran at vdd {supply}, expected {vdd}")
    points = read_rows(text, "point", 3)
    if [int(row[0]) for row in points] != list(range(len(targets))):
        raise MeasurementError(f"{len(points)} of {len(targets)} common-mode points were reached")
    for row, target in zip(points, targets):
        if abs(row[1] - target) > 1e-6:
            raise MeasurementError(f"point {int(row[0])} at {row[1]} V, expected {target} V")
    return points


def transient_points(text):
    """Indices of the common-mode points whose own operating point fell back to a transient one."""
    found = set()
    fallback = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["step"]:
            fallback = False
        elif "Transient op started" in line:
            fallback = True
        elif fields[:1] == ["point"] and fallback:
            found.add(int(float(fields[1])))
    return found


def device_table(text, devices, parameters, point_count):
    """values[point][device] as a dict of parameters, from the 'dev' rows."""
    rows = read_rows(text, "dev", len(parameters) + 2)
    table = [[None] * len(devices) for _ in range(point_count)]
    for row in rows:
        point, number = int(row[0]), int(row[1])
        if not (0 <= point < point_count and 0 <= number < len(devices)):
            raise MeasurementError(f"device row for point {point}, device {number} is out of range")
        if table[point][number] is not None:
            raise MeasurementError(f"two rows for point {point}, device {number}")
        table[point][number] = dict(zip(parameters, row[2:]))
    missing = sum(entry is None for point in table for entry in point)
    if missing:
        raise MeasurementError(f"{missing} device values missing")
    return table


def bench_environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "temp": os.environ.get("SIGNOFF_TEMP", ""),
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set "
                               f"({error})") from error
