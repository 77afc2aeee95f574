# CML cells on the slice template
from dataclasses import dataclass
from typing import Dict, List, Sequence, Tuple

from .devices import CONTACT, POLY_ENDCAP, mos_string, rppd_extent, rppd_strip, string_extent
from .draw import Drawing, snap
from .params import ParameterError
from .primitives import (
    GATE_BAR, GATE_PAD, GATE_ROW_A, SINK_ROW_FINGERS, VIA_PAD_LONG, VIA_PAD_SHORT, PairLayout,
    UprightSinkLayout, differential_pair, head_pads, load_pair, load_width, metal2_bar, metal2_line,
    pair_height, pair_width, resistor_implant, upright_height, upright_sink, via1,
)
from .template import CANVAS, CmlCanvas

SINK_ACTIV_BOTTOM = 1.26
SINK_SPACE = 0.21
SALBLOCK_EXTENSION = 0.20
SALBLOCK_SPACE = 0.20
NWELL_ACTIV_SPACE = 0.31
NTAP_METAL_SPACE = 0.18
METAL2_SPACE = 0.21
SUPPLY_LINE_CLEARANCE = 0.46
AMP_SPACE = 0.21
CAP_SPACE = 0.44
CAP_ACTIV_BOTTOM = 1.50
MIRROR_ACTIV_BOTTOM = 6.65


@dataclass(frozen=True)
class BufferSize:
    """Device sizes of cml_buf_1, in um."""

    pair_w: float = 8.0
    pair_l: float = 0.13
    pair_fingers: int = 4
    sink_w: float = 8.0
    sink_l: float = 0.60
    sink_fingers: int = 2
    load_w: float = 0.50
    load_l: float = 2.38
    segments: int = 2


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


def sink_right(size, x: float) -> float:
    row = min(size.sink_fingers, SINK_ROW_FINGERS)
    return snap(sink_left(size, x) + string_extent(0.0, size.sink_l, row))


def pair_beside_sink(
    drawing: Drawing, size, x: float, bar_order: Sequence[str], canvas: CmlCanvas = CANVAS,
) -> Tuple[PairLayout, UprightSinkLayout, Tuple[float, float, float]]:
    """Draw the steering pair at x, as high as the device band allows, and
    its tail sink of upright fingers on its right, and join the pair's
    lowest Metal2 bar, bar_order[0], to the sink's drain. Returns the pair,
    the sink and the joining bar (y, x0, x1)."""
    pair_finger = snap(size.pair_w / size.pair_fingers)
    sink_finger = snap(size.sink_w / size.sink_fingers)
    limit = stack_limit(canvas)
    check_fits("pair_w", snap(SINK_ACTIV_BOTTOM + pair_height(pair_finger)), limit, "the pair")
    check_fits(
        "sink_w", snap(SINK_ACTIV_BOTTOM + upright_height(sink_finger, size.sink_fingers) + POLY_ENDCAP), limit,
        "the sink's poly",
    )

    # Hang the pair from the band's top
    pair_y = snap(limit - pair_height(pair_finger))
    pair = differential_pair(drawing, pair_finger, size.pair_l, size.pair_fingers, x, pair_y, bar_order=bar_order)
    lowest = bar_order[0]
    row, _, last = pair.tail_bar if lowest == "tail" else pair.drain_bars[lowest]

    # Stand the sink on the bias band at the pair's right
    sink = upright_sink(
        drawing, sink_finger, size.sink_l, size.sink_fingers, sink_left(size, x), SINK_ACTIV_BOTTOM,
        stub_bottom=canvas.vbias_y - VIA_PAD_LONG / 2, rail_y=canvas.tap_y, drain_y=row,
    )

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


def output_tap(drawing: Drawing, head, x: float, canvas: CmlCanvas = CANVAS) -> tuple:
    """Metal1 from a load's output head to a Via1 at x on the head's row."""
    head_x, y = head
    drawing.box("Metal1", min(head_x, x) - 0.13, y - 0.18, max(head_x, x) + VIA_PAD_SHORT / 2, y + 0.18)
    via1(drawing, x, y)
    return x, y


