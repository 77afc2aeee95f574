# CML replica bias
from ..devices import CONTACT, RPPD_HEAD_CONTACT, mos_string, rppd_extent, string_extent
from ..draw import Drawing, snap
from ..params import MAX_FINGERS, ParameterError, count, finger_width, mos_length, rppd_length
from ..primitives import (
    GATE_BAR, GATE_PAD, GATE_ROW_A, IMPLANT_ENCLOSURE, METAL1_SPACE, VIA_PAD_LONG, VIA_PAD_SHORT, metal2_bar, metal2_line,
    differential_pair, metal3_bar, pair_height, via1, via2,
)
from ..records import BiasSize, record
from ..template import CANVAS, CmlCanvas
from .routing import (
    METAL2_SPACE, Segment, check_fits, drop, gate_stub, label_rails, output_tap, pair_beside_sink, resistor_chains,
    serpentine, stack_limit, supply_stub, tail_bias_via, tail_sink, tail_sizes,
)

RECORD = record("cml_bias_1")

NWELL_ACTIV_SPACE = 0.31
AMP_SPACE = 0.21
CAP_SPACE = 0.44
CAP_ACTIV_BOTTOM = 1.50
JOG = 0.20
SINK_UNIT_SPACE = 0.42
LEAK_SPACE = 0.42
METAL3_Y = 6.20
GAP_COLUMNS = 6
DIVIDER_COLUMNS = 9
DIVIDER_TAP = 12
AMP_TAIL_COLUMNS = 3
AMP_TAIL_SEGMENTS = 9
MIRROR_SPACE = 0.70
LOWER_MIRROR_SPACE = 0.21
AMPT_Y = 1.80
VDD_STUB_Y = 8.50


