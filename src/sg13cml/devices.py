# Device layout from PDKMaster
from dataclasses import dataclass
from functools import lru_cache
from typing import Dict, List, Tuple

import pya

from .draw import LAYERS, Drawing, snap

CONTACT = 0.16
CONTACT_GATE_SPACE = 0.11
ACTIV_CONTACT_ENCLOSURE = 0.07
POLY_ENDCAP = 0.18
RPPD_HEAD = 0.43
RPPD_HEAD_CONTACT = 0.28

MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}


@lru_cache(maxsize=1)
def _pdk():
    from c4m.pdk import ihpsg13g2

    return ihpsg13g2


def _export(layout) -> Dict[str, pya.Region]:
    """Flatten a PDKMaster layout into one region a layer, for the layers
    that the cells use."""
    from pdkmaster.io.klayout import export2db

    pdk = _pdk()
    scratch = pya.Layout()
    cell = scratch.create_cell("scratch")
    export2db(layout, pya_layout=scratch, pya_cell=cell, gds_layers=pdk.gds_layers)
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = scratch.find_layer(pya.LayerInfo(layer, datatype))
        if index is None:
            continue
        # Merge now: a region read through a shape iterator still refers to
        # the scratch layout, which is gone once this function returns.
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[name] = region
    return regions


def pitch(length: float) -> float:
    """Distance between neighbouring source/drain contact columns."""
    return snap(CONTACT + 2 * CONTACT_GATE_SPACE + length)


@dataclass
class MosString:
    """A row of fingers sharing source/drain diffusion.

    columns are the centres of the source/drain contact columns (x for
    vertical fingers, y for horizontal ones), gates the centres of the
    fingers, active the Activ box and contact_span the extent of the
    contact columns across the fingers."""

    model: str
    finger_width: float
    length: float
    vertical: bool
    columns: List[float]
    gates: List[float]
    active: Tuple[float, float, float, float]
    contact_span: Tuple[float, float]


def mos_string(
    drawing: Drawing, model: str, finger_width: float, length: float, fingers: int,
    x: float, y: float, vertical: bool = True,
) -> MosString:
    """Draw a string of fingers with its Activ box's lower left corner at
    (x, y); vertical fingers run along y."""
    from pdkmaster.design.layout import MOSFETInstSpec
    from pdkmaster.technology import geometry as geo

    pdk = _pdk()
    prims = pdk.tech.primitives
    mosfet = prims[MODELS[model]]
    contact = prims["Cont"]

    # Build the PDKMaster circuit
    circuit = pdk.cktfab.new_circuit(name="string")
    bulk = circuit.new_net(name="bulk", external=True)
    gate = circuit.new_net(name="gate", external=True)
    diffusions = [circuit.new_net(name=f"sd{index}", external=True) for index in range(fingers + 1)]
    specs = []
    for index in range(fingers):
        finger = circuit.instantiate(mosfet, name=f"finger{index}", w=finger_width, l=length)
        gate.childports += finger.ports["gate"]
        bulk.childports += finger.ports["bulk"]
        diffusions[index].childports += finger.ports["sourcedrain1"]
        diffusions[index + 1].childports += finger.ports["sourcedrain2"]
        specs.append(MOSFETInstSpec(inst=finger, contact_left=contact, contact_right=contact))

    # Lay out the string and place it
    layouter = pdk.layoutfab.new_circuitlayouter(circuit=circuit, boundary=None)
    layout = layouter.transistors_layout(trans_specs=specs)
    if not vertical:
        layout = layout.rotated(rotation=geo.Rotation.R90)
    regions = _export(layout)
    box = regions["Activ"].bbox()
    shift = pya.DTrans(pya.DVector(snap(x) - box.left * 0.001, snap(y) - box.bottom * 0.001))
    for name, region in regions.items():
        if name in ("pSD", "NWell"):
            continue
        drawing.cell.shapes(drawing.layer(name)).insert(region.transformed(shift.to_itype(0.001)))

    # Report columns and fingers
    step = pitch(length)
    half = CONTACT / 2 + ACTIV_CONTACT_ENCLOSURE
    along = snap(x) if vertical else snap(y)
    columns = [snap(along + half + index * step) for index in range(fingers + 1)]
    gates = [snap((columns[index] + columns[index + 1]) / 2) for index in range(fingers)]
    extent = snap(2 * half + fingers * step)
    if vertical:
        active = (snap(x), snap(y), snap(x + extent), snap(y + finger_width))
        span = (snap(y + ACTIV_CONTACT_ENCLOSURE), snap(y + finger_width - ACTIV_CONTACT_ENCLOSURE))
    else:
        active = (snap(x), snap(y), snap(x + finger_width), snap(y + extent))
        span = (snap(x + ACTIV_CONTACT_ENCLOSURE), snap(x + finger_width - ACTIV_CONTACT_ENCLOSURE))
    return MosString(model, finger_width, length, vertical, columns, gates, active, span)


def string_extent(finger_width: float, length: float, fingers: int) -> float:
    """Length of a string's Activ box along the fingers' pitch."""
    return snap(2 * (CONTACT / 2 + ACTIV_CONTACT_ENCLOSURE) + fingers * pitch(length))


@dataclass
class RppdStrip:
    """A horizontal rppd segment: poly from left to right, body between the
    heads, head contacts centred at head_x, strip centred on y."""

    width: float
    length: float
    left: float
    right: float
    body: Tuple[float, float]
    head_x: Tuple[float, float]
    y: float


def rppd_strip(drawing: Drawing, width: float, length: float, left: float, bottom: float) -> RppdStrip:
    """Draw one horizontal rppd segment with its poly starting at left and
    its body's lower edge at bottom."""
    from pdkmaster.technology import geometry as geo

    pdk = _pdk()
    layout = pdk.layoutfab.layout_primitive(pdk.tech.primitives["Rppd"], width=width, length=length)
    layout = layout.rotated(rotation=geo.Rotation.R90)
    regions = _export(layout)
    poly = regions["GatPoly"].bbox()
    shift = pya.DTrans(pya.DVector(snap(left) - poly.left * 0.001, snap(bottom) - poly.bottom * 0.001))
    for name, region in regions.items():
        drawing.cell.shapes(drawing.layer(name)).insert(region.transformed(shift.to_itype(0.001)))

    left = snap(left)
    right = snap(left + length + 2 * RPPD_HEAD)
    body = (snap(left + RPPD_HEAD), snap(right - RPPD_HEAD))
    y = snap(bottom + width / 2)

    # Mark the body for the kit's LVS and DRC
    drawing.box("PolyRes", body[0], bottom, body[1], bottom + width)
    return RppdStrip(width, length, left, right, body, (snap(left + RPPD_HEAD_CONTACT), snap(right - RPPD_HEAD_CONTACT)), y)


def rppd_extent(length: float) -> float:
    return snap(length + 2 * RPPD_HEAD)
