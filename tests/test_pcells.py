# PCell parameters and the SG13CML library
import pya
import pytest

from sg13cml import params, pcells
from sg13cml.draw import LAYERS
from sg13cml.params import ParameterError
from sg13cml.cells import MODULES
from sg13cml.records import parameters, record


def produce(name, values=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = pcells.produce(layout, name, values)
    return layout, cell


def drawn(name, values=None):
    layout, cell = produce(name, values)
    return not cell.bbox().empty()


def raises_for(name):
    return pytest.raises(ParameterError, match=rf"^{name}: ")


# Lengths

@pytest.mark.parametrize("text, value", [
    ("8u", 8.0), ("8um", 8.0), ("0.13u", 0.13), ("130n", 0.13), ("130nm", 0.13), (" 2.38u ", 2.38), (".5u", 0.5),
])
def test_length_parses(text, value):
    assert params.length("w", text, 0.0, 100.0) == pytest.approx(value)


@pytest.mark.parametrize("text", ["8q", "8", "u", "", "-1u", "1e3u", "8uu", "eight", "8 .0u", "nanu", "0x8u"])
def test_length_garbled_raises(text):
    with raises_for("w"):
        params.length("w", text, 0.0, 100.0)


@pytest.mark.parametrize("value", [8, 8.0, None, b"8u"])
def test_length_not_a_string_raises(value):
    with raises_for("w"):
        params.length("w", value, 0.0, 100.0)


def test_mos_length_limits():
    assert params.mos_length("l", "0.13u") == pytest.approx(0.13)
    assert params.mos_length("l", "10u") == pytest.approx(10.0)
    with raises_for("l"):
        params.mos_length("l", "0.12u")
    with raises_for("l"):
        params.mos_length("l", "10.01u")


def test_length_off_step_raises():
    assert params.mos_length("l", "0.14u") == pytest.approx(0.14)
    with raises_for("l"):
        params.mos_length("l", "0.135u")


def test_finger_width_limits():
    assert params.finger_width("w", "0.6u", 2) == pytest.approx(0.30)
    with raises_for("w"):
        params.finger_width("w", "0.58u", 2)
    assert params.finger_width("w", "20u", 2) == pytest.approx(10.0)
    with raises_for("w"):
        params.finger_width("w", "20.02u", 2)


def test_finger_width_off_step_raises():
    assert params.finger_width("w", "8.32u", 4) == pytest.approx(2.08)
    with raises_for("w"):
        params.finger_width("w", "8.3u", 4)


def test_rppd_limits():
    assert params.rppd_width("w", "0.5u") == pytest.approx(0.5)
    assert params.rppd_length("l", "0.5u") == pytest.approx(0.5)
    with raises_for("w"):
        params.rppd_width("w", "0.49u")
    with raises_for("l"):
        params.rppd_length("l", "0.49u")
    with raises_for("l"):
        params.rppd_length("l", "50.01u")


# Counts and choices

def test_count_limits():
    assert params.count("fingers", "2", 2, 8) == 2
    assert params.count("fingers", "8", 2, 8) == 8
    with raises_for("fingers"):
        params.count("fingers", "1", 2, 8)
    with raises_for("fingers"):
        params.count("fingers", "9", 2, 8)


@pytest.mark.parametrize("text", ["", "two", "2.0", "2.5", "-2", "+2", "0x2", "2u"])
def test_count_garbled_raises(text):
    with raises_for("segments"):
        params.count("segments", text, 1, 8)


def test_count_odd_raises_where_even():
    assert params.count("fingers", "4", 2, 8, even=True) == 4
    with raises_for("fingers"):
        params.count("fingers", "3", 2, 8, even=True)


def test_choice():
    assert params.choice("form", "rppd", ("mos", "rppd")) == "rppd"
    with raises_for("form"):
        params.choice("form", "resistor", ("mos", "rppd"))
    with raises_for("form"):
        params.choice("form", None, ("mos", "rppd"))


# Primitives

@pytest.mark.parametrize("name", ["differential_pair", "stacked_pair", "resistor_tail", "load_pair", "latch_pair"])
def test_primitive_draws_with_defaults(name):
    assert drawn(name)


def test_resistor_tail_rppd_form():
    assert drawn("resistor_tail", {"form": "rppd", "w": "0.5u", "l": "2u"})


def test_pair_finger_limit():
    assert drawn("differential_pair", {"w": "6.08u", "fingers": "4"})
    with raises_for("w"):
        produce("differential_pair", {"w": "6u", "fingers": "4"})


@pytest.mark.parametrize("name, values, parameter", [
    ("differential_pair", {"w": "8q"}, "w"),
    ("differential_pair", {"fingers": "3"}, "fingers"),
    ("latch_pair", {"l": "0.1u"}, "l"),
    ("stacked_pair", {"fingers": "four"}, "fingers"),
    ("resistor_tail", {"form": "bjt"}, "form"),
    ("resistor_tail", {"form": "rppd", "w": "0.4u"}, "w"),
    ("load_pair", {"segments": "0"}, "segments"),
    ("load_pair", {"l": "2.38"}, "l"),
])
def test_primitive_bad_parameter_raises(name, values, parameter):
    with raises_for(parameter):
        produce(name, values)


def test_unknown_parameter_and_cell_raise():
    with pytest.raises(ValueError, match="^width: "):
        produce("differential_pair", {"width": "8u"})
    with pytest.raises(ValueError, match="^cell: "):
        produce("cml_nokit_1")


# Cells

@pytest.mark.parametrize("values, parameter", [
    ({"pair_w": "16u"}, "pair_w"),
    ({"sink_w": "9.26u"}, "sink_w"),
    ({"load_w": "0.55u"}, "load_w"),
    ({"segments": "3"}, "segments"),
    ({"sink_l": "0.125u"}, "sink_l"),
    ({"pair_fingers": "5"}, "pair_fingers"),
    ({"pair_w": "15.96u", "sink_w": "1.2u", "series": "1"}, "sink_w"),
])
def test_buffer_bad_parameter_raises(values, parameter):
    with raises_for(parameter):
        produce("cml_buf_1", values)


def test_buffer_just_inside_limits():
    assert drawn("cml_buf_1", {"pair_w": "15.96u"})
    assert drawn("cml_buf_1", {"sink_w": "9.24u"})
    assert drawn("cml_buf_1", {"segments": "1"})


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), (" 1 ", 1)])
def test_buffer_series_parses(text, value):
    values = {**parameters(record("cml_buf_1").sizes), "series": text}
    assert MODULES["cml_buf_1"].size_from(values).series == value


