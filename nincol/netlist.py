"""Kit devices of a SPICE hierarchy, with the flat node names that ngspice gives their terminals."""

from pathlib import Path

TERMINALS = {"sg13_lv_nmos": ("lv", "dgsb"), "sg13_lv_pmos": ("lv", "dgsb"), "npn13g2": ("hbt", "cbe")}
PASSIVES = ("cap_cmim", "rppd", "rhigh", "rsil", "cparasitic", "coil")  # no terminal limit
GROUND = "0"


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(*texts):
    """{name: (ports, instances)} where an instance is (name, nodes, model)."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f".ends with no .subckt: {line!r}")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise ValueError(f"instance without nodes and model: {line!r}")
                current[2].append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def devices(library, top, nodes, path):
    """Flat (name, kind, terminals) of every kit device under instance path of subcircuit top."""
    if top not in library:
        raise ValueError(f"subcircuit {top} is not defined")
    ports, instances = library[top]
    if len(ports) != len(nodes):
        raise ValueError(f"{path} connects {len(nodes)} nodes to the {len(ports)} ports of {top}")
    outside = dict(zip(ports, nodes))

    def flat(node):
        if node in outside:
            return outside[node]
        return GROUND if node in ("0", "gnd") else f"{path}.{node}"

    found = []
    for name, connections, model in instances:
        connected = [flat(node) for node in connections]
        if model in TERMINALS:
            kind, letters = TERMINALS[model]
            found.append((f"{path}.{name}", kind, dict(zip(letters, connected))))
        elif model not in PASSIVES:
            found.extend(devices(library, model, connected, f"{path}.{name}"))
    return found


def macro_devices(netlist_path, top_paths, instance_line):
    """Kit devices of the macro instantiated by instance_line, with cells from netlist_path."""
    library = subcircuits(Path(netlist_path).read_text(), *(Path(path).read_text() for path in top_paths))
    words = instance_line.lower().split()
    return devices(library, words[-1], words[1:-1], words[0])

