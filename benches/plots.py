#!/usr/bin/env python3
"""Datasheet plots from the sign-off run in build/signoff/portis and the power sweep in
doc/power_sweep.csv. make plots runs it."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, printed, read_table  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
RUN = Path("build/signoff/portis/spec")
SIZE = (6.4, 4.0)


def magnitude_db(values):
    return [20 * math.log10(abs(value)) for value in values]


def sparam_plot(target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(RUN / "sparam" / corner / "sparam_pad1_sel0.txt")
        frequency = [f / 1e9 for f in table["scale"]]
        colour = COLOURS[corner]
        axes.plot(frequency, magnitude_db(table["s_2_1"]), color=colour, label=f"S21 selected, {corner}")
        axes.plot(frequency, magnitude_db(table["s_3_1"]), color=colour, linestyle="--", label=f"S31 idle, {corner}")
        axes.plot(frequency, magnitude_db(table["s_1_1"]), color=colour, linestyle=":", label=f"S11, {corner}")
    axes.axvspan(42, 58, color="0.9", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("S-parameters, sel = 0, full-scale code, nominal pad, extracted core")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=6, ncol=3, loc="lower center")
    save(figure, target)


def code_plot(target):
    figure, loss = plt.subplots(figsize=SIZE)
    isolation = loss.twinx()
    codes = list(range(1, 16))
    for corner in CORNERS:
        text = (RUN / "model" / corner / "command.log").read_text()
        colour = COLOURS[corner]
        loss.plot(codes, [printed(text, f"model_il_code{code}_db") for code in codes], color=colour, marker="o",
                  markersize=3, label=f"insertion loss, {corner}")
        isolation.plot(codes, [printed(text, f"model_iso_code{code}_db") for code in codes], color=colour,
                       linestyle="--", label=f"isolation, {corner}")
        loss.plot([1, 15], [printed(text, "transistor_il_code1_db"), printed(text, "transistor_il_db")], color=colour,
                  linestyle="none", marker="x", markersize=7)
    loss.set_xlabel("code")
    loss.set_ylabel("insertion loss (dB), solid; x: transistors")
    isolation.set_ylabel("isolation (dB), dashed")
    loss.set_title("50 GHz, worse state, model on extracted-core block figures")
    loss.grid(True, color="0.8")
    lines = loss.get_legend_handles_labels()[0] + isolation.get_legend_handles_labels()[0]
    labels = loss.get_legend_handles_labels()[1] + isolation.get_legend_handles_labels()[1]
    loss.legend(lines, labels, fontsize=6, ncol=2, loc="center right")
    save(figure, target)


def power_plot(source, target, step="0.5"):
    rows = [row for row in csv.DictReader(line for line in source.read_text().splitlines() if not line.startswith("#"))
            if float(row["step_ps"]) == float(step)]
    if not rows:
        raise FigureError(f"{source} holds no points at {step} ps")
    figure, axes = plt.subplots(3, 2, sharex=True, sharey="row", figsize=(9.6, 7.8))
    for column, sel in enumerate(("0", "1")):
        gain, isolation, breakdown = axes[:, column]
        sweeps = sorted({(row["corner"], row["code"]) for row in rows if row["sel"] == sel})
        if not sweeps:
            raise FigureError(f"{source} holds no points at sel = {sel} and {step} ps")
        for corner, code in sweeps:
            points = sorted((float(row["power_dbm"]), float(row["gain_db"]), float(row["isolation_db"]),
                             float(row["idle_vce_peak_v"]), float(row["idle_veb_peak_v"])) for row in rows
                            if row["sel"] == sel and row["corner"] == corner and row["code"] == code)
            power = [point[0] for point in points]
            style = "-" if code == "15" else "--"
            colour = COLOURS[corner]
            label = f"{corner}, code {code}"
            gain.plot(power, [point[1] for point in points], color=colour, linestyle=style, label=label)
            isolation.plot(power, [point[2] for point in points], color=colour, linestyle=style)
            breakdown.plot(power, [point[3] for point in points], color=colour, linestyle=style)
            breakdown.plot(power, [point[4] for point in points], color=colour, linestyle=style, alpha=0.5)
        breakdown.axhline(1.4, color="0.4", linewidth=0.8)
        breakdown.axhline(1.0, color="0.4", linewidth=0.8, linestyle=":")
        route = "ant to tx" if sel == "0" else "ant to rx"
        gain.set_title(f"sel = {sel}, {route}")
        breakdown.set_xlabel("available input power (dBm)")
        for panel in (gain, isolation, breakdown):
            panel.grid(True, color="0.8")
        gain.legend(fontsize=6, loc="lower left")
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("isolation (dB)")
    axes[2, 0].set_ylabel("idle arm peak Vce, and\npeak Veb (faint) (V)")
    figure.suptitle(f"50 GHz transient at {step} ps, extracted core; BVceo 1.4 V solid, BVebo 1.0 V dotted",
                    fontsize=9)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"plots.py: wrote {target}")


def main():
    sparam_plot("doc/sparam.png")
    code_plot("doc/code.png")
    power_plot(Path("doc/power_sweep.csv"), "doc/power.png")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, KeyError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
