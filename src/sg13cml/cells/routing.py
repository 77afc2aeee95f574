# Routing shared by the cells
from dataclasses import dataclass
from typing import Dict, List, Sequence, Tuple

from ..devices import POLY_ENDCAP, RppdStrip, rppd_strip, string_extent
from ..draw import Drawing, snap
from ..params import MAX_FINGERS, ParameterError, count, finger_width, length, mos_length, rppd_length
from ..primitives import (
    HEAD_PAD_HEIGHT, HEAD_PAD_WIDTH, METAL1_SPACE, PAIR_MIN_FINGER, SINK_ROW_FINGERS, VIA_PAD_LONG, VIA_PAD_SHORT,
    PairLayout, UprightSinkLayout, differential_pair, head_pads, load_pair, metal2_bar, metal2_line, pair_height,
    pair_width, resistor_implant, upright_height, upright_sink, via1,
)
from ..records import BIAS, GROUND, SUPPLY
from ..template import CANVAS, CmlCanvas

SINK_SPACE = 0.21
SALBLOCK_EXTENSION = 0.20
SALBLOCK_SPACE = 0.20
METAL2_SPACE = 0.21
SUPPLY_LINE_CLEARANCE = 0.46


def tail_sizes(values) -> dict:
    """Parse the steering pair's and the tail sink's string parameters."""
    pair_fingers = count("pair_fingers", values["pair_fingers"], 2, MAX_FINGERS, even=True)
    sink_fingers = count("sink_fingers", values["sink_fingers"], 1, MAX_FINGERS)
    return {
        "pair_w": round(finger_width("pair_w", values["pair_w"], pair_fingers, minimum=PAIR_MIN_FINGER) * pair_fingers, 6),
        "pair_l": mos_length("pair_l", values["pair_l"]),
        "pair_fingers": pair_fingers,
        "sink_w": round(finger_width("sink_w", values["sink_w"], sink_fingers) * sink_fingers, 6),
        "sink_l": mos_length("sink_l", values["sink_l"]),
        "sink_fingers": sink_fingers,
    }


