# CML two-input multiplexer
from ..devices import POLY_ENDCAP, string_extent
from ..draw import Drawing, snap
from ..params import ParameterError
from ..primitives import (
    PAIR_BAR_INSET, VIA_PAD_LONG, load_width, metal2_bar, metal2_line, pair_height, stack_width, stacked_pair,
    upright_height,
)
from ..records import MuxSize, record
from ..template import CANVAS, CmlCanvas
from .routing import (
    METAL2_SPACE, SINK_SPACE, check_fits, free_grid_point, label_rails, load_sizes, loads_over_pair, output_pin, pin_on_bar, sink_row,
    stack_limit, tail_bias_via, tail_sink, tail_sizes,
)

RECORD = record("cml_mux2_1")


def draw(drawing: Drawing, size: MuxSize = RECORD.sizes, canvas: CmlCanvas = CANVAS) -> int:
    """Draw the multiplexer; returns its width in sites."""
    load_lengths = {
        "p": [size.load_l] * size.segments,
        "n": [size.load_l] * size.segments,
    }

    # Size the cell
    margin = canvas.edge_margin
    finger = snap(size.pair_w / size.pair_fingers)
    stack_x = margin
    sink_x = snap(stack_x + stack_width(size.pair_l, size.pair_fingers) + SINK_SPACE)
    sink_end = snap(sink_x + string_extent(0.0, size.sink_l, sink_row(size, canvas)))
    load_left = snap(margin + canvas.resistor_implant_enclosure)
    load_right = snap(load_left + load_width(load_lengths) + canvas.resistor_implant_enclosure)
    sites = canvas.sites_for(max(sink_end, load_right) + margin)
    width = canvas.width(sites)
    canvas.draw(drawing, sites)

    # Hang the stack from the band's top
    limit = stack_limit(canvas)
    stack_y = snap(limit - pair_height(finger))
    sink_finger = snap(size.sink_w / size.sink_fingers)
    sink_height = upright_height(sink_finger, size.sink_fingers, sink_row(size, canvas))
    check_fits("sink_w", snap(canvas.device_band_bottom + sink_height + POLY_ENDCAP), limit, "the sink's poly")
    under = snap(stack_y - PAIR_BAR_INSET - VIA_PAD_LONG / 2)
    lowest = snap(canvas.vbias_y + canvas.vbias_width / 2 + METAL2_SPACE)
    if under < lowest - 1e-9:
        raise ParameterError("pair_w", f"the stack's Metal2 under the pairs would come down to y = {under:.3f} um, "
                                       f"nearer VBIAS than y = {lowest:.3f} um")
    stack = stacked_pair(drawing, finger, size.pair_l, size.pair_fingers, stack_x, stack_y)
    data0, data1 = stack.upper
    select = stack.lower

    # Stand the sink at the right and join it to the lower pair's tail
    tail_row, _, tail_last = select.tail_bar
    sink = tail_sink(drawing, size, sink_x, tail_row, canvas)
    tail_bias_via(drawing, sink.gate[0], canvas)
    drain_x, drain_row = sink.drains[0]
    metal2_bar(drawing, tail_row, tail_last, drain_x)
    if abs(drain_row - tail_row) > 1e-6:
        metal2_line(drawing, drain_x, tail_row, drain_row)

    # Lay the loads over the A0 pair
    y_n_tap, y_tap = loads_over_pair(drawing, size, load_lengths, load_left, data0, canvas)
    y_n_x, y_x = data0.drain_bars["a"][1], data0.drain_bars["b"][1]

    # Label the ports
    label_rails(drawing, width, canvas)
    [(a0, a0_n), (a1, a1_n), (s, s_n)] = RECORD.pairs("input")
    [(y, y_n)] = RECORD.pairs("output")
    for name, bar, taken in (
        (a0, data0.gate_bars["a"], (y_n_x, y_x)),
        (a0_n, data0.gate_bars["b"], (y_n_x, y_x)),
        (a1, data1.gate_bars["a"], ()),
        (a1_n, data1.gate_bars["b"], ()),
        (s, select.gate_bars["a"], ()),
        (s_n, select.gate_bars["b"], ()),
    ):
        pin_on_bar(drawing, name, bar, free_grid_point(canvas, bar, taken))
    output_pin(drawing, y, y_tap, canvas)
    output_pin(drawing, y_n, y_n_tap, canvas)

    # Label the inner nets for the benches' probes
    drawing.text("Metal2.text", "TAIL", snap((tail_last + drain_x) / 2), tail_row)
    drawing.text("Metal2.text", "FEED1", *stack.feeds["a"])
    drawing.text("Metal2.text", "FEED0", *stack.feeds["b"])
    return sites


def size_from(values) -> MuxSize:
    """Parse the PCell's string parameters."""
    return MuxSize(**tail_sizes(values), **load_sizes(values))
