import math

MU0 = 4e-7 * math.pi
FREQUENCY = 50e9
RESISTIVITY = 3.0e-8

# stack heights (um) from the kit's cross-section script
TM2_BOTTOM = 11.23
M5_MIDDLE = 5.335
M2_TOP = 2.49
M2_MIDDLE = 2.245
M1_TOP = 1.46
M1_MIDDLE = 1.25
M1_THICKNESS = 0.42
METAL_THICKNESS = 0.49

# drawn geometry of layout/portis_core.tcl (um), across a row from its centre line
BUS_WIDTH = 5.0
FINGER_WIDTH = 5.0
PITCH = 21.2
BLOCK_EDGE = 6.65
LINK_LENGTH = 4.35
LINK_WIDTH = 1.0
LINK_MIDDLE = 0.0
RAIL_WIDTH = 1.555
RAIL_MIDDLE = -2.0075
BAR_WIDTH = 0.44
BAR_MIDDLE = -0.76
DEVICE_LENGTH = 18.5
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
def pair(distance, width_a, width_b, thickness_a=METAL_THICKNESS, thickness_b=METAL_THICKNESS):
    radius_a = 0.2235 * (width_a + thickness_a)
    radius_b = 0.2235 * (width_b + thickness_b)
    return MU0 / (2 * math.pi) * math.log(distance ** 2 / (radius_a * radius_b)) * 1e6


def segments(outer):
    plane_height = TM2_BOTTOM - M2_TOP + SKIN
    gap_height = TM2_BOTTOM - M1_TOP + SKIN
    link_distance = math.hypot(LINK_MIDDLE - RAIL_MIDDLE, M5_MIDDLE - M2_MIDDLE)
    bar_distance = math.hypot(BAR_MIDDLE - RAIL_MIDDLE, M2_MIDDLE - M1_MIDDLE)
    finger_start = BUS_WIDTH / 2 if outer else 0.0
    rows = []
    if outer:
        rows.append(("bus, port to the outer row", "TopMetal2 over Metal2",
                     PITCH, BUS_WIDTH, microstrip(BUS_WIDTH, plane_height) * PITCH))
    length = BUS_WIDTH - finger_start
    rows.append(("finger over the bus plane", "TopMetal2 over Metal2",
                 length, FINGER_WIDTH, microstrip(FINGER_WIDTH, plane_height) * length))
    length = BLOCK_EDGE - BUS_WIDTH
    rows.append(("finger to the block's feed", "TopMetal2 over Metal1",
                 length, FINGER_WIDTH, microstrip(FINGER_WIDTH, gap_height) * length))
    rows.append(("block to the collector stack", "Metal5 above the emitter rail",
                 LINK_LENGTH, LINK_WIDTH,
                 pair(link_distance, LINK_WIDTH, RAIL_WIDTH) * LINK_LENGTH))
    rows.append(("along the device, a third", "collector bar beside the emitter rail",
                 DEVICE_LENGTH, BAR_WIDTH,
                 pair(bar_distance, BAR_WIDTH, RAIL_WIDTH, M1_THICKNESS) * DEVICE_LENGTH / 3))
    return rows


def main():
    plane_height = TM2_BOTTOM - M2_TOP + SKIN
    shared = microstrip(BUS_WIDTH, plane_height) * LABEL_OFFSET
    branches = {"middle": segments(False), "outer": segments(True)}

    print(f"skin depth {SKIN:.2f} um, height over Metal2 {plane_height:.2f} um")
    print()
    print("| branch | segment | conductors | length (um) | width (um) | L (pH) |")
    print("|---|---|---|---|---|---|")
    totals = {}
    for branch, rows in branches.items():
        for name, conductors, length, width, inductance in rows:
            print(f"| {branch} | {name} | {conductors} | {length:.2f} | {width:.2f} | {inductance:.2f} |")
        totals[branch] = sum(row[-1] for row in rows)
        print(f"| {branch} | total | | | | {totals[branch]:.2f} |")
    print(f"| both | port to its vss label | TopMetal2 over Metal2 | {LABEL_OFFSET:.2f} | {BUS_WIDTH:.2f} | {shared:.2f} |")

    # three identical branches carry a third of the arm current each
    arm = (totals["middle"] + 2 * totals["outer"]) / 9 + shared
    print()
    print(f"arm_loop_ph = {arm:.2f}")


if __name__ == "__main__":
    main()
