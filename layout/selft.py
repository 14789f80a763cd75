"""Copy of the extracted core with selft=0 on every npn13G2, as in spice/portis_arm.sp.

Magic's netlist carries only drawn sizes, so the instance parameter selft=0 of the schematic is
lost, and the idle devices' self-heating node returns NaN at zero bias (the operating point at
85 C with the code held then fails). This writes the netlist that the RF and trim rows simulate."""

import sys


def with_selft(text):
    lines, count = [], 0
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and "npn13g2" in words and not any(w.startswith("selft=") for w in words):
            line += " selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit("selft.py: no npn13g2 instance in the netlist")
    return "\n".join(lines) + "\n", count


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    text, count = with_selft(open(source).read())
    open(target, "w").write(text)
    print(f"selft.py: {count} npn13g2 instances set to selft=0 in {target}")