def load_sizes(values) -> dict:
    """Parse the load pair's string parameters; the load strips keep the template's width and rows."""
    return {
        "load_w": length("load_w", values["load_w"], CANVAS.strip_width, CANVAS.strip_width),
        "load_l": rppd_length("load_l", values["load_l"]),
        "segments": count("segments", values["segments"], 1, CANVAS.strips // 2),
    }


def check_fits(name: str, top: float, limit: float, what: str):
    """Raise the parameter's error when a device stack rises above limit."""
    if top > limit + 1e-9:
        raise ParameterError(name, f"{what} reaches y = {top:.3f} um, above the limit of {limit:.3f} um")


def stack_limit(canvas: CmlCanvas) -> float:
    """Highest point of device-band poly under the load strips' SalBlock."""
    return snap(canvas.strip_y(0)[0] - SALBLOCK_EXTENSION - SALBLOCK_SPACE)


def sink_left(size, x: float) -> float:
    """Left edge of the sink's Activ when the pair starts at x."""
    return snap(x + pair_width(size.pair_l, size.pair_fingers) + SINK_SPACE)


def sink_row(size, canvas: CmlCanvas = CANVAS) -> int:
    """Fingers in each row of the tail sink: SINK_ROW_FINGERS, or more where
    that many rows would rise past the stack limit."""
    finger = snap(size.sink_w / size.sink_fingers)
    limit = snap(stack_limit(canvas) - POLY_ENDCAP - canvas.device_band_bottom)
    row = min(size.sink_fingers, SINK_ROW_FINGERS)
    while row < size.sink_fingers and upright_height(finger, size.sink_fingers, row) > limit + 1e-9:
        row += 1
    return row


def sink_right(size, x: float, canvas: CmlCanvas = CANVAS) -> float:
    return snap(sink_left(size, x) + string_extent(0.0, size.sink_l, sink_row(size, canvas)))


def tail_sink(drawing: Drawing, size, x: float, drain_y: float, canvas: CmlCanvas = CANVAS) -> UprightSinkLayout:
    """One upright tail sink of the size's sink_w, sink_l and sink_fingers
    with its Activ's left edge at x, on the bias band and the VSS rail."""
    return upright_sink(
        drawing, snap(size.sink_w / size.sink_fingers), size.sink_l, size.sink_fingers, x, canvas.device_band_bottom,
        stub_bottom=canvas.vbias_y - VIA_PAD_LONG / 2, rail_y=canvas.tap_y, drain_y=drain_y,
        row_fingers=sink_row(size, canvas),
    )


def pair_beside_sink(
    drawing: Drawing, size, x: float, bar_order: Sequence[str], canvas: CmlCanvas = CANVAS,
    drain_y: float = None,
) -> Tuple[PairLayout, UprightSinkLayout, Tuple[float, float, float]]:
    """Draw the steering pair at x, as high as the device band allows, and
    its tail sink of upright fingers on its right, and join the pair's
    lowest Metal2 bar, bar_order[0], to the sink's drain. Returns the pair,
    the sink and the joining bar (y, x0, x1). Given drain_y, the sink's
    drain bar goes as near to it as its columns allow, nothing is joined
    and the bar returned is None."""
    pair_finger = snap(size.pair_w / size.pair_fingers)
    sink_finger = snap(size.sink_w / size.sink_fingers)
    limit = stack_limit(canvas)
    bottom = canvas.device_band_bottom
    check_fits("pair_w", snap(bottom + pair_height(pair_finger)), limit, "the pair")
    check_fits(
        "sink_w", snap(bottom + upright_height(sink_finger, size.sink_fingers, sink_row(size, canvas)) + POLY_ENDCAP),
        limit, "the sink's poly",
    )

    # Hang the pair from the band's top
    pair_y = snap(limit - pair_height(pair_finger))
    pair = differential_pair(drawing, pair_finger, size.pair_l, size.pair_fingers, x, pair_y, bar_order=bar_order)
    lowest = bar_order[0]
    row, _, last = pair.tail_bar if lowest == "tail" else pair.drain_bars[lowest]

    # Stand the sink on the bias band at the pair's right
    sink = tail_sink(drawing, size, sink_left(size, x), row if drain_y is None else drain_y, canvas)
    if drain_y is not None:
        return pair, sink, None

    # Join the lowest bar to the drain
    drain_x, drain_row = sink.drains[0]
    metal2_bar(drawing, row, last, drain_x)
    if abs(drain_row - row) > 1e-6:
        metal2_line(drawing, drain_x, row, drain_row)
    return pair, sink, (row, last, drain_x)


def tail_bias_via(drawing: Drawing, x: float, canvas: CmlCanvas = CANVAS):
    """The Via1 that ties a tail sink's gate stub to the VBIAS strip."""
    via1(drawing, x, canvas.vbias_y)


def gate_stub(drawing: Drawing, x: float, gate_y: float, canvas: CmlCanvas = CANVAS):
    """Metal1 from a gate contact down to the VBIAS strip."""
    bottom = canvas.vbias_y - VIA_PAD_LONG / 2
    drawing.box("Metal1", x - VIA_PAD_SHORT / 2, bottom, x + VIA_PAD_SHORT / 2, gate_y + 0.13)


def output_tap(drawing: Drawing, head, x: float, canvas: CmlCanvas = CANVAS, strip: RppdStrip = None) -> tuple:
    """Metal1 from a load's output head to a Via1 at x on the head's row;
    returns the Via1's centre. Given the head's strip, the Via1 stands on
    the head instead where the Metal1 would come too near the strip's other
    head, and the caller reaches x on Metal2 along the row."""
    head_x, y = head
    half = HEAD_PAD_HEIGHT / 2

    # Keep clear of the strip's other head
    if strip is not None:
        other = strip.head_x[1] if abs(strip.head_x[0] - head_x) < 1e-6 else strip.head_x[0]
        left, right = min(head_x, x) - 0.13, max(head_x, x) + VIA_PAD_SHORT / 2
        pad = HEAD_PAD_WIDTH / 2 + METAL1_SPACE
        if left < other + pad - 1e-9 and other - pad < right - 1e-9:
            x = head_x
    drawing.box("Metal1", min(head_x, x) - 0.13, y - half, max(head_x, x) + VIA_PAD_SHORT / 2, y + half)
    via1(drawing, x, y)
    return x, y


def loads_over_pair(
    drawing: Drawing, size, lengths: Dict[str, Sequence[float]], left: float, pair: PairLayout,
    canvas: CmlCanvas = CANVAS,
) -> Tuple[Tuple[float, float], Tuple[float, float]]:
    """Lay a load pair from x = left on the strip rows and run the pair's
    drain a (Y_N) and drain b (Y) up to its outputs in Metal2 from their
    first columns; returns the Y_N and Y taps."""
    # Lay the loads in the upper band
    rows = [canvas.strip_y(index)[0] for index in range(canvas.strips)]
    supply_x = snap(min(left + 0.14, pair.columns["a"][0] - SUPPLY_LINE_CLEARANCE))
    load = load_pair(drawing, size.load_w, lengths, left, rows, supply_x)
    supply_x_n, supply_y_n = load.supply["n"]
    drawing.box("Metal1", supply_x_n - 0.10, supply_y_n, supply_x_n + 0.10, canvas.cell_height)

    # Route the drains up to the load outputs
    row_a, y_n_x, _ = pair.drain_bars["a"]
    row_b, y_x, _ = pair.drain_bars["b"]
    y_n_tap = output_tap(drawing, load.output["n"], y_n_x, canvas, load.strips["n"][-1])
    y_tap = output_tap(drawing, load.output["p"], y_x, canvas, load.strips["p"][-1])
    metal2_line(drawing, y_n_x, row_a, y_n_tap[1])
    metal2_line(drawing, y_x, row_b, y_tap[1])

    # Run Metal2 along the row to a tap on its head
    # With one segment a side, Y_N's head shares its strip with the supply
    # head, which stands too near the drain column for a Metal1 run.
    for drain_x, (tap_x, tap_y) in ((y_n_x, y_n_tap), (y_x, y_tap)):
        if abs(tap_x - drain_x) > 1e-6:
            metal2_bar(drawing, tap_y, drain_x, tap_x)
    return y_n_tap, y_tap


def output_pin(drawing: Drawing, name: str, tap, canvas: CmlCanvas = CANVAS):
    """A Metal1 pin on the pin grid next to an output tap's Via1."""
    x, y = tap
    pin_x = canvas.on_pin_grid(x)
    half = HEAD_PAD_HEIGHT / 2
    drawing.box("Metal1", min(x, pin_x) - 0.10, y - half, max(x, pin_x) + 0.10, y + half)
    drawing.pin("Metal1", name, pin_x - 0.10, y - 0.13, pin_x + 0.10, y + 0.13)


def label_rails(drawing: Drawing, width: float, canvas: CmlCanvas = CANVAS):
    """Pins on the rails and on the whole VBIAS strip."""
    height = canvas.cell_height
    half = canvas.m1_vssrail_width / 2
    drawing.pin("Metal1", GROUND, 0.0, -half, width, half)
    half = canvas.m1_vddrail_width / 2
    drawing.pin("Metal1", SUPPLY, 0.0, height - half, width, height + half)
    half = canvas.vbias_width / 2
    drawing.pin("Metal2", BIAS, 0.0, canvas.vbias_y - half, width, canvas.vbias_y + half)


def pin_on_bar(drawing: Drawing, name: str, bar, x: float):
    drawing.pin("Metal1", name, x - 0.10, bar[1], x + 0.10, bar[3])


def free_grid_point(canvas: CmlCanvas, bar, taken) -> float:
    """The pin grid point on a bar farthest from the Metal2 lines in taken,
    or nearest the bar's middle where nothing is taken."""
    points = canvas.pin_grid_points(bar[0] + 0.10, bar[2] - 0.10)
    if not points:
        raise ParameterError("pair_fingers", f"a gate bar of {bar[2] - bar[0]:.3f} um holds no pin grid point")
    if not taken:
        middle = (bar[0] + bar[2]) / 2
        return min(points, key=lambda point: abs(point - middle))
    return max(points, key=lambda point: min(abs(point - x) for x in taken))


# Resistor chains of the bias cell

@dataclass(frozen=True)
class Segment:
    """One rppd segment of a chain: its column, strip row and the side
    ("L" or "R") of the head where the chain enters it."""

    column: int
    row: int
    enters: str


def resistor_chains(
    drawing: Drawing, width: float, length: float, columns: Dict[int, float],
    chains: Dict[str, Sequence[Segment]], canvas: CmlCanvas = CANVAS,
) -> Dict[str, Tuple[Tuple[float, float], Tuple[float, float]]]:
    """Draw chains of equal segments on the strip rows of the given
    columns (poly left edges) and join each segment to the next: Metal1
    between heads on one side of neighbouring rows or facing each other on
    one row, a Metal2 hop along the row otherwise. Returns each chain's
    first and last free head."""
    strips = {}
    ends = {}
    for name, chain in chains.items():
        heads = []
        for segment in chain:
            bottom = canvas.strip_y(segment.row)[0]
            strip = rppd_strip(drawing, width, length, columns[segment.column], bottom)
            head_pads(drawing, strip)
            strips[(segment.column, segment.row)] = strip
            entry = 0 if segment.enters == "L" else 1
            heads.append(((strip.head_x[entry], strip.y), (strip.head_x[1 - entry], strip.y)))

        # Join each segment to the next
        for index in range(len(chain) - 1):
            here, there = chain[index], chain[index + 1]
            out_head, in_head = heads[index][1], heads[index + 1][0]
            same_side = (here.enters != there.enters) and here.column == there.column
            if same_side and abs(here.row - there.row) == 1:
                drawing.box("Metal1", out_head[0] - 0.13, min(out_head[1], in_head[1]), out_head[0] + 0.13, max(out_head[1], in_head[1]))
            elif here.row == there.row and there.column == here.column + 1 and here.enters == "L" and there.enters == "L":
                half = HEAD_PAD_HEIGHT / 2
                drawing.box("Metal1", out_head[0], out_head[1] - half, in_head[0], in_head[1] + half)
            elif here.row == there.row:
                via1(drawing, out_head[0], out_head[1])
                via1(drawing, in_head[0], in_head[1])
                metal2_bar(drawing, out_head[1], out_head[0], in_head[0])
            else:
                raise ValueError(f"chain {name}: segments {index} and {index + 1} are not neighbours")
        ends[name] = (heads[0][0], heads[-1][1])

    # Share the implants of each column
    for column in columns:
        members = [strip for (key, _), strip in strips.items() if key == column]
        if members:
            resistor_implant(drawing, members)
    return ends


def serpentine(column: int, rows: Sequence[int], enters: str) -> List[Segment]:
    """Segments on the given rows of one column, turning at every row."""
    segments = []
    side = enters
    for row in rows:
        segments.append(Segment(column, row, side))
        side = "R" if side == "L" else "L"
    return segments


def supply_stub(drawing: Drawing, head, canvas: CmlCanvas = CANVAS):
    """Metal1 from a top-row head up to the VDD rail."""
    x, y = head
    drawing.box("Metal1", x - 0.13, y, x + 0.13, canvas.cell_height)


def drop(drawing: Drawing, head, y: float, x: float = None):
    """Via1 on a head and Metal2 down to y, jogging to x there if given."""
    head_x, head_y = head
    via1(drawing, head_x, head_y)
    metal2_line(drawing, head_x, head_y, y)
    if x is not None and abs(x - head_x) > 1e-6:
        metal2_bar(drawing, y, head_x, x)