@pytest.mark.parametrize("text", ["2", "-1", "x", "", None])
def test_buffer_series_bad_value_raises(text):
    with raises_for("series"):
        produce("cml_buf_1", {"series": text})


# Tail sink candidates

SINKS = [("8u", "0.6u", "2"), ("16u", "0.3u", "4"), ("8u", "0.3u", "2"), ("12u", "0.4u", "4"), ("16u", "0.4u", "4")]


def sink_values(sink):
    return dict(zip(("sink_w", "sink_l", "sink_fingers"), sink))


def cell_sites(cell):
    """Width in sites, from the boundary."""
    return round(cell.dbbox_per_layer(cell.layout().find_layer(pya.LayerInfo(*LAYERS["prBoundary"]))).width() / 0.48)


@pytest.mark.parametrize("sink", SINKS, ids=["-".join(sink) for sink in SINKS])
def test_sink_candidates_draw_in_both_cells(sink):
    sites = {}
    for series in ("1", "0"):
        _, cell = produce("cml_buf_1", {**sink_values(sink), "series": series})
        sites[series] = cell_sites(cell)
        print(f"cml_buf_1 sink {'/'.join(sink)} series {series}: {sites[series]} sites")
    _, cell = produce("cml_bias_1", sink_values(sink))
    print(f"cml_bias_1 sink {'/'.join(sink)}: {cell_sites(cell)} sites")

    # Check that dropping the series device never widens the buffer
    assert sites["0"] <= sites["1"]


