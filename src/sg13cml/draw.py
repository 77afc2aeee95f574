# Drawing on a KLayout cell
import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Rectangles and labels on one cell, in um."""

    def __init__(self, cell: pya.Cell):
        self.cell = cell
        self.layout = cell.layout()
        self._layers = {
            name: self.layout.layer(pya.LayerInfo(layer, datatype))
            for name, (layer, datatype) in LAYERS.items()
        }

    def layer(self, name: str) -> int:
        return self._layers[name]

    def box(self, layer: str, left: float, bottom: float, right: float, top: float):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        if right - left < GRID / 2 or top - bottom < GRID / 2:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self._layers[layer]).insert(pya.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def centred(self, layer: str, x: float, y: float, width: float, height: float):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, layer: str, name: str, x: float, y: float):
        self.cell.shapes(self._layers[layer]).insert(pya.DText(name, snap(x), snap(y)))

    def pin(self, metal: str, name: str, left: float, bottom: float, right: float, top: float):
        self.box(metal, left, bottom, right, top)
        self.box(f"{metal}.pin", left, bottom, right, top)
        self.text(f"{metal}.text", name, (left + right) / 2, (bottom + top) / 2)

    def region(self, layer: str) -> pya.Region:
        return pya.Region(self.cell.begin_shapes_rec(self._layers[layer]))

    def merge(self):
        for index in self._layers.values():
            shapes = self.cell.shapes(index)
            texts = [shape.dtext for shape in shapes.each() if shape.is_text()]
            region = pya.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)