def draw(drawing: Drawing, size: BiasSize = RECORD.sizes, canvas: CmlCanvas = CANVAS) -> int:
    """Draw the replica bias cell; returns its width in sites."""
    margin = canvas.edge_margin
    implant = canvas.resistor_implant_enclosure
    mirror_finger = snap(size.mirror_w / size.mirror_fingers)
    pair_finger = snap(size.pair_w / size.pair_fingers)
    leak_finger = snap(size.leak_w / size.leak_fingers)
    limit = stack_limit(canvas)
    well_limit = snap(canvas.well_edge_height - NWELL_ACTIV_SPACE)
    amp_y = canvas.device_band_bottom
    mirror_y = canvas.pmos_activ_bottom
    drain_bar_y = snap(mirror_y + 0.55)
    supply_bar_y = snap(drain_bar_y + VIA_PAD_LONG + METAL2_SPACE + 0.04)
    check_fits("amp_w", snap(amp_y + size.amp_w), well_limit, "the amplifier's Activ")
    check_fits("amp_w", snap(amp_y + size.amp_w + GATE_ROW_A + GATE_PAD / 2), limit, "the amplifier's gate pads")
    check_fits("lower_mirror_w", snap(amp_y + size.lower_mirror_w + GATE_ROW_A + GATE_PAD / 2), limit,
               "the lower mirror's gate pads")
    check_fits("cap_w", snap(CAP_ACTIV_BOTTOM + size.cap_w), well_limit, "the capacitor's Activ")
    check_fits(
        "mirror_w", snap(mirror_y + mirror_finger + GATE_ROW_A + GATE_BAR / 2),
        snap(canvas.ntap_metal_bottom - METAL1_SPACE), "the mirror and its gate bar",
    )
    if abs(leak_finger - pair_finger) > 1e-9:
        raise ParameterError("leak_w", f"{leak_finger:g} um leak fingers differ from the {pair_finger:g} um pair fingers")
    # The mirrors' supply columns meet above their drain bar, so short fingers would lose that Via1.
    lowest_top = snap(supply_bar_y + VIA_PAD_LONG / 2 + 0.07)
    if mirror_y + mirror_finger < lowest_top - 1e-9:
        raise ParameterError(
            "mirror_w", f"{mirror_finger:g} um fingers end below y = {lowest_top:.3f} um, which the mirrors' supply bar needs",
        )
    strip_extent = rppd_extent(size.load_l)
    column_pitch = snap(strip_extent + 2 * implant)

    # Draw the off upper device's copy at the left edge: sources on RCS, drains on VHIGH, gates on VREF
    pair_y = snap(limit - pair_height(pair_finger))
    upper = mos_string(drawing, "sg13_lv_nmos", leak_finger, size.pair_l, size.leak_fingers, margin, pair_y)
    upper_sources, upper_drains = upper.columns[0::2], upper.columns[1::2]

    # Draw the replica stack as a pair beside its first sink unit: drain a is RLOW, tail RCS, drain b RTAIL
    pair_x = snap(upper.active[2] + LEAK_SPACE)
    replica, sink, rtail_bar = pair_beside_sink(drawing, size, pair_x, ("b", "tail", "a"), canvas)
    tail_bias_via(drawing, sink.gate[0], canvas)
    bar_a, bar_b = replica.gate_bars["a"], replica.gate_bars["b"]
    tie_x = replica.columns["tail"][len(replica.columns["tail"]) // 2]
    drawing.box("Metal1", tie_x - 0.08, bar_a[1], tie_x + 0.08, bar_b[3])
    rtail_y = rtail_bar[0]
    gate_row_a = snap((bar_a[1] + bar_a[3]) / 2)
    gate_row_b = snap((bar_b[1] + bar_b[3]) / 2)

    # Stand the other sink units beside the first and join their drains
    units = [sink]
    for _ in range(1, size.sink_units):
        unit = tail_sink(drawing, size, snap(units[-1].right + SINK_UNIT_SPACE), rtail_y, canvas)
        tail_bias_via(drawing, unit.gate[0], canvas)
        metal2_bar(drawing, unit.drains[0][1], units[-1].drains[-1][0], unit.drains[0][0])
        units.append(unit)
    drain_row = units[-1].drains[0][1]

    # Draw the copy of the off lower device and the upper device above it as a pair on OFFTOP:
    # drain a is VDD with its gate on VHIGH, drain b RTAIL with its gate on VREF
    lower = differential_pair(
        drawing, leak_finger, size.pair_l, size.leak_fingers, snap(units[-1].right + LEAK_SPACE), pair_y,
        bar_order=("b", "tail", "a"),
    )
    metal2_bar(drawing, drain_row, units[-1].drains[-1][0], lower.drain_bars["b"][1])

    # Gate the upper copy on VREF and join its sources to RCS
    upper_top = upper.active[3]
    half = size.pair_l / 2
    for gate in upper.gates:
        drawing.box("GatPoly", gate - half, upper_top, gate + half, gate_row_b)
    drawing.box("GatPoly", upper.gates[0] - half, gate_row_b - GATE_PAD / 2, upper.gates[-1] + half, gate_row_b + GATE_PAD / 2)
    for column in upper_sources[1:-1]:
        drawing.centred("Cont", column, gate_row_b, CONTACT, CONTACT)
    drawing.box("Metal1", upper_sources[0] - 0.13, bar_b[1], upper_sources[-1] + 0.13, bar_b[3])
    rcs_y = replica.tail_bar[0]
    for column in upper_sources:
        via1(drawing, column, rcs_y)
    metal2_bar(drawing, rcs_y, upper_sources[0], replica.tail_bar[1])

    # Join the upper copy's drains along gate row a, short of the replica's gates
    for column in upper_drains:
        drawing.box("Metal1", column - 0.08, snap(upper.contact_span[1] - CONTACT), column + 0.08, bar_a[3])
    drawing.box("Metal1", upper_drains[0] - 0.08, bar_a[1], upper_drains[-1] + 0.08, bar_a[3])

    # Run VHIGH along gate row a from the replica's gates to the lower copy's gates
    lower_bar_a = lower.gate_bars["a"]
    drawing.box("Metal1", bar_a[2] - 0.05, bar_a[1], lower_bar_a[0] + 0.05, bar_a[3])

    # Place the amplifier, the lower mirror and the capacitor to the right
    amp_x = snap(lower.string.active[2] + AMP_SPACE)
    amp_extent = string_extent(size.amp_w, size.amp_l, 2)
    lower_mirror_x = snap(amp_x + amp_extent + LOWER_MIRROR_SPACE)
    lower_mirror_extent = string_extent(size.lower_mirror_w, size.lower_mirror_l, 2)
    cap_extent = string_extent(size.cap_w, size.cap_l, size.caps)

    # Lay out the upper band: VHIGH resistor, replica loads, the divider's first columns, then the
    # mirrors' NWell over the amplifier and the rest of the chains
    rlow_x = replica.drain_bars["a"][1]
    columns = {1: snap(rlow_x - RPPD_HEAD_CONTACT)}
    columns[0] = snap(columns[1] - column_pitch)
    if columns[0] < margin + implant - 1e-9:
        raise ParameterError("leak_fingers", "the upper band's first column would cross the cell's left edge")
    for index in range(2, 2 + GAP_COLUMNS):
        columns[index] = snap(columns[index - 1] + column_pitch)
    mirror_extent = string_extent(mirror_finger, size.mirror_l, 2 * size.mirror_fingers)
    mirrors_extent = snap(2 * mirror_extent + MIRROR_SPACE)
    nwell_left = snap(max(
        columns[1 + GAP_COLUMNS] + strip_extent + implant + NWELL_ACTIV_SPACE,
        amp_x + amp_extent - mirror_extent - NWELL_ACTIV_SPACE,
    ))
    mirror_left = snap(nwell_left + NWELL_ACTIV_SPACE)
    second_left = snap(mirror_left + mirror_extent + MIRROR_SPACE)
    nwell = (nwell_left, snap(mirror_left + mirrors_extent + NWELL_ACTIV_SPACE))
    first_column = snap(nwell[1] + NWELL_ACTIV_SPACE + implant)
    chain_columns = DIVIDER_COLUMNS + AMP_TAIL_COLUMNS
    for index in range(GAP_COLUMNS, chain_columns):
        columns[2 + index] = snap(first_column + (index - GAP_COLUMNS) * column_pitch)
    last_column = 2 + chain_columns - 1
    upper_right = snap(columns[last_column] + strip_extent + implant)
    cap_x = snap(max(lower_mirror_x + lower_mirror_extent + CAP_SPACE, upper_right - cap_extent))
    needed = max(upper_right, cap_x + cap_extent) + margin
    sites = canvas.sites_for(needed)
    width = canvas.width(sites)
    canvas.draw(drawing, sites, nwell=nwell)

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
    ampd_x, ampt_x, ampe_x = amp.columns
    rlow_gate, vref_gate = amp.gates

    # Draw the lower mirror: VBIAS, VSS and AMPF, both gates on AMPF
    lower_mirror = mos_string(
        drawing, "sg13_lv_nmos", size.lower_mirror_w, size.lower_mirror_l, 2, lower_mirror_x, amp_y,
    )
    lower_top = lower_mirror.active[3]
    lower_gate_y = snap(lower_top + GATE_ROW_A)
    for gate in lower_mirror.gates:
        drawing.box("GatPoly", gate - size.lower_mirror_l / 2, lower_top, gate + size.lower_mirror_l / 2, lower_gate_y)
        drawing.centred("Cont", gate, lower_gate_y, CONTACT, CONTACT)
    drawing.box(
        "GatPoly", lower_mirror.gates[0] - size.lower_mirror_l / 2, lower_gate_y - GATE_PAD / 2,
        lower_mirror.gates[-1] + size.lower_mirror_l / 2, lower_gate_y + GATE_PAD / 2,
    )
    vbias_x, lower_vss_x, ampf_x = lower_mirror.columns
    lower_middle = snap((lower_mirror.active[1] + lower_top) / 2)
    drawing.box("Metal1", lower_mirror.gates[0] - 0.13, lower_gate_y - GATE_BAR / 2, ampf_x + 0.08, lower_gate_y + GATE_BAR / 2)
    drawing.box("Metal1", ampf_x - 0.08, lower_middle, ampf_x + 0.08, lower_gate_y)
    drawing.box("Metal1", lower_vss_x - 0.08, 0.0, lower_vss_x + 0.08, lower_middle)

    # Tie VBIAS to the bias line
    drawing.box("Metal1", vbias_x - 0.08, canvas.vbias_y, vbias_x + 0.08, lower_middle)
    via1(drawing, vbias_x, canvas.vbias_y)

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

    # Draw both PMOS mirrors in the NWell: AMPD onto VBIAS, then AMPE onto AMPF
    first = pmos_mirror(drawing, size, mirror_left, mirror_y, drain_bar_y, supply_bar_y, canvas.ntap_metal_bottom)
    second = pmos_mirror(drawing, size, second_left, mirror_y, drain_bar_y, supply_bar_y, canvas.ntap_metal_bottom)
    supply_columns = first.columns[1::2] + second.columns[1::2]
    metal2_bar(drawing, supply_bar_y, supply_columns[0], supply_columns[-1])

    # Tie AMPD and AMPE from the amplifier to the nearest diode columns of their mirrors
    jog_y = snap(amp_gate_y + GATE_BAR / 2 + METAL1_SPACE + JOG / 2)
    mirror_middle = snap(mirror_y + mirror_finger / 2)
    # Keep the risers off the lower copy, whose gate rows lie in their way.
    for source, targets in ((ampd_x, first.columns[0::4]), (ampe_x, second.columns[0::4])):
        clear = [x for x in targets if x > amp.active[0]]
        if not clear:
            raise ParameterError("mirror_w", f"no diode column of a mirror stands right of the amplifier at x = {amp.active[0]:.3f} um")
        target = min(clear, key=lambda x: abs(x - source))
        drawing.box("Metal1", source - 0.08, amp_middle, source + 0.08, jog_y + JOG / 2)
        drawing.box("Metal1", min(source, target) - 0.08, jog_y - JOG / 2, max(source, target) + 0.08, jog_y + JOG / 2)
        drawing.box("Metal1", target - 0.08, jog_y - JOG / 2, target + 0.08, mirror_middle)

    # Drop the first mirror's VBIAS bar to the bias line between the amplifier's gate and source lines
    vbias_drop_x = snap((rlow_gate + ampt_x) / 2)
    if not first.columns[1] + VIA_PAD_SHORT + METAL2_SPACE < vbias_drop_x < second.columns[0]:
        raise ParameterError("amp_l", f"the VBIAS drop at x = {vbias_drop_x:.3f} um misses the first mirror")
    metal2_line(drawing, vbias_drop_x, drain_bar_y, canvas.vbias_y)
    metal2_bar(drawing, drain_bar_y, vbias_drop_x, first.columns[2])

    # Lay the resistor chains in the upper band: VHIGH's segment, then the divider without its first slot
    top_row = canvas.strips - 1
    divider = []
    for index in range(DIVIDER_COLUMNS):
        rows = range(top_row, -1, -1) if index % 2 == 0 else range(0, top_row + 1)
        divider += serpentine(2 + index, rows, "L")
    amp_tail = []
    for index in range(AMP_TAIL_COLUMNS):
        rows = range(0, top_row + 1) if index % 2 == 0 else range(top_row, -1, -1)
        amp_tail += serpentine(2 + DIVIDER_COLUMNS + index, rows, "L")
    amp_tail = amp_tail[:AMP_TAIL_SEGMENTS]
    chains = {
        "vhigh": [Segment(0, top_row, "L")],
        **{f"load{row}": [Segment(1, row, "L")] for row in range(canvas.strips)},
        "divider": divider[1:],
        "amp_tail": amp_tail,
    }
    ends = resistor_chains(drawing, size.load_w, size.load_l, columns, chains, canvas)

    # Join the loads: the upper two from VDD to RMID, the lower two from RMID to RLOW
    def join(first, second):
        drawing.box("Metal1", first[0] - 0.13, min(first[1], second[1]), first[0] + 0.13, max(first[1], second[1]))

    join(ends[f"load{top_row}"][0], ends[f"load{top_row - 1}"][0])
    join(ends[f"load{top_row}"][1], ends["load0"][1])
    join(ends["load1"][0], ends["load0"][0])

    # Tie the chains' supply ends to VDD
    vhigh_head = ends["vhigh"][1]
    supply_stub(drawing, ends["vhigh"][0], canvas)
    supply_stub(drawing, ends[f"load{top_row}"][0], canvas)

    # Hop from VHIGH along the top row to the divider's first segment, below the empty slot
    divider_in = ends["divider"][0]
    slot_y = canvas.strip_y(top_row)[0] + size.load_w / 2
    via1(drawing, vhigh_head[0], vhigh_head[1])
    via1(drawing, divider_in[0], slot_y)
    metal2_bar(drawing, slot_y, vhigh_head[0], divider_in[0])
    drawing.box("Metal1", divider_in[0] - 0.13, divider_in[1], divider_in[0] + 0.13, slot_y + 0.145)

    # Find the reference tap a third of the way down the divider
    vref_head = chain_head(columns, chains["divider"][DIVIDER_TAP - 2], size, canvas, out=True)

    # Route VHIGH down to the replica's gates
    vhigh_x = vhigh_head[0]
    if not upper_drains[-1] + 0.08 + METAL1_SPACE + VIA_PAD_LONG / 2 <= vhigh_x <= bar_a[0]:
        raise ParameterError("leak_fingers", f"VHIGH at x = {vhigh_x:.3f} um misses the run along gate row a")
    via1(drawing, vhigh_x, gate_row_a, vertical_metal1=False)
    metal2_line(drawing, vhigh_x, vhigh_head[1], gate_row_a)
    drawing.box("Metal1", vhigh_x, bar_a[1], bar_a[0] + 0.05, bar_a[3])

    # Tie the upper copy's drains up to VDD beside VHIGH's segment
    stub_x = upper_drains[len(upper_drains) // 2]
    via1(drawing, stub_x, gate_row_a, vertical_metal1=False)
    metal2_line(drawing, stub_x, gate_row_a, VDD_STUB_Y)
    via1(drawing, stub_x, VDD_STUB_Y)
    drawing.box("Metal1", stub_x - 0.13, VDD_STUB_Y - VIA_PAD_LONG / 2, stub_x + 0.13, canvas.cell_height)

    # Tie the lower copy's drains a up to the mirrors' supply bar
    lower_drain_y, _, lower_drain_last = lower.drain_bars["a"]
    metal2_bar(drawing, lower_drain_y, lower_drain_last, supply_columns[0])
    metal2_line(drawing, supply_columns[0], lower_drain_y, supply_bar_y)

    # Route RLOW down to the replica's drain bar and over to the amplifier
    row_a, _, rlow_last = replica.drain_bars["a"]
    rlow_tap = output_tap(drawing, ends["load0"][0], rlow_x, canvas)
    metal2_line(drawing, rlow_x, rlow_tap[1], row_a)
    via2(drawing, rlow_last, row_a)
    via2(drawing, rlow_gate, row_a)
    metal3_bar(drawing, row_a, rlow_last, rlow_gate)
    metal2_line(drawing, rlow_gate, row_a, amp_gate_y)

    # Route VREF on Metal3 to the amplifier and to the copies' gates
    drop(drawing, vref_head, METAL3_Y)
    via2(drawing, vref_gate, METAL3_Y)
    metal2_line(drawing, vref_gate, METAL3_Y, amp_gate_y)
    lower_bar_b = lower.gate_bars["b"]
    taps = (upper_sources[1], snap((lower_bar_b[0] + lower_bar_b[2]) / 2))
    for tap in taps:
        via1(drawing, tap, gate_row_b, vertical_metal1=False)
        drawing.box("Metal2", tap - VIA_PAD_LONG / 2, gate_row_b - VIA_PAD_LONG / 2, tap + VIA_PAD_LONG / 2, METAL3_Y + VIA_PAD_LONG / 2)
        via2(drawing, tap, METAL3_Y)
    via2(drawing, vref_head[0], METAL3_Y)
    metal3_bar(drawing, METAL3_Y, taps[0], max(vref_head[0], vref_gate))

    # Route AMPT under the lower mirror to the amplifier's source
    drop(drawing, ends["amp_tail"][0], AMPT_Y)
    metal2_bar(drawing, AMPT_Y, ampt_x, ends["amp_tail"][0][0])
    drawing.box("Metal1", ampt_x - 0.08, AMPT_Y, ampt_x + 0.08, amp_middle)
    via1(drawing, ampt_x, AMPT_Y)

    # Lift AMPF to the second mirror's drain bar
    ampf_via_y = snap(lower_mirror.contact_span[1] - VIA_PAD_LONG / 2)
    via1(drawing, ampf_x, ampf_via_y)
    metal2_line(drawing, ampf_x, ampf_via_y, drain_bar_y)
    metal2_bar(drawing, drain_bar_y, ampf_x, second.columns[2])

    # Drop the chains' ground ends onto the capacitor's sources
    vss_y = 4.00
    for end in (ends["divider"][1], ends["amp_tail"][1]):
        column = min(caps.columns, key=lambda x: abs(x - end[0]))
        drop(drawing, end, vss_y, column)
        via1(drawing, column, vss_y)
        drawing.box("Metal2", min(end[0], column) - 0.105, vss_y - 0.145, max(end[0], column) + 0.105, vss_y + 0.145)

    # Label the ports and the nets that the benches probe
    label_rails(drawing, width, canvas)
    drawing.text("Metal2.text", "RTAIL", snap((units[0].drains[-1][0] + units[-1].drains[0][0]) / 2), drain_row)
    drawing.text("Metal2.text", "RLOW", rlow_x, snap((rlow_tap[1] + row_a) / 2))
    drawing.text("Metal2.text", "VHIGH", vhigh_x, snap((vhigh_head[1] + gate_row_a) / 2))
    drawing.text("Metal2.text", "AMPT", snap((ampt_x + lower_mirror_x) / 2), AMPT_Y)
    drawing.text("Metal2.text", "AMPF", ampf_x, snap((ampf_via_y + drain_bar_y) / 2))
    drawing.text("Metal1.text", "AMPD", ampd_x, snap((amp_middle + jog_y) / 2))
    drawing.text("Metal1.text", "AMPE", ampe_x, snap((amp_middle + jog_y) / 2))
    return sites


def pmos_mirror(drawing: Drawing, size: BiasSize, x: float, y: float, drain_y: float, supply_y: float,
                ntap_bottom: float):
    """One PMOS mirror string in the NWell, its gates on its diode columns: diode, supply, drain,
    supply, diode and so on. The drain columns are joined on a Metal2 bar at drain_y, and the supply
    columns rise to the ntap strip and get a Via1 at supply_y."""
    finger = snap(size.mirror_w / size.mirror_fingers)
    mirror = mos_string(drawing, "sg13_lv_pmos", finger, size.mirror_l, 2 * size.mirror_fingers, x, y)
    left, bottom, right, top = mirror.active
    drawing.box("pSD", left - IMPLANT_ENCLOSURE, bottom - 0.30, right + IMPLANT_ENCLOSURE, top + 0.30)
    gate_y = snap(top + GATE_ROW_A)
    for gate in mirror.gates:
        drawing.box("GatPoly", gate - size.mirror_l / 2, top, gate + size.mirror_l / 2, gate_y)
    drawing.box("GatPoly", mirror.columns[0] - GATE_PAD / 2, gate_y - GATE_PAD / 2, mirror.columns[-1] + GATE_PAD / 2, gate_y + GATE_PAD / 2)
    middle = snap((bottom + top) / 2)
    for column in mirror.columns[0::4]:
        drawing.centred("Cont", column, gate_y, CONTACT, CONTACT)
        drawing.centred("Metal1", column, gate_y, VIA_PAD_LONG, GATE_BAR)
        drawing.box("Metal1", column - 0.08, middle, column + 0.08, gate_y)

    # Rise from the supply columns across the poly bar to the ntap strip
    for column in mirror.columns[1::2]:
        drawing.box("Metal1", column - 0.08, middle, column + 0.08, ntap_bottom + 0.10)
    drains = mirror.columns[2::4]
    for column in drains:
        via1(drawing, column, drain_y)
    metal2_bar(drawing, drain_y, drains[0], drains[-1])
    for column in mirror.columns[1::2]:
        via1(drawing, column, supply_y)
    return mirror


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
    leak_fingers = count("leak_fingers", values["leak_fingers"], 2, 2 * MAX_FINGERS, even=True)
    return BiasSize(
        **tail_sizes(values),
        sink_units=count("sink_units", values["sink_units"], 1, MAX_FINGERS),
        leak_w=round(finger_width("leak_w", values["leak_w"], leak_fingers) * leak_fingers, 6),
        leak_fingers=leak_fingers,
        amp_w=finger_width("amp_w", values["amp_w"], 1),
        amp_l=mos_length("amp_l", values["amp_l"]),
        mirror_w=round(finger_width("mirror_w", values["mirror_w"], mirror_fingers) * mirror_fingers, 6),
        mirror_l=mos_length("mirror_l", values["mirror_l"]),
        mirror_fingers=mirror_fingers,
        lower_mirror_w=finger_width("lower_mirror_w", values["lower_mirror_w"], 1),
        lower_mirror_l=mos_length("lower_mirror_l", values["lower_mirror_l"]),
        cap_w=finger_width("cap_w", values["cap_w"], 1),
        cap_l=mos_length("cap_l", values["cap_l"]),
        caps=caps,
        load_w=CANVAS.strip_width,
        load_l=rppd_length("load_l", values["load_l"]),
    )
