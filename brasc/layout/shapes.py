# ----------------------------------------------------------------------
# shapes.py   Typed cell description shared by every view
# ----------------------------------------------------------------------
"""Cells are frozen trees of these records; every writer walks the same tree.

Coordinates are integer nanometres and must sit on the 5 nm grid.
"""

from dataclasses import dataclass

from brasc.layout import sky130

ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90")
DIRECTIONS   = ("input", "output", "inout")
USES         = ("signal", "power", "ground", "analog")


class CellError(ValueError):
    """A cell description that no view can be written from."""


def _on_grid(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise CellError(f"{what} = {value!r} is not an integer number of nanometres")
    if value % sky130.GRID:
        raise CellError(f"{what} = {value} nm is off the {sky130.GRID} nm grid")


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    int
    y0:    int
    x1:    int
    y1:    int

    def __post_init__(self):
        try:
            sky130.layer(self.layer)
        except ValueError as error:
            raise CellError(str(error)) from None
        for name in ("x0", "y0", "x1", "y1"):
            _on_grid(getattr(self, name), f"{self.layer}.{name}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise CellError(f"{self.layer} rectangle ({self.x0}, {self.y0}, {self.x1}, {self.y1}) is empty")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass(frozen=True)
class Device:
    name:      str
    model:     str
    terminals: tuple
    w:         int = 0
    l:         int = 0
    dummy:     bool = False

    def __post_init__(self):
        if self.model not in sky130.MODELS:
            raise CellError(f"device {self.name}: unknown kit model {self.model!r}")
        expected = sky130.MODELS[self.model]
        given = tuple(terminal for terminal, _ in self.terminals)
        missing = [terminal for terminal in expected if terminal not in given]
        extra = [terminal for terminal in given if terminal not in expected]
        if missing:
            raise CellError(f"device {self.name}: terminal {', '.join(missing)} of {self.model} is not connected")
        if extra or len(given) != len(expected):
            raise CellError(f"device {self.name}: {self.model} has no terminal {', '.join(extra) or 'repeated'}")
        for terminal, net in self.terminals:
            if not net:
                raise CellError(f"device {self.name}: terminal {terminal} has an empty net name")
        for name in ("w", "l"):
            _on_grid(getattr(self, name), f"device {self.name}.{name}")

    def net(self, terminal):
        return dict(self.terminals)[terminal]

    @property
    def nets(self):
        """Nets in the kit subcircuit's terminal order."""
        table = dict(self.terminals)
        return tuple(table[terminal] for terminal in sky130.MODELS[self.model])


@dataclass(frozen=True)
class Pin:
    net:       str
    rect:      Rect
    direction: str = "inout"
    use:       str = "signal"

    def __post_init__(self):
        if self.rect.layer not in sky130.METALS:
            raise CellError(f"pin {self.net}: {self.rect.layer} is not a metal")
        if self.direction not in DIRECTIONS:
            raise CellError(f"pin {self.net}: direction {self.direction!r} is not one of {DIRECTIONS}")
        if self.use not in USES:
            raise CellError(f"pin {self.net}: use {self.use!r} is not one of {USES}")


@dataclass(frozen=True)
class Label:
    """A name on an inner net, written to the GDS only, so extraction keeps it."""
    net:  str
    rect: Rect

    def __post_init__(self):
        if self.rect.layer not in sky130.METALS:
            raise CellError(f"label {self.net}: {self.rect.layer} is not a metal")


@dataclass(frozen=True)
class Ring:
    """A closed tap annulus: implant 'p' in the substrate or 'n' in an n-well."""
    implant: str
    net:     str
    outer:   tuple
    width:   int


@dataclass(frozen=True)
class Instance:
    name:        str
    cell:        "Cell"
    x:           int = 0
    y:           int = 0
    orientation: str = "R0"
    nets:        tuple = ()

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise CellError(f"instance {self.name}: orientation {self.orientation!r} is unknown")
        _on_grid(self.x, f"instance {self.name}.x")
        _on_grid(self.y, f"instance {self.name}.y")
        ports = [pin.net for pin in self.cell.pins]
        given = [port for port, _ in self.nets]
        if sorted(given) != sorted(ports):
            raise CellError(f"instance {self.name}: nets {given} do not map the ports {ports} of {self.cell.name}")


@dataclass(frozen=True)
class Cell:
    name:       str
    rects:      tuple = ()
    devices:    tuple = ()
    pins:       tuple = ()
    instances:  tuple = ()
    rings:      tuple = ()
    parameters: tuple = ()
    labels:     tuple = ()

    def __post_init__(self):
        for group in ("rects", "devices", "pins", "instances", "rings", "parameters", "labels"):
            if not isinstance(getattr(self, group), tuple):
                raise CellError(f"cell {self.name}: {group} must be a tuple")
        seen = set()
        for pin in self.pins:
            if pin.net in seen:
                raise CellError(f"cell {self.name}: duplicate pin {pin.net!r}")
            seen.add(pin.net)
        names = [device.name for device in self.devices] + [instance.name for instance in self.instances]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise CellError(f"cell {self.name}: duplicate device or instance name {repeated[0]!r}")
        drawn = set(self.flat_rects())
        for pin in self.pins:
            if pin.rect not in drawn:
                raise CellError(f"cell {self.name}: pin {pin.net} is not on a drawn {pin.rect.layer} shape")
        ports = {pin.net for pin in self.pins}
        for label in self.labels:
            if label.net in ports:
                raise CellError(f"cell {self.name}: label {label.net} names a port")
            if label.rect not in drawn:
                raise CellError(f"cell {self.name}: label {label.net} is not on a drawn {label.rect.layer} shape")

    @property
    def ports(self):
        return tuple(pin.net for pin in self.pins)

    def parameter(self, key):
        return dict(self.parameters)[key]

    def bbox(self):
        boxes = [rect.box for rect in self.flat_rects()]
        if not boxes:
            raise CellError(f"cell {self.name} has no shapes")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def flat_rects(self):
        """Every rectangle of the cell and its instances, in this cell's frame."""
        rects = list(self.rects)
        for instance in self.instances:
            for rect in instance.cell.flat_rects():
                rects.append(transform(rect, instance))
        return rects


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def _point(x, y, orientation):
    return {
        "R0":    (x, y),
        "R90":   (-y, x),
        "R180":  (-x, -y),
        "R270":  (y, -x),
        "MX":    (x, -y),
        "MY":    (-x, y),
        "MXR90": (y, x),
        "MYR90": (-y, -x),
    }[orientation]


def transform(rect, instance):
    ax, ay = _point(rect.x0, rect.y0, instance.orientation)
    bx, by = _point(rect.x1, rect.y1, instance.orientation)
    return Rect(rect.layer,
                min(ax, bx) + instance.x, min(ay, by) + instance.y,
                max(ax, bx) + instance.x, max(ay, by) + instance.y)
