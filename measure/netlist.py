"""Device terminals of a flattened netlist"""
import itertools
import re

import numpy as np

from measure import MeasureError

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Subcircuit definitions as {name: (ports, instance lines)}."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        match = SUBCKT.match(line)
        if match:
            if current is not None:
                raise MeasureError(f"subcircuit {match.group(1)} opens inside {current}")
            current = match.group(1)
            ports = [word for word in match.group(2).split() if "=" not in word]
            subcircuits[current] = (ports, [])
        elif ENDS.match(line):
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and line[0] == "x":
            subcircuits[current][1].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} never ends")
    return subcircuits


def devices(subcircuits, top, path, nodes, models):
    """Instances of the given models below a subcircuit, with their terminals' full node names."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    ports, lines = subcircuits[top]
    if len(ports) != len(nodes):
        raise MeasureError(f"{path or top}: {len(nodes)} nodes for {len(ports)} ports")
    names = dict(zip(ports, nodes))
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        name, model, terminals = words[0], words[-1], words[1:-1]
        full = f"{path}.{name}" if path else name
        mapped = [names.get(node, f"{path}.{node}" if path else node) for node in terminals]
        if model in models:
            found.append((full, model, mapped))
        elif model in subcircuits:
            found.extend(devices(subcircuits, model, full, mapped, models))
    return found


UNIT_NAME = re.compile(r"^x([a-z]+)(\d+)_(\d+)$")


def nested(subcircuits, top):
    """Instances of a subcircuit that call another subcircuit of the same netlists."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    found = []
    for line in subcircuits[top][1]:
        words = [word for word in line.split() if "=" not in word]
        if words[-1] in subcircuits:
            found.append((words[0], words[-1]))
    return found


def units(subcircuits, top):
    """Repeated units of a flat subcircuit, named X<role><group>_<index>.

    Returns {(group, index): {role: (model, sizes)}}, where sizes are the instance's parameters.
    """
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    found = {}
    for line in subcircuits[top][1]:
        words = line.split()
        match = UNIT_NAME.match(words[0])
        if not match:
            continue
        role, group, index = match.group(1), int(match.group(2)), int(match.group(3))
        model = [word for word in words if "=" not in word][-1]
        sizes = tuple(sorted(word for word in words if "=" in word))
        roles = found.setdefault((group, index), {})
        if role in roles:
            raise MeasureError(f"{top}: two devices x{role}{group}_{index}")
        roles[role] = (model, sizes)
    return found


def unit_counts(subcircuits, top):
    """Units in each group of a flat subcircuit, each unit checked against the first.

    Every unit must hold the devices of unit 0_0 with the same models and sizes, and each group's
    units must be numbered from 0 without a gap.
    """
    found = units(subcircuits, top)
    if (0, 0) not in found:
        raise MeasureError(f"{top} has no unit 0_0")
    first = found[(0, 0)]
    counts = {}
    for (group, index), roles in sorted(found.items()):
        if roles != first:
            raise MeasureError(f"{top}: unit {group}_{index} differs from unit 0_0")
        if index != counts.get(group, 0):
            raise MeasureError(f"{top}: group {group} skips to unit {index}")
        counts[group] = index + 1
    return counts


def node_voltage(plot, node):
    """A node's voltage from a plot, ground as zero."""
    if node in ("0", "gnd!"):
        return None
    for key in (f"v({node})", node):
        if key in plot:
            return np.real(plot[key])
    raise MeasureError(f"node {node} was not saved")


def peak_pair_voltage(plot, found, pairs=None):
    """Largest voltage across any terminal pair of the devices, with the device and pair."""
    if not found:
        raise MeasureError("no device to check")
    worst = (-1.0, None, None)
    for name, _model, terminals in found:
        chosen = pairs or list(itertools.combinations(range(len(terminals)), 2))
        for first, second in chosen:
            a = node_voltage(plot, terminals[first])
            b = node_voltage(plot, terminals[second])
            if a is None and b is None:
                continue
            difference = (a if a is not None else 0.0) - (b if b is not None else 0.0)
            peak = float(np.max(np.abs(difference)))
            if peak > worst[0]:
                worst = (peak, name, (terminals[first], terminals[second]))
    return worst


def scopes(text, deck=False):
    """Each subcircuit's body and the top level, as {name: logical lines}; None is the top.

    A deck's title line and its .control blocks are left out.
    """
    if deck:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    found = {None: []}
    current = None
    control = False
    for line in logical_lines(text):
        match = SUBCKT.match(line)
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif match:
            current = match.group(1)
            found[current] = [line]
        elif ENDS.match(line):
            current = None
        elif not line.startswith("."):
            found[current].append(line)
    return found


def feeds(lines, source, source_ports, load, load_ports):
    """Series inductance between two instances' ports in one scope.

    lines are one scope's logical lines. source_ports and load_ports give the port positions to be
    joined, pairwise. Returns, for every instance of load, its name and the inductance in henry
    between each of its ports and the matching port of a source instance, None where the two are
    joined by anything but one inductor.
    """
    sources = []
    loads = []
    inductors = []
    for line in lines:
        words = line.split()
        if words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1] == source:
                sources.append(nets[:-1])
            elif nets and nets[-1] == load:
                loads.append((words[0], nets[:-1]))
        elif words[0].startswith("l"):
            if len(words) < 4:
                raise MeasureError(f"cannot read the inductor line: {line}")
            inductors.append((words[1], words[2], spice_number(words[3])))
    found = []
    for name, nets in loads:
        values = []
        for source_port, load_port in zip(source_ports, load_ports):
            if load_port >= len(nets):
                raise MeasureError(f"{name} has no port {load_port}")
            net = nets[load_port]
            targets = {ports[source_port] for ports in sources if source_port < len(ports)}
            series = [value for a, b, value in inductors
                      if (a == net and b in targets) or (b == net and a in targets)]
            values.append(series[0] if len(series) == 1 and net not in targets else None)
        found.append((name, values))
    return found


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix, as a float."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                     text.lower())
    if not match:
        raise MeasureError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
