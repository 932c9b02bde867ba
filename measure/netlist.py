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
