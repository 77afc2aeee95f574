# KLayout PCell library SG13CML
import pya

from . import params
from .cells import MODULES
from .draw import Drawing, snap
from .primitives import (
    PAIR_MIN_FINGER, differential_pair, latch_pair, load_pair, metal2_bar, resistor_tail, stacked_pair, upright_sink,
)
from .records import TailSize, parameters
from .template import CANVAS

LIBRARY = "SG13CML"
TAIL = parameters(TailSize())


class _StringPCell(pya.PCellDeclarationHelper):
    """A PCell whose parameters are all strings, parsed when it is drawn."""

    defaults = {}
    title = ""

    def __init__(self):
        super().__init__()
        for name, default in self.defaults.items():
            self.param(name, self.TypeString, name, default=default)

    def display_text_impl(self):
        values = ", ".join(f"{name}={getattr(self, name)}" for name in self.defaults)
        return f"{self.title}({values})"

    def values(self):
        return {name: getattr(self, name) for name in self.defaults}

    def produce_impl(self):
        drawing = Drawing(self.cell)
        self.draw(drawing, self.values())
        drawing.merge()

    @staticmethod
    def draw(drawing, values):
        raise NotImplementedError


def _pair_sizes(values, minimum_finger=PAIR_MIN_FINGER):
    fingers = params.count("fingers", values["fingers"], 2, params.MAX_FINGERS, even=True)
    finger = params.finger_width("w", values["w"], fingers, minimum=minimum_finger)
    length = params.mos_length("l", values["l"])
    return finger, length, fingers


class DifferentialPair(_StringPCell):
    title = "differential_pair"
    defaults = {"w": TAIL["pair_w"], "l": TAIL["pair_l"], "fingers": TAIL["pair_fingers"]}

    @staticmethod
    def draw(drawing, values):
        finger, length, fingers = _pair_sizes(values)
        differential_pair(drawing, finger, length, fingers, 0.0, 0.0)


class StackedPair(_StringPCell):
    title = "stacked_pair"
    defaults = {"w": "6.4u", "l": "0.13u", "fingers": "4"}

    @staticmethod
    def draw(drawing, values):
        finger, length, fingers = _pair_sizes(values)
        stacked_pair(drawing, finger, length, fingers, 0.0, 0.0)


class LatchPair(_StringPCell):
    title = "latch_pair"
    defaults = {"w": "4u", "l": "0.13u", "fingers": "2"}

    @staticmethod
    def draw(drawing, values):
        finger, length, fingers = _pair_sizes(values)
        latch_pair(drawing, finger, length, fingers, 0.0, 0.0)


class ResistorTail(_StringPCell):
    title = "resistor_tail"
    defaults = {"form": "mos", "w": TAIL["sink_w"], "l": TAIL["sink_l"], "fingers": TAIL["sink_fingers"]}

    @staticmethod
    def draw(drawing, values):
        form = params.choice("form", values["form"], ("mos", "rppd"))
        if form == "mos":
            fingers = params.count("fingers", values["fingers"], 1, params.MAX_FINGERS)
            finger = params.finger_width("w", values["w"], fingers)
            length = params.mos_length("l", values["l"])
            sink = upright_sink(drawing, finger, length, fingers, 0.0, 0.0, stub_bottom=-0.92, rail_y=-0.92, drain_y=0.0)

            # Lead the drain out on Metal2, where a pair's tail bar would meet it
            drain_x, drain_y = sink.drains[0]
            metal2_bar(drawing, drain_y, drain_x, snap(sink.right + 0.5))
        else:
            params.count("fingers", values["fingers"], 1, params.MAX_FINGERS)
            width = params.rppd_width("w", values["w"])
            length = params.rppd_length("l", values["l"])
            resistor_tail(drawing, width, length, 0.0, 0.0)


class LoadPair(_StringPCell):
    title = "load_pair"
    defaults = {"w": "0.5u", "l": "2.38u", "segments": "2"}

    @staticmethod
    def draw(drawing, values):
        width = params.rppd_width("w", values["w"])
        length = params.rppd_length("l", values["l"])
        segments = params.count("segments", values["segments"], 1, params.MAX_SEGMENTS)
        pitch = round(width + CANVAS.strip_gap, 6)
        rows = [round(index * pitch, 6) for index in range(2 * segments)]
        lengths = {"p": [length] * segments, "n": [length] * segments}
        load_pair(drawing, width, lengths, 0.0, rows, -0.30)


def cell_pcell(module):
    """A PCell of a library cell, its defaults taken from the cell's record."""
    return type(module.RECORD.name, (_StringPCell,), {
        "title": module.RECORD.name,
        "defaults": parameters(module.RECORD.sizes),
        "draw": staticmethod(lambda drawing, values: module.draw(drawing, module.size_from(values))),
    })


PCELLS = {
    "differential_pair": DifferentialPair,
    "stacked_pair": StackedPair,
    "resistor_tail": ResistorTail,
    "load_pair": LoadPair,
    "latch_pair": LatchPair,
    **{name: cell_pcell(module) for name, module in MODULES.items()},
}


class Sg13cmlLibrary(pya.Library):
    def __init__(self):
        super().__init__()
        self.description = "sg13cml CML primitives and cells for IHP SG13G2"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


_library = None


def register() -> pya.Library:
    """Register the SG13CML library once in this KLayout process."""
    global _library
    if _library is None:
        _library = Sg13cmlLibrary()
    return _library


def produce(layout: pya.Layout, name: str, values=None) -> pya.Cell:
    """Draw one PCell of the library into layout as a plain cell, raising
    the parameter's error if a value does not parse or breaks a rule."""
    if name not in PCELLS:
        raise ValueError(f"cell: no PCell named {name!r} in {LIBRARY}")
    declaration = PCELLS[name]
    merged = dict(declaration.defaults)
    merged.update(values or {})
    unknown = set(merged) - set(declaration.defaults)
    if unknown:
        raise ValueError(f"{sorted(unknown)[0]}: no such parameter of {name}")
    cell = layout.create_cell(name)
    drawing = Drawing(cell)
    declaration.draw(drawing, merged)
    drawing.merge()
    return cell


def main() -> int:
    """Print how to load the library into KLayout."""
    import site
    from pathlib import Path

    macro = Path(__file__).with_name("sg13cml.lym")
    packages = [path for path in site.getsitepackages() if Path(path).is_dir()]
    print(f"export SG13CML_SITE_PACKAGES={packages[0]}")
    print(f"klayout -rm {macro}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
