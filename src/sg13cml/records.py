# Cell records
import argparse
import sys
from dataclasses import dataclass, field, fields
from typing import Dict, Tuple

SUPPLY = "VDD"
GROUND = "VSS"
BIAS = "VBIAS"
COMPLEMENT = "_N"

# Every cell with a VBIAS input is driven by a bias cell fed from its own supply
FIXTURE = ("xbias VBIAS VDDBIAS VSS cml_bias_1", "vbias VDDBIAS 0 {vdd}")

DIRECTIONS = ("input", "output", "inout")
ROLES = ("signal", "analog", "power", "ground")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    role: str
    about: str = ""


def pair(name: str, direction: str, about: str = "") -> Tuple[Port, Port]:
    """A signal and its complement."""
    return Port(name, direction, "signal", about), Port(name + COMPLEMENT, direction, "signal", f"complement of {name}")


def rails(bias: str, about: str = "") -> Tuple[Port, Port, Port]:
    """The bias line, in the given direction, and the supplies."""
    return Port(BIAS, bias, "analog", about), Port(SUPPLY, "inout", "power", "supply"), Port(GROUND, "inout", "ground", "ground")


def fixed(default):
    """A size that the PCell does not offer as a parameter."""
    return field(default=default, metadata={"parameter": False})


@dataclass(frozen=True)
class TailSize:
    """Steering pair and tail sink, in um."""

    pair_w: float = 8.0
    pair_l: float = 0.13
    pair_fingers: int = 4
    sink_w: float = 8.0
    sink_l: float = 0.60
    sink_fingers: int = 2


@dataclass(frozen=True)
class BufferSize(TailSize):
    """Device sizes of cml_buf_1, in um; series is 1 where an always-on
    device stands between the pair's tail and the sink's drain."""

    load_w: float = 0.50
    load_l: float = 2.38
    segments: int = 2
    series: int = 0


@dataclass(frozen=True)
class MuxSize(TailSize):
    """Device sizes of cml_mux2_1, in um; the A0, A1 and S pairs share the
    pair sizes."""

    load_w: float = 0.50
    load_l: float = 2.38
    segments: int = 2


@dataclass(frozen=True)
class BiasSize(TailSize):
    """Device sizes of cml_bias_1, in um; the replica's pair and sinks copy
    sink_units cells at once."""

    pair_w: float = 16.0
    pair_fingers: int = 8
    sink_units: int = 2
    leak_w: float = 32.0
    leak_fingers: int = 16
    amp_w: float = 4.0
    amp_l: float = 4.0
    mirror_w: float = 8.0
    mirror_l: float = 1.0
    mirror_fingers: int = 4
    lower_mirror_w: float = 2.0
    lower_mirror_l: float = 4.0
    cap_w: float = 4.0
    cap_l: float = 4.0
    caps: int = 10
    load_w: float = fixed(0.50)
    load_l: float = 2.38


@dataclass(frozen=True)
class Record:
    name: str
    ports: Tuple[Port, ...]
    functions: Dict[str, str]
    sizes: object
    fixture: Tuple[str, ...] = FIXTURE

    @property
    def port_names(self) -> Tuple[str, ...]:
        return tuple(port.name for port in self.ports)

    @property
    def bias_output(self) -> bool:
        return self.port(BIAS).direction == "output"

    def port(self, name: str) -> Port:
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name} has no port {name}")

    def pairs(self, direction: str) -> Tuple[Tuple[str, str], ...]:
        """True and complement names of the signal pairs in one direction."""
        names = [port.name for port in self.ports if port.role == "signal" and port.direction == direction]
        return tuple((name, name + COMPLEMENT) for name in names if not name.endswith(COMPLEMENT))

    @property
    def inputs(self) -> Tuple[str, ...]:
        return tuple(true for true, _ in self.pairs("input"))

    def check(self):
        """Raise ValueError where the ports break the library's conventions."""
        names = self.port_names
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: a port is named twice in {' '.join(names)}")
        for port in self.ports:
            if port.direction not in DIRECTIONS or port.role not in ROLES:
                raise ValueError(f"{self.name}: port {port.name} is {port.direction} {port.role}")
        for direction in ("input", "output"):
            signals = [port.name for port in self.ports if port.role == "signal" and port.direction == direction]
            paired = [name for true, complement in self.pairs(direction) for name in (true, complement)]
            if sorted(signals) != sorted(paired):
                raise ValueError(f"{self.name}: {direction}s {' '.join(signals)} are not whole pairs")
        if names[-3:] != (BIAS, SUPPLY, GROUND):
            raise ValueError(f"{self.name}: ports end in {' '.join(names[-3:])}, not {BIAS} {SUPPLY} {GROUND}")
        outputs = {true for true, _ in self.pairs("output")}
        if set(self.functions) != outputs:
            raise ValueError(f"{self.name}: functions of {sorted(self.functions)} but outputs {sorted(outputs)}")
        if self.bias_output == bool(self.fixture):
            raise ValueError(f"{self.name}: a cell needs a fixture exactly when VBIAS is its input")


def parameters(sizes) -> Dict[str, str]:
    """PCell defaults of a sizes record, as strings such as '8u' and '4'."""
    found = {}
    for item in fields(sizes):
        if not item.metadata.get("parameter", True):
            continue
        value = getattr(sizes, item.name)
        found[item.name] = str(value) if item.type in (int, "int") else f"{value:g}u"
    return found


RECORDS = {record.name: record for record in (
    Record(
        name="cml_bias_1",
        ports=rails("output", "bias line of every tail sink in the row"),
        functions={},
        sizes=BiasSize(),
        fixture=(),
    ),
    Record(
        name="cml_buf_1",
        ports=(
            *pair("A", "input", "data input"),
            *pair("Y", "output", "output, equal to A"),
            *rails("input", "tail bias, from the row's cml_bias_1"),
        ),
        functions={"Y": "A"},
        sizes=BufferSize(),
    ),
    Record(
        name="cml_mux2_1",
        ports=(
            *pair("A0", "input", "data input, selected while S is 0"),
            *pair("A1", "input", "data input, selected while S is 1"),
            *pair("S", "input", "select, on the lower steering level"),
            *pair("Y", "output", "output, A1 while S is 1 and A0 while S is 0"),
            *rails("input", "tail bias, from the row's cml_bias_1"),
        ),
        functions={"Y": "(S&A1)|(!S&A0)"},
        sizes=MuxSize(),
    ),
)}


def record(name: str) -> Record:
    if name not in RECORDS:
        raise KeyError(f"no record of cell {name!r}; known: {', '.join(RECORDS)}")
    found = RECORDS[name]
    found.check()
    return found


def port_lines(name: str) -> str:
    """One 'name direction use' line a port, in order, for scripts/lef_write.tcl."""
    return "".join(f"{port.name} {port.direction} {port.role}\n" for port in record(name).ports)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cml.records", description="Print a cell's port list.")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(port_lines(arguments.cell))
    except KeyError as error:
        print(f"records: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
