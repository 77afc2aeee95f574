# Supply-current study on synthetic waveforms and ngspice output
import functools
import math
import os
from pathlib import Path

import numpy as np
import pytest

from sg13cml import loop
from sg13cml.characterise.cells import CELLS, HIGH_OFFSET, LOW_OFFSET
from sg13cml.characterise.corners import CORNERS
from sg13cml.study import supply
from sg13cml.study.supply import (BIAS_CELL, CELL, COLUMNS, EDGE_COLUMNS, EDGE_SECONDS, GRID_SECONDS, HIGHEST_HZ, KIT_CELL,
                                  LEAD_SECONDS, STIMULI, SUPPLIES, Checks, Figures, StudyError, analyse, check, deck,
                                  peak_to_peak, prbs7, read_fourier, read_waves, spectrum, stop_time, write_report)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STIMULUS = {stimulus.name: stimulus for stimulus in STIMULI}
SUPPLY = {item.name: item for item in SUPPLIES}
VECTORS = ["time"] + [vector for _, vector in COLUMNS]


@pytest.fixture
def models():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's model files cannot be named")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def sampled(start, stop, step):
    """Step numbers and times from start to stop, both ends included."""
    count = round((stop - start) / step)
    steps = np.arange(count + 1)
    return steps, start + steps * step


# Spectrum

def test_square_wave_reads_two_i_over_pi():
    current, per_period = 100e-6, round(1e-9 / GRID_SECONDS)
    steps, time = sampled(0.0, 8e-9, GRID_SECONDS)
    values = np.where(steps % per_period < per_period // 2, current, 0.0)
    mean, harmonics = spectrum(time, values, 0.0, 8e-9, 1e9)
    print(f"square wave: mean {mean * 1e6:.4f} uA, fundamental {harmonics[0] * 1e6:.4f} uA")
    assert mean == pytest.approx(current / 2, rel=1e-9)
    assert len(harmonics) == 10
    assert harmonics[0] == pytest.approx(2 * current / math.pi, rel=1e-6)
    for harmonic in range(2, 11, 2):
        assert harmonics[harmonic - 1] < 1e-9 * current
    for harmonic in range(3, 11, 2):
        assert harmonics[harmonic - 1] == pytest.approx(2 * current / (math.pi * harmonic), rel=1e-4)


@pytest.mark.parametrize("harmonic, amplitude, mean, phase", [(1, 7e-6, 150e-6, 0.3), (4, 2e-6, 40e-6, -1.1),
                                                               (10, 11e-6, 90e-6, 2.0)])
def test_sine_reads_its_amplitude_at_its_harmonic(harmonic, amplitude, mean, phase):
    start, stop = LEAD_SECONDS, LEAD_SECONDS + 8e-9
    steps, time = sampled(start, stop, GRID_SECONDS)
    values = mean + amplitude * np.sin(2 * math.pi * harmonic * steps / round(1e-9 / GRID_SECONDS) + phase)

    # spoil the lead, which lies outside the window
    time = np.concatenate(([0.0, 1e-9, 2e-9], time))
    values = np.concatenate(([mean, 50 * amplitude, mean], values))

    found_mean, harmonics = spectrum(time, values, start, stop, 1e9)
    print(f"sine at harmonic {harmonic}: " + ", ".join(f"{value * 1e6:.4f}" for value in harmonics) + " uA")
    assert found_mean == pytest.approx(mean, rel=1e-9)
    assert harmonics[harmonic - 1] == pytest.approx(amplitude, rel=1e-9)
    assert all(value < 1e-9 * amplitude for index, value in enumerate(harmonics) if index != harmonic - 1)


@pytest.mark.parametrize("periods, whole", [(8, True), (8.001, False), (7.999, False)])
def test_window_of_whole_periods(periods, whole):
    _, time = sampled(0.0, 9e-9, GRID_SECONDS)
    values = 1e-6 * np.cos(2 * math.pi * 1e9 * time)
    stop = periods * 1e-9
    if whole:
        _, harmonics = spectrum(time, values, 0.0, stop, 1e9)
        assert harmonics[0] == pytest.approx(1e-6, rel=1e-6)
    else:
        with pytest.raises(StudyError, match="not a whole number") as failure:
            spectrum(time, values, 0.0, stop, 1e9)
        print(failure.value)


@pytest.mark.parametrize("points, highest_hz, fails", [
    (160, 10e9, True), (161, 10e9, False), (16000, 1e12, True), (16000, 999e9, False),
])
def test_harmonic_at_sampling_limit(points, highest_hz, fails):
    window = 8e-9
    step = window / points
    steps, time = sampled(0.0, window, step)
    amplitude = 5e-6
    values = amplitude * np.cos(2 * math.pi * round(highest_hz / 1e9) * 8 * steps / points)
    if fails:
        with pytest.raises(StudyError, match="sampling limit") as failure:
            spectrum(time, values, 0.0, window, 1e9, highest_hz=highest_hz, grid_seconds=step)
        print(failure.value)
    else:
        _, harmonics = spectrum(time, values, 0.0, window, 1e9, highest_hz=highest_hz, grid_seconds=step)
        print(f"{points} points: harmonic {len(harmonics)} reads {harmonics[-1] * 1e6:.6f} uA")
        assert len(harmonics) == round(highest_hz / 1e9)
        assert harmonics[-1] == pytest.approx(amplitude, rel=1e-9)


@pytest.mark.parametrize("first, last", [(1e-12, 8e-9), (0.0, 8e-9 - 1e-12)], ids=["late_start", "early_end"])
def test_waveform_short_of_window_fails(first, last):
    _, time = sampled(first, last, 1e-12)
    with pytest.raises(StudyError, match="not the window") as failure:
        spectrum(time, np.ones_like(time), 0.0, 8e-9, 1e9)
    print(failure.value)


@pytest.mark.parametrize("grid_seconds, divides", [(GRID_SECONDS, True), (GRID_SECONDS * 1.0001, False),
                                                   (0.3e-12, False)])
def test_grid_step_dividing_window(grid_seconds, divides):
    _, time = sampled(0.0, 8e-9, 1e-12)
    values = 3e-6 * np.cos(2 * math.pi * 1e9 * time)
    if divides:
        _, harmonics = spectrum(time, values, 0.0, 8e-9, 1e9, grid_seconds=grid_seconds)
        assert harmonics[0] == pytest.approx(3e-6, rel=1e-5)
    else:
        with pytest.raises(StudyError, match="does not divide") as failure:
            spectrum(time, values, 0.0, 8e-9, 1e9, grid_seconds=grid_seconds)
        print(failure.value)


@pytest.mark.parametrize("current", [100e-6, 3e-3])
def test_hand_check_within_its_limit(current):
    found, hand = supply.hand_check(current)
    print(f"hand check: {found * 1e6:.4f} uA against {hand * 1e6:.4f} uA")
    assert hand == pytest.approx(2 * current / math.pi, rel=1e-12)
    assert abs(found - hand) <= supply.HAND_TOLERANCE * hand


# Waveform file

GOOD_WAVES = (CASES / "supply_waves.txt").read_text()


def test_waves_file_reads_back_exactly():
    waves = read_waves(CASES / "supply_waves.txt")
    print({name: len(values) for name, values in waves.items()})
    assert list(waves) == ["time", "cml_supply", "kit_supply", "tail", "y", "y_n"]
    assert list(waves["time"]) == [0.0, 5e-14, 2e-11, 1.0064e-10, 1.8256e-10, 5e-10]
    assert list(waves["cml_supply"]) == [-1e-4, -1.0001256637e-4, -1.0501332934e-4, -1.2364134966e-4,
                                         -1.3646233396e-4, -1e-4]
    assert list(waves["kit_supply"]) == [0.0, -5e-7, -2e-4, -2e-4, -2e-4, -2e-4]
    assert waves["tail"][3] == 5.5910337415e-01
    assert waves["y"][4] == 1.1823116698
    assert waves["y_n"][1] == 9.9993716815e-01


def waves_lines():
    return GOOD_WAVES.splitlines()


def heading(vectors):
    return " " + " ".join(f"{vector:<17}" for vector in vectors)


def with_row(number, change):
    lines = waves_lines()
    lines[number] = change(lines[number])
    return "\n".join(lines) + "\n"


def swapped_rows(first, second):
    lines = waves_lines()
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


BAD_WAVES = {
    "empty": ("", "empty"),
    "heading_only": (waves_lines()[0] + "\n", "fewer than two"),
    "no_heading": ("\n".join(waves_lines()[1:]) + "\n", "heading"),
    "wrong_heading": (with_row(0, lambda line: line.replace("i(vkcell)", "i(vkbuf) ")), "heading"),
    "heading_order": (with_row(0, lambda line: heading(VECTORS[:4] + ["v(y_n)", "v(y)"])), "heading"),
    "heading_short": (with_row(0, lambda line: heading(VECTORS[:3] + VECTORS[4:])), "heading"),
    "missing_value": (with_row(3, lambda line: line.rsplit(None, 1)[0]), "line 4: 5 values"),
    "extra_value": (with_row(3, lambda line: line + " 1.0"), "line 4: 7 values"),
    "word": (with_row(2, lambda line: line.replace("-5.0000000000e-07", "-5.0000000000e-O7")), "line 3: cannot read"),
    "nan": (with_row(4, lambda line: line.replace("5.5910337415e-01", "nan")), "not a finite number"),
    "minus_nan": (with_row(4, lambda line: line.replace("-1.2364134966e-04", "-nan")), "not a finite number"),
    "inf": (with_row(5, lambda line: line.replace("1.1823116698e+00", "inf")), "not a finite number"),
    "time_back": (swapped_rows(3, 4), "time does not increase"),
    "time_repeated": (with_row(5, lambda line: line.replace("1.8256000000e-10", "1.0064000000e-10")),
                      "time does not increase"),
}


@pytest.mark.parametrize("case", list(BAD_WAVES))
def test_bad_waves_file_fails(tmp_path, case):
    text, message = BAD_WAVES[case]
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=message) as failure:
        read_waves(path)
    print(failure.value)


def test_missing_waves_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no waveform file"):
        read_waves(tmp_path / "waves.txt")


# Fourier tables

GOOD_LOG = (CASES / "supply_fourier.out").read_text()


