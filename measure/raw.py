"""ngspice raw files"""
import numpy as np

from measure import MeasureError


def read_raw(path):
    """Return the plots of an ngspice raw file as a list of dicts of arrays."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    plots = []
    position = 0
    while blob[position:].strip():
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def _read_plot(blob, position, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends early")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", -1))
            if count <= 0:
                raise MeasureError(f"{path}: no variable count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                names.append(variable_name(blob[position:end].decode("ascii", "replace"), path))
                position = end + 1
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no point count") from error
    complex_data = "complex" in header.get("flags", "")
    width = 2 if complex_data else 1
    values = len(names) * points * width
    if line.startswith("Binary:"):
        size = values * 8
        if position + size > len(blob):
            raise MeasureError(f"{path}: data ends early")
        data = np.frombuffer(blob, dtype="<f8", count=values, offset=position).copy()
        position += size
    else:
        data, position = _read_values(blob, position, values, complex_data, len(names), path)
    data = data.reshape(points, len(names) * width)
    plot = {"name": header.get("plotname", "")}
    for index, name in enumerate(names):
        if complex_data:
            values = data[:, 2 * index] + 1j * data[:, 2 * index + 1]
        else:
            values = data[:, index]
        # ngspice 45 names each PSP device's flicker share twice in a noise plot and leaves the
        # first copy zero, so a repeated name keeps the later copy only when the earlier is zero.
        if name in plot and np.any(plot[name] != 0):
            raise MeasureError(f"{path}: vector {name} appears twice with data in both")
        plot[name] = values
    return plot, position


def variable_name(line, path=""):
    """The name on a variable line, in lower case.

    The fields are tab-separated, and a noise share's name holds spaces, as in
    "onoise_n.x1.nr1_body 1/f noise", so the name is whatever lies between the index and the type.
    """
    fields = [field.strip() for field in line.strip().split("\t") if field.strip()]
    if len(fields) < 3:
        fields = line.split()
        fields = fields[:1] + [" ".join(fields[1:-1])] + fields[-1:] if len(fields) >= 3 else []
    if len(fields) < 3 or not fields[0].isdigit() or not fields[1]:
        raise MeasureError(f"{path}: garbled variable line {line.strip()!r}")
    return " ".join(fields[1:-1]).lower()


def _read_values(blob, position, values, complex_data, count, path):
    numbers = []
    text = blob[position:].decode("ascii", "replace").splitlines(keepends=True)
    used = 0
    for line in text:
        if len(numbers) >= values:
            break
        used += len(line.encode("ascii", "replace"))
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % (count * (2 if complex_data else 1)) == 0:
            fields = fields[1:]
        for field in fields:
            for part in field.split(","):
                try:
                    numbers.append(float(part))
                except ValueError as error:
                    raise MeasureError(f"{path}: garbled value {part!r}") from error
    if len(numbers) < values:
        raise MeasureError(f"{path}: data ends early")
    return np.array(numbers[:values]), position + used


def vector(plot, name):
    """One vector of a plot by name, as ngspice may spell it, which must be there."""
    key = name.lower()
    inner = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key
    for spelling in (key, inner, f"v({inner})", f"i({inner})", f"{inner}#branch"):
        if spelling in plot:
            return plot[spelling]
    raise MeasureError(f"no vector {name} in plot {plot.get('name', '')}")
