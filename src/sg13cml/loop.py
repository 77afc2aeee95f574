# Replica-bias loop stability
import math
import re
from pathlib import Path

import numpy as np

from .characterise.cells import HIGH_OFFSET, LOW_OFFSET
from .records import TailSize

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SINK_LENGTH = TailSize().sink_l * 1e-6
BREAK_PORT = "VGATE"
ROW_LENGTH = 20

# AC sweep of the loop gain
SWEEP_START = 1e3
SWEEP_STOP = 100e9
POINTS_PER_DECADE = 40

# Disturbance transient
EDGE_START = 2e-9
EDGE_RAMP = 50e-12
WINDOW = 200e-9
MAX_STEP = 100e-12
SETTLE_SHARE = 0.1
TAIL_SHARE = 0.1
GAIN_FILE = "loop_gain.dat"
WAVE_FILE = "vbias.dat"

# Tolerance of the lowest sweep point's phase, about zero for negative feedback
FEEDBACK_PHASE = 90.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


class LoopError(RuntimeError):
    pass


def spice_number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise LoopError(f"{word!r} is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoopError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Logical lines of .subckt name up to its .ends, the first being the .subckt line."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == name.lower()]
    if not starts:
        raise LoopError(f"no .subckt {name} in the netlist")
    if len(starts) > 1:
        raise LoopError(f".subckt {name} is defined {len(starts)} times")
    block = []
    for line in lines[starts[0]:]:
        block.append(line)
        word = line.split()[0].lower()
        if word == ".ends":
            return block
        if word == ".subckt" and len(block) > 1:
            break
    raise LoopError(f".subckt {name} has no .ends")


def sink_length(text, name="cml_buf_1", gate="VBIAS", ground="VSS"):
    """Length in m of the tail sink of a cell: its NMOS gated by gate with a drain or source on ground,
    in one or more fingers of one length."""
    found = []
    for line in subcircuit(text, name)[1:-1]:
        device = mos_device(line)
        if device is None or device[1].lower() != gate.lower():
            continue
        drain, _, source, _, model, parameters = device
        if ground.lower() in (drain.lower(), source.lower()) and model.lower().endswith("nmos"):
            if "l" not in parameters:
                raise LoopError(f"sink of {name} without l: {line}")
            found.append(spice_number(parameters["l"]))
    if not found:
        raise LoopError(f"{name} has no device gated by {gate} on {ground}")
    if any(not math.isclose(length, found[0], rel_tol=1e-6) for length in found):
        raise LoopError(f"the sink of {name} has fingers of unequal length: {found}")
    return found[0]


def names_in(text):
    """Subcircuit names defined in a netlist, in order."""
    return [line.split()[1] for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]