@pytest.mark.parametrize("vector, expected", [
    ("i(vcell)", [1e-4, 4e-05, 1.03364e-18, 1.75322e-14, 1.07815e-18]),
    ("i(vkcell)", [1e-4, 0.00012724, 1.83055e-18, 4.21907e-05, 1.82397e-18]),
])
def test_fourier_table_read(vector, expected):
    magnitudes = read_fourier(GOOD_LOG, vector, 5, 1e9)
    print(f"{vector}: {magnitudes}")
    assert magnitudes == expected


def test_fourier_table_read_in_part():
    assert read_fourier(GOOD_LOG, "i(vkcell)", 3, 1e9) == [1e-4, 0.00012724, 1.83055e-18]


def rows_of(lines, vector):
    """Line numbers of the rows of vector's table."""
    first = lines.index(f"Fourier analysis for {vector}:") + 5
    assert lines[first].startswith(" 0 ")
    return list(range(first, first + 5))


def edited_log(vector, change):
    lines = GOOD_LOG.splitlines()
    return "\n".join(change(lines, rows_of(lines, vector))) + "\n"


def renamed(lines, rows):
    return [line.replace("Fourier analysis for i(vcell):", "Fourier analysis for i(vxcell):") for line in lines]


def printed_twice(lines, rows):
    return lines + [""] + lines[rows[0] - 5:rows[-1] + 1]


def cut_after(count):
    return lambda lines, rows: lines[:rows[0] + count] + lines[rows[-1] + 1:]


def with_rows(change):
    def edit(lines, rows):
        lines = list(lines)
        for index, row in enumerate(rows):
            lines[row] = change(index, lines[row])
        return lines
    return edit


def swapped(lines, rows):
    lines = list(lines)
    lines[rows[2]], lines[rows[3]] = lines[rows[3]], lines[rows[2]]
    return lines


BAD_FOURIER = {
    "missing": ("i(vcell)", renamed, "0 fourier tables for i\\(vcell\\)"),
    "twice": ("i(vkcell)", printed_twice, "2 fourier tables for i\\(vkcell\\)"),
    "cut_before_other": ("i(vcell)", cut_after(2), "i\\(vcell\\): cannot read ''"),
    "cut_at_end": ("i(vkcell)", cut_after(3), "i\\(vkcell\\): 3 harmonics, expected 5"),
    "garbled_number": ("i(vcell)", with_rows(lambda index, row: row.replace("4e-05 ", "4e-O5 ")), "cannot read"),
    "garbled_row": ("i(vkcell)", with_rows(lambda index, row: row[:33] if index == 3 else row), "cannot read"),
    "out_of_order": ("i(vcell)", swapped, "harmonic 3 where 2 was due"),
    "repeated": ("i(vkcell)", with_rows(lambda index, row: row.replace(" 2       2e+09", " 1       1e+09")),
                 "harmonic 1 where 2 was due"),
    "frequency_off": ("i(vkcell)", with_rows(lambda index, row: row.replace("3e+09  ", "3.1e+09")),
                      "harmonic 3 at 3.1e\\+09 Hz, expected 3e\\+09 Hz"),
}


@pytest.mark.parametrize("case", list(BAD_FOURIER))
def test_bad_fourier_table_fails(case):
    vector, change, message = BAD_FOURIER[case]
    text = edited_log(vector, change)
    with pytest.raises(StudyError, match=message) as failure:
        read_fourier(text, vector, 5, 1e9)
    print(failure.value)


def test_fourier_table_without_rows_fails():
    text = edited_log("i(vcell)", cut_after(0))
    with pytest.raises(StudyError, match="i\\(vcell\\)"):
        print(read_fourier(text, "i(vcell)", 5, 1e9))


@pytest.mark.parametrize("harmonics, fundamental_hz, message", [(6, 1e9, "cannot read ''"),
                                                                (5, 1.25e9, "harmonic 1 at 1e\\+09 Hz")])
def test_fourier_table_not_as_asked_fails(harmonics, fundamental_hz, message):
    with pytest.raises(StudyError, match=message):
        read_fourier(GOOD_LOG, "i(vcell)", harmonics, fundamental_hz)


# Peak to peak

def waves_of(time, values):
    return {"time": np.array(time), "wave": np.array(values, dtype=float)}


@pytest.mark.parametrize("values, expected", [([0.0, 0.5, 3.0, 1.0, -1.0, 0.2, 0.0], 4.0),
                                              ([0.0, 0.5, -2.0, 1.0, 1.5, 0.2, 0.0], 3.5)],
                         ids=["peak_first", "trough_first"])
def test_peak_to_peak_takes_greatest_and_least(values, expected):
    swing = peak_to_peak(waves_of([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0], values), "wave", 1.0, 5.0)
    print(f"{values}: peak to peak {swing:g}")
    assert swing == pytest.approx(expected)


@pytest.mark.parametrize("spike_at", [0.999, 5.001], ids=["before", "after"])
def test_spike_outside_window_not_counted(spike_at):
    time = sorted([0.0, 0.998, 1.0, 3.0, 5.0, 5.002, 6.0] + [spike_at])
    values = [9.0 if moment == spike_at else 0.0 for moment in time]
    values[time.index(3.0)] = 1.25
    swing = peak_to_peak(waves_of(time, values), "wave", 1.0, 5.0)
    print(f"spike at {spike_at}: peak to peak {swing:g}")
    assert swing == pytest.approx(1.25)


@pytest.mark.parametrize("values, expected", [([0.0, 10.0], 5.0), ([10.0, 0.0], 5.0), ([0.0, 4.0, 0.0], 3.2)],
                         ids=["rising", "falling", "both_ends_cut"])
def test_peak_to_peak_ends_interpolated(values, expected):
    time = np.linspace(0.0, 10.0, len(values))
    start, stop = (2.0, 7.0) if len(values) == 2 else (1.0, 9.0)
    swing = peak_to_peak(waves_of(time, values), "wave", start, stop)
    print(f"{values} over {start:g} to {stop:g}: peak to peak {swing:g}")
    assert swing == pytest.approx(expected)


def test_peak_to_peak_short_of_window_fails():
    with pytest.raises(StudyError, match="not the window"):
        peak_to_peak(waves_of([1.0, 4.0], [0.0, 1.0]), "wave", 1.0, 5.0)


# Analysis of a synthetic run

# Each waveform is a mean and cosines of the clock's harmonics, all at their peak at the start of
# the window, so that the odd harmonics swing twice the sum of their amplitudes.
CML_CURRENT = (152e-6, {1: 6e-6, 3: 2e-6})
KIT_CURRENT = (31e-6, {1: 40e-6, 3: 15e-6, 5: 9e-6})
TAIL = (0.52, {2: 0.004})
COMMON_MODE = (1.02, {2: 0.011})
DIFFERENTIAL = {1: 0.15, 3: 0.02}

VALUES = {"cml_dc_first": 153.0e-6, "kit_dc_first": 8.7e-11, "cml_dc_second": 152.4e-6, "kit_dc_second": 8.1e-11,
          "kit_level": 0.6, "cml_pp": 16e-6, "kit_pp": 128e-6, "cml_tail_pp": 0.008, "cml_common_mode_pp": 0.022, "cml_rise": 48.6e-12, "cml_fall": 47.1e-12, "kit_rise": 53.5e-12,
          "kit_fall": 54.3e-12}


def waveform(mean, harmonics, phase):
    return mean + sum(amplitude * np.cos(harmonic * phase) for harmonic, amplitude in harmonics.items())


def synthetic_waves(stimulus):
    """Time and columns, the lead sparse and spoilt by a spike, the window on the study's grid."""
    per_period = round(1 / (stimulus.clock_hz * GRID_SECONDS))
    steps, time = sampled(LEAD_SECONDS, stop_time(stimulus), GRID_SECONDS)
    phase = 2 * math.pi * steps / per_period
    common = waveform(*COMMON_MODE, phase)
    differential = waveform(0.0, DIFFERENTIAL, phase)
    columns = [-waveform(*CML_CURRENT, phase), -waveform(*KIT_CURRENT, phase), waveform(*TAIL, phase),
               common + differential / 2, common - differential / 2]

    # add the lead
    lead = np.array([0.0, 1e-9, 2e-9, 3e-9])
    spike = np.array([1.0, 30.0, 1.0, 1.0])
    time = np.concatenate((lead, time))
    columns = [np.concatenate((column[0] * spike, column)) for column in columns]
    return time, columns


def waves_text(time, columns):
    rows = [" ".join(f"{value:.17g}" for value in row) for row in zip(time, *columns)]
    return "\n".join([heading(VECTORS)] + rows) + "\n"


def table_magnitudes(stimulus, current):
    """Magnitudes of ngspice's fourier of a supply current over the window, as it prints them."""
    mean, harmonics = current
    magnitudes = [0.0] * supply.fourier_harmonics(stimulus)
    magnitudes[0] = -mean
    for harmonic, amplitude in harmonics.items():
        magnitudes[harmonic * stimulus.periods] = amplitude
    return magnitudes


def fourier_table(vector, magnitudes, fundamental_hz, gridsize):
    # ngspice 45's layout; the phases and normalised columns are not read, so they are zeros
    lines = [f"Fourier analysis for {vector}:",
             f"  No. Harmonics: {len(magnitudes)}, THD: 0 %, Gridsize: {gridsize}, Interpolation Degree: 1", "",
             "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
             "-------- ---------   ---------   -----       ---------   -----------"]
    for index, magnitude in enumerate(magnitudes):
        fields = [index * fundamental_hz, magnitude, 0, 0, 0]
        lines.append(f" {index:<7d} " + " ".join(f"{field:<11g}" for field in fields))
    return lines + [""]


