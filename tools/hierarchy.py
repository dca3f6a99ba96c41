"""Flattened device pins of a SPICE hierarchy, named as ngspice names them."""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Map each subcircuit name (lower case) to (ports, instance lines)."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends with no open subcircuit")
                current = None
            elif current is not None and keyword.startswith("x"):
                subcircuits[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return subcircuits


def instance_parts(line):
    words = [word.lower() for word in re.sub(r"\s*=\s*", "=", line).split()]
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise NetlistError(f"instance line too short: {line}")
    return positional[0], positional[1:-1], positional[-1]


def device_pins(subcircuits, top, device, pins, path="", mapping=None):
    """List (instance path, {pin: node}) for every instance of `device` below `top`."""
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    ports, instances = subcircuits[top]
    mapping = mapping or {port: port for port in ports}
    found = []
    for line in instances:
        name, nodes, model = instance_parts(line)
        full = f"{path}{name}"
        resolved = [mapping.get(node, node if node in ("0", "gnd") else f"{path}{node}") for node in nodes]
        if model == device.lower():
            found.append((full, dict(zip(pins, resolved))))
        elif model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(resolved):
                raise NetlistError(f"{full}: {len(resolved)} nodes for {len(child_ports)} ports of {model}")
            found += device_pins(subcircuits, model, device, pins, f"{full}.", dict(zip(child_ports, resolved)))
    return found


def absolute_includes(path, root):
    """A deck's lines with each .include made absolute from the project's root."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {Path(root) / words[1]}"
        lines.append(line)
    return lines
