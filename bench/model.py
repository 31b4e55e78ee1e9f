#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# One BLAS thread: the real stage run's edge fit solves many small systems, which OpenBLAS threads
# slow a hundredfold on a loaded machine. It must be set before numpy is first imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench"), os.path.join(ROOT, "model")]

import codes  # noqa: E402
import link_budget  # noqa: E402
import model_blocks  # noqa: E402
from dhape import channel as channel_check  # noqa: E402
from dhape import cpu_time  # noqa: E402
from dhape import model_eye, model_params  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402
from model_blocks import RX_OHMS, passive_run  # noqa: E402

UI = 62.5e-12
STEP_LENGTH = 40e-9         # step response record, long enough for the channel tail to settle
MODEL_SOURCES = os.path.join(ROOT, "model", "lane_model.f")
LOGIC_SOURCES = ["rtl/thermometer.sv", "rtl/post_select.sv", "rtl/cal_mean.sv", "rtl/prbs7_check.sv",
                 "rtl/prbs7_gen.sv", "rtl/bc_rx.sv", "rtl/dhape_ctrl.sv"]

# REGISTER AND BENCH SETTINGS
# deemph is the register code chosen by the link budget for this channel; it is not trained, and the
# model's driver holds levels for deemph 0, this code and its neighbours only.
DEEMPH = 5
DC_CODES = (0, 38, 75, 113, 150)
FIGURE_WORDS = 160          # 2560 bits, about twenty PRBS7 periods, for the eye and error rate
EYE_CHECK_UI = 0.01         # receiver's eye against the one rebuilt from the dumped steps
EYE_ROW_UI = 0.35           # the smallest eye width a row accepts
STAGE_SCALARS = ("phase_offset", "post_rise_offset", "post_fall_offset", "post_hold_rise", "post_hold_fall",
                 "post_same_shift")

# FIXED CODES
CODES_WORDS = 10            # the receiver's window, with room for one PRBS7 period of crossings
CODES_SOURCES = ["rtl/prbs7_gen.sv", "rtl/thermometer.sv", "rtl/post_select.sv"]


def codes_run(folder, params, codes, words=CODES_WORDS):
    """The model at fixed codes (zp, zn, w0, w1, w2, deemph) on model_codes_tb, in folder.

    Returns the receiver's figures and the far end rebuilt from the dumped steps as (time, volts),
    from two UI ahead of the receiver's window to two UI after it."""
    os.makedirs(folder, exist_ok=True)
    binary = compile_model(folder, os.path.join(ROOT, "bench", "model_codes_tb.sv"),
                           [os.path.join(ROOT, source) for source in CODES_SOURCES])
    steps = os.path.join(folder, "steps.txt")
    plusargs = [f"+params={params}", f"+steps={steps}", f"+words={words}",
                *(f"+{name}={int(codes[name])}" for name in ("zp", "zn", "w0", "w1", "w2", "deemph"))]
    figures = simulate(folder, binary, plusargs, "codes")
    step_times, step_sizes = model_eye.read_steps(steps)
    response_time, rise, fall = model_params.read_step(model_params.read_params(params)["step_path"])
    far = model_eye.far_end(step_times, step_sizes, response_time, rise, fall,
                            figures["window_start_s"] - 2 * UI, figures["window_stop_s"] + 2 * UI)
    return figures, far


PART_FOLDER = "model_part"  # the part's own folder in a bench's run folder
# consistency checks of the part, each read by a row of every bench that runs the part
PART_CHECKS = ("model_cursor_error_ps", "steady_level_error_pct")

