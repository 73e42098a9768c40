"""Netlist flattening."""

import os
import re

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
KIT = re.compile(r"^sky130_fd_pr__")


def _logical_lines(path, seen):
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    if path in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path)
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation with nothing before it")
                lines[-1] += " " + line.lstrip()[1:]
                continue
            lines.append(line.strip())
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            name = words[1].strip("\"'")
            # the kit's model files define devices, not the design
            if "libs.tech" in name:
                continue
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            result.extend(_logical_lines(os.path.normpath(name), seen))
        elif words[0].lower() == ".control":
            result.append(".control")
        else:
            result.append(line)
    return result


def _parse(path):
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in _logical_lines(os.path.abspath(path), set()):
        words = line.lower().split()
        if in_control:
            in_control = words[0] != ".endc"
            continue
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif words[0][0] in "xm":
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return subckts, top


def _inner(outer, prefix):
    # ngspice names an inner net instance.net; node 0 is global
    def mapping(node):
        return "0" if node == "0" else outer.get(node, prefix + node)

    return mapping


def _flatten(instances, subckts, prefix, mapping, devices, depth):
    if depth > 20:
        raise ValueError("subcircuits nest too deeply")
    for words in instances:
        name = prefix + words[0]
        fields = [word for word in words[1:] if "=" not in word]
        if words[0][0] == "m":
            nodes = fields[:4]
            if len(nodes) < 4:
                raise ValueError(f"{name}: a MOS needs four nodes")
            devices.append((name, *[mapping(node) for node in nodes]))
            continue
        if len(fields) < 2:
            raise ValueError(f"{name}: no subcircuit named")
        model, nodes = fields[-1], fields[:-1]
        if MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"{name}: a MOS needs four nodes")
            devices.append((name, *[mapping(node) for node in nodes]))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            outer = {port: mapping(node) for port, node in zip(ports, nodes)}
            _flatten(body, subckts, name + ".", _inner(outer, name + "."), devices, depth + 1)
        elif not KIT.match(model):
            raise ValueError(f"{name}: unknown subcircuit {model}")


def mos_devices(path):
    """Every MOS of a deck as (instance, drain, gate, source, bulk), nets as ngspice names them."""
    subckts, top = _parse(path)

    def at_top(node):
        return "0" if node in ("0", "gnd") else node

    devices = []
    _flatten(top, subckts, "", at_top, devices, 0)
    if not devices:
        raise ValueError(f"{path}: no MOS device")
    return devices


def terminal_nodes(devices):
    """The nets that the devices' terminals reach, ground left out, sorted."""
    return sorted({node for device in devices for node in device[1:] if node not in ("0", "gnd")})
