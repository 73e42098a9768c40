"""Netlist flattening."""

import os
import re

GROUND = ("0", "gnd")
NUMBER = re.compile(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?(?=\s|$)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
KIT = re.compile(r"^sky130_fd_pr__")
# element letters and how many nets each names; x and m are read apart
ELEMENTS = "xmrclvibdfheg"
NETS = {"e": 4, "g": 4}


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
        elif words[0][0] in ELEMENTS:
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return subckts, top


def _inner(outer, prefix):
    # ngspice names an inner net instance.net; node 0 is global
    def mapping(node):
        return "0" if node == "0" else outer.get(node, prefix + node)

    return mapping


def _flatten(instances, subckts, prefix, mapping, found, depth):
    if depth > 20:
        raise ValueError("subcircuits nest too deeply")
    for words in instances:
        name = prefix + words[0]
        fields = [word for word in words[1:] if "=" not in word]
        letter = words[0][0]
        if letter not in "xm":
            found["nets"].update(mapping(node) for node in fields[:NETS.get(letter, 2)])
            continue
        if letter == "m":
            nodes = fields[:4]
            if len(nodes) < 4:
                raise ValueError(f"{name}: a MOS needs four nodes")
            found["devices"].append((name, *[mapping(node) for node in nodes]))
            found["nets"].update(mapping(node) for node in nodes)
            continue
        if len(fields) < 2:
            raise ValueError(f"{name}: no subcircuit named")
        model, nodes = fields[-1], fields[:-1]
        if MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"{name}: a MOS needs four nodes")
            found["devices"].append((name, *[mapping(node) for node in nodes]))
            found["nets"].update(mapping(node) for node in nodes)
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            outer = {port: mapping(node) for port, node in zip(ports, nodes)}
            _flatten(body, subckts, name + ".", _inner(outer, name + "."), found, depth + 1)
        elif KIT.match(model):
            found["nets"].update(mapping(node) for node in nodes)
        else:
            raise ValueError(f"{name}: unknown subcircuit {model}")


def _read(path):
    subckts, top = _parse(path)

    def at_top(node):
        return "0" if node in GROUND else node

    found = {"devices": [], "nets": set()}
    _flatten(top, subckts, "", at_top, found, 0)
    return found


def _missing(found, path, nets):
    missing = [net for net in nets if net.lower() not in found["nets"] and net.lower() not in GROUND]
    if missing:
        raise ValueError(f"{path}: no net {', '.join(missing)}")


def mos_devices(path, probes=()):
    """Every MOS of a deck as (instance, drain, gate, source, bulk), nets as ngspice names them;
    fails, naming them, if any of the probed nets is not in the deck."""
    found = _read(path)
    _missing(found, path, probes)
    if not found["devices"]:
        raise ValueError(f"{path}: no MOS device")
    return found["devices"]


def require_nets(path, nets):
    """Fail, naming them, if any of the nets that a post probes is not in the deck."""
    _missing(_read(path), path, nets)


def stack_devices(devices, chain):
    """The MOS between each pair of neighbouring nets of chain, from the bottom up, however the
    extraction numbered or split them: a list of finger groups, one a stack device."""
    groups = []
    for source, drain in zip(chain, chain[1:]):
        fingers = [device for device in devices if {device[1], device[3]} == {drain, source}]
        if not fingers:
            raise ValueError(f"no MOS between {source} and {drain}")
        if len({(device[2], device[4]) for device in fingers}) != 1:
            raise ValueError(f"the MOS between {source} and {drain} differ in gate or bulk")
        groups.append(fingers)
    return groups


def terminal_nodes(devices):
    """The nets that the devices' terminals reach, ground left out, sorted."""
    return sorted({node for device in devices for node in device[1:] if node not in GROUND})


def deck_params(path, names):
    """The numeric .param values of a deck as it was run, in the order of names."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    found = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                found.update({name.lower(): float(number) * SCALE.get(suffix.lower(), 1.0)
                              for name, number, suffix in NUMBER.findall(line)})
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{path}: no numeric .param {', '.join(missing)}")
    return [found[name.lower()] for name in names]
