#!/usr/bin/env python3
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "bench"), ROOT]
import lane  # noqa: E402
from dhape import eyeplot  # noqa: E402

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="far-end eye of a finished lane run as a small PNG")
    parser.add_argument("rundir", help="run folder of the lane bench, holding lane.txt")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--run", default="signoff run signoff/dhape.toml",
                        help="command that made the run, for the title")
    args = parser.parse_args()
    if not os.path.exists(os.path.join(args.rundir, "lane.txt")):
        raise SystemExit(f"no lane.txt in {args.rundir}")
    figures, (time, vdiff, centre, start, stop) = lane.measure_lane(args.rundir, args.vdd)
    keep = (time >= start) & (time <= stop)
    title = f"far-end eye at {args.corner}, {args.vdd:g} V, schematic, lane bench\n({args.run})"
    eyeplot.plot_eye(time[keep], vdiff[keep], lane.UI, centre, args.png, title)
