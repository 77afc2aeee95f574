# The five CML primitives
from dataclasses import dataclass
from typing import Dict, List, Sequence, Tuple

from .devices import (
    ACTIV_CONTACT_ENCLOSURE, CONTACT, MosString, RppdStrip, mos_string, pitch, rppd_extent, rppd_strip,
    string_extent,
)
from .draw import Drawing, snap

Box = Tuple[float, float, float, float]

VIA = 0.19
VIA_PAD_LONG = 0.29
VIA_PAD_SHORT = 0.21
METAL1_SPACE = 0.18
METAL2_WIDTH = 0.20
GATE_PAD = 0.30
PAIR_BAR_INSET = 0.30
PAIR_BAR_PITCH = 0.46
PAIR_MIN_FINGER = 2 * PAIR_BAR_INSET + 2 * PAIR_BAR_PITCH
GATE_BAR = 0.21
POLY_SPACE = 0.18
GATE_ROW_A = 0.265
GATE_ROW_B = 0.655
IMPLANT_ENCLOSURE = 0.18
HEAD_PAD_WIDTH = 0.26
HEAD_PAD_HEIGHT = 0.36
SINK_GATE_DROP = 0.32
SINK_ROW_FINGERS = 2
SINK_ROW_SPACE = 0.21


def via1(drawing: Drawing, x: float, y: float, vertical_metal1: bool = True):
    """One Via1 with its Metal1 and Metal2 pads; the longer side of each pad
    runs along y unless told otherwise."""
    drawing.centred("Via1", x, y, VIA, VIA)
    if vertical_metal1:
        drawing.centred("Metal1", x, y, VIA_PAD_SHORT, VIA_PAD_LONG)
    else:
        drawing.centred("Metal1", x, y, VIA_PAD_LONG, VIA_PAD_SHORT)
    drawing.centred("Metal2", x, y, VIA_PAD_SHORT, VIA_PAD_LONG)


def via2(drawing: Drawing, x: float, y: float):
    """One Via2 with its Metal2 and Metal3 pads, both long along y."""
    drawing.centred("Via2", x, y, VIA, VIA)
    drawing.centred("Metal2", x, y, VIA_PAD_SHORT, VIA_PAD_LONG)
    drawing.centred("Metal3", x, y, VIA_PAD_SHORT, VIA_PAD_LONG)


def metal3_bar(drawing: Drawing, y: float, x0: float, x1: float):
    """A horizontal Metal3 bar between two Via2 pads."""
    left, right = min(x0, x1), max(x0, x1)
    drawing.box("Metal3", left - VIA_PAD_SHORT / 2, y - METAL2_WIDTH / 2, right + VIA_PAD_SHORT / 2, y + METAL2_WIDTH / 2)


def gate_contact(drawing: Drawing, x: float, y: float):
    """A contact on a GatPoly pad with its Metal1."""
    drawing.centred("GatPoly", x, y, GATE_PAD, GATE_PAD)
    drawing.centred("Cont", x, y, CONTACT, CONTACT)
    drawing.centred("Metal1", x, y, CONTACT, CONTACT)


def metal2_line(drawing: Drawing, x: float, y0: float, y1: float):
    low, high = sorted((y0, y1))
    drawing.box("Metal2", x - METAL2_WIDTH / 2, low - VIA_PAD_LONG / 2, x + METAL2_WIDTH / 2, high + VIA_PAD_LONG / 2)


def metal2_bar(drawing: Drawing, y: float, x0: float, x1: float):
    low, high = sorted((x0, x1))
    drawing.box("Metal2", low - VIA_PAD_SHORT / 2, y - METAL2_WIDTH / 2, high + VIA_PAD_SHORT / 2, y + METAL2_WIDTH / 2)


def lift_columns(drawing: Drawing, rows: Dict[str, float], columns: Dict[str, List[float]]):
    """A Via1 on each net's columns at its row and a Metal2 bar across them;
    returns each net's bar (y, x0, x1)."""
    bars = {}
    for net, row in rows.items():
        for column in columns[net]:
            via1(drawing, column, row)
        metal2_bar(drawing, row, columns[net][0], columns[net][-1])
        bars[net] = (row, columns[net][0], columns[net][-1])
    return bars


# Differential pair

