# String parameters of the PCells
import math
import re
from typing import Sequence

GRID = 0.005
SIZE_STEP = 0.01

# Kit rules and model ranges, in um
MOS_MIN_L = 0.13          # Gat.a1, Gat.a2
MOS_MAX_L = 10.0          # sg13_lv_nmos and sg13_lv_pmos model range
MOS_MIN_FINGER = 0.30     # one contact with Cnt.c on each side
MOS_MAX_FINGER = 10.0     # model range
RPPD_MIN_W = 0.50         # Rppd.a
RPPD_MIN_L = 0.50         # Rppd.e
RPPD_MAX_L = 50.0
MAX_FINGERS = 64
MAX_SEGMENTS = 16

_UNITS = {"u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}
_LENGTH = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*(u|um|n|nm)\s*$")
_COUNT = re.compile(r"^\s*([0-9]+)\s*$")


class ParameterError(ValueError):
    """A PCell parameter that does not parse or breaks a rule; the message
    starts with the parameter's name."""

    def __init__(self, name: str, message: str):
        super().__init__(f"{name}: {message}")
        self.name = name


def length(name: str, text: str, minimum: float, maximum: float, step: float = SIZE_STEP) -> float:
    """A length such as "8u", "0.13um" or "130n", in um, within [minimum,
    maximum] and a whole number of step."""
    if not isinstance(text, str):
        raise ParameterError(name, f"expected a string such as '8u', got {text!r}")
    match = _LENGTH.match(text)
    if match is None:
        raise ParameterError(name, f"{text!r} is not a length such as '8u' or '130n'")
    value = float(match.group(1)) * _UNITS[match.group(2)]
    if not math.isfinite(value):
        raise ParameterError(name, f"{text!r} is not a finite length")
    value = round(value, 6)
    if value < minimum - 1e-9:
        raise ParameterError(name, f"{value:g} um is below the minimum of {minimum:g} um")
    if value > maximum + 1e-9:
        raise ParameterError(name, f"{value:g} um is above the maximum of {maximum:g} um")
    steps = value / step
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(name, f"{value:g} um is not a multiple of {step * 1000:g} nm")
    return round(round(steps) * step, 6)


def count(name: str, text: str, minimum: int, maximum: int, even: bool = False) -> int:
    """A whole number such as "2", within [minimum, maximum]."""
    if not isinstance(text, str):
        raise ParameterError(name, f"expected a string such as '2', got {text!r}")
    match = _COUNT.match(text)
    if match is None:
        raise ParameterError(name, f"{text!r} is not a whole number")
    value = int(match.group(1))
    if value < minimum:
        raise ParameterError(name, f"{value} is below the minimum of {minimum}")
    if value > maximum:
        raise ParameterError(name, f"{value} is above the maximum of {maximum}")
    if even and value % 2:
        raise ParameterError(name, f"{value} is odd; it must be even")
    return value


def choice(name: str, text: str, choices: Sequence[str]) -> str:
    if not isinstance(text, str) or text.strip() not in choices:
        raise ParameterError(name, f"{text!r} is not one of {', '.join(choices)}")
    return text.strip()


def mos_length(name: str, text: str) -> float:
    return length(name, text, MOS_MIN_L, MOS_MAX_L)


def finger_width(name: str, text: str, fingers: int, minimum: float = MOS_MIN_FINGER) -> float:
    """Total width w over fingers: each finger between minimum and the
    model's maximum, on a 10 nm step so that a centred finger stays on
    the 5 nm grid."""
    total = length(name, text, minimum, MOS_MAX_FINGER * fingers)
    finger = total / fingers
    if finger < minimum - 1e-9:
        raise ParameterError(name, f"{total:g} um over {fingers} fingers gives {finger:g} um fingers, below {minimum:g} um")
    if finger > MOS_MAX_FINGER + 1e-9:
        raise ParameterError(name, f"{total:g} um over {fingers} fingers gives {finger:g} um fingers, above {MOS_MAX_FINGER:g} um")
    steps = finger / SIZE_STEP
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(name, f"{total:g} um over {fingers} fingers gives {finger:g} um fingers, not a multiple of 10 nm")
    return round(finger, 6)


def rppd_width(name: str, text: str) -> float:
    return length(name, text, RPPD_MIN_W, RPPD_MAX_L)


def rppd_length(name: str, text: str) -> float:
    return length(name, text, RPPD_MIN_L, RPPD_MAX_L)
