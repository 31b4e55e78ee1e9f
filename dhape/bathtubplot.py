import numpy as np

FLOOR = -40         # lowest log10 rate drawn


def plot_bathtub(curves, target, path, title):
    """Write a PNG of log10 error rate against sampling phase, one line per (label, phase in UI, log10 rates)."""
    if not curves:
        raise ValueError("no curve to plot")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(4.8, 3.4), dpi=100)
    axes = figure.subplots()
    for (label, phase, rates), colour in zip(curves, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        phase, rates = np.asarray(phase, float), np.asarray(rates, float)
        if phase.shape != rates.shape or phase.size < 2 or not np.all(np.isfinite(rates)):
            raise ValueError(f"curve {label!r} needs equal-length finite phases and rates")
        axes.plot(phase, np.maximum(rates, FLOOR - 1), color=colour, linewidth=1.2, label=label)
    axes.axhline(target, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(FLOOR, 0)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 error rate")
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path, format="png")
