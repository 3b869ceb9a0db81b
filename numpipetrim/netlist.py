"""Reading device lines of SPICE subcircuits."""

import math
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![a-z_])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![a-z_0-9])")


class NetlistError(Exception):
    pass


def value(text, params=None):
    """Value of a SPICE number or quoted expression, with PARAMS substituted."""
    expression = text.strip().strip("'").strip("{}").lower()

    def number(match):
        scale = SUFFIXES[match.group(2)] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    expression = NUMBER.sub(number, expression)
    names = {"sqrt": math.sqrt}
    names.update(params or {})
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as error:
        raise NetlistError(f"can't evaluate {text!r}: {error}") from None


def joined_lines(text):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(text, name):
    """Port names of subcircuit NAME, in order."""
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name}")


def subckt_devices(text, name, params=None):
    """Devices of subcircuit NAME: {instance: (nets, model, {parameter: value})}."""
    lines = joined_lines(text)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            inside = True
            defaults = {key.lower(): value(number) for key, number in
                        (word.split("=", 1) for word in words[2:] if "=" in word)}
            defaults.update(params or {})
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return devices
        if keyword.startswith("."):
            continue
        fields = re.findall(r"\S+='[^']*'|\S+", line)
        positional = [field for field in fields[1:] if "=" not in field]
        settings = {key.lower(): value(number, defaults) for key, number in
                    (field.split("=", 1) for field in fields[1:] if "=" in field)}
        if keyword.startswith("x"):
            nets, model = positional[:-1], positional[-1]
        else:
            nets, model = positional[:2], None
            settings["value"] = value(positional[2], defaults)
        devices[words[0]] = (tuple(nets), model, settings)
    raise NetlistError(f"no subcircuit {name} that ends")
