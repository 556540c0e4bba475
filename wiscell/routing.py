"""Via stack and routing"""

from wiscell import tech
from wiscell.geometry import Box, Drawing, poly_contact
from wiscell.tech import RULES
from wiscell.units import RuleError, snap_down

# Half-size of a metal 1 pad over one mcon, square so that m1.5 holds both ways and m1.6 is met
PAD_HALF = RULES.mcon // 2 + RULES.met1_over_mcon_end

# Half-size of the metal 1 and metal 2 pads of one via
VIA_PAD_HALF = RULES.via1 // 2 + RULES.met1_over_via1_end

# Half-sizes of the via 2 pads on metal 2 and metal 3
VIA2_M2_HALF = RULES.via2 // 2 + RULES.met2_over_via2_end
VIA2_M3_HALF = RULES.via2 // 2 + RULES.met3_over_via2


# Via stack

def gate_contact(drawing: Drawing, x_center: int, y_center: int) -> Box:
    """Poly pad with one licon, its nitride cut, and an li pad; the caller runs the poly to it."""
    half = RULES.licon // 2
    x0 = snap_down(x_center - half)
    y0 = snap_down(y_center - half)
    enclosure = RULES.poly_over_licon_end
    licon = poly_contact(drawing, x0, y0, RULES.poly_over_licon, RULES.poly_over_licon, enclosure, enclosure)
    cut = RULES.npc_over_poly_licon
    drawing.rect(tech.NPC, licon.x0 - cut, licon.y0 - cut, licon.x1 + cut, licon.y1 + cut)
    end = RULES.li_over_licon_end
    return drawing.rect(tech.LI, licon.x0, licon.y0 - end, licon.x1, licon.y1 + end)


def mcon_column(drawing: Drawing, x_center: int, y0: int, y1: int) -> list:
    """Place a column of mcons centred on x_center inside the li span y0..y1."""
    pitch = RULES.mcon + RULES.mcon_space
    count = max(1, (y1 - y0 + RULES.mcon_space) // pitch)
    stack = count * RULES.mcon + (count - 1) * RULES.mcon_space
    if stack > y1 - y0:
        raise RuleError(f"{drawing.name}: li span {y1 - y0} nm holds no mcon (ct.1)")
    bottom = snap_down(y0 + (y1 - y0 - stack) // 2)
    half = RULES.mcon // 2
    return [drawing.rect(tech.MCON, x_center - half, bottom + index * pitch, x_center + half, bottom + index * pitch + RULES.mcon)
            for index in range(count)]


def mcon_at(drawing: Drawing, x_center: int, y_center: int) -> Box:
    half = RULES.mcon // 2
    return drawing.rect(tech.MCON, x_center - half, y_center - half, x_center + half, y_center + half)


def via1_at(drawing: Drawing, x_center: int, y_center: int) -> Box:
    half = RULES.via1 // 2
    return drawing.rect(tech.VIA1, x_center - half, y_center - half, x_center + half, y_center + half)


def li_to_met1(drawing: Drawing, x_center: int, y_center: int) -> Box:
    """One mcon with a square metal 1 pad."""
    mcon_at(drawing, x_center, y_center)
    return drawing.rect(tech.MET1, x_center - PAD_HALF, y_center - PAD_HALF, x_center + PAD_HALF, y_center + PAD_HALF)


def met1_to_met2(drawing: Drawing, x_center: int, y_center: int) -> Box:
    """One via with metal 1 and metal 2 pads that keep via.5a and m2.5 on all sides."""
    via1_at(drawing, x_center, y_center)
    half = VIA_PAD_HALF
    drawing.rect(tech.MET1, x_center - half, y_center - half, x_center + half, y_center + half)
    return drawing.rect(tech.MET2, x_center - half, y_center - half, x_center + half, y_center + half)


def met2_to_met3(drawing: Drawing, x: int, y: int) -> Box:
    """One via 2 with its metal 2 and metal 3 pads."""
    half = RULES.via2 // 2
    drawing.rect(tech.VIA2, x - half, y - half, x + half, y + half)
    drawing.rect(tech.MET2, x - VIA2_M2_HALF, y - VIA2_M2_HALF, x + VIA2_M2_HALF, y + VIA2_M2_HALF)
    return drawing.rect(tech.MET3, x - VIA2_M3_HALF, y - VIA2_M3_HALF, x + VIA2_M3_HALF, y + VIA2_M3_HALF)


# Runs on li and poly

def li_run(drawing: Drawing, row: Box, x: int, mcon: bool = True) -> Box:
    """Run li east or west from a licon row to x, and drop an mcon there."""
    reach = RULES.mcon // 2 + RULES.li_over_licon_end
    box = drawing.rect(tech.LI, min(row.x0, x - reach), row.y0, max(row.x1, x + reach), row.y1)
    if mcon:
        mcon_at(drawing, x, row.center[1])
    return box


def join(drawing: Drawing, strip, gates: list, x: int, y: int) -> None:
    """Join gates of a device strip by poly to a spine at x that reaches height y.

    The spine is one poly width wide, so that it keeps poly.2 from the end caps of
    the strip's other gates; only a contact's pad is wider.
    """
    west = snap_down(x - RULES.poly_width // 2)
    east = west + RULES.poly_width
    lows, highs = [y], [y]
    for index in gates:
        box = strip.gate_box(index)
        if x < strip.x0:
            drawing.rect(tech.POLY, west, box.y0, strip.x0, box.y1)
        else:
            drawing.rect(tech.POLY, strip.x1, box.y0, east, box.y1)
        lows.append(box.y0)
        highs.append(box.y1)
    drawing.rect(tech.POLY, west, min(lows), east, max(highs))


def spine(drawing: Drawing, strip, gates: list, x: int, y: int) -> Box:
    """Join gates of a device strip by poly to a spine at x, contact the spine at height y; return the contact's li pad."""
    join(drawing, strip, gates, x, y)
    return gate_contact(drawing, x, y)


# Metal runs

def jumper(drawing: Drawing, x: int, ys: list) -> Box:
    """Join li at heights ys by a metal 1 jumper at x, with an mcon at each."""
    for y in ys:
        li_to_met1(drawing, x, y)
    return drawing.rect(tech.MET1, x - PAD_HALF, min(ys) - PAD_HALF, x + PAD_HALF, max(ys) + PAD_HALF)


def climb(drawing: Drawing, x: int, y: int, track: int) -> None:
    """Climb from metal 1 at (x, y) to the metal 3 track at x = track, jogging on metal 2."""
    met1_to_met2(drawing, x, y)
    half = RULES.via1 // 2 + RULES.met2_over_via1
    if track != x:
        drawing.rect(tech.MET2, min(x, track), y - half, max(x, track), y + half)
    met2_to_met3(drawing, track, y)


def track(drawing: Drawing, name: str, x: int, y0: int, y1: int, direction: str, edges: str) -> Box:
    """A north-south metal 3 track from y0 to y1 at x, with its pin."""
    half = RULES.met3_width // 2
    box = drawing.rect(tech.MET3, x - half, y0, x + half, y1)
    drawing.pin(name, tech.MET3, box, direction=direction, edges=edges)
    return box


def strap(drawing: Drawing, name: str, y: int) -> Box:
    """An east-west control strap on metal 2 at height y across the whole cell, with its pin."""
    half = RULES.via1 // 2 + RULES.met2_over_via1_end
    box = drawing.rect(tech.MET2, 0, y - half, drawing.width, y + half)
    drawing.pin(name, tech.MET2, box, direction="INPUT", edges="EW")
    return box