def mos_device(line):
    """(drain, gate, source, bulk, model, parameters) of a kit MOS line, or None for any other line."""
    words = line.split()
    if words[0][0].lower() not in "xm":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    model = positional[-1] if positional else ""
    if model.lower() not in MOS_MODELS:
        return None
    nodes = positional[:-1]
    if len(nodes) != 4:
        raise LoopError(f"MOS line with {len(nodes)} nodes, expected 4: {line}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return (*nodes, model, parameters)


def open_loop(text, name="cml_bias_1", gate="VBIAS", tail="rtail", ground="VSS", port=BREAK_PORT,
              sink_length=SINK_LENGTH):
    """The subcircuit name as name_open, with the replica sinks' gates moved from gate to a new last port.

    Every device gated by gate must be either a replica sink (drain or source on tail, the other on
    ground, length sink_length in m) or a MOS capacitor (drain and source on ground); anything else raises.
    """
    block = subcircuit(text, name)
    header = block[0].split()
    ports = [word for word in header[2:] if "=" not in word]
    nets = {node.lower() for line in block[1:-1] for node in line.split()[1:] if "=" not in node}
    lowered = [word.lower() for word in ports]
    if gate.lower() not in lowered:
        raise LoopError(f"{name} has no port {gate}")
    if port.lower() in nets or port.lower() in lowered:
        raise LoopError(f"{name} already has a net called {port}")

    # find the devices on the gate net
    sinks = []
    lines = [" ".join([".subckt", f"{name}_open", *ports, port, *[w for w in header[2:] if "=" in w]])]
    for line in block[1:-1]:
        device = mos_device(line)
        if device is None or device[1].lower() != gate.lower():
            lines.append(line)
            continue
        drain, _, source, _, model, parameters = device
        channel = {drain.lower(), source.lower()}
        if channel == {ground.lower()}:
            lines.append(line)
            continue
        if channel != {tail.lower(), ground.lower()} or not model.lower().endswith("nmos"):
            raise LoopError(f"unexpected device on {gate}: {line}")
        if "l" not in parameters or not math.isclose(spice_number(parameters["l"]), sink_length, rel_tol=1e-6):
            raise LoopError(f"device on {gate} and {tail} without l={sink_length * 1e6:g}u: {line}")
        words = line.split()
        words[2] = port
        lines.append(" ".join(words))
        sinks.append(words[0])
    if not sinks:
        raise LoopError(f"no replica sink (gate {gate}, drain or source {tail}) in {name}")
    lines.append(f".ends {name}_open")
    return "\n".join(lines) + "\n", sinks


def tian(voltage_v, voltage_i, current_v, current_i):
    """Loop gain from Tian's two injections at one break.

    The break holds a voltage source whose + node is also the node of the current injection and of
    the voltage readings. voltage_*: node voltage and source current with the voltage injection,
    current_*: the same with the current injection. The gain is positive at DC for negative feedback.
    """
    vv, vi, iv, ii = (np.asarray(x, dtype=complex) for x in (voltage_v, voltage_i, current_v, current_i))
    if not (vv.shape == vi.shape == iv.shape == ii.shape) or vv.ndim != 1 or vv.size < 2:
        raise LoopError("injection results of unequal or too short length")
    combined = 2 * (vi * iv - vv * ii) + vv + ii
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / combined)
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite at every frequency")
    return gain


def margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain positive at DC.

    With several unity crossings, the one with the least margin is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and gain of unequal or too short length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies are not positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("loop gain is zero or not finite")

    # unwrap the phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > FEEDBACK_PHASE:
        raise LoopError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:g} Hz: not negative feedback")
    level = 20 * np.log10(np.abs(gain))
    if level[0] <= 0:
        raise LoopError(f"loop gain {level[0]:.2f} dB at the lowest frequency never crosses unity")

    # interpolate each crossing in log frequency
    crossings = []
    for index in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
        crossings.append((180.0 + phase[index] + share * (phase[index + 1] - phase[index]),
                          10 ** (low + share * (high - low))))
    if not crossings:
        raise LoopError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")
    if level[-1] > 0:
        raise LoopError(f"loop gain is above unity again at {frequency[-1]:g} Hz")
    return min(crossings)