# NOMINAL FIGURES
# Typed in from the schematic benches at tt: 2:1 stage delays and weight spans from the 2:1 stage
# bench (design notes), 50 ohm legs at code 42 a few codes below tt's, ideal de-emphasis
# levels, and a driver delay and output edge that only set where the step starts.
NOMINAL = {
    "vdd": 0.7,
    "clkbuf_delay": 20e-12,
    "ser8to2_delay": 25e-12,
    "phase_offset": 0.0,
    "post_rise_offset": 0.0,
    "post_fall_offset": 0.0,
    "post_hold_rise": 66.97e-12,
    "post_hold_fall": 67.03e-12,
    "post_same_shift": 0.0,
    "latency_rise": 66.97e-12,
    "latency_fall": 67.03e-12,
    "weight_span": (6.08e-12, 2.48e-12, 2.41e-12),
    "code_50_ohm": 42,
    "driver_delay": 30e-12,
    "driver_edge": 20e-12,
}


def base_units():
    return codes.SEGMENTS * codes.BASE_UNITS


# NOMINAL MODE


def nominal_values():
    k = base_units()
    anchor = NOMINAL["code_50_ohm"]
    z = [50.0 * (k + anchor) / (k + c) for c in range(model_params.CODES)]
    transition = [NOMINAL["vdd"] * RX_OHMS / (RX_OHMS + 2 * ohms) for ohms in z]
    levels = {d: (transition, [v * (16 - 2 * d) / 16 for v in transition]) for d in range(8)}
    weights = [[span * c / (count - 1) for c in range(count)]
               for span, count in zip(NOMINAL["weight_span"], model_params.WEIGHT_CODES)]
    values = {name: NOMINAL[name] for name in model_params.SCALARS}
    latency = {(d, p): NOMINAL["latency_rise"] if d else NOMINAL["latency_fall"]
               for d in (0, 1) for p in range(model_params.PATTERNS)}
    values.update(latency=latency, weights=weights, z_up=z, z_down=z, levels=levels, step_file="step.txt")
    return values


def passive_step(folder, cfac=1.0, cwire=0.15e-15):
    """Step response of pads, channel and receiver behind a 50 ohm source, written as step.txt."""
    edge, delay = NOMINAL["driver_edge"], NOMINAL["driver_delay"]
    start = 100e-12
    origin = start + edge / 2 - delay
    ramp = [(0.0, 0.0), (start, 0.0), (start + edge, 0.5)]
    time, far = passive_run(folder, "passive_step", ramp, [(t, -v) for t, v in ramp], 50.0, 50.0,
                            origin + STEP_LENGTH + 50e-12, cfac, cwire)
    # a 1 V differential source step behind 2 x 50 ohm is a 0.5 V level step into 100 ohm
    grid, step = model_params.normalise_step(time, far, origin, 0.5, STEP_LENGTH)
    lines = ["generated by bench/model.py: passive channel run behind a 50 ohm source, no transistors"]
    model_params.write_step(os.path.join(folder, "step.txt"), grid, step, step, lines)


def nominal(folder):
    """Parameter and step-response files from the nominal figures and a passive channel run."""
    os.makedirs(folder, exist_ok=True)
    passive_step(folder)
    lines = ["generated by bench/model.py --nominal from typed-in tt figures, no transistors"]
    model_params.write_params(os.path.join(folder, "params.txt"), nominal_values(), lines)
    return os.path.join(folder, "params.txt")


# ICARUS


