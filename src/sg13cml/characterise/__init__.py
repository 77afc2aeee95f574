# Characteriser of the CML cells
from .cells import CELLS, FIXTURE, HIGH_OFFSET, LOW_OFFSET, Cell, cell
from .corners import CORNERS, Corner, corner
from .measure import LOADS, SLEWS, CharacterisationError, characterise
from .ngspice import SimulationError

__all__ = ["CELLS", "CORNERS", "FIXTURE", "HIGH_OFFSET", "LOADS", "LOW_OFFSET", "SLEWS", "Cell",
           "CharacterisationError", "Corner", "SimulationError", "cell", "characterise", "corner"]
