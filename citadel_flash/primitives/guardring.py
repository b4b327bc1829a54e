"""Closed guard ring of contacted tap on li and metal1."""

from ..magic import LayoutError, Rect, units

KINDS = {
    # ring kind: tap, tap contact
    "ptap": ("psubdiff", "psubdiffcont"),
    "ntap": ("nsubdiff", "nsubdiffcont"),
}

CONTACT = units(0.17)
METAL1 = units(0.23)
WELL_MARGIN = units(0.4)
VIA1 = units(0.26)
TIE_PITCH = units(5)


class GuardRing:
    """p+ ring in p-well (ptap) or n+ ring in n-well (ntap), one loop, contacted on every side."""

    def __init__(self, kind):
        if kind not in KINDS:
            raise LayoutError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
        self.kind = kind

    @property
    def width(self):
        return METAL1

    def outer(self, inner):
        return inner.grown(self.width)

    def sides(self, inner):
        """The four sides of the ring as rectangles of width METAL1, corners owned by top and bottom."""
        outer = self.outer(inner)
        return {
            "bottom": Rect(outer.x1, outer.y1, outer.x2, inner.y1),
            "top": Rect(outer.x1, inner.y2, outer.x2, outer.y2),
            "left": Rect(outer.x1, inner.y1, inner.x1, inner.y2),
            "right": Rect(inner.x2, inner.y1, outer.x2, inner.y2),
        }

    def well(self, inner):
        return self.outer(inner).grown(WELL_MARGIN)

    def draw(self, script, inner):
        """Paint the ring around inner; returns the metal2 strips along its bottom and top sides, for its rail."""
        if inner.width < 4 * METAL1 or inner.height < 4 * METAL1:
            raise LayoutError(f"a guard ring of {inner.width * 0.005:.3f} by {inner.height * 0.005:.3f} um "
                              "is too small to enclose a device")
        tap, contact = KINDS[self.kind]
        sides = self.sides(inner)
        inset = (METAL1 - CONTACT) // 2
        for name, side in sides.items():
            script.paint(tap, side)
            script.paint("locali", side)
            if name in ("bottom", "top"):
                strip = Rect(side.x1 + METAL1, side.y1 + inset, side.x2 - METAL1, side.y1 + inset + CONTACT)
            else:
                strip = Rect(side.x1 + inset, side.y1 + METAL1, side.x1 + inset + CONTACT, side.y2 - METAL1)
            script.paint(contact, strip)
            script.paint("viali", strip)
            script.paint("metal1", side)

        return tuple(self._tie(script, sides[name]) for name in ("bottom", "top"))

    def _tie(self, script, side):
        """A metal2 strip along one side, on vias at both ends and every 5 um between."""
        first = side.x1 + METAL1
        last = side.x2 - METAL1 - VIA1
        count = max(1, (last - first) // TIE_PITCH)
        for index in range(count + 1):
            x = first + (last - first) * index // count
            via = Rect(x, side.cy - VIA1 // 2, x + VIA1, side.cy - VIA1 // 2 + VIA1)
            script.paint("metal1", via.grown(units(0.06)))
            script.paint("via1", via)
        tie = Rect(first - units(0.05), side.cy - VIA1 // 2, last + VIA1 + units(0.05), side.cy - VIA1 // 2 + VIA1)
        script.paint("metal2", tie)
        return tie
