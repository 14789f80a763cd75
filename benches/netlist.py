"""Device paths in a SPICE netlist, for probes that must work on the schematic and on an
extracted, flattened and renumbered netlist alike."""

from figures import FigureError


def subcircuits(text):
    """Each subcircuit's instances as (name, target) pairs, names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise FigureError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise FigureError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            target = [word for word in words[1:] if "=" not in word]
            if not target:
                raise FigureError(f"instance {words[0]} names no subcircuit")
            cells[current].append((words[0], target[-1]))
    if current is not None:
        raise FigureError(f"subcircuit {current} is never closed")
    return cells


def device_paths(text, top, model, prefix):
    """ngspice paths (prefix.instance...) of every instance of model under subcircuit top."""
    cells = subcircuits(text)
    top, model = top.lower(), model.lower()
    if top not in cells:
        raise FigureError(f"subcircuit {top} is not in the netlist")

    def walk(name, path, seen):
        for instance, target in cells[name]:
            if target == model:
                yield f"{path}.{instance}"
            elif target in cells:
                if target in seen:
                    raise FigureError(f"subcircuit {target} instantiates itself")
                yield from walk(target, f"{path}.{instance}", seen | {target})

    paths = list(walk(top, prefix.lower(), {top}))
    if not paths:
        raise FigureError(f"no {model} under {top}")
    return paths
