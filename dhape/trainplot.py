import bisect
import re

TRIAL = re.compile(r"^train w0 (\d+) w1 (\d+) w2 (\d+) margin (\d+)$")
PASSES = ("w0", "w1", "w2", "w0 again")
STARTS = (0, 8, 12, 16)    # first code of each pass
CODES = 24


def read_trials(text):
    """Trials of the weight search from a model log: (w0, w1, w2, margin in 1/256 UI) in order.

    A line that starts with "train w0" but does not parse, or a log with no trial, raises."""
    trials = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("train w0"):
            continue
        match = TRIAL.match(line)
        if not match:
            raise ValueError(f"line {number}: unreadable training line {line!r}")
        trials.append(tuple(int(value) for value in match.groups()))
    if not trials:
        raise ValueError("no training line in the log")
    return trials


def plot_trials(trials, kept, path, title):
    """Write a PNG of the margin of each trial, coloured by the weight being searched, the kept codes marked."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(4.5, 3.2), dpi=100)
    axes = figure.subplots()
    # The search tries 8 codes of w0, 4 of w1, 4 of w2 and then the 8 codes of w0 again, each code over
    # the same count of windows.
    if len(trials) % CODES:
        raise ValueError(f"{len(trials)} trials, not {CODES} codes over an equal count of windows")
    windows = len(trials) // CODES
    searched = [PASSES[bisect.bisect_right(STARTS, index // windows) - 1] for index in range(len(trials))]
    for label, colour in (("w0", "tab:blue"), ("w1", "tab:orange"), ("w2", "tab:green"), ("w0 again", "tab:purple")):
        points = [(index, trial[3] / 256) for index, (trial, s) in enumerate(zip(trials, searched)) if s == label]
        if points:
            axes.plot(*zip(*points), "o", color=colour, markersize=3, label=f"{label} searched")
    best = [index for index, trial in enumerate(trials) if tuple(trial[:3]) == tuple(kept)]
    if best:
        axes.axvline(best[-1], color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trial (an 8-word window each)")
    axes.set_ylabel("receiver margin (UI)")
    axes.set_title(title + f"\nkept w0, w1, w2 = {kept[0]}, {kept[1]}, {kept[2]}", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