@dataclass
class PairLayout:
    """Anchors of a drawn differential pair. Metal2 bars are (y, x0, x1);
    gate bars are Metal1 boxes."""

    string: MosString
    tail_bar: Tuple[float, float, float]
    drain_bars: Dict[str, Tuple[float, float, float]]
    gate_bars: Dict[str, Box]
    columns: Dict[str, List[float]]
    top: float


def pair_height(finger_width: float) -> float:
    """Height from the pair's Activ bottom to the top of its gate pads."""
    return snap(finger_width + GATE_ROW_B + GATE_PAD / 2)


def pair_width(length: float, fingers: int) -> float:
    return string_extent(0.0, length, 2 * fingers)


def differential_pair(
    drawing: Drawing, finger_width: float, length: float, fingers: int, x: float, y: float,
    bar_order: Sequence[str] = ("tail", "a", "b"),
) -> PairLayout:
    """Two sg13_lv_nmos of fingers fingers each, interdigitated as a a b b
    a a b b, with a common source. The common source (tail) and drains a
    (under gate a) and b reach Metal2 bars over the Activ, stacked from
    the bottom in bar_order; gates a and b are Metal1 bars above it."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers: a differential pair needs an even number of fingers a side, got {fingers}")
    string = mos_string(drawing, "sg13_lv_nmos", finger_width, length, 2 * fingers, x, y)
    top_of_activ = string.active[3]

    # Sort columns and fingers by side
    columns = {"tail": [], "a": [], "b": []}
    sides = {"a": [], "b": []}
    for index, column in enumerate(string.columns):
        if index % 2 == 0:
            columns["tail"].append(column)
        else:
            columns["a" if (index // 2) % 2 == 0 else "b"].append(column)
    for index, gate in enumerate(string.gates):
        sides["a" if (index // 2) % 2 == 0 else "b"].append(gate)

    # Bridge each pair of fingers over its drain and contact it
    half_finger = length / 2
    gate_rows = {"a": snap(top_of_activ + GATE_ROW_A), "b": snap(top_of_activ + GATE_ROW_B)}
    gate_bars = {}
    for side, row in gate_rows.items():
        gates = sides[side]
        for gate in gates:
            drawing.box("GatPoly", gate - half_finger, top_of_activ, gate + half_finger, row)
        for first, second in zip(gates[0::2], gates[1::2]):
            drawing.box("GatPoly", first - half_finger, row - GATE_PAD / 2, second + half_finger, row + GATE_PAD / 2)
            drawing.centred("Cont", (first + second) / 2, row, CONTACT, CONTACT)
        left = columns[side][0] - CONTACT / 2 - 0.05
        right = columns[side][-1] + CONTACT / 2 + 0.05
        gate_bars[side] = drawing.box("Metal1", left, row - GATE_BAR / 2, right, row + GATE_BAR / 2)

    # Lift sources and drains to Metal2
    if sorted(bar_order) != ["a", "b", "tail"]:
        raise ValueError(f"bar_order: expected tail, a and b once each, got {bar_order}")
    heights = (PAIR_BAR_INSET, finger_width / 2, finger_width - PAIR_BAR_INSET)
    bar_y = {net: snap(y + height) for net, height in zip(bar_order, heights)}
    if heights[1] - heights[0] < PAIR_BAR_PITCH - 1e-9:
        raise ValueError(f"w: fingers of {finger_width} um are too narrow for the pair's three Metal2 bars")
    drain_bars = lift_columns(drawing, bar_y, columns)

    return PairLayout(
        string=string,
        tail_bar=drain_bars.pop("tail"),
        drain_bars=drain_bars,
        gate_bars=gate_bars,
        columns=columns,
        top=snap(top_of_activ + GATE_ROW_B + GATE_PAD / 2),
    )


# Cross-coupled latch pair

def latch_pair(
    drawing: Drawing, finger_width: float, length: float, fingers: int, x: float, y: float,
) -> PairLayout:
    """A differential pair whose gates take the opposite drains: gate a
    drives drain b's device and the other way round."""
    pair = differential_pair(drawing, finger_width, length, fingers, x, y)
    columns = pair.columns

    # Tie gate a to drain b where both run
    row_b, b_left, b_right = pair.drain_bars["b"]
    link = columns["a"][-1] if columns["a"][-1] >= b_left else b_right
    gate_a = pair.gate_bars["a"]
    gate_row_a = (gate_a[1] + gate_a[3]) / 2
    if link > gate_a[2] - VIA_PAD_LONG / 2:
        drawing.box("Metal1", gate_a[0], gate_a[1], link + VIA_PAD_LONG / 2, gate_a[3])
    via1(drawing, link, gate_row_a, vertical_metal1=False)
    metal2_line(drawing, link, row_b, gate_row_a)

    # Tie gate b to drain a left of drain b's bar
    row_a, a_left, _ = pair.drain_bars["a"]
    link = a_left
    gate_b = pair.gate_bars["b"]
    gate_row_b = (gate_b[1] + gate_b[3]) / 2
    drawing.box("Metal1", link - VIA_PAD_LONG / 2, gate_b[1], gate_b[2], gate_b[3])
    via1(drawing, link, gate_row_b, vertical_metal1=False)
    metal2_line(drawing, link, row_a, gate_row_b)
    return pair


