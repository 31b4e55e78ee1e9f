#!/usr/bin/env python3
import argparse
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "model")]
import link_budget  # noqa: E402
from dhape import bathtubplot, model_eye  # noqa: E402

UI = link_budget.UI
TARGET = -12.0
# brackets of the solves; the rebuilt far end leaves room for 10 ps of jitter at the window's ends
RJ_BRACKET = (0.0, 10e-12)
NOISE_BRACKET = (0.01e-3, 200e-3)


def bathtub(folder):
    """The model run's far end and its rate against phase at the stated jitter and noise, and the
    jitter and noise at which the best phase reaches the target rate, the other held."""
    window = model_eye.read_window(os.path.join(folder, "model.log"))
    far = model_eye.rebuild(os.path.join(folder, "steps.txt"), os.path.join(folder, "step.txt"), UI, *window)
    wave = (far.time, far.value, UI, *window)
    stated = link_budget.rate_against_phase(*wave, sent=far.sent)
    rj = link_budget.solve_at_rate(*wave, "rj", *RJ_BRACKET, target=TARGET, sent=far.sent)
    noise = link_budget.solve_at_rate(*wave, "noise", *NOISE_BRACKET, target=TARGET, sent=far.sent)
    return {
        "stated": stated,
        "rj": rj,
        "noise": noise,
        "at_rj": link_budget.rate_against_phase(*wave, rj=rj, sent=far.sent),
        "at_noise": link_budget.rate_against_phase(*wave, noise=noise, sent=far.sent),
    }


def main():
    parser = argparse.ArgumentParser(description="bathtub of a finished model run at the stated jitter and noise")
    parser.add_argument("rundir", help="run folder of the model bench, holding model_part")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default="signoff run signoff/dhape.toml",
                        help="command that made the run, for the title")
    args = parser.parse_args()
    folder = os.path.join(args.rundir, "model_part")
    for name in ("model.log", "steps.txt", "step.txt"):
        if not os.path.exists(os.path.join(folder, name)):
            raise SystemExit(f"no {name} in {folder}")
    found = bathtub(folder)
    offsets, rates, _ = found["stated"]
    rj_ps, noise_mv = link_budget.RJ * 1e12, link_budget.NOISE * 1e3
    print(f"ber_log10 = {rates.min():.6g}")
    print(f"best_phase_ui = {offsets[rates.argmin()] / UI:.4f}")
    print(f"rj_at_1e12_ps = {found['rj'] * 1e12:#.3g}")
    print(f"noise_at_1e12_mv = {found['noise'] * 1e3:#.3g}")
    curves = [
        (f"RJ {rj_ps:g} ps, noise {noise_mv:g} mV rms, best {rates.min():.1f}", offsets / UI, rates),
        (f"RJ {found['rj'] * 1e12:#.3g} ps, noise {noise_mv:g} mV", found["at_rj"][0] / UI, found["at_rj"][1]),
        (f"RJ {rj_ps:g} ps, noise {found['noise'] * 1e3:#.3g} mV", found["at_noise"][0] / UI, found["at_noise"][1]),
    ]
    title = (f"estimated error rate at {args.corner}, model, model bench\n({args.run})\n"
             f"best phase reaches 1e-12 at RJ {found['rj'] * 1e12:#.3g} ps or noise {found['noise'] * 1e3:#.3g} mV")
    bathtubplot.plot_bathtub(curves, TARGET, args.png, title)


if __name__ == "__main__":
    main()