def log_text(stimulus, values, tables):
    start, stop = LEAD_SECONDS, stop_time(stimulus)
    lines = [f"{name} = {values[name]:e}" for name in ("cml_dc_first", "kit_dc_first", "kit_level")]
    lines += [f"{name} = {values[name]:e}" for name in ("cml_dc_second", "kit_dc_second")]
    lines += ["No. of Data Rows : 24104"]
    lines += [f"{name:<20}=  {values[name]:e} from=  {start:e} to=  {stop:e}"
              for name in ("cml_pp", "kit_pp", "cml_tail_pp", "cml_common_mode_pp")]
    lines += [f"{name:<20}=  {values[name]:e} targ=  {start + 1e-9 + values[name]:e} trig=  {start + 1e-9:e}"
              for name in ("cml_rise", "cml_fall", "kit_rise", "kit_fall")]
    gridsize = round(stimulus.window / GRID_SECONDS)
    for vector, magnitudes in tables.items():
        lines += fourier_table(vector, magnitudes, 1 / stimulus.window, gridsize)
    return "\n".join(lines + ["Note: Simulation executed from .control section "]) + "\n"


def good_tables(stimulus):
    return {"i(vcell)": table_magnitudes(stimulus, CML_CURRENT), "i(vkcell)": table_magnitudes(stimulus, KIT_CURRENT)}


@functools.cache
def synthetic_text(name):
    return waves_text(*synthetic_waves(STIMULUS[name]))


DELAY_NAMES = ("cml_rise", "cml_fall", "kit_rise", "kit_fall")
EDGE_VECTORS = ["time"] + [vector for _, vector in EDGE_COLUMNS]
FIRST_EDGE = LEAD_SECONDS + 100e-12
SECOND_EDGE = FIRST_EDGE + 300e-12


def step_wave(time, rise_at, fall_at, low, high):
    """Low, then a ramp up centred on rise_at and a ramp down centred on fall_at."""
    half = EDGE_SECONDS / 2
    points = [(0.0, low), (rise_at - half, low), (rise_at + half, high), (fall_at - half, high),
              (fall_at + half, low), (time[-1], low)]
    return np.interp(time, *zip(*points))


def synthetic_edges(stimulus, delays):
    """Edge file whose inputs cross at FIRST_EDGE rising and SECOND_EDGE falling, and whose outputs
    follow by the given delays."""
    time = np.arange(0.0, stop_time(stimulus) + 0.5e-12, 1e-12)
    a = step_wave(time, FIRST_EDGE, SECOND_EDGE, 0.87, 1.17)
    y = step_wave(time, FIRST_EDGE + delays["cml_rise"], SECOND_EDGE + delays["cml_fall"], 0.8, 1.2)
    kit_a = step_wave(time, FIRST_EDGE, SECOND_EDGE, 0.0, 1.2)
    kit_y = step_wave(time, FIRST_EDGE + delays["kit_rise"], SECOND_EDGE + delays["kit_fall"], 0.0, 1.2)
    rows = [" ".join(f"{value:.17g}" for value in row) for row in zip(time, a, 2.04 - a, y, 2.0 - y, kit_a, kit_y)]
    return "\n".join([heading(EDGE_VECTORS)] + rows) + "\n"


def write_run(folder, stimulus, values=None, tables=None, edge_delays=None):
    """A run folder; the edges follow edge_delays, else the delays that the log prints."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").write_text(synthetic_text(stimulus.name))
    (folder / "edges.txt").write_text(synthetic_edges(stimulus, edge_delays or (values or VALUES)))
    (folder / "run.log").write_text(log_text(stimulus, values or VALUES, tables or good_tables(stimulus)))
    print(f"synthetic run of {stimulus.name} in {folder}")
    return folder


def expected_harmonics(stimulus, current):
    count = round(HIGHEST_HZ / stimulus.clock_hz)
    return [current[1].get(harmonic, 0.0) for harmonic in range(1, count + 1)]


# rise, fall of the CML cell, then of the kit cell
CML_RISE_LARGER = (48.6e-12, 47.1e-12, 53.5e-12, 54.3e-12)
CML_FALL_LARGER = (47.1e-12, 48.6e-12, 54.3e-12, 53.5e-12)


@pytest.mark.parametrize("stimulus, delays", [("square_1ghz", CML_RISE_LARGER), ("square_1ghz", CML_FALL_LARGER),
                                              ("square_2ghz", CML_FALL_LARGER), ("pattern_1ghz", CML_RISE_LARGER)])
def test_analyse_synthetic_run(tmp_path, stimulus, delays):
    stimulus = STIMULUS[stimulus]
    values = dict(VALUES, **dict(zip(("cml_rise", "cml_fall", "kit_rise", "kit_fall"), delays)))
    folder = write_run(tmp_path / "run", stimulus, values)
    figures, checks = analyse(folder, stimulus)
    cml, kit = figures["cml"], figures["kit"]
    print(f"cml {cml}\nkit {kit}\n{checks}")

    # check the figures of both sides
    assert cml.mean == pytest.approx(152e-6, rel=1e-9)
    assert kit.mean == pytest.approx(31e-6, rel=1e-9)
    assert cml.peak_to_peak == pytest.approx(16e-6, rel=1e-9)
    assert kit.peak_to_peak == pytest.approx(128e-6, rel=1e-9)
    assert cml.harmonics == pytest.approx(expected_harmonics(stimulus, CML_CURRENT), rel=1e-9, abs=1e-15)
    assert kit.harmonics == pytest.approx(expected_harmonics(stimulus, KIT_CURRENT), rel=1e-9, abs=1e-15)
    assert cml.delay == 48.6e-12
    assert kit.delay == 54.3e-12

    # check the CML cell's internal excursions
    assert cml.tail == pytest.approx(0.008, rel=1e-9)
    assert cml.common_mode == pytest.approx(0.022, rel=1e-9)
    assert kit.tail is None and kit.common_mode is None

    # check the self-checks
    assert checks.fourier < 1e-5
    assert checks.peak < 1e-6
    assert checks.mean == pytest.approx(0.7 / 152.7, rel=1e-6)
    assert checks.delay < 1e-15
    check(checks, str(folder))


def test_analyse_takes_given_log_and_values(tmp_path):
    stimulus = STIMULUS["square_1ghz"]
    folder = write_run(tmp_path / "run", stimulus)
    text = (folder / "run.log").read_text()
    (folder / "run.log").unlink()
    figures, _ = analyse(folder, stimulus, log_text=text, values=dict(VALUES, cml_rise=60e-12))
    assert figures["cml"].delay == 60e-12


def test_analyse_without_log_fails(tmp_path):
    folder = write_run(tmp_path / "run", STIMULUS["square_1ghz"])
    (folder / "run.log").unlink()
    with pytest.raises(StudyError, match="no ngspice log"):
        analyse(folder, STIMULUS["square_1ghz"])


# The deviation is taken against ngspice's value, so a doubled table reads 50 % and a halved one 100 %.
@pytest.mark.parametrize("scale, deviation", [(2.0, 0.5), (0.5, 1.0)], ids=["doubled", "halved"])
@pytest.mark.parametrize("vector", ["i(vcell)", "i(vkcell)"])
def test_fourier_table_scaled_fails_check(tmp_path, vector, scale, deviation):
    stimulus = STIMULUS["square_2ghz"]
    tables = good_tables(stimulus)
    tables[vector] = [scale * magnitude for magnitude in tables[vector]]
    _, checks = analyse(write_run(tmp_path / "run", stimulus, tables=tables), stimulus)
    print(checks)
    assert checks.fourier == pytest.approx(deviation, rel=1e-5)
    with pytest.raises(StudyError, match="the fourier check is"):
        check(checks, "scaled table")


@pytest.mark.parametrize("vector, index, factor", [("i(vcell)", 0, 1.03), ("i(vcell)", 24, 0.97),
                                                   ("i(vkcell)", 8, 1.03), ("i(vkcell)", 40, 0.97)])
def test_fourier_worst_row_picked(tmp_path, vector, index, factor):
    stimulus = STIMULUS["square_1ghz"]
    tables = good_tables(stimulus)
    tables[vector][index] *= factor
    _, checks = analyse(write_run(tmp_path / "run", stimulus, tables=tables), stimulus)
    print(checks)
    assert checks.fourier == pytest.approx(abs(1 - 1 / factor), rel=1e-4)


# A harmonic that ngspice prints but the FFT lacks is compared only from 1 % of the largest up.
@pytest.mark.parametrize("share, counted", [(0.0099, False), (0.0101, True)])
def test_fourier_small_rows_left_out(tmp_path, share, counted):
    stimulus = STIMULUS["square_1ghz"]
    tables = good_tables(stimulus)
    tables["i(vkcell)"][12] = share * 40e-6
    _, checks = analyse(write_run(tmp_path / "run", stimulus, tables=tables), stimulus)
    print(checks)
    assert checks.fourier == (pytest.approx(1.0, rel=1e-6) if counted else pytest.approx(0.0, abs=1e-5))


@pytest.mark.parametrize("factor", [1.01, 0.99])
@pytest.mark.parametrize("name", ["cml_pp", "kit_pp", "cml_tail_pp", "cml_common_mode_pp"])
def test_meas_pp_off_fails_check(tmp_path, name, factor):
    stimulus = STIMULUS["square_1ghz"]
    values = dict(VALUES, **{name: VALUES[name] * factor})
    _, checks = analyse(write_run(tmp_path / "run", stimulus, values=values), stimulus)
    print(checks)
    assert checks.peak == pytest.approx(abs(1 - 1 / factor), rel=1e-5)
    with pytest.raises(StudyError, match="the peak check is"):
        check(checks, "pp off")


@pytest.mark.parametrize("first, second", [(77.0e-6, 75.0e-6), (75.0e-6, 77.0e-6)])
def test_static_current_half_the_mean_fails_check(tmp_path, first, second):
    stimulus = STIMULUS["square_1ghz"]
    values = dict(VALUES, cml_dc_first=first, cml_dc_second=second)
    _, checks = analyse(write_run(tmp_path / "run", stimulus, values=values), stimulus)
    print(checks)
    assert checks.mean == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(StudyError, match="the mean check is"):
        check(checks, "static half")


def test_dead_cell_fails_with_study_error(tmp_path):
    stimulus = STIMULUS["square_1ghz"]
    folder = write_run(tmp_path / "run", stimulus, values=dict(VALUES, kit_pp=0.0),
                       tables=dict(good_tables(stimulus), **{"i(vkcell)": [0.0] * 81}))
    time, columns = synthetic_waves(stimulus)
    columns[1] = np.zeros_like(time)
    (folder / "waves.txt").write_text(waves_text(time, columns))
    with pytest.raises(StudyError):
        analyse(folder, stimulus)


@pytest.mark.parametrize("offset, passes", [(0.4e-12, True), (-0.4e-12, True), (0.6e-12, False), (-0.6e-12, False)])
@pytest.mark.parametrize("name", DELAY_NAMES)
def test_meas_delay_off_fails_check(tmp_path, name, offset, passes):
    stimulus = STIMULUS["square_1ghz"]
    values = dict(VALUES, **{name: VALUES[name] + offset})
    folder = write_run(tmp_path / "run", stimulus, values=values, edge_delays=VALUES)
    _, checks = analyse(folder, stimulus)
    print(checks)
    assert checks.delay == pytest.approx(abs(offset), rel=1e-6)
    if passes:
        check(checks, "delay off")
    else:
        with pytest.raises(StudyError, match="the delay check is"):
            check(checks, "delay off")


def test_analyse_without_edge_file_fails(tmp_path):
    folder = write_run(tmp_path / "run", STIMULUS["square_1ghz"])
    (folder / "edges.txt").unlink()
    with pytest.raises(StudyError, match="no waveform file"):
        analyse(folder, STIMULUS["square_1ghz"])


# Crossings

CROSSING_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
CROSSING_WAVE = np.array([0.0, 1.0, 0.0, 1.0, 1.0, 0.0, 0.0])


@pytest.mark.parametrize("rising, after, expected", [
    (True, 0.0, 0.5), (True, 0.5, 2.5), (True, 2.6, None),
    (False, 0.0, 1.5), (False, 1.5, 4.5), (False, 4.6, None),
])
def test_crossing_takes_the_first_after(rising, after, expected):
    if expected is None:
        with pytest.raises(StudyError, match="no (rising|falling) crossing"):
            supply.crossing(CROSSING_TIME, CROSSING_WAVE, 0.5, rising, after)
    else:
        assert supply.crossing(CROSSING_TIME, CROSSING_WAVE, 0.5, rising, after) == pytest.approx(expected)


@pytest.mark.parametrize("rise, fall", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_delays_of_both_cells_in_both_orders(rise, fall):
    stimulus = STIMULUS["square_1ghz"]
    given = {"cml_rise": rise, "cml_fall": fall, "kit_rise": fall, "kit_fall": rise}
    lines = synthetic_edges(stimulus, given).splitlines()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    edges = {"time": table[:, 0], **{name: table[:, index] for index, (name, _) in enumerate(EDGE_COLUMNS, 1)}}
    found = supply.delays(edges, 0.6, LEAD_SECONDS)
    print(found)
    assert found == pytest.approx(given, abs=1e-16)


# Limits of the self-checks

LIMITS = {"fourier": supply.FOURIER_TOLERANCE, "mean": supply.MEAN_TOLERANCE, "peak": supply.PEAK_TOLERANCE,
          "delay": supply.DELAY_TOLERANCE}


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.0, True), (1.001, False), (float("nan"), False)],
                         ids=["within", "at", "past", "nan"])
@pytest.mark.parametrize("field", list(LIMITS))
def test_check_limits(field, factor, passes):
    deviations = {name: 0.5 * limit for name, limit in LIMITS.items()}
    deviations[field] = factor * LIMITS[field]
    checks = Checks(**deviations)
    if passes:
        check(checks, "case")
    else:
        with pytest.raises(StudyError, match=f"case: the {field} check") as failure:
            check(checks, "case")
        print(failure.value)


# Decks

NETLISTS = {CELL: "cells/cml_buf_1.spice", BIAS_CELL: "cells/cml_bias_1.spice", KIT_CELL: "kit/sg13g2_buf_1.spice"}


def deck_lines(corner, stimulus, supply_name):
    return deck(CORNERS[corner], STIMULUS[stimulus], SUPPLY[supply_name], NETLISTS).splitlines()


def netlist_part(lines):
    return lines[:lines.index(".control")]


def statement(lines, name):
    """Words of the one line that begins with name."""
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} lines begin with {name}"
    return found[0]


@pytest.mark.parametrize("supply_name", list(SUPPLY))
@pytest.mark.parametrize("stimulus", list(STIMULUS))
def test_deck_supply_sources(models, stimulus, supply_name):
    lines = netlist_part(deck_lines("typ_1p20V_25C", stimulus, supply_name))
    sources = [line.split()[0] for line in lines if line[:1].lower() == "v"]
    passives = {line.split()[0]: line.split()[1:] for line in lines if line and line[0].lower() in "rlc"}
    print(f"{stimulus}, {supply_name}: sources {sources}, passives {passives}")
    assert sources.count("vcell") == 1 and sources.count("vkcell") == 1
    assert statement(lines, "xcell")[6] == "VDDCELL"
    assert statement(lines, "xkcell")[3] == "KVDDCELL"
    if supply_name == "ideal":
        assert passives == {}
        assert statement(lines, "vcell")[1:] == ["VDDCELL", "0", "{vdd}"]
        assert statement(lines, "vkcell")[1:] == ["KVDDCELL", "0", "{vdd}"]
        return
    assert sorted(passives) == ["ccell", "ckcell", "lcell", "lkcell", "rcell", "rkcell"]
    for side, node in (("", "VDDCELL"), ("k", "KVDDCELL")):
        assert statement(lines, f"v{side}cell")[1:] == [f"{node}_SOURCE", "0", "{vdd}"]
        assert passives[f"r{side}cell"][:2] == [f"{node}_SOURCE", f"{node}_RAIL"]
        assert passives[f"l{side}cell"][:2] == [f"{node}_RAIL", node]
        assert passives[f"c{side}cell"][:2] == [node, "0"]
        assert float(passives[f"r{side}cell"][2]) == 20.0
        assert float(passives[f"l{side}cell"][2]) == 200e-12
        assert float(passives[f"c{side}cell"][2]) == 1e-12


def kit_library_ports(name):
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = loop.subcircuit(path.read_text(errors="replace"), name)[0].split()
    return tuple(word for word in header[2:] if "=" not in word)


def instances(lines, ports):
    """Each instance's nodes by port name, and its subcircuit."""
    found = {}
    for words in (line.split() for line in lines if line[:1].lower() == "x"):
        name, nodes, subckt = words[0], words[1:-1], words[-1]
        assert len(nodes) == len(ports[subckt]), f"{name}: {len(nodes)} nodes for the ports {ports[subckt]}"
        found[name] = (dict(zip(ports[subckt], nodes)), subckt)
    return found