# Stacked steering pair

STACK_GAP = 0.21


@dataclass
class StackLayout:
    """Anchors of a drawn stack. upper[0] takes its tail from the lower
    pair's drain b and upper[1] from drain a. outputs holds the Metal2 bars
    (y, x0, x1) that join the upper pairs' drains a and drains b; feeds
    holds a point on each lower drain's net, keyed by the lower drain."""

    lower: PairLayout
    upper: Tuple[PairLayout, PairLayout]
    outputs: Dict[str, Tuple[float, float, float]]
    feeds: Dict[str, Tuple[float, float]]


def stack_width(length: float, fingers: int) -> float:
    return snap(3 * pair_width(length, fingers) + 2 * STACK_GAP)


def stacked_pair(
    drawing: Drawing, finger_width: float, length: float, fingers: int, x: float, y: float,
) -> StackLayout:
    """A lower differential pair whose drains feed the common sources of two
    upper pairs. The three pairs stand in one row, upper[0], upper[1] and
    the lower pair from the left, because a row cell's device band is too
    low for two pairs of three Metal2 bars on top of each other."""
    width = pair_width(length, fingers)
    step = snap(width + STACK_GAP)
    left = differential_pair(drawing, finger_width, length, fingers, x, y)
    right = differential_pair(drawing, finger_width, length, fingers, snap(x + step), y)
    lower = differential_pair(drawing, finger_width, length, fingers, snap(x + 2 * step), y, bar_order=("b", "tail", "a"))

    # Join the upper drains along their own rows
    outputs = {}
    for net in ("a", "b"):
        row, first, _ = left.drain_bars[net]
        _, _, last = right.drain_bars[net]
        metal2_bar(drawing, row, first, last)
        outputs[net] = (row, first, last)

    # Feed upper[1] from drain a through the gap beside the lower pair
    tail_row, _, gap_x = right.tail_bar
    feed_row, feed_first, _ = lower.drain_bars["a"]
    metal2_line(drawing, gap_x, tail_row, feed_row)
    metal2_bar(drawing, feed_row, gap_x, feed_first)

    # Feed upper[0] from drain b under the upper pairs
    low_row, low_first, _ = lower.drain_bars["b"]
    under = snap(y - PAIR_BAR_INSET)
    join_x = left.columns["tail"][-1]
    metal2_line(drawing, low_first, low_row, under)
    metal2_bar(drawing, under, join_x, low_first)
    metal2_line(drawing, join_x, under, left.tail_bar[0])

    feeds = {"a": (gap_x, snap((tail_row + feed_row) / 2)), "b": (snap((join_x + low_first) / 2), under)}
    return StackLayout(lower=lower, upper=(left, right), outputs=outputs, feeds=feeds)


# Resistor tail

@dataclass
class UprightSinkLayout:
    strings: List[MosString]
    gate: Tuple[float, float]
    drains: List[Tuple[float, float]]
    sources: List[float]
    top: float
    right: float


