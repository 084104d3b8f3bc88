from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

GRID_NM = 5

# sky130A layers we paint
LAYERS = frozenset({
    "nwell", "dnwell",
    "ndiff", "pdiff", "nfet", "pfet",
    "ndc", "pdc",
    "psd", "nsd", "psc", "nsc",
    "poly", "pc",
    "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "mimcap", "mimcc",
})


class GridError(ValueError):
    """A coordinate or size that is not a whole number of 5 nm grid steps."""


def nm(value_um):
    """Micrometres (int, float or decimal text) to integer nanometres on the 5 nm grid.

    The decimal text is used, so 0.15 is exactly 150 nm. A value off the grid is refused,
    never rounded."""
    if isinstance(value_um, bool):
        raise GridError(f"{value_um!r} is not a length in um")
    try:
        d = Decimal(str(value_um).strip())
    except InvalidOperation:
        raise GridError(f"{value_um!r} is not a length in um") from None
    if not d.is_finite():
        raise GridError(f"{value_um!r} is not a finite length in um")
    n = d * 1000
    if n != n.to_integral_value():
        raise GridError(f"{value_um} um is not a whole number of nanometres")
    n = int(n)
    if n % GRID_NM:
        raise GridError(f"{value_um} um = {n} nm is off the {GRID_NM} nm grid")
    return n


def on_grid(n):
    """Check an integer nanometre coordinate; return it."""
    if isinstance(n, bool) or not isinstance(n, int):
        raise GridError(f"{n!r} is not an integer number of nanometres")
    if n % GRID_NM:
        raise GridError(f"{n} nm is off the {GRID_NM} nm grid")
    return n


def snap_up(n):
    """Round integer nanometres up to the grid (for derived sizes such as w/2)."""
    return -((-n) // GRID_NM) * GRID_NM


def snap_down(n):
    return (n // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle, lower-left (x0, y0) to upper-right (x1, y1), in nm."""
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            on_grid(v)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GridError(f"empty or inverted rectangle {self}")

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Rect(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


def bbox(rects):
    rects = list(rects)
    if not rects:
        raise GridError("bounding box of nothing")
    out = rects[0]
    for r in rects[1:]:
        out = out.union(r)
    return out


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int = 0          # 0: a plain label; N > 0: port number N


@dataclass
class Cell:
    """A flat cell: painted rectangles and port labels, written to Magic by magic.py.

    Marks are named rectangles that are not painted: where a generator left a wire or a
    ring, for the code that places the cell in a larger one."""
    name: str
    shapes: list = field(default_factory=list)      # (layer, Rect), painted in order
    labels: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)

    def paint(self, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer!r} (known: {', '.join(sorted(LAYERS))})")
        if not isinstance(rect, Rect):
            raise TypeError(f"paint wants a Rect, got {rect!r}")
        self.shapes.append((layer, rect))
        return rect

    def port(self, text, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        if any(lb.text == text for lb in self.labels):
            raise ValueError(f"port {text!r} labelled twice in {self.name}")
        n = 1 + sum(1 for lb in self.labels if lb.port)
        self.labels.append(Label(text, layer, rect, n))

    def label(self, text, layer, rect):
        """A net's name, not a port."""
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        self.labels.append(Label(text, layer, rect, 0))

    def mark(self, name, rect):
        if not isinstance(rect, Rect):
            raise TypeError(f"mark wants a Rect, got {rect!r}")
        self.marks[name] = rect
        return rect
