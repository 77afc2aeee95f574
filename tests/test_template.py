# Slice template and cell build
import pya
import pytest

from sg13cml.build import build_cell, write_gds
from sg13cml.draw import LAYERS, Drawing
from sg13cml.template import CANVAS, CmlCanvas


def drawn_template(sites, nwell=None, canvas=CANVAS):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slice")
    drawing = Drawing(cell)
    canvas.draw(drawing, sites, nwell=nwell)
    drawing.merge()
    return layout, cell


def boxes(layout, cell, name):
    layer = layout.find_layer(pya.LayerInfo(*LAYERS[name]))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in pya.Region(cell.shapes(layer)).each()), key=str)


# Numbers

def test_site_and_height():
    assert CANVAS.site_width == 0.48
    assert CANVAS.cell_height == pytest.approx(10.08)
    assert CANVAS.cell_height == pytest.approx(24 * 0.42)


def test_bands_and_bias_line_on_tracks():
    for y in (CANVAS.vbias_y, CANVAS.device_band_bottom, CANVAS.band_edge, CANVAS.upper_band_top):
        assert y / CANVAS.track_pitch == pytest.approx(round(y / CANVAS.track_pitch))
    assert CANVAS.vbias_y == pytest.approx(0.84)
    assert CANVAS.device_band_bottom < CANVAS.band_edge < CANVAS.upper_band_top


def test_strips_lie_in_the_upper_band():
    assert CANVAS.strip_y(0)[0] >= CANVAS.band_edge
    assert CANVAS.strip_y(CANVAS.strips - 1)[1] <= CANVAS.upper_band_top + 1e-9


def test_strip_index_just_past_each_end_raises():
    assert CANVAS.strip_y(CANVAS.strips - 1)
    with pytest.raises(ValueError, match="strip index"):
        CANVAS.strip_y(CANVAS.strips)
    with pytest.raises(ValueError, match="strip index"):
        CANVAS.strip_y(-1)


def test_resistor_implant_clears_the_flipped_row():
    bottom, top = CANVAS.resistor_implant
    assert 2 * (CANVAS.cell_height - top) >= 0.31 - 1e-9
    assert bottom > CANVAS.device_band_bottom


def test_nwell_clears_the_flipped_row():
    assert 2 * (CANVAS.cell_height - CANVAS.well_top) >= 0.62 - 1e-9
    assert CANVAS.well_top - CANVAS.ntap_activ_top >= 0.24 - 1e-9
    assert CANVAS.ntap_activ_bottom - CANVAS.pmos_implant_top >= 0.03 - 1e-9


def test_sites_for_just_past_a_site():
    assert CANVAS.sites_for(4.80) == 10
    assert CANVAS.sites_for(4.805) == 11
    assert CANVAS.sites_for(4.795) == 10


def test_pin_grid():
    assert CANVAS.on_pin_grid(0.70) == pytest.approx(0.48)
    assert CANVAS.on_pin_grid(0.73) == pytest.approx(0.96)
    assert CANVAS.pin_grid_points(0.48, 1.44) == pytest.approx([0.48, 0.96, 1.44])
    assert CANVAS.pin_grid_points(0.49, 1.43) == pytest.approx([0.96])
    assert CANVAS.pin_grid_points(0.50, 0.90) == []


# Drawn template

def test_rails_tie_and_bias_line():
    layout, cell = drawn_template(10)
    width = 4.8
    assert boxes(layout, cell, "prBoundary") == [pya.DBox(0, 0, width, 10.08)]
    rails = boxes(layout, cell, "Metal1")
    assert pya.DBox(0, -0.22, width, 0.22) in rails
    assert pya.DBox(0, 9.86, width, 10.30) in rails
    assert boxes(layout, cell, "Metal2") == [pya.DBox(0, 0.69, width, 0.99)]
    assert boxes(layout, cell, "Activ") == [pya.DBox(0, -0.15, width, 0.15)]
    assert boxes(layout, cell, "pSD") == [pya.DBox(-0.03, -0.18, width + 0.03, 0.18)]
    assert boxes(layout, cell, "NWell") == []


def test_nwell_and_its_tie():
    layout, cell = drawn_template(20, nwell=(2.0, 6.0))
    assert boxes(layout, cell, "NWell") == [pya.DBox(2.0, 6.30, 6.0, 9.77)]
    activ = boxes(layout, cell, "Activ")
    assert pya.DBox(2.24, 9.23, 5.76, 9.53) in activ


def test_a_changed_canvas_moves_the_bias_line():
    canvas = CmlCanvas(vbias_y=1.26)
    layout, cell = drawn_template(4, canvas=canvas)
    assert boxes(layout, cell, "Metal2") == [pya.DBox(0, 1.11, 1.92, 1.41)]


# Cells

@pytest.mark.parametrize("name, sites", [("cml_buf_1", 15), ("cml_bias_1", 215)])
def test_cell_width_is_whole_sites(name, sites):
    layout = build_cell(name)
    cell = layout.cell(name)
    boundary = boxes(layout, cell, "prBoundary")
    assert boundary == [pya.DBox(0, 0, sites * 0.48, 10.08)]


def test_buffer_labels_its_ports_and_tail():
    layout = build_cell("cml_buf_1")
    cell = layout.cell("cml_buf_1")
    labels = set()
    for name in ("Metal1.text", "Metal2.text"):
        layer = layout.find_layer(pya.LayerInfo(*LAYERS[name]))
        labels.update(shape.text_string for shape in cell.shapes(layer).each() if shape.is_text())
    assert labels == {"A", "A_N", "Y", "Y_N", "VBIAS", "VDD", "VSS", "TAIL"}


def test_bias_cell_labels_its_ports_and_probed_nets():
    layout = build_cell("cml_bias_1")
    cell = layout.cell("cml_bias_1")
    labels = set()
    for name in ("Metal1.text", "Metal2.text"):
        layer = layout.find_layer(pya.LayerInfo(*LAYERS[name]))
        labels.update(shape.text_string for shape in cell.shapes(layer).each() if shape.is_text())
    assert labels == {"VBIAS", "VDD", "VSS", "RTAIL", "RLOW", "VHIGH", "AMPT", "AMPF", "AMPD", "AMPE"}


def test_signal_pins_on_the_pin_grid():
    layout = build_cell("cml_buf_1")
    cell = layout.cell("cml_buf_1")
    layer = layout.find_layer(pya.LayerInfo(*LAYERS["Metal1.text"]))
    for shape in cell.shapes(layer).each():
        if shape.text_string in ("A", "A_N", "Y", "Y_N"):
            x = shape.dtext.x
            assert x / CANVAS.pin_grid == pytest.approx(round(x / CANVAS.pin_grid)), shape.text_string


def test_unknown_cell_raises():
    with pytest.raises(ValueError, match="^cell: "):
        build_cell("cml_nokit_1")


def test_two_builds_give_equal_gds(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    write_gds(build_cell("cml_buf_1"), first)
    write_gds(build_cell("cml_buf_1"), second)
    assert first.read_bytes() == second.read_bytes()
