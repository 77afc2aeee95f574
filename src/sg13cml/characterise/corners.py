# Characterisation corners
import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "tt", 1.20, 25.0, "typ", "typ"),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125.0, "wcs", "wcs"),
}

# The loop bench alone also runs fast and cold. It stays out of CORNERS because the library is
# neither characterised nor signed off there.
FAST_COLD = Corner("fast_1p32V_m40C", "ff", 1.32, -40.0, "bcs", "bcs")


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise FileNotFoundError(f"no ihp-sg13g2 ngspice models under {folder}")
    return folder


def model_lines(corner, mismatch=False):
    """The corner's .lib lines, with the kit's mismatch sections if asked."""
    models = kit_ngspice() / "models"
    tail = "_mismatch" if mismatch else ""
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{tail}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{tail}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{tail}",
    ]


def spiceinit_lines():
    osdi = kit_ngspice() / "osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.is_file():
            raise FileNotFoundError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    return lines
