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


def _gap_left(box, inner, others):
    """Largest gap along the left side of box to the ring or to a device that faces it."""
    cuts = sorted({box.y0, box.y1} | {y for other in others for y in (other.y0, other.y1) if box.y0 < y < box.y1})
    worst = 0.0
    for low, high in zip(cuts, cuts[1:]):
        facing = [other.x1 for other in others if other.x1 <= box.x0 and other.y0 <= low and other.y1 >= high]
        worst = max(worst, box.x0 - max([inner.x0] + facing))
    return worst


def _turned(rect):
    """The rectangle turned a quarter, so that its bottom becomes its left."""
    return Rect(rect.y0, -rect.x1, rect.y1, -rect.x0)


def clearance(devices, inner):
    """Largest gap from any side of a device to the ring's inner edge or to the next device facing that side."""
    worst = 0.0
    for index, box in enumerate(devices):
        others = devices[:index] + devices[index + 1:]
        frame = inner
        for _ in range(4):
            worst = max(worst, _gap_left(box, frame, others))
            box, frame, others = _turned(box), _turned(frame), [_turned(other) for other in others]
    return worst
