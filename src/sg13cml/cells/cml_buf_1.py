# CML buffer
from dataclasses import dataclass
from typing import Dict, Tuple

from ..devices import ACTIV_CONTACT_ENCLOSURE, CONTACT, POLY_ENDCAP, MosString, mos_string, pitch, string_extent
from ..draw import Drawing, snap
from ..params import ParameterError, count
from ..primitives import (
    GATE_BAR, GATE_PAD, GATE_ROW_A, PAIR_BAR_INSET, PAIR_BAR_PITCH, POLY_SPACE, lift_columns, load_width, metal2_bar,
    metal2_line, pair_height, pair_width, upright_height, via1,
)
from ..records import BufferSize, record
from ..template import CANVAS, CmlCanvas
from .routing import (
    SINK_SPACE, free_grid_point, label_rails, load_sizes, loads_over_pair, output_pin, pair_beside_sink, pin_on_bar, sink_right,
    sink_row, stack_limit, tail_bias_via, tail_sizes,
)

RECORD = record("cml_buf_1")

ACTIV_SPACE = 0.21
GATE_ACTIV_SPACE = 0.07
LOAD_SPACE = 0.31


def draw(drawing: Drawing, size: BufferSize = RECORD.sizes, canvas: CmlCanvas = CANVAS) -> int:
    """Draw the buffer; returns its width in sites."""
    # Set every load segment's length
    load_lengths = {
        "p": [size.load_l] * size.segments,
        "n": [size.load_l] * size.segments,
    }

    # Size the cell
    margin = canvas.edge_margin
    pair_x = margin
    load_left = snap(margin + canvas.resistor_implant_enclosure)
    load_right = snap(load_left + load_width(load_lengths) + canvas.resistor_implant_enclosure)
    needed = max(sink_right(size, pair_x, canvas), load_right) + margin
    if size.series:
        series_x, series_y, above = series_place(size, pair_x, load_right, canvas)
        needed = max(needed, series_x + string_extent(0.0, size.pair_l, size.pair_fingers) + margin)
    sites = canvas.sites_for(needed)
    width = canvas.width(sites)
    canvas.draw(drawing, sites)

    # Place the differential pair with the tail sink at its right
    if size.series:
        foot_row = snap(series_y + (PAIR_BAR_INSET if above else series_finger(size) - PAIR_BAR_INSET))
        pair, sink, _ = pair_beside_sink(drawing, size, pair_x, ("tail", "a", "b"), canvas, drain_y=foot_row)
    else:
        pair, sink, tail_bar = pair_beside_sink(drawing, size, pair_x, ("tail", "a", "b"), canvas)

    # Tie the tail gate to VBIAS
    tail_bias_via(drawing, sink.gate[0], canvas)

    # Lay the loads and run the drains up to them
    y_n_tap, y_tap = loads_over_pair(drawing, size, load_lengths, load_left, pair, canvas)
    y_n_x, y_x = pair.drain_bars["a"][1], pair.drain_bars["b"][1]

    # Label the ports
    label_rails(drawing, width, canvas)
    bar_a, bar_b = pair.gate_bars["a"], pair.gate_bars["b"]
    [(a, a_n)] = RECORD.pairs("input")
    [(y, y_n)] = RECORD.pairs("output")
    pin_on_bar(drawing, a, bar_a, free_grid_point(canvas, bar_a, (y_n_x, y_x)))
    pin_on_bar(drawing, a_n, bar_b, free_grid_point(canvas, bar_b, (y_n_x, y_x)))
    output_pin(drawing, y, y_tap, canvas)
    output_pin(drawing, y_n, y_n_tap, canvas)

    # Label the tail where it runs straight to the sink
    if not size.series:
        tail_y, tail_last, drain_x = tail_bar
        drawing.text("Metal2.text", "TAIL", snap((tail_last + drain_x) / 2), tail_y)
        return sites

    # Put the series device between the pair's tail and the sink's drain
    series = series_device(drawing, size, series_x, series_y, canvas)
    tail_y, _, tail_last = pair.tail_bar
    series_tail_y, tail_first, _ = series.bars["tail"]
    series_foot_y, foot_first, foot_last = series.bars["foot"]
    drain_x, drain_y = sink.drains[0]
    if not above and drain_y < tail_y + PAIR_BAR_PITCH - 1e-9:
        raise ParameterError(
            "sink_w", f"the sink's drain reaches only y = {drain_y:.3f} um, too near the tail bar at {tail_y:.3f} um",
        )

    # Join the series device to the pair and the sink
    if above:
        # Rise from the top of the pair's last tail column, not from the
        # tail bar: the riser then runs only briefly beside the sink's source.
        rise_y = pair.drain_bars["b"][0]
        via1(drawing, tail_last, rise_y)
        metal2_line(drawing, tail_last, rise_y, series_tail_y)
        metal2_bar(drawing, series_tail_y, tail_last, tail_first)

        # Climb to the foot bar past the end of the tail bar
        metal2_bar(drawing, drain_y, drain_x, foot_last)
        metal2_line(drawing, foot_last, drain_y, series_foot_y)
    else:
        metal2_bar(drawing, tail_y, tail_last, tail_first)
        metal2_line(drawing, drain_x, drain_y, series_foot_y)
        metal2_bar(drawing, series_foot_y, drain_x, foot_first)

    # Label the tail and foot nodes for the operating-point bench
    if above:
        drawing.text("Metal2.text", "TAIL", tail_last, snap((rise_y + series_tail_y) / 2))
        drawing.text("Metal2.text", "FOOT", foot_last, snap((drain_y + series_foot_y) / 2))
    else:
        drawing.text("Metal2.text", "TAIL", snap((tail_last + drain_x) / 2), tail_y)
        drawing.text("Metal2.text", "FOOT", snap((drain_x + foot_first) / 2), series_foot_y)
    return sites