@pytest.fixture
def kit_ports(models):
    ports = kit_library_ports(KIT_CELL)
    print(f"{KIT_CELL}: {' '.join(ports)}")
    return ports


SUPPLIED = ("xbias", "xdrive", "xcell", "xload", "xkdrive", "xkcell", "xkload")

# the sources whose currents the study reads, and the cell each is to feed alone
MEASURED = {dict(COLUMNS)["cml_supply"][2:-1]: "xcell", dict(COLUMNS)["kit_supply"][2:-1]: "xkcell"}


def rail(node, passives):
    """Nodes tied to node through the passives, ground left out."""
    found, pending = {node}, [node]
    while pending:
        here = pending.pop()
        for ends in passives:
            if here in ends:
                for other in ends:
                    if other != "0" and other not in found:
                        found.add(other)
                        pending.append(other)
    return found


def check_own_supplies(lines, ports, supplied, label, supply_name):
    """Each instance in supplied has a source of its own on VDD and VSS on ground, and the measured
    sources feed the cells under test, at their VDD pins with the ideal supply."""
    pins = {name: nodes for name, (nodes, _) in instances(lines, ports).items()}
    elements = [line.split() for line in lines if line[:1].lower() in ("x", "v", "r", "l", "c")]
    sources = {words[0]: words[1:] for words in elements if words[0][0].lower() == "v"}
    passives = [words[1:3] for words in elements if words[0][0].lower() in "rlc"]
    assert sorted(pins) == sorted(supplied)

    # check that each instance has a source of its own
    owners = {}
    for name in supplied:
        node, ground = pins[name]["VDD"], pins[name]["VSS"]
        assert ground == "0", f"{name}: VSS on {ground}, not 0"
        tied = rail(node, passives)
        feeding = sorted(source for source, words in sources.items() if set(words[:2]) & tied)
        assert len(feeding) == 1, f"{name}: supply node {node} is driven by {feeding or 'no source'}, not one source"
        source = feeding[0]
        assert sources[source][1:] == ["0", "{vdd}"], f"{name}: {source} is {' '.join(sources[source])}"
        shared = sorted(other for other in supplied if other != name and set(pins[other].values()) & tied)
        assert not shared, f"{name}: supply node {node}, fed by {source}, also reaches {', '.join(shared)}"
        owners[source] = name
        print(f"{label}, {supply_name}: {name} VDD on {node} from {source}, VSS on 0")

    # check that the measured sources feed the cells under test
    for source, name in MEASURED.items():
        assert owners.get(source) == name, f"{source} feeds {owners.get(source, 'no instance')}, not {name}"
        if supply_name == "ideal":
            assert sources[source][0] == pins[name]["VDD"], f"{source} is on {sources[source][0]}, not at {name}"


@pytest.mark.parametrize("supply_name", list(SUPPLY))
@pytest.mark.parametrize("stimulus", list(STIMULUS))
def test_deck_every_instance_on_its_own_supply(models, kit_ports, stimulus, supply_name):
    lines = netlist_part(deck_lines("typ_1p20V_25C", stimulus, supply_name))[1:]
    ports = {CELL: CELLS[CELL].ports, BIAS_CELL: CELLS[BIAS_CELL].ports, KIT_CELL: kit_ports}
    check_own_supplies(lines, ports, SUPPLIED, stimulus, supply_name)


