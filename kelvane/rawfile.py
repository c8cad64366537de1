from dataclasses import dataclass, field

import numpy


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"plot '{self.name}' has no vector '{key}' "
                           f"(it holds {', '.join(self.vectors)})")
        return self.vectors[key]


KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points",
        "dimensions", "command", "option", "variables", "binary", "values"}


def read(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from error
    return parse(data, str(path))


def find(plots, *names, source="raw file"):
    wanted = [name.lower() for name in names]
    matches = [plot for plot in plots if all(name in plot.vectors for name in wanted)]
    if not matches:
        held = "; ".join(f"'{plot.name}': {', '.join(plot.vectors)}" for plot in plots)
        raise RawError(f"{source}: no plot holds {', '.join(wanted)} (plots {held})")
    if len(matches) > 1:
        # appendwrite onto an old file leaves a stale plot that must not be read
        raise RawError(f"{source}: {len(matches)} plots hold {', '.join(wanted)}")
    return matches[0]


def parse(data, source="raw file"):
    plots = []
    position = skip_blank(data, 0)
    if position == len(data):
        raise RawError(f"{source}: empty raw file")
    while position < len(data):
        plot, position = parse_plot(data, position, source)
        plots.append(plot)
        position = skip_blank(data, position)
    return plots


def skip_blank(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def next_line(data, position, source):
    end = data.find(b"\n", position)
    if end < 0:
        # ngspice ends every line, so a line without its end was cut short
        raise RawError(f"{source}: truncated file, last line has no end")
    text = data[position:end].decode("latin-1").rstrip("\r")
    return text, end + 1


def parse_plot(data, position, source):
    header = {}
    names = []
    types = []
    line, position = next_line(data, position, source)
    if not line.startswith("Title:"):
        raise RawError(f"{source}: garbled header, expected 'Title:' but read {line[:40]!r}")
    while True:
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in KEYS:
            raise RawError(f"{source}: garbled header line {line[:60]!r}")
        value = value.strip()
        if key in ("binary", "values"):
            layout = key
            break
        if key == "variables":
            count = header_count(header, "no. variables", source)
            for index in range(count):
                entry, position = next_line(data, position, source)
                fields = entry.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{source}: garbled variable entry {entry[:60]!r}")
                names.append(fields[1].lower())
                types.append(fields[2].lower())
        else:
            header.setdefault(key, value)
        line, position = next_line(data, position, source)
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawError(f"{source}: header without '{required}'")
    count = header_count(header, "no. variables", source)
    points = header_count(header, "no. points", source)
    if len(names) != count or count < 1:
        raise RawError(f"{source}: header lists {len(names)} variables, says {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{source}: repeated variable name in header")
    flags = header["flags"].lower().split()
    if ("complex" in flags) == ("real" in flags):
        raise RawError(f"{source}: flags {header['flags']!r} are neither real nor complex")
    is_complex = "complex" in flags
    if layout == "binary":
        table, position = binary_values(data, position, points, count, is_complex, source)
    else:
        table, position = ascii_values(data, position, points, count, is_complex, source)
    plot = Plot(title=header.get("title", ""), name=header["plotname"], complex=is_complex)
    for index, name in enumerate(names):
        column = table[:, index]
        if is_complex and index == 0 and not numpy.any(column.imag):
            column = column.real.copy()
        plot.vectors[name] = column
        plot.types[name] = types[index]
    return plot, position


def header_count(header, key, source):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{source}: header '{key}' is not a count: {header.get(key)!r}") from None
    if value < 0:
        raise RawError(f"{source}: header '{key}' is negative")
    return value


def binary_values(data, position, points, count, is_complex, source):
    width = 16 if is_complex else 8
    size = points * count * width
    block = data[position:position + size]
    if len(block) < size:
        got = len(block) // (count * width)
        raise RawError(f"{source}: truncated binary block, {got} of {points} points "
                       f"({len(block)} of {size} bytes)")
    values = numpy.frombuffer(block, dtype="<f8")
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def ascii_values(data, position, points, count, is_complex, source):
    table = numpy.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            position = skip_blank(data, position)
            if position >= len(data):
                raise RawError(f"{source}: truncated values, file ends in point "
                               f"{point} of {points}")
            line, position = next_line(data, position, source)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{source}: garbled value line {line[:60]!r}, "
                                   f"expected point {point}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawError(f"{source}: garbled value line {line[:60]!r}")
            table[point, index] = ascii_number(fields[0], is_complex, source)
    return table, position


def ascii_number(text, is_complex, source):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError(text)
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{source}: unparsable value {text!r}") from None
