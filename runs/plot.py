"""Draws the datasheet's plots in doc/ from the recorded runs (make plots).

usage: python3 runs/plot.py freq|mismatch|threshold RESULTS.txt PLOT.png
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def run_line(lines):
    """The header's first two lines name the make target, the script and the date."""
    words = " ".join(line.lstrip("# ").strip() for line in lines[:2])
    found = re.search(r"`(make [\w-]+)`.*?(\d{4}-\d{2}-\d{2})", words)
    return f"{found[1]}, {found[2]}" if found else "runs/"


def save(figure, png, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    figure.savefig(png, dpi=100)
    print(f"{png}: written by runs/plot.py from {sys.argv[2]}")


def freq(text, png):
    lines = text.splitlines()
    table = [line.split() for line in lines if line and not line.startswith("#")]
    names, rows = table[0], [[float(word) for word in row] for row in table[1:]]
    f3db = dict(((netlist, corner), value) for netlist, corner, value in
                re.findall(r"(?m)^# (\w+) +(\w+) +-3 dB at +(\S+) Hz", text))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for column, name in enumerate(names[1:], start=1):
        netlist, corner = name.split(".", 1)
        netlist = {"ext": "extracted", "sch": "schematic"}[netlist]
        axes.loglog([row[0] for row in rows], [row[column] for row in rows], color=COLOURS[corner],
                    linestyle="-" if netlist == "extracted" else "--", linewidth=1.2,
                    label=f"{corner}, {netlist} ({f3db[netlist, corner]} Hz)")
    axes.axhline(2 ** -0.5, color="0.6", linewidth=0.6)
    axes.set_xlim(rows[0][0], rows[-1][0])
    axes.set_ylim(1e-4, 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|vsf| / |vsf at 0.1 Hz|")
    axes.set_title("Light to vsf at 20 pA", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", title="corner, netlist (-3 dB)", title_fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, png, f"{run_line(lines)} (runs/freq_response.txt); solid: extracted layout, dashed: schematic")


def mismatch(text, png):
    lines = text.splitlines()
    values, totals = {}, {}
    for line in lines:
        words = line.split()
        if line.startswith("#") or len(words) < 4 or not words[2].isdigit():
            continue
        corner, netlist = words[0], words[1]
        totals[netlist, corner] = totals.get((netlist, corner), 0) + 1
        if words[3] != "-":
            values.setdefault((netlist, corner), []).append(float(words[3]))
    summary = dict(((netlist, corner), (mean, sigma)) for corner, netlist, mean, sigma in
                   re.findall(r"(?m)^# (\w+) +(\w+) .*mean (\S+) %, sigma (\S+) %", text))
    floors = dict(((netlist, corner), int(count)) for corner, netlist, count in
                  re.findall(r"(?m)^# (\w+) +(\w+) .*; (\d+) fired at the search's 0.9 % floor", text))
    every = [value for group in values.values() for value in group]
    step = 0.2
    first = int(min(every) / step) * step
    edges = [first + step * n for n in range(int((max(every) - first) / step) + 2)]
    figure, panels = plt.subplots(1, 2, figsize=(6, 3.4), sharex=True, sharey=True)
    tallest = 0
    for axes, netlist in zip(panels, ("schematic", "extracted")):
        for corner in ("ss_cold", "ff_hot"):
            found = values.get((netlist, corner), [])
            label = f"{corner}: {len(found)} of {totals.get((netlist, corner), 0)}"
            if (netlist, corner) in summary:
                label += ", sigma {1} %".format(*summary[netlist, corner])
            if (netlist, corner) in floors:
                label += f"\n({floors[netlist, corner]} more below 0.9 %)"
            counts, _, _ = axes.hist(found, bins=edges, color=COLOURS[corner], alpha=0.55, label=label)
            tallest = max(tallest, max(counts, default=0))
        axes.set_title(f"{netlist}", fontsize=10)
        axes.set_xlabel("OFF threshold (%)")
        axes.legend(fontsize=7, loc="upper right", title="samples with a figure", title_fontsize=7)
    panels[0].set_ylabel("samples")
    panels[0].set_ylim(0, tallest * 1.9)
    panels[0].yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, png, f"{run_line(lines)} (runs/mismatch_off.txt); 30 samples each, 1.08 V, 20 pA; "
                      "schematic and extracted layout")


def threshold(text, png):
    lines = text.splitlines()
    table = [line.split("\t") for line in lines if line and not line.startswith("#")]
    names, rows = table[0], table[1:]
    column = {name: number for number, name in enumerate(names)}
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in ("tt", "ss_cold", "ff_hot"):
        for name, style in (("off_model_pct", "-"), ("on_model_pct", "--")):
            points = [(float(row[column["iph_a"]]), float(row[column[name]])) for row in rows
                      if row[0] == corner and row[column[name]] != "-"]
            axes.semilogx([x for x, _ in points], [y for _, y in points], style, marker=".",
                          color=COLOURS[corner], linewidth=1.2,
                          label=f"{corner}, {'OFF' if name.startswith('off') else 'ON'}")
    axes.axhspan(1.5, 3.0, color="0.9", zorder=0)
    axes.axvspan(2e-11, 2e-10, color="0.95", zorder=0)
    axes.set_ylim(0, 10)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("threshold (% contrast)")
    axes.set_title("Model thresholds against photocurrent, one Vs per corner", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, png, f"{run_line(lines)} (runs/model_sweep.txt), model in Icarus; "
                      "shaded: row 1's OFF window, 20 to 200 pA")


if __name__ == "__main__":
    kind, results, png = sys.argv[1:4]
    with open(results) as stream:
        {"freq": freq, "mismatch": mismatch, "threshold": threshold}[kind](stream.read(), png)
