"""Read a hand-written SPICE schematic: subcircuits, their instances and sizes.

    sub = read_subckt("cells/pfm_comparator.spice")
    sub.ports                      # ['VDD', 'VSS', 'CLK', ...] in order
    sub.instance("XM1").params     # {'W': 4.0, 'L': 0.5, 'nf': 4.0, 'm': 1.0}

Only X lines are read as devices: kit devices (sky130_fd_pr__*), kit standard
cells (sky130_fd_sc_hd__*) and subcircuits of the same file. W and L are in
micrometres: a plain number is taken as um (the kit's netlists are written
with scale 1e-6), a number with a SPICE suffix (4u, 500n) is converted.
Every error is a NetlistError naming the file and, where there is one, the line.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")

# SPICE scale suffixes; "meg" and "mil" before the one-letter ones.
_SUFFIX = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3,
           "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
_PARAM_NAMES = {"w": "W", "l": "L"}  # other parameter names are kept lower case
_DEFAULTS = {"nf": 1.0, "m": 1.0}


class NetlistError(ValueError):
    """A schematic that cannot be read, or a name it does not hold."""


@dataclass
class Instance:
    name: str
    nets: list[str]
    model: str
    params: dict[str, float]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: dict[str, Instance]
    path: str = ""

    def instance(self, name):
        """The instance called name; an unknown name is a NetlistError."""
        try:
            return self.instances[name]
        except KeyError:
            raise NetlistError(f"{self.path}: subckt {self.name} has no instance "
                               f"named {name!r}") from None

    def nets(self):
        """Every net of the subcircuit: its ports and the nets its instances touch."""
        return set(self.ports).union(*(i.nets for i in self.instances.values()))


def parse_number(text, micro=False):
    """A SPICE number as a float. micro=True: result in um (plain numbers are um)."""
    m = _NUMBER.match(text.lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2)]
        if micro:
            value *= 1e6
    return round(value, 12) if micro else value


def _logical_lines(path, text):
    """(line number, text) of each statement: comments dropped, '+' lines joined."""
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{n}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([n, line])
    return [(n, re.sub(r"\s*=\s*", "=", line)) for n, line in lines]


def _instance(path, n, tokens):
    """One X line: name, nets..., model, then name=value parameters."""
    words = [t for t in tokens if "=" not in t]
    first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if len(words) != first_param:
        raise NetlistError(f"{path}:{n}: {tokens[0]}: parameter without a value "
                           f"or a net after the parameters")
    if len(words) < 3:
        raise NetlistError(f"{path}:{n}: {tokens[0]}: too few tokens "
                           f"(need a name, at least one net and a model)")
    params = dict(_DEFAULTS)
    for token in tokens[first_param:]:
        key, _, value = token.partition("=")
        key = _PARAM_NAMES.get(key.lower(), key.lower())
        if not key or not value:
            raise NetlistError(f"{path}:{n}: {tokens[0]}: parameter without a value: {token!r}")
        try:
            params[key] = parse_number(value, micro=key in ("W", "L"))
        except ValueError:
            raise NetlistError(f"{path}:{n}: {tokens[0]}: cannot read {key}={value!r} "
                               f"as a number") from None
    return Instance(words[0], words[1:-1], words[-1], params)


def read_subckts(path):
    """Every subcircuit of a file, by name, in file order."""
    path = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise NetlistError(f"{path}: cannot read: {err}") from None
    subckts, lines_of, current = {}, {}, None
    for n, line in _logical_lines(path, text):
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            if current:
                raise NetlistError(f"{path}:{n}: .subckt inside {current.name} "
                                   f"(line {lines_of[current.name]}) before its .ends")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{n}: .subckt without a name")
            ports = []
            for t in tokens[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                ports.append(t)
            current = Subckt(tokens[1], ports, {}, path)
            if current.name.lower() in (s.lower() for s in subckts):
                raise NetlistError(f"{path}:{n}: subckt {current.name} defined twice")
            lines_of[current.name] = n
        elif key == ".ends":
            if not current:
                raise NetlistError(f"{path}:{n}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif key.startswith("."):
            continue  # .param, .include, .end and the like carry no devices
        elif current is None:
            raise NetlistError(f"{path}:{n}: device line outside any .subckt: {tokens[0]}")
        elif key.startswith("x"):
            inst = _instance(path, n, tokens)
            if inst.name in current.instances:
                raise NetlistError(f"{path}:{n}: instance {inst.name} given twice in {current.name}")
            current.instances[inst.name] = inst
            lines_of[(current.name, inst.name)] = n
        else:
            raise NetlistError(f"{path}:{n}: {tokens[0]}: only X instances are read "
                               f"(kit devices, kit cells, subckts)")
    if current:
        raise NetlistError(f"{path}:{lines_of[current.name]}: .subckt {current.name} "
                           f"has no .ends")
    # A model must be of this kit or a subcircuit of the same file.
    own = {s.lower() for s in subckts}
    for sub in subckts.values():
        for inst in sub.instances.values():
            model = inst.model.lower()
            if not (model.startswith(KIT_PREFIXES) or model in own):
                n = lines_of[(sub.name, inst.name)]
                raise NetlistError(f"{path}:{n}: {inst.name}: model {inst.model} is not "
                                   f"a sky130 device or cell ({', '.join(KIT_PREFIXES)}) "
                                   f"nor a subckt of this file")
    return subckts


def read_subckt(path, name=None):
    """One subcircuit of a file. name=None: the one named as the file, or the only one."""
    subckts = read_subckts(path)
    if name is None:
        stem = Path(path).stem
        if len(subckts) == 1:
            return next(iter(subckts.values()))
        name = stem
    for sub in subckts.values():
        if sub.name.lower() == name.lower():
            return sub
    found = ", ".join(subckts) or "none"
    raise NetlistError(f"{path}: no subckt named {name} (found: {found})")