@pytest.mark.parametrize("stimulus", list(STIMULUS))
def test_deck_window_and_fourier(models, stimulus):
    lines = deck_lines("slow_1p08V_125C", stimulus, "network")
    window = STIMULUS[stimulus].window
    fundamental = float(statement(lines, "fourier")[1])
    settings = dict(line.split(None, 1)[1].split("=") for line in lines if line.startswith("set ") and "=" in line)
    tran = statement(lines, "tran")
    print(f"{stimulus}: fourier at {fundamental:g} Hz, {settings}, {' '.join(tran)}")
    assert fundamental == pytest.approx(1 / window, rel=1e-9)
    assert statement(lines, "fourier")[2:] == ["i(vcell)", "i(vkcell)"]
    assert (int(settings["nfreqs"]) - 1) * fundamental == pytest.approx(10e9, rel=1e-9)
    assert int(settings["fourgridsize"]) * GRID_SECONDS == pytest.approx(window, rel=1e-12)
    assert settings["polydegree"] == "1"
    assert float(tran[2]) == pytest.approx(LEAD_SECONDS + window, rel=1e-12)
    assert float(tran[1]) == float(tran[4]) == supply.STEP_SECONDS and tran[3] == "0"
    for name in ("cml_pp", "kit_pp", "cml_tail_pp", "cml_common_mode_pp"):
        words = [line.split() for line in lines if line.startswith(f"meas tran {name} ")][0]
        assert words[-2:] == [f"from={LEAD_SECONDS:g}", f"to={LEAD_SECONDS + window:g}"]
    written = sorted(line.split()[1:] for line in lines if line.startswith("wrdata "))
    assert written == [["edges.txt"] + EDGE_VECTORS[1:], ["waves.txt"] + VECTORS[1:]]


@pytest.mark.parametrize("corner, sections, temp, vdd", [
    ("typ_1p20V_25C", ("mos_tt", "res_typ", "cap_typ"), "25", "1.2"),
    ("slow_1p08V_125C", ("mos_ss", "res_wcs", "cap_wcs"), "125", "1.08"),
])
def test_deck_corner(models, corner, sections, temp, vdd):
    lines = deck_lines(corner, "square_1ghz", "ideal")
    print("\n".join(lines[:9]))
    files = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")
    assert [line for line in lines if line.startswith(".lib")] == [
        f".lib {models / name} {section}" for name, section in zip(files, sections)]
    assert statement(lines, ".temp") == [".temp", temp]
    assert statement(lines, ".param") == [".param", f"vdd={vdd}"]
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{Path(NETLISTS[name]).resolve()}"' for name in (CELL, BIAS_CELL, KIT_CELL)]
    for name in ("kit_rise", "kit_fall"):
        words = [line.split() for line in lines if line.startswith(f"meas tran {name} ")][0]
        assert [word for word in words if word.startswith("val=")] == [f"val={float(vdd) / 2:g}"] * 2


def source_wave(lines, name):
    """DC value and the text of a source's waveform."""
    words = statement(lines, name)
    assert words[3] == "dc"
    kind, text = " ".join(words[5:]).split("(", 1)
    assert text.endswith(")")
    return float(words[4]), kind, [float(word) for word in text[:-1].split()]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("stimulus", ["square_1ghz", "square_2ghz"])
def test_square_drive(models, stimulus, corner):
    lines = deck_lines(corner, stimulus, "ideal")
    vdd = CORNERS[corner].vdd
    period = 1 / STIMULUS[stimulus].clock_hz
    high, low = vdd - HIGH_OFFSET, vdd - LOW_OFFSET
    timing = [period / 4, EDGE_SECONDS, EDGE_SECONDS, period / 2 - EDGE_SECONDS, period]
    for name, first, second in (("va", high, low), ("van", low, high), ("vka", vdd, 0.0)):
        dc, kind, numbers = source_wave(lines, name)
        print(f"{name}: dc {dc} {kind} {numbers}")
        assert kind == "pulse"
        assert dc == pytest.approx(first) and numbers[:2] == pytest.approx([first, second])
        assert numbers[2:] == pytest.approx(timing, rel=1e-5)


def pwl_levels(lines, name, moments):
    dc, kind, numbers = source_wave(lines, name)
    assert kind == "pwl"
    time, value = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(time) > 0)
    assert dc == value[0]
    return time, np.interp(moments, time, value)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pattern_drive_plays_prbs7(models, corner):
    stimulus = STIMULUS["pattern_1ghz"]
    lines = deck_lines(corner, stimulus.name, "network")
    vdd = CORNERS[corner].vdd
    bit_seconds = 1 / stimulus.clock_hz
    lead = round(LEAD_SECONDS / bit_seconds)
    bits = prbs7()
    played = [bits[index % len(bits)] for index in range(-lead, stimulus.periods)]
    centres = (np.arange(len(played)) + 0.5) * bit_seconds
    assert centres[lead] == pytest.approx(LEAD_SECONDS + bit_seconds / 2)
    assert centres[-1] == pytest.approx(stop_time(stimulus) - bit_seconds / 2)

    # read each source's level at the bit centres
    high, low = vdd - HIGH_OFFSET, vdd - LOW_OFFSET
    for name, levels, inverted in (("va", (low, high), False), ("van", (low, high), True), ("vka", (0.0, vdd), False)):
        time, found = pwl_levels(lines, name, centres)
        expected = [levels[1 - bit if inverted else bit] for bit in played]
        print(f"{name}: " + "".join(str(int(value > sum(levels) / 2)) for value in found[lead:]))
        assert list(found) == pytest.approx(expected, abs=1e-9)

        # check that every edge starts on a bit boundary and lasts one edge time
        starts, ends = time[1::2], time[2::2]
        assert ends - starts == pytest.approx(np.full(len(ends), EDGE_SECONDS), rel=1e-3)
        assert starts / bit_seconds == pytest.approx(np.round(starts / bit_seconds), abs=1e-6)


# Pattern

PINNED_BITS = [1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1]


def test_prbs7_first_bits_pinned():
    bits = prbs7()
    print("".join(map(str, bits)))
    assert supply.PATTERN_SEED == 0b1011011 and supply.PATTERN_BITS == 32
    assert bits == PINNED_BITS

    # check against x^7 + x^6 + 1 run on from the seed's bits, oldest first
    sequence = [(supply.PATTERN_SEED >> shift) & 1 for shift in range(6, -1, -1)]
    while len(sequence) < 7 + 200:
        sequence.append(sequence[-6] ^ sequence[-7])
    assert prbs7(count=200) == sequence[7:]


@pytest.mark.parametrize("seed", [1, 0b1011011, 127])
def test_prbs7_period_127(seed):
    bits = prbs7(seed, count=3 * 127)
    assert bits[127:] == bits[:-127]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


@pytest.mark.parametrize("seed", [0, 128, 0b10110110, -1])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError, match="nonzero 7-bit"):
        prbs7(seed)


# Report

# deviations of two runs, every field apart, and the report's text of each
LARGER = Checks(fourier=0.0042, mean=0.0123, peak=0.00031, delay=0.27e-12)
SMALLER = Checks(fourier=0.0017, mean=0.0045, peak=0.00012, delay=0.09e-12)
SHOWN = {"fourier": ("0.4200 %", "0.1700 %"), "mean": ("1.230 %", "0.450 %"), "peak": ("0.03100 %", "0.01200 %"),
         "delay": ("0.2700 ps", "0.0900 ps")}
HAND = (64e-6, 62.5e-6)

# first words of each row of the check table
CHECK_ROWS = {"fourier": "FFT against", "mean": "mean current of", "peak": "peak to peak against",
              "delay": "rise and fall delays", "hand": "fundamental of a 100 uA"}


def report_figures(stimulus):
    count = round(HIGHEST_HZ / stimulus.clock_hz)
    cml = Figures(152e-6, 16e-6, [6e-6 / harmonic for harmonic in range(1, count + 1)], 48.6e-12, 0.008, 0.022)
    kit = Figures(31e-6, 128e-6, [40e-6 / harmonic for harmonic in range(1, count + 1)], 54.3e-12)
    return {"cml": cml, "kit": kit}


def table_after(lines, title):
    """Rows of the simple table under a heading, each split at the columns of its rules."""
    start = lines.index(title)
    rules = [index for index in range(start, len(lines)) if lines[index].startswith("=")][:3]
    spans, position = [], 0
    for rule in lines[rules[0]].split("  "):
        spans.append((position, position + len(rule)))
        position += len(rule) + 2
    return [[lines[index][first:last].strip() for first, last in spans] for index in range(rules[1] + 1, rules[2])]


@pytest.mark.parametrize("larger_first", [True, False], ids=["first_larger", "second_larger"])
def test_report_shows_worst_of_every_check(tmp_path, larger_first):
    corners = list(CORNERS)
    first = (corners[0], STIMULI[0].name, SUPPLIES[0].name)
    second = (corners[-1], STIMULI[-1].name, SUPPLIES[-1].name)
    results = {}
    for corner in corners:
        for stimulus in STIMULI:
            for item in SUPPLIES:
                results[corner, stimulus.name, item.name] = (report_figures(stimulus), SMALLER)
    larger_run = first if larger_first else second
    results[larger_run] = (results[larger_run][0], LARGER)
    print(f"larger deviations in {larger_run}, smaller in the other {len(results) - 1} runs")

    # write the report and read its check table
    path = tmp_path / "doc" / "report.rst"
    write_report(path, results, corners, "a synthetic run", tmp_path / "plot.png", HAND)
    rows = table_after(path.read_text().splitlines(), "Checks of the study's figures")
    found = {field: [row for row in rows if row[0].startswith(words)] for field, words in CHECK_ROWS.items()}
    assert all(len(matched) == 1 for matched in found.values()), f"check rows {rows}"

    # check each worst deviation against the larger run
    limits = {field: f"{100 * limit:g} %" for field, limit in LIMITS.items()}
    limits["delay"] = f"{supply.DELAY_TOLERANCE * 1e12:g} ps"
    for field, (larger, smaller) in SHOWN.items():
        row = found[field][0]
        print(f"{field}: worst deviation {row[1]}, limit {row[2]}")
        assert row[1] == larger, f"{field}: worst deviation shows {row[1]}, not the larger {larger} (smaller {smaller})"
        assert row[2] == limits[field]

    # check the hand check's pair
    row = found["hand"][0]
    print(f"hand: {row[1]}, limit {row[2]}")
    assert row[1:] == ["2.4000 %", f"{100 * supply.HAND_TOLERANCE:g} %"]


# Command line