def compile_model(rundir, top, extra=()):
    binary = os.path.join(rundir, os.path.splitext(os.path.basename(top))[0] + ".vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-c", MODEL_SOURCES, *extra, top]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def simulate(rundir, binary, plusargs, name):
    log = os.path.join(rundir, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text.upper().split("\n")[0]:
        raise SystemExit(f"model simulation {name} failed, see {log}")
    return figures_of(text, log)


def figures_of(text, source):
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise SystemExit(f"{source}: unreadable figure line {line!r}") from None
    return figures


# MODEL BENCH


def params_lines(source):
    return [f"generated by bench/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')} from {source}"]


def code_tables(dc):
    """Impedance and transition-level tables over every trim code from the driver DC bench's few codes."""
    transition = model_params.level_table({c: v[0] for c, v in dc["levels"][0].items()}, base_units())
    return model_params.impedance_table(dc["z_up"]), model_params.impedance_table(dc["z_down"]), transition


def logic_run(rundir, params, plusargs, name):
    binary = compile_model(rundir, os.path.join(ROOT, "bench", "model_tb.sv"),
                           [os.path.join(ROOT, source) for source in LOGIC_SOURCES])
    figures = simulate(rundir, binary, [f"+params={params}", f"+deemph={DEEMPH}", *plusargs], name)
    if figures.get("bench_failure"):
        raise SystemExit(f"model bench {name} failed, see {os.path.join(rundir, name + '.log')}")
    return figures


def run(rundir, vdd, cfac, cwire, on_codes=None):
    """The whole model part at one corner in rundir, which holds header.spice, cells.spice and
    .spiceinit: block benches on transistors, then dhape_ctrl on lane_model in Icarus. on_codes, if
    given, is called with zp and zn as soon as the calibration run has found them.

    Returns {"codes": {zp, zn, w0, w1, w2, deemph}, "figures": {...}, "params": parameter file,
    "steps": dumped pad level steps, "window": (start, stop) of the eye in seconds}.
    """
    import driver_dc

    cpu = {}
    figures = {}
    mark = cpu_time.own()

    # DRIVER DC
    # Leg impedances and the transition level over the trim codes first. The calibration run that
    # follows has its data path gated, so ideal de-emphasis levels serve it until every deemph code
    # is measured at the calibrated codes.
    dc = driver_dc.measure(rundir, vdd, list(DC_CODES), [0])
    z_up, z_down, transition = code_tables(dc)
    levels = model_params.deemph_tables(transition, {d: link_budget.ideal_levels(d)[1] for d in range(8)})
    cpu["driver_dc"], mark = cpu_time.own() - mark, cpu_time.own()

    # CALIBRATION
    # The data path is gated while the legs are searched, so the nominal stage figures and the
    # passive step of a 50 ohm source serve this first run; its codes set the real stage run below.
    # The logic calibrates again in the run that trains, on the run's own figures, and must find
    # the same codes.
    nominal = nominal_values()
    values = {"vdd": vdd, "clkbuf_delay": NOMINAL["clkbuf_delay"], "ser8to2_delay": NOMINAL["ser8to2_delay"],
              **{name: NOMINAL[name] for name in STAGE_SCALARS},
              "latency": nominal["latency"], "weights": nominal["weights"], "z_up": z_up, "z_down": z_down,
              "levels": levels, "step_file": "step.txt"}
    passive_step(rundir, cfac, cwire)
    params = os.path.join(rundir, "params.txt")
    model_params.write_params(params, values, params_lines(
        "its driver DC bench, nominal stage figures, a passive step and ideal levels"))
    calibration = logic_run(rundir, params, ["+cal_only"], "calibration")
    zp, zn = int(calibration["zp"]), int(calibration["zn"])
    cpu["calibration"], mark = cpu_time.own() - mark, cpu_time.own()
    if on_codes is not None:
        on_codes(zp, zn)

    # REAL STAGE RUN
    # The stage, driver and channel on transistors at the calibrated codes, beside the DC levels below.
    with ThreadPoolExecutor(max_workers=1) as pool:
        real_future = pool.submit(model_blocks.real_run, rundir, vdd, DEEMPH, zp, zn, z_up[zp], z_down[zn],
                                  STEP_LENGTH, cfac, cwire)

        # LEVELS AND THE LINK BUDGET
        # The register code and its neighbours at the calibrated codes, each side at its own. The
        # budget's eye has a single peak over the code, so the register code stands when it beats both
        # neighbours on these levels.
        code = (zp, zn)
        neighbours = [d for d in (DEEMPH - 1, DEEMPH, DEEMPH + 1) if 0 < d <= 7]
        measured = driver_dc.measure(rundir, vdd, [code], neighbours)["levels"]
        measured = {d: measured[d][code] for d in neighbours}
        measured[0] = (measured[DEEMPH][0], measured[DEEMPH][0])
        levels = model_params.deemph_tables(transition, {d: v[1] / v[0] for d, v in measured.items()})
        values["levels"] = levels
        with open(os.path.join(rundir, "levels.txt"), "w") as handle:
            handle.write(f"# deemph transition_v steady_v, driver DC bench at trim codes {zp}/{zn}\n")
            handle.writelines(f"{d} {v[0]:.6f} {v[1]:.6f}\n" for d, v in sorted(measured.items()))
        _, _, pulse_time, pulse = link_budget.channel_response(rundir)
        figures["budget_deemph"], _ = link_budget.choose_deemph(link_budget.cursors(pulse_time, pulse), measured)
        figures["z_up_ohm"] = z_up[zp]
        figures["z_down_ohm"] = z_down[zn]
        figures["level_transition_mv"] = 1e3 * measured[DEEMPH][0]
        figures["level_steady_mv"] = 1e3 * measured[DEEMPH][1]
        cpu["driver_levels"], mark = cpu_time.own() - mark, cpu_time.own()
        real = real_future.result()
    cpu["real_stage"] = real["seconds"]

    # STEP AND LEVELS OF THE REAL RUN
    level = 0.5 * (levels[0][0][zp] + levels[0][0][zn])
    lines = [f"generated by bench/model.py: driver edges of the real stage run at zp={zp} zn={zn} deemph={DEEMPH}, "
             "replayed into pads, channel and bench receiver"]
    model_params.write_step(os.path.join(rundir, "step.txt"), real["grid"], real["rise"], real["fall"], lines)
    figures.update(real["figures"])
    figures["window_transition_mv"] = 1e3 * real["transition"]
    figures["window_steady_mv"] = 1e3 * real["steady"]
    figures["window_crossing_spread_ps"] = 1e12 * real["spread"]
    # LEVEL CHECK
    # The run holds the steady level at the end of every run of equal bits, but never the transition
    # level, since post's edge follows each main edge one UI later and the driver takes about 50 ps to
    # half its swing. So the steady level of the pads' Thevenin source is held against the DC bench's at
    # the same codes. The transition level is printed beside it, and has no limit.
    figures["source_transition_mv"] = 1e3 * real["source_transition"]
    figures["source_steady_mv"] = 1e3 * real["source_steady"]
    figures["steady_level_error_pct"] = 100 * (real["source_steady"] / measured[DEEMPH][1] - 1)
    levels[DEEMPH] = ([v * real["transition"] / level for v in transition],
                      [v * real["steady"] / level for v in transition])
    stage = real["stage"]
    cpu["real_figures"], mark = cpu_time.own() - mark, cpu_time.own()

    figures["pe_additivity_ps"] = stage["additivity"] * 1e12
    figures["pe_post_skew_ps"] = stage["post_skew"] * 1e12
    figures["pe_latency_spread_ps"] = (max(stage["latency"].values()) - min(stage["latency"].values())) * 1e12
    figures["pe_phase_offset_ps"] = stage["phase_offset"] * 1e12
    figures["pe_post_rise_offset_ps"] = stage["post_rise_offset"] * 1e12
    figures["pe_post_fall_offset_ps"] = stage["post_fall_offset"] * 1e12
    figures["pe_post_hold_rise_ps"] = stage["post_hold_rise"] * 1e12
    figures["pe_post_hold_fall_ps"] = stage["post_hold_fall"] * 1e12
    figures["pe_post_same_shift_ps"] = stage["post_same_shift"] * 1e12
    values.update({name: stage[name] for name in STAGE_SCALARS}, latency=stage["latency"], weights=stage["weights"])
    model_params.write_params(params, values, params_lines("its block benches"))

    # LOGIC ON THE MODEL
    steps = os.path.join(rundir, "steps.txt")
    result = logic_run(rundir, params, [f"+steps={steps}", f"+figure_words={FIGURE_WORDS}"], "model")
    if (int(result["zp"]), int(result["zn"])) != (zp, zn):
        raise SystemExit(f"calibration found {result['zp']:.0f}/{result['zn']:.0f}, the step was run at {zp}/{zn}")
    cpu["icarus"], mark = cpu_time.own() - mark, cpu_time.own()

    # EYE CHECK AND ERROR RATE
    window = (result["window_start_s"], result["window_stop_s"])
    far = model_eye.rebuild(steps, os.path.join(rundir, "step.txt"), UI, *window)
    check_eye(result["eye_width_ui"], far.eye.width_ui)
    figures["decision_errors"] = int(np.sum(far.sent(far.centres) != far.decisions))
    ber, _ = link_budget.error_rate(far.time, far.value, UI, *window, sent=far.sent)

    codes_found = {name: int(result[name]) for name in ("zp", "zn", "w0", "w1", "w2", "deemph")}
    figures.update({
        "eye_width_ui": result["eye_width_ui"],
        "eye_height_mv": result["eye_height_mv"],
        "ddj_pp_ps": result["ddj_pp_ps"],
        "eye_width_rebuilt_ui": far.eye.width_ui,
        "wake_cycles": result["wake_cycles"],
        "ber_log10": ber,
        "rj_ps": link_budget.RJ * 1e12,
        "noise_mv": link_budget.NOISE * 1e3,
        "bits": result["bits"],
        "errors": result["errors"],
        **codes_found,
    })
    figures.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    return {"codes": codes_found, "figures": figures, "params": params, "steps": steps, "window": window}


# PART OF A BENCH


def part(rundir, vdd, cfac, cwire, on_codes=None):
    """run()'s result for a bench in rundir, made in the folder model_part of rundir with the bench's
    own header and cells. Adds "folder" and "cpu_s", the part's CPU including its real stage run."""
    folder = os.path.join(rundir, PART_FOLDER)
    os.makedirs(folder, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copyfile(os.path.join(rundir, name), os.path.join(folder, name))
    rundir_setup.write_init(folder)
    mark = cpu_time.own()
    result = run(folder, vdd, cfac, cwire, on_codes)
    # the real stage run is reaped apart from own()
    result["cpu_s"] = cpu_time.own() - mark + result["figures"]["cpu_real_stage_s"]
    result["folder"] = folder
    print(f"model part: made in {folder} ({result['cpu_s']:.1f} CPU s)", flush=True)
    return result


def part_checks(figures):
    """The part's check figures among figures; a check that was not made has none."""
    return {name: figures[name] for name in PART_CHECKS if name in figures}


def check_eye(receiver_ui, rebuilt_ui):
    """Stop the bench when the receiver's eye width misses the one rebuilt from the dumped steps.

    The receiver re-centres on each eight-word window and the rebuilt eye is taken over the whole
    window, so on an eye closed below every row they part without changing a verdict; there both are
    printed and the bench goes on."""
    apart = abs(rebuilt_ui - receiver_ui) > EYE_CHECK_UI
    if apart and max(rebuilt_ui, receiver_ui) >= EYE_ROW_UI:
        raise SystemExit(f"receiver eye {receiver_ui:.4f} UI against {rebuilt_ui:.4f} UI rebuilt")


def main():
    parser = argparse.ArgumentParser(description="Lane model with its parameters from block benches at the corner")
    parser.add_argument("--nominal", metavar="DIR", help="write nominal parameter and step files into DIR only")
    args = parser.parse_args()
    if args.nominal:
        before = cpu_time.total()
        path = nominal(os.path.abspath(args.nominal))
        print(f"params = {path}")
        print(f"cpu_s = {cpu_time.total() - before:.1f}")
        return
    rundir = os.environ["SIGNOFF_DIR"]
    rundir_setup.prepare(rundir)
    before = cpu_time.total()
    try:
        result = part(rundir, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_CFAC"]),
                      float(os.environ["SIGNOFF_CWIRE"]))
    except BaseException:
        # a run that stops still reports what it cost, so the CPU table has every run
        print(f"cpu_s = {cpu_time.total() - before:.1f}", flush=True)
        raise
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_model_s = {result['cpu_s']:.1f}")
    print(f"cpu_s = {cpu_time.total() - before:.1f}")


if __name__ == "__main__":
    main()
