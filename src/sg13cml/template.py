# Slice template of the CML row cells
from dataclasses import dataclass
from math import ceil, floor
from typing import Optional, Tuple

from .draw import Drawing, snap


@dataclass(frozen=True)
class CmlCanvas:
    """Every number of the CmlSite slice template, in um, origin at the
    bottom left corner of the cell, VSS rail centred on y = 0."""

    # site and rails
    cell_horplacement_grid: float = 0.48
    track_pitch: float = 0.42
    tracks: int = 24
    m1_vssrail_width: float = 0.44
    m1_vddrail_width: float = 0.44

    # substrate tie under VSS
    tap_activ_height: float = 0.30
    tap_implant_height: float = 0.36
    tap_implant_overhang: float = 0.03
    tap_contact_size: float = 0.16
    tap_contact_pitch: float = 0.48
    tap_contact_offset: float = 0.24

    # bias line
    vbias_y: float = 0.84
    vbias_width: float = 0.30

    # bands
    device_band_bottom: float = 1.26
    band_edge: float = 6.30
    upper_band_top: float = 9.66

    # NWell and its tie under VDD, in cells with PMOS
    well_edge_height: float = 6.30
    well_top: float = 9.77
    ntap_activ_bottom: float = 9.23
    ntap_activ_top: float = 9.53
    ntap_edge_inset: float = 0.24
    ntap_metal_bottom: float = 9.25
    pmos_activ_bottom: float = 6.65
    pmos_implant_top: float = 9.20

    # horizontal rppd load strips of the upper band
    strip_width: float = 0.50
    strip_gap: float = 0.40
    strips: int = 4
    strip_bottom: float = 6.46
    resistor_implant_enclosure: float = 0.18

    # clearance of every other shape from the left and right cell edges
    edge_margin: float = 0.16

    # pins
    pin_grid: float = 0.48

    @property
    def site_width(self) -> float:
        return self.cell_horplacement_grid

    @property
    def cell_height(self) -> float:
        return round(self.tracks * self.track_pitch, 3)

    @property
    def tap_y(self) -> float:
        return 0.0

    @property
    def strip_pitch(self) -> float:
        return self.strip_width + self.strip_gap

    def strip_y(self, index: int) -> Tuple[float, float]:
        """Bottom and top of strip index, 0 being the lowest strip."""
        if not 0 <= index < self.strips:
            raise ValueError(f"strip index {index} outside 0 to {self.strips - 1}")
        bottom = snap(self.strip_bottom + index * self.strip_pitch)
        return bottom, snap(bottom + self.strip_width)

    @property
    def resistor_implant(self) -> Tuple[float, float]:
        enclosure = self.resistor_implant_enclosure
        return (
            snap(self.strip_y(0)[0] - enclosure),
            snap(self.strip_y(self.strips - 1)[1] + enclosure),
        )

    def width(self, sites: int) -> float:
        return snap(sites * self.site_width)

    def sites_for(self, width: float) -> int:
        return int(ceil(round(width / self.site_width, 6)))

    def on_pin_grid(self, x: float) -> float:
        """The pin grid point nearest to x."""
        return snap(round(x / self.pin_grid) * self.pin_grid)

    def pin_grid_points(self, left: float, right: float):
        first = int(ceil(round(left / self.pin_grid, 6)))
        last = int(floor(round(right / self.pin_grid, 6)))
        return [snap(index * self.pin_grid) for index in range(first, last + 1)]

    def draw(self, drawing: Drawing, sites: int, nwell: Optional[Tuple[float, float]] = None):
        """Draw rails, ties, bias line, boundary and, when nwell gives its
        left and right x, the NWell of the upper band with its tie."""
        width = self.width(sites)
        height = self.cell_height

        # Draw boundary
        drawing.box("prBoundary", 0.0, 0.0, width, height)

        # Draw rails
        drawing.box("Metal1", 0.0, -self.m1_vssrail_width / 2, width, self.m1_vssrail_width / 2)
        drawing.box("Metal1", 0.0, height - self.m1_vddrail_width / 2, width, height + self.m1_vddrail_width / 2)

        # Draw substrate tie
        drawing.box("Activ", 0.0, -self.tap_activ_height / 2, width, self.tap_activ_height / 2)
        overhang = self.tap_implant_overhang
        drawing.box("pSD", -overhang, -self.tap_implant_height / 2, width + overhang, self.tap_implant_height / 2)
        x = self.tap_contact_offset
        while x + self.tap_contact_size / 2 <= width:
            drawing.centred("Cont", x, 0.0, self.tap_contact_size, self.tap_contact_size)
            x += self.tap_contact_pitch

        # Draw bias line
        drawing.box("Metal2", 0.0, self.vbias_y - self.vbias_width / 2, width, self.vbias_y + self.vbias_width / 2)

        if nwell is None:
            return

        # Draw NWell and its tie
        left, right = nwell
        drawing.box("NWell", left, self.well_edge_height, right, self.well_top)
        tap_left = left + self.ntap_edge_inset
        tap_right = right - self.ntap_edge_inset
        drawing.box("Activ", tap_left, self.ntap_activ_bottom, tap_right, self.ntap_activ_top)
        drawing.box("Metal1", tap_left, self.ntap_metal_bottom, tap_right, height)
        contact_y = (self.ntap_activ_bottom + self.ntap_activ_top) / 2
        x = self.tap_contact_offset
        while x + self.tap_contact_size / 2 <= width:
            if x - self.tap_contact_size / 2 >= tap_left + 0.07 and x + self.tap_contact_size / 2 <= tap_right - 0.07:
                drawing.centred("Cont", x, contact_y, self.tap_contact_size, self.tap_contact_size)
            x += self.tap_contact_pitch


CANVAS = CmlCanvas()
