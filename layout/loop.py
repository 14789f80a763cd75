import ast
import math
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

FREQUENCY = 50e9
MU0_OVER_4PI = 0.1  # pH/um

CORE_SCRIPT = Path(__file__).resolve().parent / "portis_core.tcl"
KIT = "ihp-sg13g2/libs.tech"
CROSS_SECTION = "klayout/tech/xsect/sg13g2_for_EM.xs"
INTERCONNECT = "parasitics/itf/sg13g2_typ.itf"
CAPACITOR_MODELS = "ngspice/models/capacitors_mod.lib"

# metals of the kit's cross-section script, bottom up, each with the via above it
METALS = [("metal1", "via1"), ("metal2", "via2"), ("metal3", "via3"), ("metal4", "via4"),
          ("metal5", "topvia1"), ("tm1", "topvia2"), ("tm2", None)]

# via stacks as drawn: metal pads (x by y, um) bottom up, and the cut group of each via between
STACKS = {
    "TopVia2 drop": (["tm1", "tm2"], [(2.6, 4.0), (2.6, 4.0)], [(0.9, 2.86)]),
    "collector stack (Via1 to Via4)": (["metal1", "metal2", "metal3", "metal4", "metal5"],
                        [(2.19, 1.34), (2.12, 0.62), (2.12, 0.62), (2.12, 0.62), (2.06, 1.0)],
                        [(1.83, 0.19)] * 4),
    "emitter via (Via1)": (["metal1", "metal2"], [(1.86, 1.2), (1.0, 1.56)], [(0.6, 1.01)]),
    "vss stack (Via2 to TopVia1)": (["metal2", "metal3", "metal4", "metal5", "tm1"],
                  [(0.92, 0.92)] * 4 + [(1.44, 1.44)], [(0.6, 0.6)] * 3 + [(0.42, 0.42)]),
}

# npn13G2 PCell at Nx = 10
FINGERS = 10
FINGER_PITCH = 1.85

ROWS = {"lower": -1, "middle": 0, "upper": 1}


class LoopError(Exception):
    pass


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCTIONS = {"max": max, "min": min, "log": math.log, "sqrt": math.sqrt}


# arithmetic of Tcl expr and SPICE .param, nothing else
def evaluate(text, names):
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args])
        raise LoopError(f"cannot evaluate '{text}'")

    try:
        tree = ast.parse(text.replace("$", "").strip(), mode="eval")
    except SyntaxError:
        raise LoopError(f"cannot parse '{text}'") from None
    return walk(tree.body)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoopError("PDK_ROOT is not set")
    return Path(root) / KIT / name


# floorplan: the top-level numeric variables of the core script (um)
def read_floorplan(path=CORE_SCRIPT):
    names = {}
    for name, value in re.findall(r"(?m)^set (\w+) (.+?)\s*$", read(path)):
        expression = re.fullmatch(r"\[expr \{(.+)\}\]", value)
        if expression:
            value = expression.group(1)
        elif value.startswith(("[", "{")):
            continue
        names[name] = evaluate(value, names)
    missing = {"block", "feed", "guard", "bus", "pitch", "xc", "xd"} - set(names)
    if missing:
        raise LoopError(f"{path} does not set {', '.join(sorted(missing))}")
    return names


# layer bottoms and tops (um) from the kit's cross-section script
def read_stack(path=None):
    text = read(path or kit_file(CROSS_SECTION))
    thickness = {name: float(value) for name, value in re.findall(r"(?m)^t_(\w+)\s*=\s*([0-9.]+)\s*$", text)}
    needed = ["activ", "cont"] + [name for pair in METALS for name in pair if name]
    missing = [name for name in needed if name not in thickness]
    if missing:
        raise LoopError(f"cross-section script has no t_{', t_'.join(missing)}")
    layers = {}
    height = thickness["activ"] + thickness["cont"]
    for metal, via in METALS:
        layers[metal] = (height, height + thickness[metal])
        height += thickness[metal] + (thickness[via] if via else 0.0)
    return layers


