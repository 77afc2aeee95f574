# Stand-in ngspice for the bias loop bench
import math
import sys
from pathlib import Path

from sg13cml.loop import EDGE_START, GAIN_FILE, POINTS_PER_DECADE, SWEEP_START, SWEEP_STOP, WAVE_FILE, WINDOW

STEP = 0.1e-9

# loop gain (DC gain, poles in Hz), VBIAS kick (V, time constant in s) and printed values of each folder
RUNS = {
    "one": ((100.0, 1.6e6, 160e6), (2e-3, 5e-9),
            {"vbias_op": 0.51, "deck_done": 1, "loop_error_mv": 7.1, "pmos_margin_v": 0.71, "nmos_margin_v": 0.72}),
    "row": ((300.0, 0.8e6, 120e6), (3e-3, 8e-9),
            {"vbias_op": 0.52, "deck_done": 1, "loop_error_mv": 8.1, "pmos_margin_v": 0.81, "nmos_margin_v": 0.82}),
    "amplifier": (None, None, {"loop_error_mv": -2.5, "pmos_margin_v": 0.21, "nmos_margin_v": 0.18}),
}


def gain_table(dc_gain, first_pole, second_pole):
    """Injection results whose Tian gain is the two-pole gain: vv = T / (1 + T), the rest zero."""
    count = round(math.log10(SWEEP_STOP / SWEEP_START) * POINTS_PER_DECADE) + 1
    lines = ["frequency voltage_v voltage_v voltage_i voltage_i iv iv ii ii"]
    for index in range(count):
        frequency = SWEEP_START * 10 ** (index / POINTS_PER_DECADE)
        gain = dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
        ratio = gain / (1 + gain)
        lines.append(f"{frequency:.12e} {ratio.real:.12e} {ratio.imag:.12e} 0 0 0 0 0 0")
    return "\n".join(lines) + "\n"


def wave_table(size, constant):
    lines = ["time v(vbias)"]
    for index in range(round((EDGE_START + WINDOW) / STEP) + 1):
        time = index * STEP
        kick = size * math.exp(-(time - EDGE_START) / constant) if time > EDGE_START else 0.0
        lines.append(f"{time:.12e} {0.5 + kick:.12e}")
    return "\n".join(lines) + "\n"


# write the tables of this folder and print its values
folder = Path.cwd()
loop_gain, kick, values = RUNS[folder.name]
if loop_gain:
    (folder / GAIN_FILE).write_text(gain_table(*loop_gain))
    (folder / WAVE_FILE).write_text(wave_table(*kick))
for name, value in values.items():
    print(f"{name} = {value}")
sys.exit(0)
