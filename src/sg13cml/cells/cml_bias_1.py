# CML replica bias
from ..devices import CONTACT, RPPD_HEAD_CONTACT, mos_string, rppd_extent, string_extent
from ..draw import Drawing, snap
from ..params import MAX_FINGERS, ParameterError, count, finger_width, mos_length, rppd_length
from ..primitives import (
    GATE_BAR, GATE_PAD, GATE_ROW_A, IMPLANT_ENCLOSURE, METAL1_SPACE, VIA_PAD_LONG, metal2_bar,
    metal2_line, via1,
)
from ..records import BiasSize, record
from ..template import CANVAS, CmlCanvas
from .routing import (
    METAL2_SPACE, Segment, check_fits, drop, gate_stub, label_rails, output_tap, pair_beside_sink, resistor_chains,
    serpentine, sink_right, stack_limit, supply_stub, tail_bias_via, tail_sizes,
)

RECORD = record("cml_bias_1")

NWELL_ACTIV_SPACE = 0.31
AMP_SPACE = 0.21
CAP_SPACE = 0.44
CAP_ACTIV_BOTTOM = 1.50
JOG = 0.20


def draw(drawing: Drawing, size: BiasSize = RECORD.sizes, canvas: CmlCanvas = CANVAS) -> int:
    """Draw the replica bias cell; returns its width in sites."""
    margin = canvas.edge_margin
    implant = canvas.resistor_implant_enclosure
    mirror_finger = snap(size.mirror_w / size.mirror_fingers)
    limit = stack_limit(canvas)
    well_limit = snap(canvas.well_edge_height - NWELL_ACTIV_SPACE)
    amp_y = canvas.device_band_bottom
    mirror_y = canvas.pmos_activ_bottom
    vhigh_y = snap(mirror_y + 0.45)
    vbias_bar_y = snap(vhigh_y + VIA_PAD_LONG + METAL2_SPACE + 0.04)
    check_fits("amp_w", snap(amp_y + size.amp_w), well_limit, "the amplifier's Activ")
    check_fits("amp_w", snap(amp_y + size.amp_w + GATE_ROW_A + GATE_PAD / 2), limit, "the amplifier's gate pads")
    check_fits("cap_w", snap(CAP_ACTIV_BOTTOM + size.cap_w), well_limit, "the capacitor's Activ")
    check_fits(
        "mirror_w", snap(mirror_y + mirror_finger + GATE_ROW_A + GATE_BAR / 2),
        snap(canvas.ntap_metal_bottom - METAL1_SPACE), "the mirror and its gate bar",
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
    drawing.box("pSD", left - IMPLANT_ENCLOSURE, bottom - 0.30, right + IMPLANT_ENCLOSURE, top + 0.30)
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
    jog_y = snap(amp_gate_y + GATE_BAR / 2 + METAL1_SPACE + JOG / 2)
    for amp_column, targets in ((ampd_x, ampd_columns), (vbias_x, vbias_columns)):
        target = min(targets, key=lambda x: abs(x - amp_column))
        drawing.box("Metal1", amp_column - 0.08, amp_middle, amp_column + 0.08, jog_y + JOG / 2)
        drawing.box("Metal1", amp_column - 0.08, jog_y - JOG / 2, target + 0.08, jog_y + JOG / 2)
        drawing.box("Metal1", target - 0.08, jog_y - JOG / 2, target + 0.08, mirror_middle)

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
    vref_head = chain_head(columns, chains["divider"][vref_index], size, canvas, out=True)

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


def chain_head(columns, segment: Segment, size: BiasSize, canvas: CmlCanvas, out: bool):
    """Head of a segment: where the chain enters it, or where it leaves."""
    left = columns[segment.column]
    bottom = canvas.strip_y(segment.row)[0]
    heads = (snap(left + RPPD_HEAD_CONTACT), snap(left + rppd_extent(size.load_l) - RPPD_HEAD_CONTACT))
    entry = 0 if segment.enters == "L" else 1
    side = 1 - entry if out else entry
    return heads[side], snap(bottom + size.load_w / 2)


def size_from(values) -> BiasSize:
    """Parse the PCell's string parameters."""
    mirror_fingers = count("mirror_fingers", values["mirror_fingers"], 1, MAX_FINGERS)
    caps = count("caps", values["caps"], 1, MAX_FINGERS)
    return BiasSize(
        **tail_sizes(values),
        amp_w=finger_width("amp_w", values["amp_w"], 1),
        amp_l=mos_length("amp_l", values["amp_l"]),
        mirror_w=round(finger_width("mirror_w", values["mirror_w"], mirror_fingers) * mirror_fingers, 6),
        mirror_l=mos_length("mirror_l", values["mirror_l"]),
        mirror_fingers=mirror_fingers,
        cap_w=finger_width("cap_w", values["cap_w"], 1),
        cap_l=mos_length("cap_l", values["cap_l"]),
        caps=caps,
        load_w=CANVAS.strip_width,
        load_l=rppd_length("load_l", values["load_l"]),
    )