def disturbance(time, value, edge, share=SETTLE_SHARE, tail_share=TAIL_SHARE):
    """(peak deviation from the value at edge, time after edge until value stays within share of that peak).

    The band is relative, so that ringing shows however small the kick is. The settled value is the
    mean of the last tail_share of the window, which must lie within half the band of that mean, and
    the value must stay within the band before edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 10:
        raise LoopError("transient of unequal or too short length")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(value)):
        raise LoopError("transient times not increasing or values not finite")
    if not time[0] < edge < time[-1]:
        raise LoopError(f"edge at {edge:g} s outside the window {time[0]:g} to {time[-1]:g} s")

    # size the band from the peak
    start = float(np.interp(edge, time, value))
    after = time >= edge
    peak = float(np.max(np.abs(value[after] - start)))
    if peak <= 0.0:
        raise LoopError("the value does not move after the edge")
    band = share * peak

    # check the value before the edge
    before = value[time <= edge]
    if np.max(np.abs(before - start)) > band:
        raise LoopError(f"value moves {np.max(np.abs(before - start)) * 1e3:.4f} mV before the edge,"
                        f" more than {band * 1e3:.4f} mV")

    # take the settled value from the end of the window
    tail = time >= time[-1] - tail_share * (time[-1] - edge)
    final = float(np.mean(value[tail]))
    if np.max(np.abs(value[tail] - final)) > band / 2:
        raise LoopError(f"value still moves {np.max(np.abs(value[tail] - final)) * 1e3:.4f} mV"
                        " at the end of the window")

    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return peak, 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise LoopError("value is outside the band at the end of the window")

    # interpolate the band crossing after the last sample outside
    deviation = abs(value[last] - final), abs(value[last + 1] - final)
    fraction = (deviation[0] - band) / (deviation[0] - deviation[1])
    return peak, float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def least(first, second):
    return first if first <= second else second


def greatest(first, second):
    return first if first >= second else second


def read_table(path, names):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale, whose heading must be names."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no data file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0].split()] != [name.lower() for name in names]:
        raise LoopError(f"{path}: heading is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(row) != len(names):
            raise LoopError(f"{path}:{number}: {len(row)} columns, expected {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: value not finite")
    return table


def loop_gain(path):
    """(frequency, gain) from the table that injection_lines writes."""
    names = ["frequency"] + [name for name in ("voltage_v", "voltage_i", "iv", "ii") for _ in range(2)]
    table = read_table(path, names)
    voltage_v, voltage_i, current_v, current_i = (table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(4))
    return table[:, 0], tian(voltage_v, voltage_i, current_v, current_i)


def waveform(path):
    table = read_table(path, ["time", "v(vbias)"])
    return table[:, 0], table[:, 1]


def measure(folder):
    """Phase margin (deg), unity-gain frequency (Hz), disturbance (V) and settling time (s) of one run."""
    folder = Path(folder)
    frequency, gain = loop_gain(folder / GAIN_FILE)
    phase_margin, unity = margin(frequency, gain)
    time, value = waveform(folder / WAVE_FILE)
    peak, settle = disturbance(time, value, EDGE_START)
    return {"phase_margin": float(phase_margin), "unity": float(unity), "disturbance": peak, "settle": settle}


def figures(one, row):
    """Printed figures of the two loads and the worst of each pair."""
    values = {}
    for load, result in (("one", one), ("row", row)):
        values[f"phase_margin_{load}_deg"] = result["phase_margin"]
        values[f"unity_{load}_mhz"] = result["unity"] * 1e-6
        values[f"disturbance_{load}_mv"] = result["disturbance"] * 1e3
        values[f"settle_{load}_ns"] = result["settle"] * 1e9
    values["phase_margin_deg"] = least(values["phase_margin_one_deg"], values["phase_margin_row_deg"])
    values["disturbance_mv"] = greatest(values["disturbance_one_mv"], values["disturbance_row_mv"])
    values["settle_ns"] = greatest(values["settle_one_ns"], values["settle_row_ns"])
    return values


def break_lines(node="VBIAS", port=BREAK_PORT, source="vinject", current="iinject"):
    """The loop break that injection_lines drives: source from node (+) to port, current into node."""
    return [f"{source} {node} {port} dc 0 ac 1", f"{current} 0 {node} dc 0 ac 0"]


def injection_lines(node="vbias", source="vinject", current="iinject"):
    """Control lines of the two AC runs, which write GAIN_FILE for loop_gain.

    source has its + node on node and starts with acmag 1; current injects into node with acmag 0.
    """
    sweep = f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
    return [
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        sweep, f"let vv = v({node})", f"let vi = i({source})",
        f"alter {source} acmag = 0", f"alter {current} acmag = 1",
        sweep, f"let iv = v({node})", f"let ii = i({source})",
        "let voltage_v = ac1.vv", "let voltage_i = ac1.vi",
        f"wrdata {GAIN_FILE} voltage_v voltage_i iv ii",
        f"alter {current} acmag = 0",
    ]


def deck(title, header, bias, buffer, load_count):
    """ngspice deck of the opened loop with load_count cml_buf_1 on VBIAS, the first one switching.

    header: lines for models, temperature and the vdd parameter; bias: the opened cml_bias_1;
    buffer: the cml_buf_1 subcircuit text.
    """
    if load_count < 1:
        raise ValueError("at least one load")
    high, low = f"{{vdd-{HIGH_OFFSET:g}}}", f"{{vdd-{LOW_OFFSET:g}}}"
    finish = EDGE_START + EDGE_RAMP
    lines = [f"* {title}", *header,
             ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
             bias.rstrip(), buffer.rstrip(), ""]

    # bias cell on its own supply, loop opened by a zero voltage source
    lines += ["vbiassupply VDDBIAS 0 {vdd}",
              f"xbias VBIAS VDDBIAS 0 {BREAK_PORT} cml_bias_1_open",
              *break_lines(), ""]

    # loads on their own supply, the first one switching
    lines += ["vload VDDLOAD 0 {vdd}",
              f"vhigh HIGH 0 {high}", f"vlow LOW 0 {low}",
              f"vedge EDGE 0 pwl(0 {high} {EDGE_START:.6g} {high} {finish:.6g} {low})",
              f"vedgen EDGE_N 0 pwl(0 {low} {EDGE_START:.6g} {low} {finish:.6g} {high})",
              "xload0 EDGE EDGE_N Y0 Y0_N VBIAS VDDLOAD 0 cml_buf_1"]
    lines += [f"xload{k} HIGH LOW Y{k} Y{k}_N VBIAS VDDLOAD 0 cml_buf_1" for k in range(1, load_count)]

    control = [
        "op",
        "let vbias_op = v(vbias)",
        "print vbias_op",

        # inject at the break
        *injection_lines(),

        # switch the first load once
        f"tran {MAX_STEP:.6g} {EDGE_START + WINDOW:.6g} 0 {MAX_STEP:.6g}",
        f"wrdata {WAVE_FILE} v(vbias)",
        "let deck_done = 1",
        "print deck_done",
    ]
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


AMPLIFIER_FIGURES = ("loop_error_mv", "pmos_margin_v", "nmos_margin_v")


def amplifier_deck(title, header, bias, sizes):
    """ngspice deck of the closed loop that prints the replica's swing less VDD/3 and the VDS less VDSAT
    of the amplifier's two output devices, read on copies held at their gate and drain voltages.

    header: lines for models, temperature and the vdd parameter; bias: the cml_bias_1 subcircuit text;
    sizes: its BiasSize record.
    """
    pmos = f"w={sizes.mirror_w:g}u l={sizes.mirror_l:g}u ng={sizes.mirror_fingers}"
    nmos = f"w={sizes.lower_mirror_w:g}u l={sizes.lower_mirror_l:g}u ng=1"
    lines = [f"* {title}", *header, bias.rstrip(), "",
             "vbiassupply VDD 0 {vdd}",
             "xbias VBIAS VDD 0 cml_bias_1", ""]

    # Extraction renumbers the devices, so their own model variables cannot be read.
    lines += ["egatep GATEP 0 xbias.ampd 0 1", "egaten GATEN 0 xbias.ampf 0 1", "edrain DRAIN 0 VBIAS 0 1",
              f"xcopyp DRAIN GATEP VDD VDD sg13_lv_pmos {pmos}",
              f"xcopyn DRAIN GATEN 0 0 sg13_lv_nmos {nmos}", ""]

    control = [
        "op",
        "let loop_error_mv = 1000 * ((v(vdd) - v(xbias.rlow)) - v(vdd) / 3)",
        "let pmos_margin_v = v(vdd) - v(vbias) - abs(@n.xcopyp.nsg13_lv_pmos[vdss])",
        "let nmos_margin_v = v(vbias) - @n.xcopyn.nsg13_lv_nmos[vdss]",
        f"print {' '.join(AMPLIFIER_FIGURES)}",
    ]
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def amplifier_figures(values):
    """Printed figures of the amplifier run, with the lesser margin of its two output devices."""
    missing = [name for name in AMPLIFIER_FIGURES if name not in values]
    if missing:
        raise LoopError(f"amplifier run printed no {', '.join(missing)}")
    return {
        "loop_error_mv": values["loop_error_mv"],
        "pmos_margin_v": values["pmos_margin_v"],
        "nmos_margin_v": values["nmos_margin_v"],
        "amp_margin_v": least(values["pmos_margin_v"], values["nmos_margin_v"]),
    }
