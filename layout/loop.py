import math

MU0 = 4e-7 * math.pi
FREQUENCY = 50e9
RESISTIVITY = 3.0e-8

# stack heights (um) from the kit's cross-section script
TM2_BOTTOM = 11.23
TM1_TOP = 8.43
M5_MIDDLE = 5.335
M4_MIDDLE = 4.305
M3_MIDDLE = 3.275
M1_TOP = 1.46
METAL_THICKNESS = 0.49

# drawn geometry of layout/portis_core.tcl (um)
BUS_WIDTH = 8.0
FINGER_WIDTH = 5.0
PITCH = 21.2
LAST_VIA_COLUMN = 7.0
BLOCK_EDGE = 9.65
LINK_LENGTH = 3.225
LINK_WIDTH = 1.7
LINK_MIDDLE = 0.75
PLANE_WIDTH = 3.95
PLANE_MIDDLE = -3.225
DEVICE_LENGTH = 18.5
STACK_TO_EMITTER = 2.45
STACK_HEIGHT = 4.3
LABEL_OFFSET = 2.0

SKIN = math.sqrt(RESISTIVITY / (math.pi * FREQUENCY * MU0)) * 1e6


# strip over a plane, from Hammerstad's microstrip impedance in air (pH/um)
def microstrip(width, height):
    ratio = width / height
    if ratio <= 1:
        henry_per_metre = MU0 / (2 * math.pi) * math.log(8 / ratio + ratio / 4)
    else:
        henry_per_metre = MU0 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))
    return henry_per_metre * 1e6


# two parallel bars, each as its geometric mean radius 0.2235 (w + t) (pH/um)
def pair(distance, width_a, width_b):
    radius_a = 0.2235 * (width_a + METAL_THICKNESS)
    radius_b = 0.2235 * (width_b + METAL_THICKNESS)
    return MU0 / (2 * math.pi) * math.log(distance ** 2 / (radius_a * radius_b)) * 1e6


def segments(outer):
    top_height = TM2_BOTTOM - TM1_TOP + SKIN
    gap_height = TM2_BOTTOM - M1_TOP + SKIN
    link_distance = math.hypot(LINK_MIDDLE - PLANE_MIDDLE, M5_MIDDLE - M3_MIDDLE)
    device_distance = math.hypot(LINK_MIDDLE - PLANE_MIDDLE, M5_MIDDLE - M4_MIDDLE)
    finger_start = BUS_WIDTH / 2 if outer else 0.0
    rows = []
    if outer:
        rows.append(("bus, port to the outer row", "TopMetal2 over TopMetal1",
                     PITCH, BUS_WIDTH, microstrip(BUS_WIDTH, top_height) * PITCH))
    length = LAST_VIA_COLUMN - finger_start
    rows.append(("finger over the plane", "TopMetal2 over TopMetal1",
                 length, FINGER_WIDTH, microstrip(FINGER_WIDTH, top_height) * length))
    length = BLOCK_EDGE - LAST_VIA_COLUMN
    rows.append(("finger to the block's feed", "TopMetal2 over Metal1",
                 length, FINGER_WIDTH, microstrip(FINGER_WIDTH, gap_height) * length))
    rows.append(("block to the first finger", "Metal5 beside the Metal3 plane",
                 LINK_LENGTH, LINK_WIDTH, pair(link_distance, LINK_WIDTH, PLANE_WIDTH) * LINK_LENGTH))
    rows.append(("along the device, a third", "Metal5 beside the Metal4 plane",
                 DEVICE_LENGTH, LINK_WIDTH, pair(device_distance, LINK_WIDTH, PLANE_WIDTH) * DEVICE_LENGTH / 3))
    rows.append(("collector stack and emitter", "vertical, across the device",
                 STACK_HEIGHT, DEVICE_LENGTH,
                 MU0 * STACK_TO_EMITTER * STACK_HEIGHT / DEVICE_LENGTH * 1e6))
    return rows


def main():
    top_height = TM2_BOTTOM - TM1_TOP + SKIN
    shared = microstrip(BUS_WIDTH, top_height) * LABEL_OFFSET
    branches = {"middle": segments(False), "outer": segments(True)}

    print(f"skin depth {SKIN:.2f} um, height over TopMetal1 {top_height:.2f} um")
    print()
    print("| branch | segment | conductors | length (um) | width (um) | L (pH) |")
    print("|---|---|---|---|---|---|")
    totals = {}
    for branch, rows in branches.items():
        for name, conductors, length, width, inductance in rows:
            print(f"| {branch} | {name} | {conductors} | {length:.2f} | {width:.2f} | {inductance:.2f} |")
        totals[branch] = sum(row[-1] for row in rows)
        print(f"| {branch} | total | | | | {totals[branch]:.2f} |")
    print(f"| both | port to its vss label | TopMetal1 under TopMetal2 | {LABEL_OFFSET:.2f} | {BUS_WIDTH:.2f} | {shared:.2f} |")

    # three identical branches carry a third of the arm current each
    arm = (totals["middle"] + 2 * totals["outer"]) / 9 + shared
    print()
    print(f"arm_loop_ph = {arm:.2f}")


if __name__ == "__main__":
    main()