@pytest.mark.parametrize("values, parameter", [
    ({"mirror_w": "8.24u"}, "mirror_w"),
    ({"mirror_w": "5.2u"}, "mirror_w"),
    ({"cap_w": "4.5u"}, "cap_w"),
    ({"leak_w": "16u", "leak_fingers": "16"}, "leak_w"),
    ({"leak_fingers": "15"}, "leak_fingers"),
    ({"sink_units": "0"}, "sink_units"),
    ({"amp_w": "4.39u"}, "amp_w"),
    ({"caps": "0"}, "caps"),
])
def test_bias_bad_parameter_raises(values, parameter):
    with raises_for(parameter):
        produce("cml_bias_1", values)


def test_bias_just_inside_limits():
    assert drawn("cml_bias_1", {"mirror_w": "8.2u", "cap_w": "4.48u", "amp_w": "4.38u"})
    assert drawn("cml_bias_1", {"mirror_w": "5.24u"})
    assert drawn("cml_bias_1", {"sink_units": "1"})


# Library

def test_library_registers_every_pcell():
    library = pcells.register()
    assert pcells.register() is library
    assert pya.Library.library_by_name(pcells.LIBRARY) is not None
    assert sorted(library.layout().pcell_names()) == sorted(pcells.PCELLS)


def test_library_places_a_cell():
    pcells.register()
    layout = pya.Layout()
    cell = layout.create_cell("cml_buf_1", pcells.LIBRARY, {"load_l": "2.38u"})
    assert cell.is_pcell_variant()
    assert cell.dbbox().width() == pytest.approx(7.2 + 0.06)


# Probed inner nets

def layer_region(layout, cell, name):
    return pya.Region(cell.begin_shapes_rec(layout.find_layer(pya.LayerInfo(*LAYERS[name]))))


def layer_texts(layout, cell, name):
    index = layout.find_layer(pya.LayerInfo(*LAYERS[name]))
    if index is None:
        return []
    return [shape.dtext for shape in cell.shapes(index).each() if shape.is_text()]


def spot(layout, text):
    """A 2 nm square on a label's point."""
    return pya.Region(pya.DBox(text.x - 0.001, text.y - 0.001, text.x + 0.001, text.y + 0.001).to_itype(layout.dbu))


@pytest.mark.parametrize("values", [
    None, {"pair_w": "15.96u"}, {"sink_w": "9.24u"}, {"sink_fingers": "4"}, {"series": "0"},
    {"series": "0", "sink_w": "16u", "sink_l": "0.3u", "sink_fingers": "4"},
])
def test_buffer_labels_its_tail_without_a_pin(values):
    layout, cell = produce("cml_buf_1", values)
    print(f"cml_buf_1 {values or 'defaults'}: look for the TAIL label")
    found = {name: [text for text in layer_texts(layout, cell, name) if text.string == "TAIL"] for name in LAYERS}
    assert {name: len(texts) for name, texts in found.items() if texts} == {"Metal2.text": 1}
    [label] = found["Metal2.text"]

    # Check it sits on Metal2 away from every pin shape
    metal = layer_region(layout, cell, "Metal2")
    assert not (metal & spot(layout, label)).is_empty()
    for name in ("Metal1.pin", "Metal2.pin"):
        assert (layer_region(layout, cell, name) & spot(layout, label)).is_empty(), name

    # Check that no port label shares its Metal2
    under = metal.interacting(spot(layout, label))
    for text in layer_texts(layout, cell, "Metal2.text"):
        if text.string != "TAIL":
            assert (under & spot(layout, text)).is_empty(), text.string


# Port nets

STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"))


def conductors(layout, cell):
    return {name: layer_region(layout, cell, name).merged() for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}