# Tail stack

@dataclass
class SeriesLayout:
    """The always-on series device: its string and its Metal2 bars (y, x0, x1)
    on the tail (inner columns) and the foot (outer columns)."""

    string: MosString
    bars: Dict[str, Tuple[float, float, float]]


def series_finger(size: BufferSize) -> float:
    return snap(size.pair_w / size.pair_fingers)


def series_place(size: BufferSize, pair_x: float, load_right: float, canvas: CmlCanvas = CANVAS):
    """Lower left corner of the series device's Activ, and whether it stands
    above the sink rather than at its right."""
    finger = series_finger(size)
    pair_y = snap(stack_limit(canvas) - pair_height(finger))
    pair_right = snap(pair_x + pair_width(size.pair_l, size.pair_fingers))
    pair_poly = snap(pair_right - CONTACT / 2 - ACTIV_CONTACT_ENCLOSURE - pitch(size.pair_l) / 2 + size.pair_l / 2)
    sink_finger = snap(size.sink_w / size.sink_fingers)
    sink_top = snap(canvas.device_band_bottom + upright_height(sink_finger, size.sink_fingers, sink_row(size, canvas)))

    # Try the free corner right of the loads, above the sink and the pair
    x = snap(pair_poly + GATE_ACTIV_SPACE)
    y = snap(max(sink_top + 2 * POLY_ENDCAP + POLY_SPACE, pair_y + finger + ACTIV_SPACE))
    top = y + finger + GATE_ROW_A + GATE_PAD / 2
    rail = canvas.cell_height - canvas.m1_vddrail_width / 2
    if top <= rail + 1e-9 and load_right + LOAD_SPACE <= x + 1e-9:
        return x, y, True

    # Otherwise stand it level with the pair at the sink's right
    x = snap(max(sink_right(size, pair_x, canvas) + SINK_SPACE, load_right + LOAD_SPACE))
    return x, pair_y, False


def series_device(drawing: Drawing, size: BufferSize, x: float, y: float, canvas: CmlCanvas = CANVAS) -> SeriesLayout:
    """Draw the series device, the size of one side of the pair, with its
    Activ's lower left corner at (x, y) and its gates joined above the Activ
    and tied up to the VDD rail. The tail takes the inner columns, which
    leave the larger end diffusions to the foot, and the lower Metal2 bar."""
    finger = series_finger(size)
    string = mos_string(drawing, "sg13_lv_nmos", finger, size.pair_l, size.pair_fingers, x, y)
    top = string.active[3]

    # Join the gates above the Activ and tie them to VDD
    gate_y = snap(top + GATE_ROW_A)
    half = size.pair_l / 2
    for gate in string.gates:
        drawing.box("GatPoly", gate - half, top, gate + half, gate_y)
        drawing.centred("Cont", gate, gate_y, CONTACT, CONTACT)
    drawing.box(
        "GatPoly", string.gates[0] - GATE_PAD / 2, gate_y - GATE_PAD / 2, string.gates[-1] + GATE_PAD / 2,
        gate_y + GATE_PAD / 2,
    )
    drawing.box("Metal1", string.gates[0] - 0.13, gate_y - GATE_BAR / 2, string.gates[-1] + 0.13, canvas.cell_height)

    # Lift the tail and foot columns to Metal2
    rows = {"tail": snap(y + PAIR_BAR_INSET), "foot": snap(y + finger - PAIR_BAR_INSET)}
    nets = {"tail": string.columns[1::2], "foot": string.columns[0::2]}
    return SeriesLayout(string, lift_columns(drawing, rows, nets))


def size_from(values) -> BufferSize:
    """Parse the PCell's string parameters."""
    return BufferSize(**tail_sizes(values), **load_sizes(values), series=count("series", values["series"], 0, 1))
