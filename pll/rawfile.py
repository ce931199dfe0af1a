import re
from pathlib import Path

import numpy


def read(path, plot=-1):
    """Vectors of one plot of an ngspice raw file (binary or ascii), by lower-case name; the last plot by default."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read raw file {path}: {error}") from None
    plots = list(_plots(data, path))
    if not plots:
        raise ValueError(f"{path} holds no plot")
    try:
        return plots[plot]
    except IndexError:
        raise ValueError(f"{path} holds {len(plots)} plots, not plot {plot}") from None


def _plots(data, path):
    position = 0
    while re.compile(rb"\S").search(data, position):
        names, count, complex_values, binary, position = _header(data, position, path)
        if binary:
            vectors, position = _binary(data, position, names, count, complex_values, path)
        else:
            vectors, position = _ascii(data, position, names, count, complex_values, path)
        yield _named(vectors)


def _header(data, position, path):
    fields = {}
    names = None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: header ends before its data")
        line = data[position:end].decode("ascii", "replace").strip()
        position = end + 1
        if line in ("Binary:", "Values:"):
            break
        if not line:
            continue
        if line == "Variables:":
            names = []
        elif names is not None:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise ValueError(f"{path}: bad variable line {line!r}")
            names.append(words[1].lower())
        else:
            key, colon, value = line.partition(":")
            if not colon:
                raise ValueError(f"{path}: bad header line {line!r}")
            fields[key.strip().lower()] = value.strip()

    try:
        variables = int(fields["no. variables"])
        count = int(fields["no. points"])
        flags = fields["flags"].lower().split()
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks variables, points or flags") from None
    if not names or variables != len(names) or count < 0:
        raise ValueError(f"{path}: header lists {len(names or [])} variables for {variables}")
    if "complex" not in flags and "real" not in flags:
        raise ValueError(f"{path}: unknown flags {fields['flags']!r}")
    return names, count, "complex" in flags, line == "Binary:", position


def _binary(data, position, names, count, complex_values, path):
    width = 16 if complex_values else 8
    size = width * len(names) * count
    if position + size > len(data):
        raise ValueError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
    values = numpy.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(count, len(names))
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return vectors, position + size


def _ascii(data, position, names, count, complex_values, path):
    numbers = []
    index = 0
    while len(numbers) < count * len(names):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("ascii", "replace").strip()
        if not line and end >= len(data):
            raise ValueError(f"{path}: truncated, {len(numbers)} of {count * len(names)} values")
        position = end + 1
        if not line:
            continue
        words = line.split()
        if len(numbers) % len(names) == 0:
            if len(words) != 2 or words[0] != str(index):
                raise ValueError(f"{path}: expected point {index}, found {line!r}")
            index += 1
            words = words[1:]
        elif len(words) != 1:
            raise ValueError(f"{path}: bad value line {line!r}")
        numbers.append(_number(words[0], complex_values, path))
    table = numpy.array(numbers).reshape(count, len(names)) if count else numpy.zeros((0, len(names)))
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return vectors, position


def _number(word, complex_values, path):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise ValueError(f"{path}: bad number {word!r}") from None


def _named(vectors):
    scale = next(iter(vectors))
    named = {}
    for name, vector in vectors.items():
        if numpy.iscomplexobj(vector) and name == scale:
            vector = vector.real
        named[name] = vector
    for name, vector in list(named.items()):
        current = re.fullmatch(r"i\((.+)\)", name)
        branch = re.fullmatch(r"(.+)#branch", name)
        if current:
            named.setdefault(f"{current[1]}#branch", vector)
        elif branch:
            named.setdefault(f"i({branch[1]})", vector)
    return named
