"""Shared drawing and writing for the layout generators."""

import math
import os
import tempfile

import klayout.db as kdb

from mirscap.primitives import rules

DBU = 0.001


class GeneratorError(ValueError):
    pass


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self._layers = {}

    def _index(self, name):
        if name not in self._layers:
            number, datatype = rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer_name, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        shape = kdb.DBox(rules.snap(left), rules.snap(bottom), rules.snap(right), rules.snap(top))
        if shape.width() <= 0 or shape.height() <= 0:
            raise GeneratorError(f"{self.name}: empty {layer_name} box at ({x0}, {y0})")
        self.top.shapes(self._index(layer_name)).insert(shape)
        return shape

    def label(self, layer_name, text, x, y):
        self.top.shapes(self._index(layer_name)).insert(
            kdb.DText(text, kdb.DTrans(rules.snap(x), rules.snap(y))))

    def region(self, layer_name):
        return kdb.Region(self.top.begin_shapes_rec(self._index(layer_name)))

    def bbox(self):
        return self.top.dbbox()

    def paste(self, other, dx, dy, flip=False):
        """Copy every shape and label of another drawing, flipped upside down if asked, then moved by (dx, dy) um."""
        shift = kdb.Trans(kdb.Trans.M0 if flip else kdb.Trans.R0, round(rules.snap(dx) / DBU),
                          round(rules.snap(dy) / DBU))
        for name, index in other._layers.items():
            self.top.shapes(self._index(name)).insert(other.top.shapes(index), shift)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value):
    return abs(rules.snap(value) - value) < 1e-9


def cut_row(start, stop, size, space):
    """Lower edges of contacts or vias that fit between start and stop, centred on the grid."""
    count = int(math.floor((stop - start - size) / (size + space) + 1e-9)) + 1
    slack = stop - start - (count * size + (count - 1) * space)
    first = start + math.floor(slack / 2 / rules.GRID + 1e-9) * rules.GRID
    return [rules.snap(first + index * (size + space)) for index in range(count)]


def subcircuit(name, ports, devices, comment=None):
    lines = []
    if comment:
        lines.append(f"* {comment}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines.extend(devices)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _replace(path, write):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".part-", suffix=os.path.splitext(path)[1])
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def write_layout(drawing, gds_path):
    _replace(gds_path, drawing.layout.write)


def write(drawing, netlist, gds_path, spice_path):
    """Write GDS and SPICE together; a failure leaves neither file behind."""
    _replace(gds_path, drawing.layout.write)
    try:
        def save(target):
            with open(target, "w") as stream:
                stream.write(netlist)
        _replace(spice_path, save)
    except BaseException:
        os.remove(gds_path)
        raise
