# ---------------------------------------------------------------------------
# arcs.py : timing arcs with side states, senses and when
# ---------------------------------------------------------------------------
"""Stage 3 of the flow lists every input-to-output arc of a cell.

For output O and input I every vector s of the other inputs is tested. A
combinational arc is sensitised at s where O(I=0, s) and O(I=1, s) are both
driven and differ. A change between Z and a driven level gives a
three-state enable or disable arc instead, with the sense of the pin's own
edge. The side states are then grouped as the sky130_fd_sc_hd library
writes them, without `when` unless conditional groups are asked for.
"""

from __future__ import annotations

import itertools

from ersa.data import Cell, ErsaError, Function, SideState, TimingGroup


BINATE_CHOICES = ("split", "non_unate")
TIMING_TYPES   = ("combinational", "three_state_enable", "three_state_disable")
SENSES         = ("positive_unate", "negative_unate")


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def liberty_when(values: dict[str, int], order: list[str]) -> str:
    """Liberty condition for side input levels, such as "!B1&B2"."""

    literals = []
    for name in order:
        if name in values:
            literals.append(name if values[name] else f"!{name}")
    return "&".join(literals)


def _classify(low: str, high: str) -> list[tuple[str, str]]:
    """Timing types and senses for the output levels at I=0 and I=1."""

    if low in "01" and high in "01":
        if low == high:
            return []
        return [("combinational", "positive_unate" if high == "1" else "negative_unate")]

    # Three-state edges, sensed by the pin itself
    if low == "Z" and high in "01":
        return [("three_state_enable", "positive_unate"), ("three_state_disable", "negative_unate")]
    if low in "01" and high == "Z":
        return [("three_state_disable", "positive_unate"), ("three_state_enable", "negative_unate")]
    return []


def side_states(cell: Cell, function: Function, related_pin: str) -> dict[str, list[SideState]]:
    """Sensitising side states of one arc, by timing type, in vector order."""

    if related_pin not in cell.inputs:
        raise ErsaError(f"{cell.path}: {cell.name}: {related_pin} is not an input")
    others = [name for name in cell.inputs if name != related_pin]
    found: dict[str, list[SideState]] = {kind: [] for kind in TIMING_TYPES}

    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        levels = []
        for level in (0, 1):
            key = "".join(str(values[name]) if name != related_pin else str(level)
                          for name in cell.inputs)
            if key not in function.truth:
                raise ErsaError(f"{cell.path}: {cell.name}: the truth table of "
                                f"{function.output} has no entry {key}")
            levels.append(function.truth[key])
        low, high = levels
        if "X" in (low, high):
            raise ErsaError(f"{cell.path}: {cell.name}: {function.output} is X with "
                            f"{liberty_when(values, cell.inputs) or 'no side inputs'}")

        when = liberty_when(values, cell.inputs)
        for timing_type, sense in _classify(low, high):
            found[timing_type].append(SideState(values=dict(values), sense=sense, when=when))
    return found


# ---------------------------------------------------------------------------
# Grouping
# ---------------------------------------------------------------------------

def _group(related_pin: str, pin: str, timing_type: str, states: list[SideState],
           binate: str) -> list[TimingGroup]:
    senses = {state.sense for state in states}
    if len(senses) == 1:
        return [TimingGroup(related_pin, pin, timing_type, senses.pop(), list(states))]
    if binate == "non_unate":
        return [TimingGroup(related_pin, pin, timing_type, "non_unate", list(states))]
    return [TimingGroup(related_pin, pin, timing_type, sense,
                        [state for state in states if state.sense == sense])
            for sense in SENSES]


def timing_groups(cell: Cell, functions: list[Function], conditional: bool = False,
                  binate: str = "split") -> list[TimingGroup]:
    """Timing groups of every output and input, as the Liberty writer lists them.

    A group without `when` covers all of its side states. With `conditional`
    one more group follows for each side state that has side inputs, with
    that state's `when` and sense.
    """

    if binate not in BINATE_CHOICES:
        raise ErsaError(f"binate must be one of {', '.join(BINATE_CHOICES)}, not {binate!r}")

    groups: list[TimingGroup] = []
    for function in functions:
        for related_pin in cell.inputs:
            found = side_states(cell, function, related_pin)

            # Unconditional groups
            for timing_type in TIMING_TYPES:
                if found[timing_type]:
                    groups.extend(_group(related_pin, function.output, timing_type,
                                         found[timing_type], binate))

            # One more group per side state
            if not conditional:
                continue
            for timing_type in TIMING_TYPES:
                for state in found[timing_type]:
                    if state.when:
                        groups.append(TimingGroup(related_pin, function.output, timing_type,
                                                  state.sense, [state], when=state.when))
    return groups


# ---------------------------------------------------------------------------
# Arc report
# ---------------------------------------------------------------------------

def arc_report(cell: Cell, groups: list[TimingGroup]) -> str:
    """Text table of every group and each of its side states."""

    header = ("pin", "related_pin", "timing_type", "group_sense", "group_when",
              "state_sense", "state_when")
    rows = []
    for group in groups:
        for state in group.states:
            rows.append((group.pin, group.related_pin, group.timing_type, group.timing_sense,
                         group.when or "-", state.sense, state.when or "-"))

    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    lines = [f"Arcs of {cell.name}, {len(groups)} timing groups, {len(rows)} side states", ""]
    for row in [header] + rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Three-state levels
# ---------------------------------------------------------------------------

def driven_levels(cell: Cell, function: Function, group: TimingGroup) -> dict[str, int]:
    """Level that the output is driven to in each side state of a three-state group.

    It is the output with the related pin at its enabling level, which is
    the level after the edge of an enable and before the edge of a disable.
    A combinational group has none.
    """
    if group.timing_type == "combinational":
        return {}
    rising = group.timing_sense == "positive_unate"
    if group.timing_type == "three_state_enable":
        enabling = 1 if rising else 0
    elif group.timing_type == "three_state_disable":
        enabling = 0 if rising else 1
    else:
        raise ErsaError(f"{cell.name}: timing type {group.timing_type!r} is not characterised")
    levels = {}
    for state in group.states:
        values = dict(state.values, **{group.related_pin: enabling})
        key = "".join(str(values[name]) for name in cell.inputs)
        level = function.truth.get(key)
        if level not in ("0", "1"):
            raise ErsaError(f"{cell.name}: {function.output} is {level!r}, not driven, with "
                            f"{group.related_pin}={enabling} when {state.when or '1'}")
        levels[state.when] = int(level)
    return levels


def floating_vectors(cell: Cell, function: Function) -> list[dict[str, int]]:
    """Input vectors under which the output floats, in vector order."""
    vectors = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        key = "".join(str(bit) for bit in bits)
        if function.truth.get(key) == "Z":
            vectors.append(dict(zip(cell.inputs, bits)))
    return vectors
