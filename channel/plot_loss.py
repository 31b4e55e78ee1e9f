#!/usr/bin/env python3
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dhape.channel import LOSS_FREQUENCY, loss_db, read_s_parameters


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("dc")
    parser.add_argument("ac")
    parser.add_argument("out")
    args = parser.parse_args()

    frequency, s21, s11 = read_s_parameters(args.dc, args.ac)
    shown = frequency <= 20e9
    insertion = -20 * np.log10(np.abs(s21[shown]))
    at_marker = loss_db(frequency, s21, LOSS_FREQUENCY)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency[shown] / 1e9, insertion, color="tab:blue", label="insertion loss")
    axes.axvline(LOSS_FREQUENCY / 1e9, color="gray", linestyle="--", linewidth=0.8)
    axes.plot([LOSS_FREQUENCY / 1e9], [at_marker], "o", color="tab:red")
    axes.annotate(f"{at_marker:.1f} dB at 8 GHz", (LOSS_FREQUENCY / 1e9, at_marker),
                  xytext=(8, -4), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title("Channel, one line between 50 ohm ports (ngspice .ac)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