@pytest.mark.parametrize("missing", [CELL, BIAS_CELL, KIT_CELL])
def test_main_missing_netlist_fails(tmp_path, monkeypatch, capsys, missing):
    extracted, kit = tmp_path / "extracted", tmp_path / "kit" / f"{KIT_CELL}.spice"
    paths = {CELL: extracted / f"{CELL}.spice", BIAS_CELL: extracted / f"{BIAS_CELL}.spice", KIT_CELL: kit}
    for name, path in paths.items():
        if name != missing:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f".subckt {name}\n.ends {name}\n")
    out, report, plot = tmp_path / "out", tmp_path / "doc" / "report.rst", tmp_path / "plot.png"
    monkeypatch.chdir(ROOT)
    status = supply.main(["--corner", "typ_1p20V_25C", "--extracted", str(extracted), "--kit", str(kit),
                          "--out", str(out), "--report", str(report), "--plot", str(plot)], program="ngspice")
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert printed.out.startswith("supply: square-wave fundamental")
    assert printed.err == f"supply: no netlist {paths[missing]} for {missing}\n"
    assert not out.exists() and not report.exists() and not plot.exists()


# Multiplexer: deck

MUX = supply.MUX
MUX_STIMULUS = {stimulus.name: stimulus for stimulus in MUX.stimuli}
MUX_NETLISTS = {MUX.cell: "cells/cml_mux2_1.spice", BIAS_CELL: "cells/cml_bias_1.spice",
                supply.CML_BUFFER: "cells/cml_buf_1.spice", MUX.kit_cell: "kit/sg13g2_mux2_1.spice",
                supply.KIT_BUFFER: "kit/sg13g2_buf_1.spice"}
MUX_SUPPLIED = ("xbias", "xdrive_a0", "xdrive_a1", "xdrive_s", "xcell", "xload", "xkdrive_a0", "xkdrive_a1",
                "xkdrive_s", "xkcell", "xkload")

# level of each held input, by stimulus
MUX_HELD = {"select_1ghz": {"A0": 0, "A1": 1}, "select_2ghz": {"A0": 0, "A1": 1}, "pattern_1ghz": {"A0": 0, "S": 1}}
MUX_TOGGLED = {"select_1ghz": "S", "select_2ghz": "S", "pattern_1ghz": "A1"}


def mux_deck_lines(corner, stimulus, supply_name):
    return deck(CORNERS[corner], MUX_STIMULUS[stimulus], SUPPLY[supply_name], MUX_NETLISTS, MUX).splitlines()


@pytest.mark.parametrize("name, ports", [(MUX.kit_cell, MUX.kit_ports), (supply.KIT_BUFFER, supply.KIT_BUFFER_PORTS)])
def test_kit_ports_as_in_the_kit_library(models, name, ports):
    found = kit_library_ports(name)
    print(f"{name}: {' '.join(found)}")
    assert found == ports


def mux_ports():
    return {MUX.cell: CELLS[MUX.cell].ports, BIAS_CELL: CELLS[BIAS_CELL].ports, CELL: CELLS[CELL].ports,
            MUX.kit_cell: kit_library_ports(MUX.kit_cell), supply.KIT_BUFFER: kit_library_ports(supply.KIT_BUFFER)}


@pytest.mark.parametrize("supply_name", list(SUPPLY))
@pytest.mark.parametrize("stimulus", list(MUX_STIMULUS))
def test_mux_deck_every_instance_on_its_own_supply(models, stimulus, supply_name):
    lines = netlist_part(mux_deck_lines("typ_1p20V_25C", stimulus, supply_name))[1:]
    check_own_supplies(lines, mux_ports(), MUX_SUPPLIED, stimulus, supply_name)


def source_levels(lines, name, moments):
    """A source's level at each moment, from its pulse or PWL, or its DC value when it has neither."""
    words = statement(lines, name)
    assert words[3] == "dc"
    if len(words) == 5:
        return np.full(len(moments), float(words[4]))
    dc, kind, numbers = source_wave(lines, name)
    if kind == "pwl":
        return np.interp(moments, numbers[0::2], numbers[1::2])
    assert kind == "pulse"
    first, second, delay, rise, fall, width, period = numbers
    phase = (np.asarray(moments) - delay) % period
    after = np.asarray(moments) >= delay
    return np.where(after & (phase > rise) & (phase < rise + width), second, first)


def driving_sources(lines, found, node):
    """Sources behind the driver whose output reaches node: the CML pair's two, or the kit's one."""
    drivers = [(name, nodes) for name, (nodes, subckt) in found.items()
               if subckt in (CELL, supply.KIT_BUFFER) and node in (nodes.get("Y"), nodes.get("X"))
               and name.startswith(("xdrive", "xkdrive"))]
    assert len(drivers) == 1, f"{node} is driven by {[name for name, _ in drivers]}"
    name, nodes = drivers[0]
    inputs = [nodes["A"], nodes["A_N"]] if "A_N" in nodes else [nodes["A"]]
    sources = []
    for wanted in inputs:
        feeding = [line.split()[0] for line in lines if line[:1].lower() == "v" and line.split()[1] == wanted]
        assert len(feeding) == 1, f"{name}: input {wanted} fed by {feeding}"
        sources.append(feeding[0])
    return name, sources


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("stimulus", list(MUX_STIMULUS))
def test_mux_drives_land_on_their_pins_at_their_levels(models, stimulus, corner):
    lines = mux_deck_lines(corner, stimulus, "ideal")
    part = netlist_part(lines)
    found = instances(part, mux_ports())
    vdd = CORNERS[corner].vdd
    high, low = vdd - HIGH_OFFSET, vdd - LOW_OFFSET
    toggled, held = MUX_TOGGLED[stimulus], MUX_HELD[stimulus]
    moments = LEAD_SECONDS + (np.arange(64) + 0.5) * 0.5 / MUX_STIMULUS[stimulus].clock_hz
    cell, _ = found["xcell"]
    kit, _ = found["xkcell"]

    # follow each pin of both cells back to its sources
    for pin in MUX.pins:
        cml_driver, (true, complement) = driving_sources(part, found, cell[pin])
        assert found[cml_driver][0]["Y_N"] == cell[f"{pin}_N"], f"{pin}_N is not driven by {cml_driver}"
        kit_driver, (kit_source,) = driving_sources(part, found, kit[pin])
        levels = [source_levels(part, name, moments) for name in (true, complement, kit_source)]
        print(f"{stimulus}, {pin}: {cml_driver} from {true} {complement}, {kit_driver} from {kit_source}, "
              f"first levels {[float(level[0]) for level in levels]}")
        if pin == toggled:
            assert sorted(set(np.round(levels[0], 9))) == pytest.approx([low, high])
            assert list(levels[1]) == pytest.approx(list(high + low - levels[0]))
            assert list(levels[2]) == pytest.approx([vdd if value > (high + low) / 2 else 0.0 for value in levels[0]])
        else:
            bit = held[pin]
            assert list(levels[0]) == pytest.approx([high if bit else low] * len(moments))
            assert list(levels[1]) == pytest.approx([low if bit else high] * len(moments))
            assert list(levels[2]) == pytest.approx([vdd if bit else 0.0] * len(moments))

    # check the loads on both outputs
    assert [found["xload"][0][port] for port in ("A", "A_N")] == [cell["Y"], cell["Y_N"]]
    assert found["xload"][1] == CELL
    assert found["xkload"][0]["A"] == kit["X"] and found["xkload"][1] == supply.KIT_BUFFER


@pytest.mark.parametrize("stimulus", ["select_1ghz", "select_2ghz"])
def test_mux_select_toggles_with_data_apart(models, stimulus):
    lines = netlist_part(mux_deck_lines("typ_1p20V_25C", stimulus, "network"))
    period = 1 / MUX_STIMULUS[stimulus].clock_hz
    moments = LEAD_SECONDS + np.array([0.1, 0.6]) * period
    vdd = CORNERS["typ_1p20V_25C"].vdd
    a0, a1, select = (source_levels(lines, name, moments) for name in ("va0", "va1", "vs"))
    kit_a0, kit_a1, kit_select = (source_levels(lines, name, moments) for name in ("vka0", "vka1", "vks"))
    print(f"{stimulus}: A0 {a0}, A1 {a1}, S {select}; kit A0 {kit_a0}, A1 {kit_a1}, S {kit_select}")
    assert list(a0) == pytest.approx([vdd - LOW_OFFSET] * 2) and list(a1) == pytest.approx([vdd - HIGH_OFFSET] * 2)
    assert list(kit_a0) == [0.0, 0.0] and list(kit_a1) == pytest.approx([vdd] * 2)
    assert select[0] != select[1] and kit_select[0] != kit_select[1]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_mux_pattern_plays_prbs7_on_a1(models, corner):
    stimulus = MUX_STIMULUS["pattern_1ghz"]
    lines = mux_deck_lines(corner, stimulus.name, "ideal")
    vdd = CORNERS[corner].vdd
    bit_seconds = 1 / stimulus.clock_hz
    lead = round(LEAD_SECONDS / bit_seconds)
    bits = prbs7()
    played = [bits[index % len(bits)] for index in range(-lead, stimulus.periods)]
    centres = (np.arange(len(played)) + 0.5) * bit_seconds
    high, low = vdd - HIGH_OFFSET, vdd - LOW_OFFSET
    for name, levels, inverted in (("va1", (low, high), False), ("va1n", (low, high), True),
                                   ("vka1", (0.0, vdd), False)):
        _, found = pwl_levels(lines, name, centres)
        print(f"{name}: " + "".join(str(int(value > sum(levels) / 2)) for value in found[lead:]))
        assert list(found) == pytest.approx([levels[1 - bit if inverted else bit] for bit in played], abs=1e-9)


