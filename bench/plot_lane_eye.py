#!/usr/bin/env python3
"""Far-end eye of a finished lane run as a small PNG."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402
from dhape import eyeplot  # noqa: E402

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()
    figures, (time, vdiff, centre, start, stop) = lane.measure_lane(args.rundir, args.vdd)
    keep = (time >= start) & (time <= stop)
    title = f"far-end eye at {args.corner}, schematic (make lane CORNER={args.corner})"
    eyeplot.plot_eye(time[keep], vdiff[keep], lane.UI, centre, args.png, title)