def upright_rows(fingers: int, row_fingers: int = SINK_ROW_FINGERS) -> int:
    """Rows of an upright sink, at most row_fingers fingers a row."""
    return -(-fingers // row_fingers)


def upright_height(finger_width: float, fingers: int, row_fingers: int = SINK_ROW_FINGERS) -> float:
    rows = upright_rows(fingers, row_fingers)
    return snap(rows * finger_width + (rows - 1) * SINK_ROW_SPACE)


def upright_sink(
    drawing: Drawing, finger_width: float, length: float, fingers: int, x: float, y: float,
    stub_bottom: float, rail_y: float, drain_y: float, row_fingers: int = SINK_ROW_FINGERS,
) -> UprightSinkLayout:
    """An sg13_lv_nmos sink with vertical fingers standing on the bias
    band, in rows of up to row_fingers fingers whose gates run on from row
    to row. Sources on even columns run down in Metal1 to the rail at
    rail_y, the gates join in poly below the lowest row at one contact
    under the first drain, with a Metal1 stub down to stub_bottom, and
    the drains reach one Metal2 bar by Via1 as near to drain_y as their
    columns allow."""
    strings = []
    row_y = y
    for row in range(upright_rows(fingers, row_fingers)):
        count = min(row_fingers, fingers - row * row_fingers)
        strings.append(mos_string(drawing, "sg13_lv_nmos", finger_width, length, count, x, row_y))
        row_y = snap(row_y + finger_width + SINK_ROW_SPACE)
    first, last = strings[0], strings[-1]
    left, bottom, right, _ = first.active
    top = last.active[3]
    columns = first.columns

    # Run the gates and columns on from row to row
    half = length / 2
    for lower, upper in zip(strings, strings[1:]):
        for gate in upper.gates:
            drawing.box("GatPoly", gate - half, lower.active[3], gate + half, upper.active[1])
        for column in upper.columns:
            drawing.box("Metal1", column - CONTACT / 2, lower.contact_span[1] - CONTACT, column + CONTACT / 2, upper.contact_span[0] + CONTACT)

    # Join the gates below the lowest row at one contact
    gate_x = columns[1]
    gate_y = snap(bottom - SINK_GATE_DROP)
    for gate in first.gates:
        drawing.box("GatPoly", gate - half, gate_y, gate + half, bottom)
    drawing.box(
        "GatPoly", min(first.gates[0] - half, gate_x - GATE_PAD / 2), gate_y - GATE_PAD / 2,
        max(first.gates[-1] + half, gate_x + GATE_PAD / 2), gate_y + GATE_PAD / 2,
    )
    drawing.centred("Cont", gate_x, gate_y, CONTACT, CONTACT)
    drawing.box("Metal1", gate_x - VIA_PAD_LONG / 2, stub_bottom, gate_x + VIA_PAD_LONG / 2, gate_y + 0.13)

    # Run the sources down to the rail
    sources = columns[0::2]
    for column in sources:
        drawing.box("Metal1", column - CONTACT / 2, rail_y, column + CONTACT / 2, bottom + 2 * ACTIV_CONTACT_ENCLOSURE + CONTACT)

    # Lift the drains to one Metal2 bar
    low = snap(first.contact_span[0] + VIA_PAD_LONG / 2)
    high = max(low, snap(last.contact_span[1] - VIA_PAD_LONG / 2))
    row = snap(min(max(drain_y, low), high))
    drains = [(column, row) for column in columns[1::2]]
    for column, _ in drains:
        via1(drawing, column, row)
    if len(drains) > 1:
        metal2_bar(drawing, row, drains[0][0], drains[-1][0])
    return UprightSinkLayout(strings, (gate_x, gate_y), drains, sources, top, right)


@dataclass
class ResistorTailLayout:
    strip: RppdStrip
    implant: Box


def resistor_tail(drawing: Drawing, width: float, length: float, left: float, bottom: float) -> ResistorTailLayout:
    """One rppd from the tail node (left head) to VSS (right head)."""
    strip = rppd_strip(drawing, width, length, left, bottom)
    head_pads(drawing, strip)
    implant = resistor_implant(drawing, [strip])
    return ResistorTailLayout(strip, implant)


# Load-resistor pair

def head_pads(drawing: Drawing, strip: RppdStrip) -> Tuple[Box, Box]:
    """Metal1 pads over both heads, large enough for Metal1's area rule."""
    pads = []
    for head in strip.head_x:
        pads.append(drawing.centred("Metal1", head, strip.y, HEAD_PAD_WIDTH, HEAD_PAD_HEIGHT))
    return pads[0], pads[1]


def resistor_implant(drawing: Drawing, strips: Sequence[RppdStrip]) -> Box:
    """One pSD and EXTBlock box over a group of strips, so that strips set
    closer than the implants' spacing share them."""
    left = min(strip.left for strip in strips) - IMPLANT_ENCLOSURE
    right = max(strip.right for strip in strips) + IMPLANT_ENCLOSURE
    bottom = min(strip.y - strip.width / 2 for strip in strips) - IMPLANT_ENCLOSURE
    top = max(strip.y + strip.width / 2 for strip in strips) + IMPLANT_ENCLOSURE
    drawing.box("EXTBlock", left, bottom, right, top)
    return drawing.box("pSD", left, bottom, right, top)


@dataclass
class LoadLayout:
    """Anchors of a drawn load pair: for each side the strips from its
    supply end to its output end, the supply heads and the output head."""

    strips: Dict[str, List[RppdStrip]]
    supply: Dict[str, Tuple[float, float]]
    output: Dict[str, Tuple[float, float]]
    implant: Box


def load_pair(
    drawing: Drawing, width: float, lengths: Dict[str, Sequence[float]], left: float,
    rows: Sequence[float], supply_x: float,
) -> LoadLayout:
    """Two rppd loads of series segments lying on the given strip rows
    (lower edges, lowest first). Side "p" takes the lowest rows from the
    bottom up, side "n" the highest rows from the top down; each side's
    supply end is the left head of its outermost strip. A Metal2 line at
    supply_x ties the two supply heads."""
    segments = len(lengths["p"])
    if len(lengths["n"]) != segments:
        raise ValueError("segments: both sides of a load pair need the same number of segments")
    if 2 * segments > len(rows):
        raise ValueError(f"segments: {segments} a side need {2 * segments} strip rows, {len(rows)} are free")

    order = {
        "p": list(rows[:segments]),
        "n": list(reversed(rows[len(rows) - segments:])),
    }
    strips = {"p": [], "n": []}
    output = {}
    for side in ("p", "n"):
        for index, (row, length) in enumerate(zip(order[side], lengths[side])):
            strip = rppd_strip(drawing, width, length, left, row)
            head_pads(drawing, strip)
            strips[side].append(strip)

        # Join the segments head to head, alternating right and left
        for index in range(segments - 1):
            first, second = strips[side][index], strips[side][index + 1]
            end = 1 if index % 2 == 0 else 0
            _join_heads(drawing, first, second, end)
        last = strips[side][-1]
        end = 1 if segments % 2 == 0 else 0
        end = 1 - end
        output[side] = (last.head_x[end], last.y)

    supply = {side: (strips[side][0].head_x[0], strips[side][0].y) for side in ("p", "n")}

    # Tie both supply heads with Metal2
    for side in ("p", "n"):
        x, y = supply[side]
        half = HEAD_PAD_HEIGHT / 2
        drawing.box("Metal1", min(x, supply_x) - VIA_PAD_SHORT / 2, y - half, max(x, supply_x) + VIA_PAD_SHORT / 2, y + half)
        via1(drawing, supply_x, y)
    metal2_line(drawing, supply_x, supply["p"][1], supply["n"][1])

    implant = resistor_implant(drawing, strips["p"] + strips["n"])
    return LoadLayout(strips, supply, output, implant)


def _join_heads(drawing: Drawing, first: RppdStrip, second: RppdStrip, end: int):
    """Metal1 from one end's head of a strip to the same end of the next,
    running past the shorter strip's end when their lengths differ."""
    x_first, x_second = first.head_x[end], second.head_x[end]
    y_first, y_second = first.y, second.y
    half = 0.13
    if abs(x_first - x_second) < 1e-6:
        drawing.box("Metal1", x_first - half, min(y_first, y_second), x_first + half, max(y_first, y_second))
        return

    # Run along the shorter strip's row to the longer strip's head
    if (end == 1) == (x_first < x_second):
        short_x, short_y, long_x, long_y = x_first, y_first, x_second, y_second
    else:
        short_x, short_y, long_x, long_y = x_second, y_second, x_first, y_first
    strap = HEAD_PAD_HEIGHT / 2
    drawing.box("Metal1", min(short_x, long_x) - half, short_y - strap, max(short_x, long_x) + half, short_y + strap)
    drawing.box("Metal1", long_x - half, min(short_y, long_y), long_x + half, max(short_y, long_y))


def load_width(lengths: Dict[str, Sequence[float]]) -> float:
    return max(rppd_extent(length) for side in lengths.values() for length in side)
