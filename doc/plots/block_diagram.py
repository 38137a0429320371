#!/usr/bin/env python3
"""Lane block diagram"""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402
from PIL import Image  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
OUTPUT = HERE / "block_diagram.png"

BENCH = "#e8e8e8"
FRONT = "#cfe2f3"
CLOCK = "#fce5cd"
DATA = "#d9ead3"
BIAS = "#ead1dc"
LOGIC = "#fff2cc"

# name: (x, y, width, height, label, colour)
BLOCKS = {
    "driver": (0.2, 5.0, 1.5, 0.8, "limiting amp\n50 Ω a side", BENCH),
    "channel": (2.0, 5.0, 1.5, 0.8, "connector\nand trace", BENCH),
    "pad": (3.9, 5.0, 1.1, 0.8, "rx_pad\nrx_term", FRONT),
    "ctle": (5.15, 5.0, 0.65, 0.8, "ctle", FRONT),
    "ctle2": (5.95, 5.0, 0.65, 0.8, "ctle2", FRONT),
    "sampler": (6.9, 5.6, 1.6, 0.8, "sampler A, B, E\nck0, ck180, ck90", DATA),
    "demux": (8.8, 5.6, 1.3, 0.8, "demux A, B, E\n1:8", DATA),
    "c2c": (5.4, 3.6, 1.0, 0.8, "cml2cmos", CLOCK),
    "hpsg": (6.8, 3.6, 1.0, 0.8, "hpsg\nphase trim", CLOCK),
    "mo": (8.2, 3.6, 1.0, 0.8, "mo", CLOCK),
    "clkbuf": (9.6, 3.6, 1.0, 0.8, "clkbuf", CLOCK),
    "div8": (11.0, 3.6, 0.9, 0.8, "div8", CLOCK),
    "ibias": (3.9, 2.2, 1.1, 0.8, "ibias", BIAS),
    "idac": (5.4, 2.2, 1.0, 0.8, "idac", BIAS),
    "replica": (6.8, 0.6, 5.1, 0.8, "replica: select drivers, mo, clkbuf, clock-pin loads, div8", CLOCK),
    "logic": (12.6, 2.2, 1.6, 3.0, "rx_logic\n500 MHz\n\nfll\nsequencer\nphase_train\nburst_detect\nelastic\nprbs\nregs", LOGIC),
}


def centre(name):
    x, y, width, height = BLOCKS[name][:4]
    return x + width / 2, y + height / 2


def side(name, where):
    x, y, width, height = BLOCKS[name][:4]
    return {"left": (x, y + height / 2), "right": (x + width, y + height / 2),
            "top": (x + width / 2, y + height), "bottom": (x + width / 2, y)}[where]


def line(axis, points, colour="black"):
    """Polyline without an arrowhead."""
    xs, ys = zip(*points)
    axis.plot(xs, ys, color=colour, linewidth=1)


def arrow(axis, points, label=None, label_at=0, offset=(0.05, 0.08), colour="black"):
    """Polyline with an arrowhead on its last segment."""
    for start, stop in zip(points[:-2], points[1:-1]):
        axis.plot([start[0], stop[0]], [start[1], stop[1]], color=colour, linewidth=1)
    axis.annotate("", xy=points[-1], xytext=points[-2],
                  arrowprops={"arrowstyle": "-|>", "color": colour, "linewidth": 1})
    if label:
        x, y = points[label_at]
        axis.text(x + offset[0], y + offset[1], label, fontsize=7, color=colour)


