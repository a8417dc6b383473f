"""Per-device threshold mismatch"""

import math
import re
import sys
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class MismatchError(RuntimeError):
    pass


# Netlist reading

def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MismatchError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and inline $ comments removed, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        code = raw.split("$")[0].rstrip()
        if not code.strip() or code.lstrip().startswith("*"):
            continue
        if code.lstrip().startswith("+"):
            if not lines:
                raise MismatchError("a continuation line opens the netlist")
            lines[-1] += " " + code.lstrip()[1:]
        else:
            lines.append(code.strip())
    return lines


def split_words(line):
    """Words of a line, with braced expressions kept whole and spaces around = closed."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, current = [], 0, ""
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise MismatchError(f"unbalanced braces in: {line}")
    if current:
        words.append(current)
    return words


def assignments(words):
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name] = value
    return found


class Subcircuit:
    def __init__(self, name, defaults):
        self.name = name
        self.defaults = defaults
        self.devices = []      # (name, {parameter: text})
        self.instances = []    # (name, cell, {parameter: text})


def read_subcircuits(texts):
    """{name: Subcircuit} from netlist texts."""
    cells, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = split_words(line)
            head = words[0]
            if head == ".subckt":
                if current is not None:
                    raise MismatchError(f".subckt {words[1]} opens inside {current.name}")
                current = Subcircuit(words[1], assignments(words[2:]))
            elif head == ".ends":
                if current is None:
                    raise MismatchError(".ends without .subckt")
                cells[current.name] = current
                current = None
            elif current is None:
                continue
            elif head == ".param":
                current.defaults.update(assignments(words[1:]))
            elif head[0] == "n":
                current.devices.append((head, assignments(words)))
            elif head[0] == "x":
                positional = [word for word in words[1:] if "=" not in word]
                if not positional:
                    raise MismatchError(f"instance {head} names no subcircuit")
                current.instances.append((head, positional[-1], assignments(words)))
    if current is not None:
        raise MismatchError(f".subckt {current.name} has no .ends")
    return cells


def evaluate(text, scope):
    """A parameter value: a number, a name or a braced expression of names and numbers."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return spice_number(text)
    except MismatchError:
        pass
    expression = re.sub(r"\b[a-z_]\w*\b", lambda match: f"scope[{match[0]!r}]", text)
    try:
        return float(eval(expression, {"__builtins__": {}}, {"scope": scope}))
    except KeyError as error:
        raise MismatchError(f"{text} uses {error.args[0]}, which is not set") from None
    except Exception as error:
        raise MismatchError(f"cannot evaluate {text}: {error}") from None


def devices(cell, texts, scope=None, prefix=""):
    """[(path, fins)] of every transistor under cell, path relative to the cell in lower case."""
    cells = texts if isinstance(texts, dict) else read_subcircuits(texts)
    if cell not in cells:
        raise MismatchError(f"subcircuit {cell} is not defined")
    subcircuit = cells[cell]
    local = {}
    for name, value in subcircuit.defaults.items():
        local[name] = (scope or {}).get(name, value)
    values = {}
    for name, value in local.items():
        values[name] = value if isinstance(value, float) else evaluate(value, values)
    found = []
    for name, params in subcircuit.devices:
        if "nfin" not in params:
            raise MismatchError(f"{prefix}{name} has no nfin")
        fins = evaluate(params["nfin"], values) * evaluate(params.get("nf", "1"), values)
        if not fins >= 1:
            raise MismatchError(f"{prefix}{name} has {fins} fins")
        found.append((prefix + name, fins))
    for name, child, params in subcircuit.instances:
        overrides = {key: evaluate(value, values) for key, value in params.items()}
        found += devices(child, cells, overrides, prefix + name + ".")
    return found


# Draw

def normal(seed, path):
    """Standard normal value of one device, from the seed and its name alone, so that a
    deck's netlist order does not change it."""
    generator = np.random.default_rng([int(seed), zlib.crc32(path.encode())])
    return float(generator.standard_normal())


def draw(seed, device_list, sigma_fin):
    """{path: threshold shift in V}, sigma_fin / sqrt(fins) for each device."""
    if not sigma_fin > 0:
        raise MismatchError(f"sigma per fin {sigma_fin} is not positive")
    return {path: normal(seed, path) * sigma_fin / math.sqrt(fins) for path, fins in device_list}


