"""The checks `build` refuses a layout by, each with words of its own.

Each check owns one kind of fault, and no other check sees it:

  short       two nets joined into one conductor (shapes of two nets that
              overlap or abut on layers that connect, or meet through a cut):
              geometry.connectivity
  open        a net drawn in more than one piece: geometry.connectivity
  spacing     shapes of two nets (conductors), or any two shapes of a cut or
              plain rule, closer than the rule without being one conductor:
              geometry.violations, kind "space"
  notch       two shapes of one net, not joined, closer than the rule, with
              the gap between them empty: geometry.violations, kind "notch"
  min. area   an li1 or met1 piece under li.6 / met1.6: geometry.small_pieces

so that a check removed, or weakened, is not covered up by another one that
refuses the same damage in the same words (Guards that cannot weaken unseen).
The placement's own shapes are checked before any routing, in words that
blame the placement.

Each check is looked up by name when it runs (`drawn`, `placement`), so a
test can replace one and show its planted fault then passes.
"""
from __future__ import annotations

from ..errors import DistemError
from .geometry import Shape, connectivity, small_pieces, violations

SHOWN = 3          # faults quoted in a refusal (the count gives the rest)


def _joined_nets(shorts: list[set[str]]) -> str:
    return "; ".join(" and ".join(sorted(n)) for n in shorts)


def placement_short(name: str, fixed: list[Shape]) -> None:
    _, shorts = connectivity(fixed)
    if shorts:
        raise DistemError(f"{name}: the placement itself joins nets into one conductor: {_joined_nets(shorts)}")


def placement_rules(name: str, fixed: list[Shape]) -> None:
    bad = violations(fixed)
    if bad:
        raise DistemError(f"{name}: the placement itself breaks a rule: " + "; ".join(bad[:SHOWN]))


def short(name: str, drawn: list[Shape]) -> None:
    _, shorts = connectivity(drawn)
    if shorts:
        raise DistemError(f"{name}: refusing to draw a short between {_joined_nets(shorts)}")


def open_net(name: str, drawn: list[Shape]) -> None:
    pieces, _ = connectivity(drawn)
    opens = sorted(n for n, k in pieces.items() if k > 1)
    if opens:
        raise DistemError(f"{name}: refusing to draw an open net, in several pieces: " + ", ".join(opens))


def spacing(name: str, drawn: list[Shape]) -> None:
    bad = [f for f in violations(drawn) if not f.startswith("notch")]
    if bad:
        raise DistemError(f"{name}: refusing to draw, {len(bad)} spacing fault(s) between shapes: "
                          + "; ".join(bad[:SHOWN]))


def notch(name: str, drawn: list[Shape]) -> None:
    bad = [f for f in violations(drawn) if f.startswith("notch")]
    if bad:
        raise DistemError(f"{name}: refusing to draw, {len(bad)} notch(es) inside a net: " + "; ".join(bad[:SHOWN]))


def min_area(name: str, drawn: list[Shape]) -> None:
    bad = small_pieces(drawn)
    if bad:
        raise DistemError(f"{name}: refusing to draw, {len(bad)} piece(s) under the minimum area: "
                          + "; ".join(bad[:SHOWN]))


def placement(name: str, fixed: list[Shape]) -> None:
    """The placement's conducting shapes, before the router is asked."""
    placement_short(name, fixed)
    placement_rules(name, fixed)


def drawn(name: str, shapes: list[Shape]) -> None:
    """Every drawn shape of the cell, in the order the refusal is most useful
    to read: nets joined or broken first, then the rules' spacings, notches and
    areas."""
    short(name, shapes)
    open_net(name, shapes)
    spacing(name, shapes)
    notch(name, shapes)
    min_area(name, shapes)
