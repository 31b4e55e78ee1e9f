import numpy as np

from dhape import measure


def plot_eye(t, v, ui, phase, path, title):
    """Write a PNG of the waveform folded two UI wide around the sampling phase, width and height marked."""
    opening = measure.eye(t, v, ui, t[0], t[-1])
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    # height at the phase asked for, which may differ from the measured centre
    first = phase + np.ceil((t[0] - phase) / ui) * ui
    samples = np.interp(np.arange(first, t[-1], ui), t, v)
    top = samples[samples > 0].min()
    bottom = samples[samples <= 0].max()

    # fold, breaking each trace where it wraps
    folded = np.mod(t - phase + ui, 2 * ui) - ui
    wrap = np.flatnonzero(np.diff(folded) < 0) + 1
    x = np.insert(folded * 1e12, wrap, np.nan)
    y = np.insert(v * 1e3, wrap, np.nan)

    # no pyplot, so no global figure state and a faster import
    from matplotlib.figure import Figure

    figure = Figure(figsize=(4.5, 3.2), dpi=100)
    axes = figure.subplots()
    axes.plot(x, y, color="tab:blue", linewidth=0.5, alpha=0.35, rasterized=True)
    middle = (np.mod(opening.centre - phase + ui / 2, ui) - ui / 2) * 1e12
    half = (ui - opening.pp) / 2 * 1e12
    axes.annotate("", xy=(middle - half, 0), xytext=(middle + half, 0),
                  arrowprops=dict(arrowstyle="<->", color="black"))
    axes.annotate("", xy=(0, bottom * 1e3), xytext=(0, top * 1e3),
                  arrowprops=dict(arrowstyle="<->", color="tab:red"))
    axes.text(0.02, 0.97, f"width {opening.width_ui:.3f} UI\nheight {(top - bottom) * 1e3:.1f} mV",
              transform=axes.transAxes, va="top", fontsize=8,
              bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    axes.set_xlabel("time from sampling phase (ps)")
    axes.set_ylabel("differential voltage (mV)")
    figure.suptitle(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, format="png")
