# Cell data and netlist ports

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUPPLY = re.compile(r"(?i)vdd|vpwr|vcc")
GROUND = re.compile(r"(?i)vss|vgnd|gnd")


class CellError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    clock: str
    inputs: list
    outputs: list
    next_state: str
    clock_max_transition: float

    @property
    def supplies(self):
        return [port for port in self.ports if SUPPLY.fullmatch(port)]

    @property
    def grounds(self):
        return [port for port in self.ports if GROUND.fullmatch(port)]

    @property
    def signals(self):
        return [self.clock, *self.inputs, *self.outputs]

    def state(self, levels):
        return evaluate(self.next_state, levels)

    def vectors(self):
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def sensitising(self, pin):
        """Levels of the other inputs under which pin alone sets the next state, with pin low."""
        for vector in self.vectors():
            if vector[pin] == 0 and self.state(vector) != self.state(vector | {pin: 1}):
                return vector
        raise CellError(f"{self.name}: no input levels let {pin} set the next state of {self.next_state!r}")


def evaluate(expression, levels):
    """A Liberty boolean expression (! & * ^ | + and parentheses, in that precedence) on 0 and 1 levels."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!&*|+^()]|\S", expression)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take(expected=None):
        nonlocal at
        token = peek()
        if token is None or expected and token != expected:
            raise CellError(f"function {expression!r} does not parse")
        at += 1
        return token

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = unary()
        while peek() in ("&", "*"):
            take()
            value &= unary()
        return value

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        token = take()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return int(levels[token]) & 1
        raise CellError(f"function {expression!r} names {token!r}, which has no level here")

    value = either()
    if peek() is not None:
        raise CellError(f"function {expression!r} does not parse")
    return value


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from error
    missing = [key for key in ("name", "ports", "clock", "inputs", "outputs", "next_state", "clock_max_transition_ns") if key not in data]
    if missing:
        raise CellError(f"{path} lacks {', '.join(missing)}")
    cell = Cell(data["name"], list(data["ports"]), data["clock"], list(data["inputs"]), list(data["outputs"]),
                data["next_state"], float(data["clock_max_transition_ns"]) * 1e-9)
    strangers = [port for port in cell.ports if port not in cell.signals and not SUPPLY.fullmatch(port) and not GROUND.fullmatch(port)]
    if strangers or any(pin not in cell.ports for pin in cell.signals):
        raise CellError(f"{path}: ports {cell.ports} do not match clock, inputs and outputs")
    if not cell.supplies or not cell.grounds:
        raise CellError(f"{path}: {cell.name} needs a supply and a ground port")
    cell.state(dict.fromkeys(cell.inputs, 0))
    return cell


def subckt_ports(netlist, name):
    if not Path(netlist).is_file():
        raise CellError(f"netlist {netlist} is missing; `signoff extract` writes it")
    text = Path(netlist).read_text(errors="replace")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise CellError(f"{netlist} holds no subckt {name}")


def check_ports(cell, netlist):
    ports = subckt_ports(netlist, cell.name)
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise CellError(f"{netlist}: subckt {cell.name} has ports {ports}, and cell.toml gives {cell.ports}")
    return ports
