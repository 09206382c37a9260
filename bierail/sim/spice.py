# SPICE netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """Read a SPICE number such as 2u, 1.5e-6 or 10meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2)]
    return value


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _split_params(words):
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"garbled parameter {word!r}")
            params[key.lower()] = value
        else:
            if params:
                raise NetlistError(f"positional word {word!r} after parameters")
            positional.append(word)
    return positional, params


def parse(text):
    """Return {name: Subckt} for every .subckt in the text."""
    cells, current = {}, None
    for line in _logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1:2]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            ports, _ = _split_params(words[2:])
            current = Subckt(words[1], ports)
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif head.startswith("."):
            continue
        else:
            if current is None:
                raise NetlistError(f"device outside a subckt: {line}")
            current.devices.append(_device(words))
    if current is not None:
        raise NetlistError(f"{current.name}: missing .ends")
    if not cells:
        raise NetlistError("no .subckt in netlist")
    return cells


def _device(words):
    name = words[0]
    positional, params = _split_params(words[1:])
    kind = name[0].upper()
    if kind == "X":
        if len(positional) < 2:
            raise NetlistError(f"{name}: a subcircuit call needs nets and a model")
        return Device(name, positional[:-1], positional[-1], params)
    if kind in "RC":
        if len(positional) < 2:
            raise NetlistError(f"{name}: two nets needed")
        model = positional[2] if len(positional) > 2 else ""
        if len(positional) == 3 and not model[:1].isalpha():
            params["value"] = model
            model = ""
        return Device(name, positional[:2], model, params)
    if kind == "M":
        if len(positional) != 5:
            raise NetlistError(f"{name}: a MOS device needs four nets and a model")
        return Device(name, positional[:4], positional[4], params)
    raise NetlistError(f"{name}: unknown device line")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        return parse(path.read_text())
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def with_junctions(text, cell, lines, dropped):
    """The netlist text with lines added at the end of cell and the device lines named in dropped taken out."""
    out, inside, skipping, closed = [], False, False, False
    for raw in text.splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and head == ".ends":
            out += lines
            inside, closed = False, True
        if skipping and raw.startswith("+"):
            continue
        skipping = inside and head in dropped
        if not skipping:
            out.append(raw)
    if not closed:
        raise NetlistError(f"no .ends closes {cell}")
    return "\n".join(out) + "\n"