def output_pin(drawing: Drawing, name: str, tap, canvas: CmlCanvas = CANVAS):
    """A Metal1 pin on the pin grid next to an output tap's Via1."""
    x, y = tap
    pin_x = canvas.on_pin_grid(x)
    drawing.box("Metal1", min(x, pin_x) - 0.10, y - 0.18, max(x, pin_x) + 0.10, y + 0.18)
    drawing.pin("Metal1", name, pin_x - 0.10, y - 0.13, pin_x + 0.10, y + 0.13)


def label_rails(drawing: Drawing, width: float, canvas: CmlCanvas = CANVAS):
    """Pins on the rails and on the whole VBIAS strip."""
    height = canvas.cell_height
    half = canvas.m1_vssrail_width / 2
    drawing.pin("Metal1", "VSS", 0.0, -half, width, half)
    half = canvas.m1_vddrail_width / 2
    drawing.pin("Metal1", "VDD", 0.0, height - half, width, height + half)
    half = canvas.vbias_width / 2
    drawing.pin("Metal2", "VBIAS", 0.0, canvas.vbias_y - half, width, canvas.vbias_y + half)


def pin_on_bar(drawing: Drawing, name: str, bar, x: float):
    drawing.pin("Metal1", name, x - 0.10, bar[1], x + 0.10, bar[3])


def cml_buf_1(drawing: Drawing, size: BufferSize = BufferSize(), canvas: CmlCanvas = CANVAS) -> int:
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
    pin_on_bar(drawing, "A", bar_a, _free_grid_point(canvas, bar_a, (y_n_x, y_x)))
    pin_on_bar(drawing, "A_N", bar_b, _free_grid_point(canvas, bar_b, (y_n_x, y_x)))
    output_pin(drawing, "Y", y_tap, canvas)
    output_pin(drawing, "Y_N", y_n_tap, canvas)

    # Label the tail node for the operating-point bench
    tail_y, _, tail_last = pair.tail_bar
    drawing.text("Metal2.text", "TAIL", snap((tail_last + sink.drains[0][0]) / 2), tail_y)
    return sites


def _free_grid_point(canvas: CmlCanvas, bar, taken) -> float:
    """The pin grid point on a bar farthest from the Metal2 lines in taken."""
    points = canvas.pin_grid_points(bar[0] + 0.10, bar[2] - 0.10)
    if not points:
        raise ValueError("no pin grid point on a gate bar")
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
                drawing.box("Metal1", out_head[0], out_head[1] - 0.18, in_head[0], in_head[1] + 0.18)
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


@dataclass(frozen=True)
class BiasSize:
    """Device sizes of cml_bias_1, in um."""

    pair_w: float = 8.0
    pair_l: float = 0.13
    pair_fingers: int = 4
    sink_w: float = 8.0
    sink_l: float = 0.60
    sink_fingers: int = 2
    amp_w: float = 4.0
    amp_l: float = 2.0
    mirror_w: float = 8.0
    mirror_l: float = 1.0
    mirror_fingers: int = 4
    cap_w: float = 4.0
    cap_l: float = 4.0
    caps: int = 5
    load_w: float = 0.50
    load_l: float = 2.38


