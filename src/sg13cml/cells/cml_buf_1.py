# CML buffer
from ..draw import Drawing, snap
from ..params import count, length, rppd_length
from ..primitives import load_pair, load_width, metal2_line
from ..records import BufferSize, record
from ..template import CANVAS, CmlCanvas
from .routing import (
    SUPPLY_LINE_CLEARANCE, free_grid_point, label_rails, output_pin, output_tap, pair_beside_sink, pin_on_bar,
    sink_right, tail_bias_via, tail_sizes,
)

RECORD = record("cml_buf_1")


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
    needed = max(
        sink_right(size, pair_x) + margin,
        load_left + load_width(load_lengths) + canvas.resistor_implant_enclosure + margin,
    )
    sites = canvas.sites_for(needed)
    width = canvas.width(sites)
    canvas.draw(drawing, sites)

    # Place the differential pair with the tail sink at its right
    pair, sink, _ = pair_beside_sink(drawing, size, pair_x, ("tail", "a", "b"), canvas)
    columns = pair.columns

    # Tie the tail gate to VBIAS
    tail_bias_via(drawing, sink.gate[0], canvas)

    # Lay the loads in the upper band
    rows = [canvas.strip_y(index)[0] for index in range(canvas.strips)]
    supply_x = snap(min(load_left + 0.14, columns["a"][0] - SUPPLY_LINE_CLEARANCE))
    load = load_pair(drawing, size.load_w, load_lengths, load_left, rows, supply_x)
    supply_x_n, supply_y_n = load.supply["n"]
    drawing.box("Metal1", supply_x_n - 0.10, supply_y_n, supply_x_n + 0.10, canvas.cell_height)

    # Route the drains up to the load outputs from their first columns
    row_a, y_n_x, _ = pair.drain_bars["a"]
    row_b, y_x, _ = pair.drain_bars["b"]
    y_n_tap = output_tap(drawing, load.output["n"], y_n_x, canvas)
    y_tap = output_tap(drawing, load.output["p"], y_x, canvas)
    metal2_line(drawing, y_n_x, row_a, y_n_tap[1])
    metal2_line(drawing, y_x, row_b, y_tap[1])

    # Label the ports
    label_rails(drawing, width, canvas)
    bar_a, bar_b = pair.gate_bars["a"], pair.gate_bars["b"]
    [(a, a_n)] = RECORD.pairs("input")
    [(y, y_n)] = RECORD.pairs("output")
    pin_on_bar(drawing, a, bar_a, free_grid_point(canvas, bar_a, (y_n_x, y_x)))
    pin_on_bar(drawing, a_n, bar_b, free_grid_point(canvas, bar_b, (y_n_x, y_x)))
    output_pin(drawing, y, y_tap, canvas)
    output_pin(drawing, y_n, y_n_tap, canvas)

    # Label the tail node for the operating-point bench
    tail_y, _, tail_last = pair.tail_bar
    drawing.text("Metal2.text", "TAIL", snap((tail_last + sink.drains[0][0]) / 2), tail_y)
    return sites


def size_from(values) -> BufferSize:
    """Parse the PCell's string parameters; the load strips keep the
    template's width and rows."""
    segments = count("segments", values["segments"], 1, CANVAS.strips // 2)
    load_w = length("load_w", values["load_w"], CANVAS.strip_width, CANVAS.strip_width)
    return BufferSize(
        **tail_sizes(values),
        load_w=load_w,
        load_l=rppd_length("load_l", values["load_l"]),
        segments=segments,
    )
