#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wires_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "dhape.limits.toml")


def read_limits(path):
    """Bounds of the rows at the corner's own wire load: {bench.figure: [(corners or None, kind, value)]}."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    bounds = {}
    for row in rows:
        if "at" in row:
            continue
        for kind in ("min", "max"):
            if kind in row:
                bounds.setdefault(row["figure"], []).append((row.get("corners"), kind, float(row[kind])))
    if not bounds:
        raise ValueError(f"{path}: no specification rows")
    return bounds


def bounds_at(limits, figure, corner):
    return [(kind, value) for corners, kind, value in limits.get(figure, []) if corners is None or corner in corners]


def fraction(value, bounds):
    """Margin to the nearest bound as a fraction of that bound, positive inside; None for a bound of zero."""
    margins = []
    for kind, limit in bounds:
        if limit == 0:
            return None
        margins.append(((value - limit) if kind == "min" else (limit - value)) / abs(limit))
    return min(margins)


def pairs(nominal_dir, wires_dir, limits):
    """Margins with a figure at both wire loads and a limit at the corner, and the rest with the reason."""
    drawn, left = [], []
    for what, _, bench, figure, corners in wires_table.MARGINS:
        name = f"{bench}.{figure}"
        for corner in corners:
            nominal = wires_table.read_run(os.path.join(nominal_dir, f"{bench}_{corner}.log"),
                                           os.path.join(nominal_dir, f"{bench}_{corner}.out"))
            doubled = wires_table.read_run(os.path.join(wires_dir, f"{bench}_{corner}.log"),
                                           os.path.join(wires_dir, f"{bench}_{corner}.out"))
            bounds = bounds_at(limits, name, corner)
            if figure not in nominal[0] and figure not in doubled[0]:
                left.append((name, corner, "no figure at either wire load"))
            elif figure not in nominal[0]:
                left.append((name, corner, "no figure at nominal wire load"))
            elif figure not in doubled[0]:
                left.append((name, corner, "no figure with wires doubled"))
            elif not bounds:
                left.append((name, corner, "no limit at the corner"))
            elif fraction(nominal[0][figure], bounds) is None:
                left.append((name, corner, "a limit of zero"))
            else:
                drawn.append({"what": what, "name": name, "corner": corner, "bounds": bounds,
                              "nominal": nominal[0][figure], "doubled": doubled[0][figure],
                              "failed": bool(nominal[1] or doubled[1])})
    return drawn, left


def left_out(left):
    """Rows not drawn, grouped by reason, as lines of text."""
    lines = []
    for reason in ("no figure at nominal wire load", "no figure with wires doubled", "no figure at either wire load",
                   "no limit at the corner", "a limit of zero"):
        names = {}
        for name, corner, why in left:
            if why == reason:
                names.setdefault(name, []).append(corner)
        if names:
            lines.append(f"not drawn, {reason}: " + "; ".join(f"{name} {', '.join(c)}" for name, c in names.items()))
    return lines


def plot(drawn, left, path, title):
    from matplotlib.figure import Figure
    import textwrap

    notes = [textwrap.fill(line, 130) for line in left_out(left)]
    note_lines = sum(note.count("\n") + 1 for note in notes)
    figure = Figure(figsize=(6.4, 1.4 + 0.28 * len(drawn) + 0.12 * note_lines), dpi=100)
    axes = figure.subplots()
    for row, item in enumerate(drawn):
        y = len(drawn) - 1 - row
        nominal, doubled = fraction(item["nominal"], item["bounds"]), fraction(item["doubled"], item["bounds"])
        axes.plot([nominal, doubled], [y, y], color="grey", linewidth=0.8)
        fill = "none" if item["failed"] else None
        axes.plot([nominal], [y], "o", color="tab:blue", markerfacecolor=fill, markersize=5,
                  label="nominal wire load" if row == 0 else None)
        axes.plot([doubled], [y], "s", color="tab:red", markerfacecolor=fill, markersize=5,
                  label="wire loads doubled" if row == 0 else None)
    axes.axvline(0, color="black", linewidth=0.8)
    labels = [f"{item['what']}, {item['corner']}" + (" (run failed)" if item["failed"] else "") for item in drawn]
    axes.set_yticks(range(len(drawn)), labels[::-1], fontsize=7)
    axes.set_ylim(-0.7, len(drawn) - 0.3)
    axes.set_xlabel("margin to the limit at nominal wire load, fraction of the limit (0 at the limit)", fontsize=8)
    figure.suptitle(title, fontsize=8)
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(fontsize=7, loc="best")
    if notes:
        figure.text(0.01, 0.01, "\n".join(notes), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.02 + 0.11 * note_lines / figure.get_figheight(), 1, 1))
    figure.savefig(path, format="png")


def main():
    parser = argparse.ArgumentParser(description="Margins to their limits at the nominal and the doubled wire load")
    parser.add_argument("nominal", help="folder of BENCH_CORNER.log files at the corner's own wire load")
    parser.add_argument("wires", help="folder of the doubled-wire logs that make wires leaves (build/wires)")
    parser.add_argument("png")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--nominal-run", default="signoff run signoff/dhape.toml")
    parser.add_argument("--wires-run", default=f"signoff sim signoff/dhape.toml BENCH --corner C "
                                               f"--at cwire={wires_table.DOUBLED}")
    args = parser.parse_args()
    for folder in (args.nominal, args.wires):
        if not os.path.isdir(folder):
            sys.exit(f"missing folder: {folder}")
    drawn, left = pairs(args.nominal, args.wires, read_limits(args.limits))
    if not drawn:
        sys.exit(f"no margin with a figure at both wire loads in {args.nominal} and {args.wires}")
    for item in drawn:
        bounds = ", ".join(f"{kind} {value:g}" for kind, value in item["bounds"])
        print(f"{item['name']} {item['corner']}: nominal {item['nominal']:.4g}, doubled {item['doubled']:.4g} "
              f"({bounds})" + (", a run failed" if item["failed"] else ""))
    for line in left_out(left):
        print(line)
    title = (f"margins at nominal and doubled wire load, schematic\nnominal: {args.nominal_run}\n"
             f"doubled: {args.wires_run}")
    plot(drawn, left, args.png, title)


if __name__ == "__main__":
    main()
