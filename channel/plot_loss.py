#!/usr/bin/env python3
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dhape.channel import LOSS_FREQUENCY, loss_db, read_s_parameters

COLOURS = ["tab:green", "tab:blue", "tab:red", "tab:purple"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--line", nargs=3, action="append", required=True, metavar=("NAME", "DC", "AC"),
                        help="one channel's name and its .op and .ac tables, in the order of the legend")
    args = parser.parse_args(argv)
    if len(args.line) > len(COLOURS):
        parser.error(f"at most {len(COLOURS)} channels")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for (name, dc, ac), colour in zip(args.line, COLOURS):
        frequency, s21, s11 = read_s_parameters(dc, ac)
        shown = frequency <= 20e9
        at_marker = loss_db(frequency, s21, LOSS_FREQUENCY)
        axes.plot(frequency[shown] / 1e9, -20 * np.log10(np.abs(s21[shown])), color=colour,
                  label=f"{name}, {at_marker:.1f} dB at 8 GHz")
        axes.plot([LOSS_FREQUENCY / 1e9], [at_marker], "o", color=colour, markersize=4)
    axes.axvline(LOSS_FREQUENCY / 1e9, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title("Channels, one line between 50 ohm ports (ngspice .ac, schematic)", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