def cml_bias_1(drawing: Drawing, size: BiasSize = BiasSize(), canvas: CmlCanvas = CANVAS) -> int:
    """Draw the replica bias cell; returns its width in sites."""
    margin = canvas.edge_margin
    implant = canvas.resistor_implant_enclosure
    mirror_finger = snap(size.mirror_w / size.mirror_fingers)
    limit = stack_limit(canvas)
    well_limit = snap(canvas.well_edge_height - NWELL_ACTIV_SPACE)
    amp_y = SINK_ACTIV_BOTTOM
    mirror_y = MIRROR_ACTIV_BOTTOM
    vhigh_y = snap(mirror_y + 0.45)
    vbias_bar_y = snap(vhigh_y + VIA_PAD_LONG + METAL2_SPACE + 0.04)
    check_fits("amp_w", snap(amp_y + size.amp_w), well_limit, "the amplifier's Activ")
    check_fits("amp_w", snap(amp_y + size.amp_w + GATE_ROW_A + GATE_PAD / 2), limit, "the amplifier's gate pads")
    check_fits("cap_w", snap(CAP_ACTIV_BOTTOM + size.cap_w), well_limit, "the capacitor's Activ")
    check_fits(
        "mirror_w", snap(mirror_y + mirror_finger + GATE_ROW_A + GATE_BAR / 2),
        snap(canvas.ntap_metal_bottom - NTAP_METAL_SPACE), "the mirror and its gate bar",
    )
    # The mirror's VBIAS columns meet above its VHIGH bar, so short fingers would lose that Via1.
    lowest_top = snap(vbias_bar_y + VIA_PAD_LONG / 2 + 0.07)
    if mirror_y + mirror_finger < lowest_top - 1e-9:
        raise ParameterError(
            "mirror_w", f"{mirror_finger:g} um fingers end below y = {lowest_top:.3f} um, which the mirror's VBIAS bar needs",
        )
    strip_extent = rppd_extent(size.load_l)
    column_pitch = snap(strip_extent + 2 * implant)

    # Place the devices from left to right
    pair_x = margin
    amp_x = snap(sink_right(size, pair_x) + AMP_SPACE)
    amp_extent = string_extent(size.amp_w, size.amp_l, 2)
    cap_x = snap(amp_x + amp_extent + CAP_SPACE)
    cap_extent = string_extent(size.cap_w, size.cap_l, size.caps)
    replica_left = snap(margin + implant)
    nwell_left = snap(replica_left + strip_extent + implant + NWELL_ACTIV_SPACE)
    mirror_left = snap(nwell_left + NWELL_ACTIV_SPACE)
    mirror_extent = string_extent(mirror_finger, size.mirror_l, 2 * size.mirror_fingers)
    nwell = (nwell_left, snap(mirror_left + mirror_extent + NWELL_ACTIV_SPACE))
    first_column = snap(nwell[1] + NWELL_ACTIV_SPACE + implant)
    columns = {0: replica_left}
    for index in range(1, 7):
        columns[index] = snap(first_column + (index - 1) * column_pitch)
    needed = max(columns[6] + strip_extent + implant + margin, cap_x + cap_extent + margin)
    sites = canvas.sites_for(needed)
    width = canvas.width(sites)
    canvas.draw(drawing, sites, nwell=nwell)

    # Draw the replica stack as a pair beside its sink: drain a is RLOW, tail RCS, drain b RTAIL
    replica, sink, rtail_bar = pair_beside_sink(drawing, size, pair_x, ("b", "tail", "a"), canvas)
    tail_bias_via(drawing, sink.gate[0], canvas)
    bar_a, bar_b = replica.gate_bars["a"], replica.gate_bars["b"]
    tie_x = replica.columns["tail"][len(replica.columns["tail"]) // 2]
    drawing.box("Metal1", tie_x - 0.08, bar_a[1], tie_x + 0.08, bar_b[3])

    # Draw the amplifier's input pair: RLOW and VREF on AMPT
    amp = mos_string(drawing, "sg13_lv_nmos", size.amp_w, size.amp_l, 2, amp_x, amp_y)
    amp_top = amp.active[3]
    amp_gate_y = snap(amp_top + GATE_ROW_A)
    for gate in amp.gates:
        drawing.box("GatPoly", gate - size.amp_l / 2, amp_top, gate + size.amp_l / 2, amp_gate_y + GATE_PAD / 2)
        drawing.centred("Cont", gate, amp_gate_y, CONTACT, CONTACT)
        via1(drawing, gate, amp_gate_y, vertical_metal1=False)
        drawing.centred("Metal1", gate, amp_gate_y, 0.44, GATE_BAR)
    amp_middle = snap((amp.active[1] + amp.active[3]) / 2)
    ampd_x, ampt_x, vbias_x = amp.columns
    rlow_gate, vref_gate = amp.gates

    # Draw the loop capacitor on VBIAS
    cap_y = CAP_ACTIV_BOTTOM
    caps = mos_string(drawing, "sg13_lv_nmos", size.cap_w, size.cap_l, size.caps, cap_x, cap_y)
    for gate in caps.gates:
        gate_y = snap(cap_y - 0.24)
        drawing.box("GatPoly", gate - GATE_PAD / 2, gate_y - GATE_PAD / 2, gate + GATE_PAD / 2, cap_y)
        drawing.centred("Cont", gate, gate_y, CONTACT, CONTACT)
        gate_stub(drawing, gate, gate_y, canvas)
        via1(drawing, gate, canvas.vbias_y)
    for column in caps.columns:
        drawing.box("Metal1", column - 0.08, 0.0, column + 0.08, snap(cap_y + size.cap_w / 2))

    # Draw the PMOS mirror in the NWell: AMPD, VHIGH, VBIAS, VHIGH, AMPD and so on
    mirror = mos_string(drawing, "sg13_lv_pmos", mirror_finger, size.mirror_l, 2 * size.mirror_fingers, mirror_left, mirror_y)
    left, bottom, right, top = mirror.active
    drawing.box("pSD", left - 0.18, bottom - 0.30, right + 0.18, top + 0.30)
    mirror_gate_y = snap(top + GATE_ROW_A)
    for gate in mirror.gates:
        drawing.box("GatPoly", gate - size.mirror_l / 2, top, gate + size.mirror_l / 2, mirror_gate_y)
    drawing.box("GatPoly", mirror.gates[0] - size.mirror_l / 2, mirror_gate_y - GATE_PAD / 2, mirror.gates[-1] + size.mirror_l / 2, mirror_gate_y + GATE_PAD / 2)
    for gate in mirror.gates:
        drawing.centred("Cont", gate, mirror_gate_y, CONTACT, CONTACT)
    drawing.box("Metal1", mirror.columns[0] - 0.08, mirror_gate_y - GATE_BAR / 2, mirror.columns[-1] + 0.08, mirror_gate_y + GATE_BAR / 2)
    mirror_middle = snap((bottom + top) / 2)
    ampd_columns = mirror.columns[0::4]
    vbias_columns = mirror.columns[2::4]
    for column in ampd_columns:
        drawing.box("Metal1", column - 0.08, mirror_middle, column + 0.08, mirror_gate_y)
    for column in vbias_columns:
        via1(drawing, column, vbias_bar_y)
    metal2_bar(drawing, vbias_bar_y, vbias_columns[0], vbias_columns[-1])

    # Tie AMPD and VBIAS from the amplifier to the nearest mirror columns
    jog_y = snap(amp_gate_y + GATE_BAR / 2 + 0.28)
    for amp_column, targets in ((ampd_x, ampd_columns), (vbias_x, vbias_columns)):
        target = min(targets, key=lambda x: abs(x - amp_column))
        drawing.box("Metal1", amp_column - 0.08, amp_middle, amp_column + 0.08, jog_y + 0.10)
        drawing.box("Metal1", amp_column - 0.08, jog_y - 0.10, target + 0.08, jog_y + 0.10)
        drawing.box("Metal1", target - 0.08, jog_y - 0.10, target + 0.08, mirror_middle)

    # Tie VBIAS to the bias line
    drawing.box("Metal1", vbias_x - 0.08, canvas.vbias_y, vbias_x + 0.08, amp_middle)
    via1(drawing, vbias_x, canvas.vbias_y)

    # Lay the resistor chains in the upper band
    top_row = canvas.strips - 1
    chains = {
        "replica": [Segment(0, top_row, "L")],
        "load": [Segment(0, top_row - 1, "L"), Segment(0, top_row - 2, "R")],
        "divider": (
            serpentine(1, range(top_row, -1, -1), "L")
            + serpentine(2, range(0, top_row + 1), "L")
            + serpentine(3, range(top_row, -1, -1), "L")
        ),
        "amp_tail": (
            serpentine(4, range(0, top_row + 1), "L")
            + serpentine(5, range(top_row, -1, -1), "L")
            + [Segment(6, 0, "L")]
        ),
    }
    ends = resistor_chains(drawing, size.load_w, size.load_l, columns, chains, canvas)

    # Tie the chains' supply ends to VDD
    vhigh_head = ends["replica"][1]
    supply_stub(drawing, ends["replica"][0], canvas)
    drawing.box("Metal1", ends["load"][0][0] - 0.13, ends["load"][0][1], ends["load"][0][0] + 0.13, ends["replica"][0][1])
    supply_stub(drawing, ends["divider"][0], canvas)

    # Find the reference tap at the end of the divider's first column
    vref_index = canvas.strips - 1
    vref_head = _chain_head(columns, chains["divider"][vref_index], size, canvas, out=True)

    # Route VHIGH down to the replica's gates and across to the mirror's sources
    vhigh_x = vhigh_head[0]
    gate_row_b = snap((bar_b[1] + bar_b[3]) / 2)
    via1(drawing, vhigh_x, vhigh_head[1])
    via1(drawing, vhigh_x, gate_row_b, vertical_metal1=False)
    metal2_line(drawing, vhigh_x, vhigh_head[1], gate_row_b)
    for column in mirror.columns[1::2]:
        via1(drawing, column, vhigh_y)
    metal2_bar(drawing, vhigh_y, vhigh_x, mirror.columns[-2])

    # Route RLOW down to the replica's drain bar and over to the amplifier
    row_a, rlow_x, _ = replica.drain_bars["a"]
    rlow_tap = output_tap(drawing, ends["load"][1], rlow_x, canvas)
    metal2_line(drawing, rlow_x, rlow_tap[1], row_a)
    metal2_bar(drawing, row_a, rlow_x, rlow_gate)
    metal2_line(drawing, rlow_gate, row_a, amp_gate_y)

    # Route VREF down and over to the amplifier
    drop(drawing, vref_head, amp_gate_y)
    metal2_bar(drawing, amp_gate_y, vref_gate, vref_head[0])

    # Route AMPT through the amplifier's middle to its source
    drop(drawing, ends["amp_tail"][0], amp_middle)
    metal2_bar(drawing, amp_middle, ampt_x, ends["amp_tail"][0][0])
    via1(drawing, ampt_x, amp_middle)

    # Drop the chains' ground ends onto the capacitor's sources
    vss_y = 4.00
    for end in (ends["divider"][1], ends["amp_tail"][1]):
        column = min(caps.columns, key=lambda x: abs(x - end[0]))
        drop(drawing, end, vss_y, column)
        via1(drawing, column, vss_y)

    # Label the ports and the nets that the bias bench probes
    label_rails(drawing, width, canvas)
    rtail_y, rtail_left, rtail_right = rtail_bar
    drawing.text("Metal2.text", "RTAIL", snap((rtail_left + rtail_right) / 2), rtail_y)
    drawing.text("Metal2.text", "RLOW", rlow_x, snap((rlow_tap[1] + row_a) / 2))
    drawing.text("Metal2.text", "VHIGH", vhigh_x, snap((vhigh_head[1] + vhigh_y) / 2))
    return sites


def _chain_head(columns, segment: Segment, size: BiasSize, canvas: CmlCanvas, out: bool):
    """Head of a segment: where the chain enters it, or where it leaves."""
    left = columns[segment.column]
    bottom = canvas.strip_y(segment.row)[0]
    heads = (snap(left + 0.28), snap(left + rppd_extent(size.load_l) - 0.28))
    entry = 0 if segment.enters == "L" else 1
    side = 1 - entry if out else entry
    return heads[side], snap(bottom + size.load_w / 2)


CELLS = {
    "cml_buf_1": lambda drawing: cml_buf_1(drawing),
    "cml_bias_1": lambda drawing: cml_bias_1(drawing),
}