def read_sheet_resistance(path=None):
    text = read(path or kit_file(INTERCONNECT))
    found = dict(re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*?RPSQ=([0-9.]+)", text))
    if "Metal1" not in found or "Metal2" not in found:
        raise LoopError("interconnect file has no RPSQ for Metal1 and Metal2")
    return float(found["Metal1"]), float(found["Metal2"])


def read_block_model(width, length, feed, path=None):
    text = read(path or kit_file(CAPACITOR_MODELS))
    body = re.search(r"(?ms)^\.subckt cap_rfcmim .*?^\.ends cap_rfcmim", text)
    if not body:
        raise LoopError("no cap_rfcmim subcircuit in the capacitor models")
    names = {"w": width * 1e-6, "l": length * 1e-6, "wfeed": feed * 1e-6}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(.+?)\s*$", body.group(0)):
        if name not in ("w", "l", "wfeed"):
            names[name] = evaluate(value.strip("{}"), names)
    wanted = ("lplate_val", "lfeed_val", "lskin_val", "rskin_val")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise LoopError(f"cap_rfcmim has no {', '.join(missing)}")
    return {name: names[name] for name in wanted}


# series inductance of cap_rfcmim: Lskin parallel to Rskin, Lmim = lplate + lfeed - lskin, Lfeed (pH)
def block_inductance(model, frequency):
    skin = model["lskin_val"]
    if frequency:
        reactance = 2 * math.pi * frequency * skin
        skin *= model["rskin_val"] ** 2 / (model["rskin_val"] ** 2 + reactance ** 2)
    return (model["lplate_val"] + 2 * model["lfeed_val"] - model["lskin_val"] + skin) * 1e12


# Hoer and Love's sixfold antiderivative of 1/r
def hoer_love(x, y, z):
    rho = math.sqrt(x * x + y * y + z * z)
    total = (x ** 4 + y ** 4 + z ** 4 - 3 * (x * x * y * y + y * y * z * z + z * z * x * x)) * rho / 60
    for a, b, c in ((x, y, z), (y, z, x), (z, x, y)):
        across = math.hypot(b, c)
        weight = (b * b * c * c / 4 - b ** 4 / 24 - c ** 4 / 24) * a
        if weight and across:
            total += weight * math.asinh(a / across)
        if a * b * c:
            total -= a * b * c ** 3 / 6 * math.atan(a * b / (c * rho))
    return total


# partial mutual inductance of two parallel bars (pH), each (a0, a1, b0, b1, along0, along1) in um
def bar_mutual(first, second):
    sizes = [first[1] - first[0], first[3] - first[2], first[5] - first[4],
             second[1] - second[0], second[3] - second[2], second[5] - second[4]]
    if min(sizes) <= 0:
        raise LoopError("bar with no extent")
    width, height, length, other_width, other_height, other_length = sizes
    e, p, d = second[0] - first[0], second[2] - first[2], second[4] - first[4]
    qs = (e - width, e + other_width - width, e + other_width, e)
    rs = (p - height, p + other_height - height, p + other_height, p)
    ss = (d - length, d + other_length - length, d + other_length, d)
    total = 0.0
    for i, q in enumerate(qs):
        for j, r in enumerate(rs):
            for k, s in enumerate(ss):
                total += (-1) ** (i + j + k) * hoer_love(q, r, s)
    return MU0_OVER_4PI * total / (width * height * other_width * other_height)


@dataclass
class Segment:
    label: str
    box: tuple
    axis: int
    sense: int
    share: float = 1.0
    block: bool = False

    def bar(self):
        x0, x1, y0, y1, z0, z1 = self.box
        return {0: (y0, y1, z0, z1, x0, x1), 1: (z0, z1, x0, x1, y0, y1), 2: (x0, x1, y0, y1, z0, z1)}[self.axis]

    def length(self):
        return self.box[2 * self.axis + 1] - self.box[2 * self.axis]


def middle(layer):
    return (layer[0] + layer[1]) / 2


def run(label, axis, start, stop, centre, width, layer, share=1.0, block=False):
    low, high = sorted((start, stop))
    across = (centre - width / 2, centre + width / 2)
    box = (low, high) + across + layer if axis == 0 else across + (low, high) + layer
    return Segment(label, box, axis, 1 if stop > start else -1, share, block)


def drop(label, x, y, size, start, stop, block=False):
    box = (x - size[0] / 2, x + size[0] / 2, y - size[1] / 2, y + size[1] / 2) + tuple(sorted((start, stop)))
    return Segment(label, box, 2, 1 if stop > start else -1, 1.0, block)


# centre of the lowest metal to centre of the highest, pads through the metals and cut groups between
def stack(label, x, y, layers, down):
    metals, pads, cuts = STACKS[label]
    pieces = []
    for k, metal in enumerate(metals):
        bottom, top = layers[metal]
        pieces.append((middle(layers[metal]) if k == 0 else bottom,
                       middle(layers[metal]) if k == len(metals) - 1 else top, pads[k]))
        if k < len(metals) - 1:
            pieces.append((top, layers[metals[k + 1]][0], cuts[k]))
    return [drop(label, x, y, size, high, low) if down else drop(label, x, y, size, low, high)
            for low, high, size in pieces]


# one row's loop from the tx label through its block and device back to the vss label
def row_segments(place, plan, layers, metal2_share):
    m1, m2, m5, tm1, tm2 = (layers[name] for name in ("metal1", "metal2", "metal5", "tm1", "tm2"))
    y = place * plan["pitch"]
    bus_centre = plan["bus"] / 2
    edge = plan["xc"] - plan["guard"]
    metal1_edge = plane_edge(plan)
    far_edge = plan["xc"] + plan["guard"]
    via_x = edge + 1.5
    ring_left, ring_right, ring_y = edge + 1.0, far_edge - 1.0, plan["guard"] - 1.0
    top_plate, bottom_plate = plan["block"] / 2 - 0.2, plan["block"] / 2 + 0.6
    stack_x = plan["xd"] + 0.2
    joint_x = far_edge - 0.9
    fingers = [plan["xd"] + FINGER_PITCH * k for k in range(FINGERS)]
    label_y = -2.0

    # signal from the port along the bus and finger
    segments = [run("port to the bus centre (TopMetal2)", 0, 1.0, bus_centre, 0.0, plan["bus"], tm2)]
    if place:
        segments.append(run("bus (TopMetal2)", 1, 0.0, y, bus_centre, plan["bus"], tm2))
    segments.append(run("finger (TopMetal2)", 0, bus_centre, via_x, y, plan["bus"], tm2))
    segments += stack("TopVia2 drop", via_x, y, layers, True)

    # block, for its coupling only
    segments += [
        run("block", 0, via_x, plan["xc"] - top_plate, y, 1.86, tm1, block=True),
        run("block", 0, plan["xc"] - top_plate, plan["xc"], y, 2 * top_plate, tm1, block=True),
        drop("block", plan["xc"], y, (plan["block"], plan["block"]), middle(tm1), middle(m5), True),
        run("block", 0, plan["xc"], plan["xc"] + bottom_plate, y, 2 * bottom_plate, m5, block=True),
        run("block", 0, plan["xc"] + bottom_plate, far_edge, y, plan["feed"], m5, block=True),
    ]

    # collector
    segments.append(run("Metal5 link", 0, far_edge, stack_x, y, 1.0, m5))
    segments += stack("collector stack (Via1 to Via4)", stack_x, y + 0.05, layers, True)

    # device, each emitter finger taking a tenth of the current
    for k in range(FINGERS - 1):
        remaining = (FINGERS - 1 - k) / FINGERS
        segments.append(run("collector bar (Metal1)", 0, fingers[k], fingers[k + 1], y - 0.76, 0.44, m1, remaining))
        segments.append(run("emitter rail along the device (Metal2)", 0, fingers[k + 1], fingers[k], y - 2.0075,
                            1.555, m2, remaining))

    # emitter back to the guard ring
    segments.append(run("emitter rail to the ring (Metal2)", 0, fingers[0], joint_x, y - 2.0075, 1.555, m2))
    segments += stack("emitter via (Via1)", joint_x, y - 2.0, layers, True)

    # guard ring, half the return round each side of the block
    for side in (1, -1):
        segments += [
            run("block", 1, y - 2.0, y + side * ring_y, ring_right, 1.86, m1, 0.5, True),
            run("block", 0, ring_right, ring_left, y + side * ring_y, 1.86, m1, 0.5, True),
            run("block", 1, y + side * ring_y, y, ring_left, 1.86, m1, 0.5, True),
        ]

    # vss plane back to the label
    segments += [
        run("plane under the finger (Metal1)", 0, ring_left, bus_centre, y, plan["bus"], m1),
        run("plane under the bus, Metal2", 1, y, label_y, bus_centre, plan["bus"], m2, metal2_share),
        run("plane under the bus, Metal1", 1, y, label_y, metal1_edge / 2, metal1_edge, m1, 1 - metal2_share),
        run("plane to the vss stack (Metal2)", 0, bus_centre, 1.0, label_y, plan["bus"], m2),
    ]
    segments += stack("vss stack (Via2 to TopVia1)", 1.0, label_y, layers, False)
    return segments


def mirrored(segments):
    flipped = []
    for segment in segments:
        x0, x1, *rest = segment.box
        sense = -segment.sense if segment.axis == 0 else segment.sense
        flipped.append(Segment(segment.label, (-x1, -x0, *rest), segment.axis, sense, segment.share, segment.block))
    return flipped


def plane_edge(plan):
    return plan["xc"] - plan["guard"] + 1.6


# dc split of the plane current, each metal's width over its sheet resistance
def metal2_share(plan, metal1, metal2):
    return (plan["bus"] / metal2) / (plan["bus"] / metal2 + plane_edge(plan) / metal1)


def arm_rows(plan, layers, share, mirror=False):
    rows = {name: row_segments(place, plan, layers, share) for name, place in ROWS.items()}
    return {name: mirrored(segments) for name, segments in rows.items()} if mirror else rows


def coupling(first, second):
    if first.axis != second.axis:
        return 0.0
    return first.sense * second.sense * first.share * second.share * bar_mutual(first.bar(), second.bar())


# every pair of segments of the three rows, each row carrying a third of the arm current
def estimate(rows):
    every = [(name, segment) for name, segments in rows.items() for segment in segments]
    pairs = [[0.0] * len(every) for _ in every]
    for i, (_, first) in enumerate(every):
        for j in range(i, len(every)):
            pairs[i][j] = pairs[j][i] = coupling(first, every[j][1])

    # a block's own term stays with the kit's model
    matrix = {(a, b): 0.0 for a in rows for b in rows}
    own_block = {name: 0.0 for name in rows}
    in_row = [0.0] * len(every)
    in_arm = [0.0] * len(every)
    for i, (name, first) in enumerate(every):
        for j, (other_name, second) in enumerate(every):
            if name == other_name and first.block and second.block:
                own_block[name] += pairs[i][j]
                continue
            matrix[name, other_name] += pairs[i][j]
            in_arm[i] += pairs[i][j] / len(rows) ** 2
            if name == other_name:
                in_row[i] += pairs[i][j]
    return {"every": every, "pairs": pairs, "in_row": in_row, "in_arm": in_arm, "matrix": matrix,
            "own_block": own_block, "arm": sum(in_arm)}


def breakdown(result):
    every, pairs = result["every"], result["pairs"]
    table = {}
    for i, (name, segment) in enumerate(every):
        label = "block, coupling only" if segment.block else segment.label
        entry = table.setdefault(label, {"arm": 0.0})
        row = entry.setdefault(name, {"indices": [], "loop": 0.0, "length": 0.0})
        row["indices"].append(i)
        row["length"] += segment.length()
        row["loop"] += result["in_row"][i]
        entry["arm"] += result["in_arm"][i]
    for entry in table.values():
        for name in ROWS:
            if name in entry:
                indices = entry[name]["indices"]
                entry[name]["self"] = sum(pairs[i][j] for i in indices for j in indices)
    return table


def report(result, wiring):
    order = ("middle", "upper", "lower")
    print()
    print("| segment | length, upper row (um) | partial self, upper row (pH) | in the middle row (pH) | "
          "in the upper row (pH) | in the lower row (pH) | in the arm (pH) |")
    print("|---|---|---|---|---|---|---|")
    for label, entry in breakdown(result).items():
        upper = entry["upper"]
        cells = ["" if label.startswith("block") else f"{upper['length']:.2f}", f"{upper['self']:.2f}"]
        cells += [f"{entry[name]['loop']:.2f}" if name in entry else "" for name in order]
        cells.append(f"{entry['arm']:.2f}")
        print(f"| {label} | " + " | ".join(cells) + " |")
    matrix = result["matrix"]
    totals = " | ".join(f"{matrix[name, name]:.2f}" for name in order)
    print(f"| total | | | {totals} | {result['arm']:.2f} |")

    print()
    print("| rows (pH) | lower | middle | upper |")
    print("|---|---|---|---|")
    for name in ROWS:
        print(f"| {name} | " + " | ".join(f"{matrix[name, other]:.2f}" for other in ROWS) + " |")

    print()
    mutuals = [f"{a} and {b} {wiring['matrix'][a, b]:.2f}"
               for a, b in (("lower", "middle"), ("middle", "upper"), ("lower", "upper"))]
    print("row mutuals without the blocks' bars: " + ", ".join(mutuals) + " pH")
    own = ", ".join(f"{result['own_block'][name]:.2f}" for name in ROWS)
    print(f"block's own loop from its drawing, dc: {own} pH")


def main():
    try:
        plan = read_floorplan()
        layers = read_stack()
        metal1, metal2 = read_sheet_resistance()
        model = read_block_model(plan["block"], plan["block"], plan["feed"])
    except LoopError as error:
        raise SystemExit(f"loop.py: {error}")

    share = metal2_share(plan, metal1, metal2)

    print("| layer | bottom (um) | top (um) |")
    print("|---|---|---|")
    for name, (bottom, top) in layers.items():
        print(f"| {name} | {bottom:.2f} | {top:.2f} |")
    print()
    print(f"plane current: {share:.3f} in Metal2, {1 - share:.3f} in Metal1")
    print(f"cap_rfcmim at w = l = {plan['block']:g} um, wfeed = {plan['feed']:g} um: "
          f"lplate {model['lplate_val'] * 1e12:.3f} pH, lfeed {model['lfeed_val'] * 1e12:.3f} pH, "
          f"lskin {model['lskin_val'] * 1e12:.3f} pH, rskin {model['rskin_val']:.4f} ohm")
    print(f"block_ph_dc = {block_inductance(model, 0):.2f}")
    print(f"block_ph = {block_inductance(model, FREQUENCY):.2f}")

    tx = estimate(arm_rows(plan, layers, share))
    wiring = estimate({name: [segment for segment in segments if not segment.block]
                       for name, segments in arm_rows(plan, layers, share).items()})
    report(tx, wiring)
    rx = estimate(arm_rows(plan, layers, share, mirror=True))
    print()
    print(f"tx_loop_ph = {tx['arm']:.2f}")
    print(f"rx_loop_ph = {rx['arm']:.2f}")

if __name__ == "__main__":
    main()