@pytest.mark.parametrize("stimulus", list(MUX_STIMULUS))
def test_mux_deck_times_and_switches_the_toggled_pin(models, stimulus):
    lines = mux_deck_lines("slow_1p08V_125C", stimulus, "ideal")
    pin = MUX_TOGGLED[stimulus].lower()
    vdd = CORNERS["slow_1p08V_125C"].vdd
    first = {name: float(statement(lines, name)[4]) for name in (f"v{pin}", f"v{pin}n", f"vk{pin}")}
    altered = [line.split() for line in lines if line.startswith("alter ")]
    print(f"{stimulus}: first levels {first}, alters {altered}")

    # check that both static points differ only in the toggled pin
    assert [words[1] for words in altered] == [f"v{pin}", f"v{pin}n", f"vk{pin}"] * 2
    assert [float(words[-1]) for words in altered[3:]] == [first[words[1]] for words in altered[3:]]
    assert all(float(words[-1]) != first[words[1]] for words in altered[:3])
    assert f"let kit_level = v(kvdddrive_{pin}) / 2" in lines
    assert f"let cml_in = v({pin}) - v({pin}_n)" in lines

    # check that both cells are timed from the toggled pin in both senses
    for name, trigger, sense in (("cml_rise", "cml_in", "rise"), ("cml_fall", "cml_in", "fall"),
                                 ("kit_rise", f"v(k{pin})", "rise"), ("kit_fall", f"v(k{pin})", "fall")):
        words = [line.split() for line in lines if line.startswith(f"meas tran {name} ")][0]
        assert words[3:5] == ["trig", trigger] and f"{sense}=1" in words[5:8] and f"{sense}=1" in words[9:]
        if name.startswith("kit"):
            assert words[5] == words[10] == f"val={vdd / 2:g}"
    least = [line.split() for line in lines if line.startswith("meas tran cml_tail_least ")]
    assert least == [["meas", "tran", "cml_tail_least", "min", "v(xcell.tail)", f"from={LEAD_SECONDS:g}",
                      f"to={stop_time(MUX_STIMULUS[stimulus]):g}"]]
    written = [line.split()[1:] for line in lines if line.startswith("wrdata edges.txt")]
    assert written == [["edges.txt", f"v({pin})", f"v({pin}_n)", "v(y)", "v(y_n)", f"v(k{pin})", "v(kx)"]]


def test_buffer_deck_has_no_tail_least(models):
    lines = deck_lines("typ_1p20V_25C", "square_1ghz", "ideal")
    assert not [line for line in lines if "cml_tail_least" in line]
    assert supply.BUFFER.expected == supply.EXPECTED


@pytest.mark.parametrize("pin, held, message", [
    ("S", (("A0", 0),), "holds A0"),
    ("S", (("A0", 0), ("A1", 1), ("S", 1)), "holds A0 A1 S"),
    ("B", (("A0", 0), ("A1", 1)), "no input B"),
    ("S", (("A0", 0), ("A0", 1)), "holds A0"),
    ("S", (("A0", 0), ("A1", 2)), "0 or 1"),
])
def test_mux_stimulus_that_misses_an_input_fails(models, pin, held, message):
    stimulus = supply.Stimulus("bad", "square", 1e9, 8, "bad", pin, held)
    with pytest.raises(StudyError, match=message) as failure:
        deck(CORNERS["typ_1p20V_25C"], stimulus, SUPPLIES[0], MUX_NETLISTS, MUX)
    print(failure.value)


def test_instance_with_a_wrong_port_fails():
    with pytest.raises(StudyError, match="xkcell: nodes for"):
        supply.instance("xkcell", ("X", "A0", "A1", "S", "VDD", "VSS"), {"X": "KX", "A": "KA", "VDD": "V", "VSS": "0"},
                        "sg13g2_mux2_1")


# Multiplexer: netlists

def write_netlists(folder, ports=None, skip=()):
    """Netlists of the mux study's cells, each a bare subcircuit with its ports."""
    ports = dict(mux_port_names(), **(ports or {}))
    paths = {}
    for name in MUX.netlist_cells:
        path = folder / ("kit" if name.startswith("sg13g2") else "extracted") / f"{name}.spice"
        paths[name] = path
        if name in skip:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\n.subckt {name} {' '.join(ports[name])}\n.ends {name}\n")
    return paths


def mux_port_names():
    return {MUX.cell: CELLS[MUX.cell].ports, BIAS_CELL: CELLS[BIAS_CELL].ports, CELL: CELLS[CELL].ports,
            MUX.kit_cell: MUX.kit_ports, supply.KIT_BUFFER: supply.KIT_BUFFER_PORTS}


def test_mux_netlists_pass_with_their_ports(tmp_path):
    supply.check_netlists(write_netlists(tmp_path), MUX)


@pytest.mark.parametrize("name, ports", [
    ("sg13g2_mux2_1", ("A0", "A1", "S", "X", "VDD", "VSS")),
    ("cml_mux2_1", ("A1", "A1_N", "A0", "A0_N", "S", "S_N", "Y", "Y_N", "VBIAS", "VDD", "VSS")),
    ("cml_buf_1", ("A", "A_N", "Y", "Y_N", "VDD", "VSS")),
    ("sg13g2_buf_1", ()),
])
def test_mux_netlist_with_other_ports_fails(tmp_path, name, ports):
    paths = write_netlists(tmp_path, {name: ports})
    with pytest.raises(StudyError, match=f"{name} has the ports") as failure:
        supply.check_netlists(paths, MUX)
    print(failure.value)