def net_under(regions, layer, seed):
    """The merged metal under seed, grown through the vias that overlap it
    until it takes in nothing more."""
    net = {name: pya.Region() for name in regions}
    net[layer] = regions[layer].interacting(seed)
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for lower, via, upper in STACK:
            net[via] = regions[via].overlapping(net[lower] + net[upper])
            net[lower] = regions[lower].overlapping(net[via]) + net[lower]
            net[upper] = regions[upper].overlapping(net[via]) + net[upper]
            net[lower].merge()
            net[upper].merge()
    return net


@pytest.mark.parametrize(
    "values", [None, {"segments": "1"}, {"pair_w": "15.96u"}, {"sink_w": "9.24u"}, {"series": "0"}],
    ids=["defaults", "segments_1", "pair_w_15.96u", "sink_w_9.24u", "series_0"],
)
def test_buffer_ports_on_separate_nets(values):
    layout, cell = produce("cml_buf_1", values)
    ports = record("cml_buf_1").port_names
    print(f"cml_buf_1 {values or 'defaults'}: trace {' '.join(ports)} through Metal1 to Metal3")
    regions = conductors(layout, cell)

    # Find each port's label on its metal
    seeds = {}
    for layer in ("Metal1", "Metal2"):
        for text in layer_texts(layout, cell, f"{layer}.text"):
            if text.string in ports:
                seeds[text.string] = (layer, spot(layout, text))
    assert sorted(seeds) == sorted(ports), f"labels missing: {sorted(set(ports) - set(seeds))}"
    for name, (layer, seed) in seeds.items():
        assert not (regions[layer] & seed).is_empty(), f"{name} is labelled off its {layer}"

    # Check that no port's net reaches another port's label
    shorts = set()
    for name, (layer, seed) in seeds.items():
        net = net_under(regions, layer, seed)
        for other, (other_layer, other_seed) in seeds.items():
            if other != name and not (net[other_layer] & other_seed).is_empty():
                shorts.add(" to ".join(sorted((name, other))))
    assert sorted(shorts) == []


# Tail without the series device

def device_activs(layout, cell):
    """Activ shapes of the device band, apart from the substrate tie."""
    activ = layer_region(layout, cell, "Activ").merged()
    return [polygon for polygon in activ.each() if polygon.bbox().bottom > 0]


@pytest.mark.parametrize("sink", SINKS, ids=["-".join(sink) for sink in SINKS])
def test_buffer_without_series_joins_tail_and_sink(sink):
    layout, cell = produce("cml_buf_1", {**sink_values(sink), "series": "0"})
    print(f"cml_buf_1 sink {'/'.join(sink)} series 0: trace TAIL to the pair and the sink")
    texts = [text for name in LAYERS if name.endswith(".text") for text in layer_texts(layout, cell, name)]
    assert "FOOT" not in {text.string for text in texts}
    [label] = [text for text in texts if text.string == "TAIL"]

    # Find the pair and the sink as the only two devices
    activs = device_activs(layout, cell)
    assert len(activs) == 2

    # Check that the TAIL net reaches both by Via1
    net = net_under(conductors(layout, cell), "Metal2", spot(layout, label))
    for activ in activs:
        assert not net["Via1"].interacting(pya.Region(activ)).is_empty(), activ.bbox()


def test_buffer_with_series_keeps_tail_off_the_sink():
    layout, cell = produce("cml_buf_1", {"series": "1"})
    print("cml_buf_1 with series=1: TAIL and FOOT meet only through the series device")
    texts = {text.string: text for text in layer_texts(layout, cell, "Metal2.text")}
    assert {"TAIL", "FOOT"} <= set(texts)
    regions = conductors(layout, cell)
    tail = net_under(regions, "Metal2", spot(layout, texts["TAIL"]))
    assert (tail["Metal2"] & spot(layout, texts["FOOT"])).is_empty()
    assert len(device_activs(layout, cell)) == 3


# Multiplexer

