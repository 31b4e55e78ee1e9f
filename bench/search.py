#!/usr/bin/env python3
import os
import sys

# one BLAS thread, as in the model bench, set before numpy is first imported
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "bench"), os.path.join(ROOT, "model")]

import link_budget  # noqa: E402
import model  # noqa: E402
from dhape import cpu_time  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

SEARCH_TB = os.path.join(ROOT, "bench", "model_search_tb.sv")
LOGIC_SOURCES = model.LOGIC_SOURCES
STATE_RUN = 4
SEARCH_LIMIT = 40000        # word clocks, above 56 trials of 6W + L + S, the longest a trial may wait
TRAIN_LIMIT = 3000          # word clocks, as the model bench allows calibration and training
REPORTS = 4                 # far-end reports averaged for the margin of the codes in use
MARGIN_UNIT = 256           # the report counts 1/256 UI


def channel_name():
    """The channel of the run, from the sign-off parameter channel_db, its nominal loss (ours unless set)."""
    loss = os.environ.get("SIGNOFF_CHANNEL_DB")
    name = link_budget.DEFAULT_CHANNEL if loss is None else link_budget.channel_by_loss(loss)
    link_budget.channel_file(name)
    return name


def logic_run(folder, params, deemph, search, name):
    binary = model.compile_model(folder, SEARCH_TB, [os.path.join(ROOT, source) for source in LOGIC_SOURCES])
    plusargs = [f"+params={params}", f"+deemph={deemph}", f"+search={int(search)}",
                f"+limit={SEARCH_LIMIT if search else TRAIN_LIMIT}", f"+reports={REPORTS}"]
    figures = model.simulate(folder, binary, plusargs, name)
    if figures.get("bench_failure"):
        raise SystemExit(f"search bench {name} failed, see {os.path.join(folder, name + '.log')}")
    return figures


def margin_ui(figures):
    """Mean far-end report of a run in UI; None when the run did not reach RUN with every report valid."""
    if figures.get("state") != STATE_RUN or "margin_mean" not in figures:
        return None
    return figures["margin_mean"] / MARGIN_UNIT


def search_figures(searched, trained, budget_code, budgeted):
    """Figures of a search against training at the register code and at the link budget's code.

    searched, trained and budgeted are the logic runs' figures (budgeted may be trained itself). A
    margin that a run could not give is left out, and so is any difference that needs it. The word
    clocks of a search are given only for one that ended in RUN with a kept pair."""
    figures = {
        "search_state": searched["state"],
        "found_valid": searched["found_valid"],
        "bc_timeout": searched["bc_timeout"],
        "bc_frame_errors": searched["bc_frame_errors"],
        "found_deemph": searched["found_deemph"],
        "found_w0": searched["w0"],
        "found_w1": searched["w1"],
        "found_w2": searched["w2"],
        "register_deemph": trained["register_deemph"],
        "register_w0": trained["w0"],
        "register_w1": trained["w1"],
        "register_w2": trained["w2"],
        "budget_deemph": budget_code,
        "budget_w0": budgeted["w0"],
        "budget_w1": budgeted["w1"],
        "budget_w2": budgeted["w2"],
    }
    if searched["state"] == STATE_RUN and searched["found_valid"] == 1:
        figures["search_cycles"] = searched["search_cycles"]
    found, register, budget = margin_ui(searched), margin_ui(trained), margin_ui(budgeted)
    if found is not None:
        figures["search_margin_ui"] = found
    if register is not None:
        figures["register_margin_ui"] = register
    if budget is not None:
        figures["budget_margin_ui"] = budget
    if found is not None and register is not None:
        figures["search_gain_ui"] = found - register
    if found is not None and budget is not None:
        figures["search_gain_over_budget_ui"] = found - budget
    return figures


def search(rundir, vdd, cfac, cwire, channel):
    """The model part on the channel at this corner, a SEARCH on it, and training at the register code
    and at the link budget's code on the same parameters. Returns the figures and the part."""
    netlist = link_budget.channel_file(channel)
    found = model.part(rundir, vdd, cfac, cwire, channel=netlist, search=True)
    folder, params = found["folder"], found["search_params"]
    mark = cpu_time.own()

    # SEARCH AND TRAINING
    searched = logic_run(folder, params, model.DEEMPH, True, "search")
    trained = logic_run(folder, params, model.DEEMPH, False, "train_register")
    budget_code = int(found["figures"]["budget_deemph_search"])
    budgeted = trained if budget_code == model.DEEMPH else logic_run(folder, params, budget_code, False,
                                                                      "train_budget")

    figures = search_figures(searched, trained, budget_code, budgeted)
    figures["zp"] = found["codes"]["zp"]
    figures["zn"] = found["codes"]["zn"]
    figures["budget_loss_db_8g"] = found["figures"]["budget_loss_db_8g"]
    figures.update(model.part_checks(found["figures"]))
    figures["cpu_model_s"] = found["cpu_s"]
    figures["cpu_search_s"] = cpu_time.own() - mark
    return figures, found, searched


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    rundir_setup.prepare(rundir)
    before = cpu_time.total()
    try:
        channel = channel_name()
        print(f"channel: {channel} ({link_budget.channel_file(channel)})", flush=True)
        figures, _, _ = search(rundir, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_CFAC"]),
                               float(os.environ["SIGNOFF_CWIRE"]), channel)
    except BaseException:
        # a run that stops still reports what it cost, so the CPU table has every run
        print(f"cpu_s = {cpu_time.total() - before:.1f}", flush=True)
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_time.total() - before:.1f}")


if __name__ == "__main__":
    main()
