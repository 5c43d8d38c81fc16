"""Just enough SPICE reading to find every HBT's terminals through the hierarchy."""

import re


def _cards(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s*[;$].*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every subcircuit, lower case."""
    found, current = {}, None
    for card in _cards(text):
        words = [word for word in card.lower().split() if word != "params:"]
        if words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
            found[current[0]] = current[1:]
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            current[2].append((words[0], plain[:-1], plain[-1]))
    return found


def devices(text, top, model):
    """Hierarchical ngspice node names of each instance of model under the instance top = (name, nets, subcircuit)."""
    circuits, found = subcircuits(text), []

    def walk(path, nets, name):
        ports, elements = circuits[name]
        mapping = dict(zip(ports, nets))
        for instance, nodes, child in elements:
            outer = [mapping.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in nodes]
            if child == model.lower():
                found.append((f"{path}.{instance}", outer))
            elif child in circuits:
                walk(f"{path}.{instance}", outer, child)

    instance, nets, name = top
    walk(instance, nets, name.lower())
    return found