def draw(path):
    figure, axis = plt.subplots(figsize=(10, 5), dpi=100)
    axis.set_xlim(0, 14.4)
    axis.set_ylim(0, 7.0)
    axis.axis("off")

    # Draw the bench and receiver regions
    axis.axvline(3.7, ymin=0.05, ymax=0.95, color="grey", linestyle=":", linewidth=1)
    axis.text(1.85, 6.6, "bench", ha="center", fontsize=9, color="grey")
    axis.text(8.0, 6.6, "receiver (ASAP7, 0.7 V)", ha="center", fontsize=9, color="grey")

    # Draw the blocks
    for x, y, width, height, label, colour in BLOCKS.values():
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.03",
                                      facecolor=colour, edgecolor="black", linewidth=0.8))
        axis.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8)

    # Draw the data path
    arrow(axis, [side("driver", "right"), side("channel", "left")])
    arrow(axis, [side("channel", "right"), side("pad", "left")], "padp, padn", 0, (-0.05, 0.5))
    arrow(axis, [side("pad", "right"), side("ctle", "left")])
    arrow(axis, [side("ctle", "right"), side("ctle2", "left")])
    arrow(axis, [side("ctle2", "right"), (6.75, 5.4), (6.75, 6.0), side("sampler", "left")], "dp, dn", 1,
          (-0.45, 0.5))
    arrow(axis, [(6.75, 5.4), (6.75, 4.6), (5.9, 4.6), side("c2c", "top")])
    arrow(axis, [side("sampler", "right"), side("demux", "left")])
    arrow(axis, [side("demux", "right"), (12.9, 6.0), (12.9, 5.2)], "qa, qb, qe", 0, (0.15, 0.08))

    # Draw the clock path
    arrow(axis, [side("c2c", "right"), side("hpsg", "left")], "d", 0, (0.12, 0.08))
    arrow(axis, [side("hpsg", "right"), side("mo", "left")], "hps", 0, (0.02, 0.08))
    arrow(axis, [side("mo", "right"), side("clkbuf", "left")], "ph0, ph2,\nph4, ph6", 0, (-0.3, 0.5))
    arrow(axis, [side("clkbuf", "right"), side("div8", "left")], "ck0", 0, (0.02, 0.08))
    arrow(axis, [side("clkbuf", "top"), (10.1, 5.2), (7.65, 5.2), side("sampler", "bottom")],
          "ck0, ck180, ck90", 1, (0.15, 0.08))
    arrow(axis, [(9.45, 5.2), side("demux", "bottom")])
    arrow(axis, [side("div8", "right"), (12.6, 4.0)], "wck", 0, (0.1, 0.08))

    # Draw the bias and the code
    arrow(axis, [(0.2, 2.6), side("ibias", "left")], "iref 320 µA", 0, (0.0, 0.1))
    arrow(axis, [side("ibias", "right"), side("idac", "left")])
    arrow(axis, [side("ibias", "top"), (4.45, 4.8), (5.3, 4.8), (5.3, 5.0)])
    axis.text(4.52, 3.9, "CTLE tails", fontsize=7)

    # Draw the boost code to both CTLE stages
    arrow(axis, [(12.6, 4.9), (6.45, 4.9), (6.45, 5.0)], "boost[1:0]", 0, (-1.0, 0.05))
    arrow(axis, [(12.6, 3.2), (7.55, 3.2), (7.55, 3.6)], "trim[4:0]", 0, (-1.3, 0.05))
    arrow(axis, [(6.45, 4.9), (5.65, 4.9), (5.65, 5.0)])
    line(axis, [side("idac", "right"), (10.1, 2.6)])
    axis.text(6.5, 2.68, "vbn, vbp", fontsize=7)
    arrow(axis, [(5.9, 3.0), side("c2c", "bottom")])
    arrow(axis, [(7.3, 2.6), side("hpsg", "bottom")])
    arrow(axis, [(8.7, 2.6), side("mo", "bottom")])
    arrow(axis, [(10.1, 2.6), side("clkbuf", "bottom")])
    arrow(axis, [(8.7, 2.6), (8.7, 1.4)])
    arrow(axis, [(12.6, 2.5), (12.1, 2.5), (12.1, 1.9), (5.9, 1.9), side("idac", "bottom")],
          "code[9:0]", 3, (0.1, -0.3))
    arrow(axis, [side("replica", "right"), (12.9, 1.0), (12.9, 2.2)], "rep_div", 0, (0.05, -0.3))

    # Draw the logic's own ports
    arrow(axis, [(14.3, 1.0), (13.6, 1.0), (13.6, 2.2)], "refclk\n500 MHz", 0, (-0.5, -0.55))
    arrow(axis, [side("logic", "top"), (13.4, 6.4)], "rx_word, rx_valid,\nburst_valid, registers", 1,
          (-0.9, 0.05))

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # Quantise to keep the file small
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()
    print(f"block_diagram: drawing the lane into {args.output}")
    draw(args.output)
    print(f"block_diagram: wrote {args.output} ({args.output.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
