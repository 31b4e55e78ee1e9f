#!/usr/bin/env python3
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dhape import trainplot  # noqa: E402

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="weight training trace of a finished lane or model run as a small PNG")
    parser.add_argument("rundir", help="run folder holding model.log")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default="signoff run", help="command that made the run, for the title")
    args = parser.parse_args()
    path = os.path.join(args.rundir, "model.log")
    if not os.path.exists(path):
        raise SystemExit(f"no model.log in {args.rundir}")
    text = open(path).read()
    kept = [re.search(rf"^w{n} = (\d+)$", text, re.M) for n in range(3)]
    if not all(kept):
        raise SystemExit(f"{path} prints no trained w0, w1 and w2")
    title = f"weight training at {args.corner}, logic on the model ({args.run})"
    trainplot.plot_trials(trainplot.read_trials(text), [int(m.group(1)) for m in kept], args.png, title)
