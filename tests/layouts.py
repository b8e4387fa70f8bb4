import klayout.db as kdb

from mirscap.primitives import rules


def written(folder, cell):
    path = folder / f"{cell.name}.gds"
    cell.write(str(path), str(folder / f"{cell.name}.spice"))
    return path


def failures(findings):
    return [finding.line for finding in findings if not finding.passed]


def shapes(cell, layer_name):
    drawing = cell.drawing
    return drawing.top.shapes(drawing.layout.layer(*rules.layer(layer_name)))


def carve(cell, layer_name, left, bottom, right, top):
    """Cut a window out of one layer of a generated cell."""
    target = shapes(cell, layer_name)
    window = kdb.Region(kdb.DBox(left, bottom, right, top).to_itype(cell.drawing.layout.dbu))
    kept = kdb.Region(target) - window
    target.clear()
    target.insert(kept)


def add(cell, layer_name, left, bottom, right, top):
    shapes(cell, layer_name).insert(kdb.DBox(left, bottom, right, top))