@pytest.mark.parametrize("values, parameter", [
    ({"pair_w": "16u"}, "pair_w"),
    ({"sink_w": "9.26u"}, "sink_w"),
    ({"segments": "3"}, "segments"),
    ({"pair_fingers": "3"}, "pair_fingers"),
    ({"pair_w": "5.6u", "pair_fingers": "4"}, "pair_w"),
    ({"pair_w": "14.48u"}, "pair_w"),
    ({"pair_w": "4u", "pair_fingers": "2"}, "pair_fingers"),
])
def test_mux_bad_parameter_raises(values, parameter):
    with raises_for(parameter):
        produce("cml_mux2_1", values)


def test_mux_just_inside_limits():
    assert drawn("cml_mux2_1", {"pair_w": "14.4u"})
    assert drawn("cml_mux2_1", {"pair_w": "6.08u"})
    assert drawn("cml_mux2_1", {"sink_w": "9.24u"})
    assert drawn("cml_mux2_1", {"segments": "1"})


MUX_VALUES = [None, {"pair_w": "14.4u"}, {"pair_w": "12u", "pair_fingers": "6"}, {"sink_w": "9.24u"}, {"segments": "1"}]
MUX_IDS = ["defaults", "pair_w_14.4u", "six_fingers", "sink_w_9.24u", "segments_1"]
INNER = ("TAIL", "FEED0", "FEED1")


def labelled(layout, cell, names):
    """Each named label as (layer, spot), from the Metal1 and Metal2 texts."""
    seeds = {}
    for layer in ("Metal1", "Metal2"):
        for text in layer_texts(layout, cell, f"{layer}.text"):
            if text.string in names:
                assert text.string not in seeds, f"{text.string} is labelled twice"
                seeds[text.string] = (layer, spot(layout, text))
    return seeds


@pytest.mark.parametrize("values", MUX_VALUES, ids=MUX_IDS)
def test_mux_nets_apart(values):
    layout, cell = produce("cml_mux2_1", values)
    names = (*record("cml_mux2_1").port_names, *INNER)
    print(f"cml_mux2_1 {values or 'defaults'}: trace {' '.join(names)} through Metal1 to Metal3")
    regions = conductors(layout, cell)
    seeds = labelled(layout, cell, names)
    assert sorted(seeds) == sorted(names), f"labels missing: {sorted(set(names) - set(seeds))}"

    # Check that the inner labels carry no pin
    for name in INNER:
        layer, seed = seeds[name]
        assert layer == "Metal2" and not (regions["Metal2"] & seed).is_empty(), name
        for pin in ("Metal1.pin", "Metal2.pin"):
            assert (layer_region(layout, cell, pin) & seed).is_empty(), f"{name} on {pin}"

    # Check that no net reaches another's label
    shorts = set()
    for name, (layer, seed) in seeds.items():
        net = net_under(regions, layer, seed)
        for other, (other_layer, other_seed) in seeds.items():
            if other != name and not (net[other_layer] & other_seed).is_empty():
                shorts.add(" to ".join(sorted((name, other))))
    assert sorted(shorts) == []


@pytest.mark.parametrize("values", MUX_VALUES, ids=MUX_IDS)
def test_mux_levels_joined_as_the_schematic(values):
    layout, cell = produce("cml_mux2_1", values)
    print(f"cml_mux2_1 {values or 'defaults'}: find the devices that each net reaches by Via1")
    regions = conductors(layout, cell)
    seeds = labelled(layout, cell, ("Y", "Y_N", *INNER))

    # Name the four devices from the left: A0 pair, A1 pair, S pair, sink
    activs = sorted(device_activs(layout, cell), key=lambda polygon: polygon.bbox().left)
    assert len(activs) == 4
    places = dict(zip(("A0", "A1", "S", "sink"), activs))

    reached = {}
    for name, (layer, seed) in seeds.items():
        vias = net_under(regions, layer, seed)["Via1"]
        reached[name] = sorted(place for place, activ in places.items() if not vias.interacting(pya.Region(activ)).is_empty())
    assert reached == {
        "Y": ["A0", "A1"], "Y_N": ["A0", "A1"], "FEED0": ["A0", "S"], "FEED1": ["A1", "S"], "TAIL": ["S", "sink"],
    }
