#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

VALUE = re.compile(r"^\s*=\s*(\S+)\s*$")
MISSING = "no cpu_s line"
NO_LOG = "no command.log"


def cpu_seconds(log, name="cpu_s"):
    """Last figure of that name in a bench log, None without one; such a line that does not parse raises."""
    line_of = re.compile(rf"^{name}\b(.*)$")
    seconds = None
    for line in log.splitlines():
        found = line_of.match(line.strip())
        if not found:
            continue
        value = VALUE.match(found.group(1))
        try:
            seconds = float(value.group(1)) if value else math.nan
        except ValueError:
            seconds = math.nan
        if not math.isfinite(seconds) or seconds < 0:
            raise ValueError(f"garbled line: {line.strip()}")
    return seconds


def read_runs(spec):
    """(bench, corner, seconds or a reason, seconds of its model part or None) for every run folder
    under spec/BENCH/CORNER. The model part's figure is cpu_model_s, printed by every bench that runs one."""
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"no sign-off spec folder {spec}")
    rows = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            folder = os.path.join(spec, bench, corner)
            if not os.path.isdir(folder):
                continue
            log = os.path.join(folder, "command.log")
            if not os.path.exists(log):
                rows.append((bench, corner, NO_LOG, None))
                continue
            text = open(log, errors="replace").read()
            try:
                seconds = cpu_seconds(text)
                part = cpu_seconds(text, "cpu_model_s")
            except ValueError as error:
                rows.append((bench, corner, str(error), None))
                continue
            rows.append((bench, corner, MISSING if seconds is None else seconds, part))
    return rows


def table(rows):
    lines = [("bench", "corner", "cpu_s", "model_part_s")]
    lines += [(bench, corner, f"{value:.1f}" if isinstance(value, float) else value,
               "" if part is None else f"{part:.1f}") for bench, corner, value, part in rows]
    total = sum(value for _, _, value, _ in rows if isinstance(value, float))
    parts = sum(part for _, _, _, part in rows if part is not None)
    lines.append(("total", "", f"{total:.1f}", f"{parts:.1f}"))
    widths = [max(len(line[k]) for line in lines) for k in range(3)]
    return "\n".join(f"{bench:<{widths[0]}}  {corner:<{widths[1]}}  {value:>{widths[2]}}  {part}".rstrip()
                     for bench, corner, value, part in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of every bench run in a sign-off folder")
    parser.add_argument("spec", nargs="?", default="build/signoff/dhape/spec")
    args = parser.parse_args(argv)
    try:
        rows = read_runs(args.spec)
    except FileNotFoundError as error:
        print(error, file=sys.stderr)
        return 1
    if not rows:
        print(f"no bench runs in {args.spec}", file=sys.stderr)
        return 1
    print(f"CPU seconds by bench and corner ({args.spec})")
    print(table(rows))
    unread = [f"{bench}/{corner}" for bench, corner, value, _ in rows if not isinstance(value, float)]
    if unread:
        print(f"no CPU time read for {', '.join(unread)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
