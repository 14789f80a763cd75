"""Device paths in a SPICE netlist, for probes that must work on the schematic and on an
extracted, flattened and renumbered netlist alike."""

from figures import FigureError


def cells(text):
    """Each subcircuit's ports and its instances as (name, target, nets), names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise FigureError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise FigureError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            terms = [word for word in words[1:] if "=" not in word]
            if not terms:
                raise FigureError(f"instance {words[0]} names no subcircuit")
            found[current]["instances"].append((words[0], terms[-1], terms[:-1]))
    if current is not None:
        raise FigureError(f"subcircuit {current} is never closed")
    return found


def subcircuits(text):
    """Each subcircuit's instances as (name, target) pairs."""
    return {name: [(instance, target) for instance, target, _ in cell["instances"]] for name, cell in cells(text).items()}


def leaves(text, top, prefix):
    """Every instance of a model (a target that is no subcircuit here) under top, as (path, model, nets).
    A net that is a port of top keeps its name; any other net is given as its ngspice path."""
    found = cells(text)
    top = top.lower()
    if top not in found:
        raise FigureError(f"subcircuit {top} is not in the netlist")

    def walk(name, path, names, seen):
        for instance, target, nets in found[name]["instances"]:
            resolved = [names.get(net, f"{path}.{net}") for net in nets]
            if target in found:
                if target in seen:
                    raise FigureError(f"subcircuit {target} instantiates itself")
                ports = found[target]["ports"]
                if len(ports) != len(nets):
                    raise FigureError(f"{path}.{instance} gives {len(nets)} nets to {target}, which has {len(ports)} ports")
                yield from walk(target, f"{path}.{instance}", dict(zip(ports, resolved)), seen | {target})
            else:
                yield f"{path}.{instance}", target, resolved

    return list(walk(top, prefix.lower(), {port: port for port in found[top]["ports"]}, {top}))


def device_paths(text, top, model, prefix):
    """ngspice paths (prefix.instance...) of every instance of model under subcircuit top."""
    model = model.lower()
    paths = [path for path, target, _ in leaves(text, top, prefix) if target == model]
    if not paths:
        raise FigureError(f"no {model} under {top}")
    return paths


def arm_devices(text, top, prefix, port, device="npn13g2", block="cap_rfcmim"):
    """Devices of the arm at one port of top, as (device path, collector net path): each device whose
    collector is the other plate of a DC block on that port."""
    instances = leaves(text, top, prefix)
    port = port.lower()
    collectors = {nets[1] if nets[0] == port else nets[0]
                  for _, target, nets in instances if target == block and port in nets[:2]}
    arm = [(path, nets[0]) for path, target, nets in instances if target == device and nets and nets[0] in collectors]
    if not arm:
        raise FigureError(f"no {device} behind a {block} on {port} in {top}")
    return arm