def test_mux_netlist_without_its_subcircuit_fails(tmp_path):
    paths = write_netlists(tmp_path)
    paths[MUX.kit_cell].write_text(".subckt sg13g2_mux4_1 X A0 A1 A2 A3 S0 S1 VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="no .subckt sg13g2_mux2_1"):
        supply.check_netlists(paths, MUX)


@pytest.mark.parametrize("missing", list(MUX.netlist_cells))
def test_mux_main_missing_netlist_fails(tmp_path, monkeypatch, capsys, missing):
    paths = write_netlists(tmp_path, skip=(missing,))
    out, report, plot = tmp_path / "out", tmp_path / "doc" / "report.rst", tmp_path / "plot.png"
    monkeypatch.chdir(ROOT)
    kits = [word for name in (MUX.kit_cell, supply.KIT_BUFFER) for word in ("--kit", str(paths[name]))]
    status = supply.main(["--cell", MUX.cell, "--corner", "typ_1p20V_25C", "--extracted", str(tmp_path / "extracted"),
                          *kits, "--out", str(out), "--report", str(report), "--plot", str(plot)], program="ngspice")
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert printed.err == f"supply: no netlist {paths[missing]} for {missing}\n"
    assert not out.exists() and not report.exists() and not plot.exists()


def test_mux_main_kit_of_another_study_fails(tmp_path, monkeypatch, capsys):
    paths = write_netlists(tmp_path)
    stray = tmp_path / "kit" / "sg13g2_xor2_1.spice"
    stray.write_text(".subckt sg13g2_xor2_1 X A B VDD VSS\n.ends\n")
    monkeypatch.chdir(ROOT)
    status = supply.main(["--cell", MUX.cell, "--extracted", str(tmp_path / "extracted"), "--kit",
                          str(paths[MUX.kit_cell]), "--kit", str(stray), "--out", str(tmp_path / "out")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "sg13g2_xor2_1 is not a kit cell of the study of cml_mux2_1" in printed.err
    assert not (tmp_path / "out").exists()


def test_netlist_paths_default_to_the_kit_folder():
    paths = supply.netlist_paths(MUX, "build/extracted", ["elsewhere/sg13g2_buf_1.spice"])
    print(paths)
    assert paths == {MUX.cell: Path("build/extracted/cml_mux2_1.spice"), BIAS_CELL: Path("build/extracted/cml_bias_1.spice"),
                     CELL: Path("build/extracted/cml_buf_1.spice"), MUX.kit_cell: Path("build/study/kit/sg13g2_mux2_1.spice"),
                     supply.KIT_BUFFER: Path("elsewhere/sg13g2_buf_1.spice")}


# Multiplexer: analysis of a synthetic run

TAIL_LEAST = TAIL[0] - TAIL[1][2]
MUX_VALUES = dict(VALUES, cml_tail_least=TAIL_LEAST)


def mux_edges(stimulus, delays):
    """The buffer's synthetic edges under the toggled pin's column names."""
    lines = synthetic_edges(stimulus, delays).splitlines()
    lines[0] = heading(["time"] + [vector for _, vector in supply.edge_columns(stimulus.pin)])
    return "\n".join(lines) + "\n"


def write_mux_run(folder, stimulus, values=None, edge_delays=None):
    values = values or MUX_VALUES
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").write_text(waves_text(*synthetic_waves(stimulus)))
    (folder / "edges.txt").write_text(mux_edges(stimulus, edge_delays or values))
    text = log_text(stimulus, values, good_tables(stimulus))
    text += f"cml_tail_least      =  {values['cml_tail_least']:e} at=  {LEAD_SECONDS + 2.5e-10:e}\n"
    (folder / "run.log").write_text(text)
    print(f"synthetic mux run of {stimulus.name} in {folder}")
    return folder


@pytest.mark.parametrize("stimulus, delays", [("select_1ghz", CML_RISE_LARGER), ("select_1ghz", CML_FALL_LARGER),
                                              ("select_2ghz", CML_RISE_LARGER), ("pattern_1ghz", CML_FALL_LARGER)])
def test_mux_analyse_synthetic_run(tmp_path, stimulus, delays):
    stimulus = MUX_STIMULUS[stimulus]
    values = dict(MUX_VALUES, **dict(zip(DELAY_NAMES, delays)))
    figures, checks = analyse(write_mux_run(tmp_path / "run", stimulus, values), stimulus, comparison=MUX)
    cml, kit = figures["cml"], figures["kit"]
    print(f"cml {cml}\nkit {kit}\n{checks}")
    assert cml.mean == pytest.approx(152e-6, rel=1e-9) and kit.mean == pytest.approx(31e-6, rel=1e-9)
    assert cml.peak_to_peak == pytest.approx(16e-6, rel=1e-9) and kit.peak_to_peak == pytest.approx(128e-6, rel=1e-9)
    assert cml.harmonics == pytest.approx(expected_harmonics(stimulus, CML_CURRENT), rel=1e-9, abs=1e-15)
    assert kit.harmonics == pytest.approx(expected_harmonics(stimulus, KIT_CURRENT), rel=1e-9, abs=1e-15)
    assert cml.delay == 48.6e-12 and kit.delay == 54.3e-12
    assert cml.tail == pytest.approx(0.008, rel=1e-9)
    assert cml.tail_least == pytest.approx(0.516, rel=1e-9)
    assert cml.common_mode == pytest.approx(0.022, rel=1e-9)
    assert kit.tail_least is None
    assert checks.least < 1e-9 and checks.delay < 1e-15 and checks.peak < 1e-6 and checks.fourier < 1e-5
    check(checks, "synthetic mux run")


@pytest.mark.parametrize("factor", [1.0011, 0.9989, 2.0, 0.5])
def test_mux_tail_least_off_fails_check(tmp_path, factor):
    stimulus = MUX_STIMULUS["select_1ghz"]
    values = dict(MUX_VALUES, cml_tail_least=TAIL_LEAST * factor)
    _, checks = analyse(write_mux_run(tmp_path / "run", stimulus, values), stimulus, comparison=MUX)
    print(checks)
    assert checks.least == pytest.approx(abs(1 - 1 / factor), rel=1e-6)
    with pytest.raises(StudyError, match="the least check is"):
        check(checks, "least off")


@pytest.mark.parametrize("factor", [1.0009, 0.9991])
def test_mux_tail_least_within_its_limit(tmp_path, factor):
    stimulus = MUX_STIMULUS["pattern_1ghz"]
    values = dict(MUX_VALUES, cml_tail_least=TAIL_LEAST * factor)
    _, checks = analyse(write_mux_run(tmp_path / "run", stimulus, values), stimulus, comparison=MUX)
    print(checks)
    check(checks, "least within")


@pytest.mark.parametrize("stimulus", ["select_1ghz", "pattern_1ghz"])
@pytest.mark.parametrize("name", DELAY_NAMES)
def test_mux_meas_delay_off_fails_check(tmp_path, stimulus, name):
    stimulus = MUX_STIMULUS[stimulus]
    values = dict(MUX_VALUES, **{name: MUX_VALUES[name] + 0.6e-12})
    _, checks = analyse(write_mux_run(tmp_path / "run", stimulus, values, edge_delays=MUX_VALUES), stimulus,
                        comparison=MUX)
    print(checks)
    assert checks.delay == pytest.approx(0.6e-12, rel=1e-6)
    with pytest.raises(StudyError, match="the delay check is"):
        check(checks, "delay off")


@pytest.mark.parametrize("side", ["cml", "kit"])
def test_mux_swapped_edges_fail_check(tmp_path, side):
    stimulus = MUX_STIMULUS["select_1ghz"]
    values = dict(MUX_VALUES, **{f"{side}_rise": MUX_VALUES[f"{side}_fall"], f"{side}_fall": MUX_VALUES[f"{side}_rise"]})
    _, checks = analyse(write_mux_run(tmp_path / "run", stimulus, values, edge_delays=MUX_VALUES), stimulus,
                        comparison=MUX)
    print(checks)
    assert checks.delay == pytest.approx(abs(MUX_VALUES[f"{side}_rise"] - MUX_VALUES[f"{side}_fall"]), rel=1e-6)
    with pytest.raises(StudyError, match="the delay check is"):
        check(checks, "swapped edges")


def test_mux_edge_file_of_another_pin_fails(tmp_path):
    stimulus = MUX_STIMULUS["select_1ghz"]
    folder = write_mux_run(tmp_path / "run", stimulus)
    (folder / "edges.txt").write_text(synthetic_edges(stimulus, MUX_VALUES))
    with pytest.raises(StudyError, match="heading"):
        analyse(folder, stimulus, comparison=MUX)


def test_mux_log_without_tail_least_fails(tmp_path):
    stimulus = MUX_STIMULUS["select_1ghz"]
    folder = write_mux_run(tmp_path / "run", stimulus)
    (folder / "run.log").write_text(log_text(stimulus, MUX_VALUES, good_tables(stimulus)))
    with pytest.raises(RuntimeError, match="no line for cml_tail_least"):
        analyse(folder, stimulus, comparison=MUX)


@pytest.mark.parametrize("values, expected", [([0.50, 0.45, 0.52, 0.31, 0.49, 0.47], 0.31),
                                              ([0.50, 0.31, 0.52, 0.45, 0.49, 0.47], 0.31),
                                              ([0.40, 0.45, 0.52, 0.47, 0.49, 0.60], 0.425)],
                         ids=["late_trough", "early_trough", "start_interpolated"])
def test_least_takes_the_lowest_in_the_window(values, expected):
    found = supply.least(waves_of([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], values), "wave", 0.5, 4.5)
    print(f"{values}: least {found:g}")
    assert found == pytest.approx(expected)


def test_least_short_of_window_fails():
    with pytest.raises(StudyError, match="not the window"):
        supply.least(waves_of([1.0, 4.0], [0.3, 0.5]), "wave", 0.5, 4.0)


@pytest.mark.parametrize("pin", ["S", "A1"])
@pytest.mark.parametrize("rise, fall", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_mux_delays_from_the_toggled_pin_in_both_orders(pin, rise, fall):
    stimulus = MUX_STIMULUS["select_1ghz"]
    given = {"cml_rise": rise, "cml_fall": fall, "kit_rise": fall, "kit_fall": rise}
    lines = synthetic_edges(stimulus, given).splitlines()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    columns = supply.edge_columns(pin)
    edges = {"time": table[:, 0], **{name: table[:, index] for index, (name, _) in enumerate(columns, 1)}}
    found = supply.delays(edges, 0.6, LEAD_SECONDS, pin)
    print(found)
    assert found == pytest.approx(given, abs=1e-16)


# Multiplexer: report

def mux_results(larger_run=None):
    results = {}
    for corner in CORNERS:
        for stimulus in MUX.stimuli:
            for item in SUPPLIES:
                figures = report_figures(stimulus)
                figures["cml"].tail_least = 0.43
                results[corner, stimulus.name, item.name] = (figures, SMALLER)
    if larger_run:
        results[larger_run] = (results[larger_run][0], LARGER_WITH_LEAST)
    return results


LARGER_WITH_LEAST = Checks(fourier=0.0042, mean=0.0123, peak=0.00031, delay=0.27e-12, least=0.00057)
SMALLER = Checks(fourier=0.0017, mean=0.0045, peak=0.00012, delay=0.09e-12, least=0.00021)


@pytest.mark.parametrize("larger_first", [True, False], ids=["first_larger", "second_larger"])
def test_mux_report_shows_worst_of_every_check(tmp_path, larger_first):
    corners = list(CORNERS)
    first = (corners[0], MUX.stimuli[0].name, SUPPLIES[0].name)
    second = (corners[-1], MUX.stimuli[-1].name, SUPPLIES[-1].name)
    path = tmp_path / "report.rst"
    write_report(path, mux_results(first if larger_first else second), corners, "a synthetic run",
                 tmp_path / "plot.png", HAND, MUX)
    rows = table_after(path.read_text().splitlines(), "Checks of the study's figures")
    shown = {row[0]: row[1:] for row in rows}
    print(shown)
    assert shown["least tail voltage against ngspice's meas min over the same window"] == ["0.05700 %", "0.1 %"]
    assert shown["peak to peak against ngspice's meas pp over the same window"][0] == "0.03100 %"
    assert shown["rise and fall delays of both cells from the waveforms against ngspice's meas"][0] == "0.2700 ps"
    assert shown["mean current of cml_mux2_1 against its static current, the mean of both input states"][0] == "1.230 %"


def test_mux_report_rows(tmp_path):
    corners = list(CORNERS)
    path = tmp_path / "report.rst"
    write_report(path, mux_results(), corners, "the run of a test", tmp_path / "plot.png", HAND, MUX)
    lines = path.read_text().splitlines()
    assert lines[0] == "Supply current of cml_mux2_1 against sg13g2_mux2_1"
    assert "the run of a test" in lines[3]
    for stimulus, pin, count in (("S toggling at 1 GHz", "S", 10), ("S toggling at 2 GHz", "S", 5),
                                 ("Pseudo-random pattern on A1 at 1 GHz", "A1", 10)):
        rows = {row[0]: row[1:] for row in table_after(lines, f"{stimulus}, ideal source at the cell")}
        print(f"{stimulus}: {rows}")
        assert rows["tail node, least"] == ["430.0 mV", "", "", "430.0 mV", "", ""]
        assert rows[f"worse delay from {pin} at the crossing"][:3] == ["48.6 ps", "54.3 ps", "0.895"]
        assert len([name for name in rows if name.endswith(" GHz")]) == count

        # check the dB column against 20 log10(6 / 40)
        assert rows["10 GHz"][2] == "-16.5 dB" and rows["10 GHz"][5] == "-16.5 dB"
    assert not [line for line in lines if line.startswith("worse delay at")]


def test_buffer_report_has_no_least_rows(tmp_path):
    results = {}
    for corner in CORNERS:
        for stimulus in STIMULI:
            for item in SUPPLIES:
                results[corner, stimulus.name, item.name] = (report_figures(stimulus), SMALLER)
    path = tmp_path / "report.rst"
    write_report(path, results, list(CORNERS), "a synthetic run", tmp_path / "plot.png", HAND)
    text = path.read_text()
    assert "tail node, least" not in text and "meas min" not in text and "worse delay at the crossing" in text


@pytest.mark.parametrize("side", ["cml", "kit"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_mux_report_missing_harmonic_fails(tmp_path, side, corner):
    results = mux_results()
    key = (corner, MUX.stimuli[1].name, SUPPLIES[1].name)
    figures = {name: Figures(**vars(value)) for name, value in results[key][0].items()}
    figures[side].harmonics = figures[side].harmonics[:-1]
    results[key] = (figures, SMALLER)
    with pytest.raises(StudyError, match=f"{side} side of select_2ghz, network, {corner}: 4 harmonics, expected 5"):
        write_report(tmp_path / "report.rst", results, list(CORNERS), "a synthetic run", tmp_path / "plot.png", HAND, MUX)


def test_mux_report_missing_run_fails(tmp_path):
    results = mux_results()
    del results["slow_1p08V_125C", "pattern_1ghz", "ideal"]
    with pytest.raises(StudyError, match="no result of pattern_1ghz with the ideal supply at slow_1p08V_125C"):
        write_report(tmp_path / "report.rst", results, list(CORNERS), "a synthetic run", tmp_path / "plot.png", HAND, MUX)


def test_mux_report_missing_tail_least_fails(tmp_path):
    results = mux_results()
    results["typ_1p20V_25C", "select_1ghz", "network"][0]["cml"].tail_least = None
    with pytest.raises(StudyError, match="no tail node, least"):
        write_report(tmp_path / "report.rst", results, list(CORNERS), "a synthetic run", tmp_path / "plot.png", HAND, MUX)
