"""ptap guard ring: Activ and pSD with a contact row under Metal1."""

from ..tcl import Rect

CONTACT_INSET = 0.1


def draw(script, inner, width):
    """Paint a closed ring whose inner edge is inner; returns its outer edge."""
    if width < 2 * CONTACT_INSET + 0.3:
        raise ValueError(f"guard ring width {width} um leaves no room for its contacts")
    outer = inner.grow(width)
    script.ring("psd", outer, width)
    script.ring("psc", outer.grow(-CONTACT_INSET), width - 2 * CONTACT_INSET)
    return outer


def label_rect(outer, width):
    """A spot on the bottom side for the VSS label."""
    middle = (outer.x0 + outer.x1) / 2
    return Rect(middle - 0.5, outer.y0 + CONTACT_INSET, middle + 0.5, outer.y0 + width - CONTACT_INSET)