def write_draw(path, seed, device_list, values, sigma_fin):
    """The draw by device name, one line each."""
    lines = [f"* Threshold mismatch, seed {seed}, {sigma_fin * 1e3:g} mV for one fin",
             "* device fins delvtrand_v"]
    fins = dict(device_list)
    lines += [f"{name} {fins[name]:g} {value:.6e}" for name, value in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_draw(path):
    """{path: V} of a draw file."""
    path = Path(path)
    if not path.exists():
        raise MismatchError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 3:
            raise MismatchError(f"{path.name}: cannot read {line!r}")
        try:
            values[words[0]] = float(words[2])
        except ValueError:
            raise MismatchError(f"{path.name}: cannot read {line!r}") from None
    if not values:
        raise MismatchError(f"{path.name} holds no device")
    return values


def alter_lines(values, mapping):
    """ngspice alter commands for a deck; mapping renames a prefix of the draw's paths to the
    deck's instance path ({"xdfe.xslc_even.": "xslc0."}), and only mapped devices are set.
    A list of (old, new) pairs lets one device of the draw stand for several copies."""
    pairs = mapping.items() if isinstance(mapping, dict) else mapping
    lines = []
    for old, new in pairs:
        chosen = sorted(name for name in values if name.startswith(old))
        if not chosen:
            raise MismatchError(f"no device of the draw lies under {old}")
        for name in chosen:
            lines.append(f"alter @n.{new}{name[len(old):]}[delvtrand] = {values[name]:.6e}")
    return lines


def write_include(path, values, mapping):
    """An include file of alter commands, read inside a deck's .control before its first analysis."""
    lines = alter_lines(values, mapping)
    Path(path).write_text("* Threshold mismatch of this deck's devices\n" + "\n".join(lines) + "\n")
    return len(lines)


def insert_include(text, include):
    """A deck's text with `.include include` as the first line of its .control block."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index + 1] + [f".include {include}"] + lines[index + 1:])
    raise MismatchError("the deck has no .control block for its mismatch include")


class Draw:
    """One draw of a cell's devices by name, and the include files that carry it into decks."""

    def __init__(self, seed, values, folder):
        self.seed, self.values, self.folder = seed, values, Path(folder)

    def include(self, name, mapping):
        """Write name.mismatch.inc for a deck; returns its path."""
        path = self.folder / f"{name}.mismatch.inc"
        write_include(path, self.values, mapping)
        return path

    def apply(self, name, text, mapping):
        """The deck text with the draw included under its own instance names."""
        return insert_include(text, self.include(name, mapping))

    def planted(self, shifts):
        """A copy with extra shifts added to named devices, for planted faults and tests."""
        unknown = sorted(set(shifts) - set(self.values))
        if unknown:
            raise MismatchError("no such device in the draw: " + ", ".join(unknown))
        values = dict(self.values)
        for name, shift in shifts.items():
            values[name] += shift
        return Draw(self.seed, values, self.folder)


def cell_draw(folder, cell, seed, header, netlist, name="mismatch_draw.txt"):
    """Draw every transistor under cell from seed at the header's sigma, and write it by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sigma = sigma_from_header(header)
    device_list = devices(cell, netlist_texts(netlist))
    values = draw(seed, device_list, sigma)
    write_draw(folder / name, seed, device_list, values, sigma)
    return Draw(seed, values, folder)


def sigma_from_header(header):
    match = re.search(r"(?mi)^\.param\s+vt_sigma_fin\s*=\s*([-+.\deE]+)", Path(header).read_text())
    if not match:
        raise MismatchError(f"{header} sets no vt_sigma_fin")
    return float(match[1])


def netlist_texts(netlist, parents=("rx_dfe", "rx_dmx4", "rx_lane")):
    """The leaf netlist and the parent files that decks include beside it."""
    texts = [Path(netlist).read_text()]
    texts += [(ROOT / "circuits" / f"{name}.sp").read_text() for name in parents]
    return texts


def main():
    """python3 -m tools.mismatch CELL SEED SIGMA_FIN: print the draw of a cell's devices."""
    if len(sys.argv) != 4:
        print("usage: python3 -m tools.mismatch CELL SEED SIGMA_FIN", file=sys.stderr)
        return 2
    cell, seed, sigma = sys.argv[1], int(sys.argv[2]), float(sys.argv[3])
    texts = [path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))]
    for name, value in sorted(draw(seed, devices(cell, texts), sigma).items()):
        print(f"{name} {value * 1e3:+.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
