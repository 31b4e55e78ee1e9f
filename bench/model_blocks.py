import os
import subprocess

import numpy as np

import code_nets
from dhape import channel as channel_check
from dhape import cpu_time
from dhape import cursors, measure, model_params, prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = model_params.UI
PERIOD = 2 * UI
RAMP = 20e-12               # 0 to 100%, so 12 ps from 20 to 80%
PASSIVE_MAX_STEP = 2e-12
RX_PAD = 150e-15            # bench receiver, nominal at every corner
RX_OHMS = 100.0
PAD = 150e-15               # driver pad before cfac
CHANNEL = os.path.join(ROOT, "channel", channel_check.OURS[channel_check.DEFAULT][0])  # unless a bench names another

# A trapezoid of time for B sources, pulse(0 1 delay rise fall width period) without its breakpoints
TRAPEZOID = (".func trapezoid(t, delay, rise, fall, width, period) {u(t - delay)*max(0, min(1, min("
             "(t - delay - period*floor((t - delay)/period))/rise, "
             "(rise + width + fall - (t - delay - period*floor((t - delay)/period)))/fall)))}")

# PASSIVE CHANNEL RUN


def _volts(points):
    return " ".join(f"{t * 1e12:.4f}p {v:.9e}" for t, v in points)


def passive_run(rundir, name, source_p, source_n, ohms_p, ohms_n, stop, cfac=1.0, cwire=0.15e-15, channel=CHANNEL):
    """Far-end differential voltage of pads, channel and bench receiver driven from two Thevenin
    sources (lists of time, volts) behind ohms_p and ohms_n, starting at rest. channel is the
    netlist of the channel."""
    deck = os.path.join(rundir, f"{name}.sp")
    table = os.path.join(rundir, f"{name}.txt")
    lines = [f"passive {name}: Thevenin sources into pads, channel and bench receiver",
             f".param cfac={cfac} cwire={cwire}",
             f".include {channel}",
             f"Vp srcp 0 pwl({_volts(source_p)})",
             f"Vn srcn 0 pwl({_volts(source_n)})",
             f"Rp srcp padp {ohms_p:.6g}",
             f"Rn srcn padn {ohms_n:.6g}",
             f"Cpadp padp 0 {PAD * cfac:.6g}",
             f"Cpadn padn 0 {PAD * cfac:.6g}",
             "Cw_padp padp 0 {cwire*cfac}",
             "Cw_padn padn 0 {cwire*cfac}",
             "Xch padp padn rxp rxn channel",
             f"Rterm rxp rxn {RX_OHMS:g}",
             f"Crxp rxp 0 {RX_PAD:g}",
             f"Crxn rxn 0 {RX_PAD:g}",
             f".tran 1p {stop * 1e12:.1f}p 0 {PASSIVE_MAX_STEP * 1e12:g}p uic",
             ".control", "set wr_vecnames", "set wr_singlescale", "run",
             "let vfar = v(rxp) - v(rxn)", f"wrdata {name}.txt vfar", ".endc", ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if os.path.exists(table):
        os.remove(table)
    log = ngspice(rundir, f"{name}.sp")
    time, (far,) = channel_check.read_table(table, ["vfar"])
    if time[-1] < 0.999 * stop:
        raise SystemExit(f"{name}: ngspice stopped at {time[-1]:.4g} s, see {log}")
    return time, far


# A singular matrix in the operating point of the driver is a warning that gmin stepping then
# resolves; a run that does not recover ends in one of the other lines.
FAILURES = ("error", "abort", "interrupted", "timestep too small", "iteration limit", "not converge")


def log_problems(text):
    """Lines of an ngspice log that show a failed run, which can still exit 0."""
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in FAILURES)]


def ngspice(rundir, deck):
    log = os.path.join(rundir, os.path.splitext(deck)[0] + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
    check_run(deck, log, result.returncode)
    return log


def ngspice_aside(rundir, deck):
    """ngspice for a run on a thread of its own: returns the log and the run's CPU seconds (dhape.cpu_time)."""
    log = os.path.join(rundir, os.path.splitext(deck)[0] + ".log")
    code, seconds = cpu_time.run_aside(["ngspice", "-b", deck], rundir, log)
    check_run(deck, log, code)
    return log, seconds


def check_run(deck, log, code):
    problems = log_problems(open(log).read())
    if code != 0 or problems:
        raise SystemExit(f"ngspice failed on {deck} ({'; '.join(problems[:3]) or code}), see {log}")


# 2:1 STAGE EDGES
# Each weight block starts with a rest of four equal bits, in which the weight enables change.
CLOCK_EDGE = 100e-12        # mid-rail of the first ck8 source edge
DATA_AFTER_CLOCK = 25e-12   # data change after its ck8 source edge
PIPELINE = 2                # ck8 periods from a data pair's own edge to its launching edge
WARM = "01011100"
REST = "1111"
TAIL = "111"


def _pwl(points, scale="vdd"):
    return " ".join(f"{t * 1e12:.3f}p {{{value}*{scale}}}" for t, value in points)


def _data_source(values):
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = CLOCK_EDGE + k * PERIOD + DATA_AFTER_CLOCK
            points += [(t - RAMP / 2, values[k - 1]), (t + RAMP / 2, values[k])]
    return _pwl(points)


def _launch_time(j):
    """Nominal launch edge of bit j at the ck8 source, even bits on rising and odd on falling edges."""
    return CLOCK_EDGE + (j // 2 + PIPELINE) * PERIOD + (j % 2) * UI


def pair_crossings(time, true, complement):
    """Times where a complementary pair crosses, true less complement through zero, and true's directions.

    The driver takes each tap as a pair, one rail's legs from each line, so its timing follows the
    pair's crossing rather than one line's, and the two lines of the stage can part by a few ps.
    """
    return measure.crossings(time, np.asarray(true, dtype=float) - np.asarray(complement, dtype=float), 0.0)


def stage_figures(time, ck8, main, mainb, post, postb, vdd, bits, survey, blocks):
    """Latency table and per-code weight delays from the waveforms of the stage run, each edge timed
    where its pair crosses."""
    level = vdd / 2
    clock_times, clock_directions = measure.crossings(time, ck8, level)
    rises = clock_times[(clock_directions > 0) & (clock_times > CLOCK_EDGE - UI)]
    falls = clock_times[(clock_directions < 0) & (clock_times > CLOCK_EDGE - UI)]
    stream = [int(b) for b in bits]
    need = len(stream) // 2 + PIPELINE + 1
    if rises.size < need or falls.size < need:
        raise ValueError("ck8 has fewer edges than the run needs")
    falls = np.array([falls[falls > rise][0] for rise in rises[:need]])
    launches = [rises[j // 2 + PIPELINE] if j % 2 == 0 else falls[j // 2 + PIPELINE] for j in range(len(stream))]
    times, directions = pair_crossings(time, main, mainb)
    delays = model_params.match_edges(launches, stream, times, directions, first=len(WARM))
    latency, tables, additivity, phase = model_params.stage_delays(delays, stream, survey, blocks)
    # The model's ck8 is high for exactly one UI, so the duty error of this ck8 joins the phase offset:
    # an odd bit leaves (high - UI) late against the even bit before it.
    high = float(np.mean(falls - rises[:need]))
    phase_offset = phase - (high - UI)

    # POST
    # post carries D[-1] from the same select edge. Where it leaves with a main edge, its lag behind
    # that edge is fitted by post's own direction; the largest lag either way is the skew figure.
    post_times, post_directions = pair_crossings(time, post, postb)
    post_delays = model_params.match_edges(launches[1:], stream[:-1], post_times, post_directions, first=len(WARM))
    # A post edge while main holds leaves without a main edge to follow, so it has a latency of its own
    # at zero weights. Either kind leaves about 2 ps earlier when its D[-1] equals D[-3], because post's
    # mux shares charge by its own same-phase previous bit, so that is one shift common to all four.
    zero_weights = lambda j: survey[0] <= j < survey[1] or any(start <= j < stop for start, stop, weights in blocks
                                                              if tuple(weights) == (0, 0, 0))
    rows, values, lags = [], [], []
    for i, delay in post_delays.items():
        j = i + 1
        if j >= len(stream) - 1 or i < 2:
            continue
        same = 1.0 if stream[i] == stream[i - 2] else 0.0
        if j in delays:
            lags.append(delay - delays[j])
            rows.append([1.0 - stream[i], float(stream[i]), 0.0, 0.0, same])
            values.append(delay - delays[j])
        elif stream[j] == stream[i] and zero_weights(j):
            rows.append([0.0, 0.0, 1.0 - stream[i], float(stream[i]), same])
            values.append(delay - (phase / 2 if j % 2 == 0 else -phase / 2))
    matrix = np.array(rows)
    if matrix.size == 0 or np.linalg.matrix_rank(matrix) < 5:
        raise ValueError("post edges of each kind and direction, with and without D[-1] equal to D[-3], are needed")
    fall, rise, hold_fall, hold_rise, same_shift = np.linalg.lstsq(matrix, np.array(values), rcond=None)[0]
    skew = max(abs(lag) for lag in lags)
    return {"latency": latency, "weights": tables, "additivity": additivity, "post_skew": skew,
            "post_rise_offset": float(rise), "post_fall_offset": float(fall), "post_hold_rise": float(hold_rise),
            "post_hold_fall": float(hold_fall), "post_same_shift": float(same_shift), "phase_offset": phase_offset,
            "edges": len(delays)}


# THEVENIN REPLAY


def decimate(time, value, step=2e-12):
    """Samples no closer than step, keeping the first and last, for a short PWL source."""
    kept = [0]
    for k in range(1, len(time) - 1):
        if time[k] - time[kept[-1]] >= step * (1 - 1e-9):
            kept.append(k)
    kept.append(len(time) - 1)
    return time[kept], value[kept]


# LEVEL FIT
# The model's sum of level steps on the measured input edges is fitted to a far end.
FIT_GRID = 0.5e-12
FLIGHT_MIN = 1.5e-9         # from the first input edge to the earliest far-end crossing it can cause
FLIGHT_MAX = 3.0e-9         # from the last input edge to past its far-end crossing


def level_steps(main_times, main_directions, post_times, post_directions, initial=(0, 0)):
    """Level steps of the model's driver on these input edges, as (times, transition part, steady
    part, rising).

    The pad level is +-transition when main and post differ and +-steady when they agree, so every
    step is a sum of the two. Main and post start in the initial state (low unless given), and no two
    edges meet.
    """
    events = sorted([(t, 0, d) for t, d in zip(main_times, main_directions)]
                    + [(t, 1, d) for t, d in zip(post_times, post_directions)])
    if not events:
        raise ValueError("no input edge in the window")
    state = [int(initial[0]), int(initial[1])]

    def parts(main, post):
        sign = 1.0 if main else -1.0
        return (sign, 0.0) if main != post else (0.0, sign)

    times, transition, steady, rising = [], [], [], []
    for t, line, direction in events:
        if (direction > 0) == bool(state[line]):
            raise ValueError(f"{'main' if line == 0 else 'post'} crosses twice the same way at {t:.4g} s")
        before = parts(*state)
        state[line] = 1 if direction > 0 else 0
        after = parts(*state)
        times.append(t)
        transition.append(after[0] - before[0])
        steady.append(after[1] - before[1])
        # with de-emphasis the level falls on a post edge that follows main and rises on one against it
        rising.append(direction > 0 if line == 0 else direction < 0)
    return np.array(times), np.array(transition), np.array(steady), np.array(rising)


def level_columns(time, steps, response_time, rise, fall):
    """Far end of the model's sum of steps, per volt of transition level (first column) and of
    steady level (second), from rest on time. steps is level_steps' result."""
    step_times, transition, steady, rising = steps
    time = np.asarray(time, dtype=float)
    columns = np.zeros((time.size, 2))
    for t, a, b, up in zip(step_times, transition, steady, rising):
        response = rise if up else fall
        shape = np.interp(time - t, response_time, response, left=0.0, right=response[-1])
        columns[:, 0] += a * shape
        columns[:, 1] += b * shape
    return columns


def _far_end(time, far):
    time = np.asarray(time, dtype=float)
    far = np.asarray(far, dtype=float)
    if time.shape != far.shape or time.size < 3 or not np.all(np.isfinite(far)):
        raise ValueError("far end needs one finite value a time point")
    return time, far


# A miswired post tap puts the steady level above the transition level, and the model must still
# run on it, so the search reaches past a ratio of one.
RATIOS = np.arange(-0.9, 4.0, 0.001)  # steady over transition level


def fit_crossings(time, far, start, steps, response_time, rise, fall, window, initial=-1.0):
    """Steady-to-transition level ratio at which the model's far-end crossings best follow the
    measured ones, as (ratio, spread of the crossing errors about their mean in seconds).

    far is the measured far end's change from start, its value before the window, and the model
    starts from its own steady level, low unless initial is +1. Only crossings inside window (start, stop) count, and a ratio
    whose far end crosses a different number of times there is not taken.
    """
    time, far = _far_end(time, far)
    columns = level_columns(time, steps, response_time, rise, fall)
    final = 0.5 * (rise[-1] + fall[-1])
    inside = lambda times: times[(times >= window[0]) & (times <= window[1])]
    measured, _ = measure.crossings(time, far + start, 0.0)
    measured = inside(measured)
    if measured.size < 4:
        raise ValueError(f"{measured.size} far-end crossings in the window, too few to fit")
    best = None
    for ratio in RATIOS:
        model_times, _ = measure.crossings(time, columns[:, 0] + ratio * (columns[:, 1] + initial * final), 0.0)
        model_times = inside(model_times)
        if model_times.size != measured.size:
            continue
        spread = float(np.std(model_times - measured))
        if best is None or spread < best[1]:
            best = (float(ratio), spread)
    if best is None:
        raise ValueError("no level ratio gives the measured count of far-end crossings")
    return best


def fit_scale(time, far, steps, response_time, rise, fall, ratio):
    """Transition level that best matches the far end's size with the steady level at ratio of it."""
    time, far = _far_end(time, far)
    columns = level_columns(time, steps, response_time, rise, fall)
    shape = columns[:, 0] + ratio * columns[:, 1]
    return float(shape @ far / (shape @ shape))


# REAL STAGE RUN
# One transient of the real 2:1 stage, clocked by the ck8 branch of the clock buffer, driving the coded
# driver at the register deemph into pads, channel and bench receiver. It starts from the operating
# point, so the channel's common mode is settled before the first bit. A survey at zero weights meets
# every TCK pattern both ways on both phases, then blocks step the weight enables through their codes.
# w0 codes 4 and 6 are interpolated between their neighbours, which keeps the run to 127 bits.
REAL_WARM = "01011100"
REAL_SURVEY = "001001100101011010100010110111010011000111101110000100001"
REAL_BODY = "000100101"          # after REST, edges with TCK 001, 010 and 100
REAL_W0_BODY = "0101"            # after REST, an edge with TCK 001
REAL_CODES = [((1, 1, 1), REAL_BODY), ((2, 2, 2), REAL_BODY), ((3, 3, 3), REAL_BODY), ((5, 0, 0), REAL_W0_BODY),
              ((7, 0, 0), REAL_W0_BODY)]
REAL_MAX_STEP = 2e-12
REAL_TAIL = 2.5e-9               # far-end record past the last source edge, for the last crossings


def real_bits():
    bits = REAL_WARM + REST
    survey = (len(bits), len(bits) + len(REAL_SURVEY))
    bits += REAL_SURVEY
    blocks = []
    for weights, body in REAL_CODES:
        start = len(bits)
        bits += REST + body
        blocks.append((start, len(bits), weights))
    return bits + TAIL, survey, blocks


def clock_lines():
    """ck8 and ck8b from the clock buffer's ck8 branch with its gate held open, from a 50 ohm source
    with 12 ps edges."""
    return [TRAPEZOID,
            f"Bck8 ck8_src 0 v = {{vdd}}*trapezoid(time, {(CLOCK_EDGE - RAMP / 2) * 1e12:.1f}p, 20p, 20p, 42.5p, "
            "125p)",
            "Rck8 ck8_src ck8_in 50",
            "* The branch's retiming flop and latch leave the operating point without a solution on the",
            "* run's own supply, so the branch ramps up from zero over the warm-up bits, as the lane's does.",
            "Vclk vdd_clk 0 pwl(0 0 50p {vdd})",
            "Xck ck8_in vdd_clk ck8 ck8b ck8_free vdd_clk vss clkbuf_branch",
            "Cw_ck8_in ck8_in vss {cwire*cfac}", "Cw_ck8 ck8 vss {cwire*cfac}", "Cw_ck8b ck8b vss {cwire*cfac}"]


def enable_sources(blocks):
    """PWL lines of the weight enables, each code set in the rest ahead of its block."""
    decoded = code_nets.decode([dict(deemph=0, w0=0, w1=0, w2=0, zp=75, zn=75)]
                               + [dict(deemph=0, w0=w[0], w1=w[1], w2=w[2], zp=75, zn=75) for _, _, w in blocks])
    enables = []
    for name, width in (("w0e", 7), ("w1e", 3), ("w2e", 3)):
        for unit in range(width):
            points = [(0.0, decoded[0][name][unit])]
            for (start, _, _), previous, lines in zip(blocks, decoded, decoded[1:]):
                if lines[name][unit] != previous[name][unit]:
                    # mid-rest, two bits after the previous block's last edge has left
                    t = _launch_time(start + 1) + UI / 2
                    points += [(t - RAMP / 2, previous[name][unit]), (t + RAMP / 2, lines[name][unit])]
            enables.append((f"{name}{unit}", points))
    return enables


def real_deck(bits, blocks, channel=CHANNEL):
    even = [int(b) for b in bits[0::2]]
    odd = [int(b) for b in bits[1::2]]
    enables = enable_sources(blocks)
    stop = _launch_time(len(bits)) + 2 * PERIOD
    lines = ["real 2:1 stage run of the model bench: clock branch, 2:1 stage, coded driver, pads and channel",
             ".include header.spice", ".include cells.spice",
             f".include {os.path.join(ROOT, 'spice', 'clkbuf.sp')}",
             f".include {os.path.join(ROOT, 'spice', 'ser2to1_pe.sp')}",
             f".include {os.path.join(ROOT, 'spice', 'sst_driver.sp')}",
             f".include {channel}",
             ".include real_codes.spice",
             "Vdd vddd 0 {vdd}", "Vss vss 0 0", "",
             "* CLOCK", *clock_lines(), "",
             "* DATA",
             f"Veven even_src 0 pwl({_data_source(even)})",
             f"Vodd odd_src 0 pwl({_data_source(odd)})",
             "Reven even_src even_in 50", "Rodd odd_src odd_in 50",
             "Xbeven vss vddd even_in even BUFx2_ASAP7_75t_R",
             "Xbodd vss vddd odd_in odd BUFx2_ASAP7_75t_R",
             "Cw_even_in even_in vss {cwire*cfac}", "Cw_odd_in odd_in vss {cwire*cfac}",
             "Cw_even even vss {cwire*cfac}", "Cw_odd odd vss {cwire*cfac}", "",
             "* WEIGHT ENABLES",
             *[f"V{name} {name} 0 pwl({_pwl(points)})" for name, points in enables], "",
             "* STAGE AND DRIVER",
             "Xdut even odd ck8 ck8b " + " ".join(name for name, _ in enables)
             + " main mainb post postb vddd vss ser2to1_pe",
             "Xdrv main mainb post postb drvp drvn vddd vss sst_driver_coded",
             *[f"Cw_{name} {name} vss {{cwire*cfac}}" for name in ("main", "mainb", "post", "postb")], "",
             "* PADS, CHANNEL AND BENCH RECEIVER",
             "* zero-volt sources carry the port current into pad and channel",
             "Vsensep drvp padp 0", "Vsensen drvn padn 0",
             "Xpadp padp vss pad", "Xpadn padn vss pad",
             "Cw_padp padp vss {cwire*cfac}", "Cw_padn padn vss {cwire*cfac}",
             "Xch padp padn rxp rxn channel",
             "Rterm rxp rxn 100", "Crxp rxp vss 150f", "Crxn rxn vss 150f", "",
             "* At ss the stage's latches give no operating point on their own, so the outputs are held in the",
             "* state that tt finds by itself (main and post high) while it is solved.",
             ".ic v(main)={vdd} v(mainb)=0 v(post)={vdd} v(postb)=0",
             "* With the gated clock branch the operating point failed at one corner or another under gmin and",
             "* source stepping. 1 Gohm from every node to ground, under 1 nA at vdd, solves it at tt, ss and ff.",
             ".option klu abstol=1e-10 reltol=2e-3 rshunt=1e9 itl1=300",
             f".tran 0.5p {stop * 1e12:.1f}p 0 {REAL_MAX_STEP * 1e12:g}p",
             ".control", "set wr_vecnames", "set wr_singlescale", "run",
             "let vfar = v(rxp) - v(rxn)",
             "wrdata real_stage.txt v(ck8) v(main) v(mainb) v(post) v(postb) v(padp) v(padn) i(vsensep) "
             "i(vsensen) vfar", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# DRIVER EDGES OF THE REAL RUN
# The pads' Thevenin source is fitted as a sum of one edge shape a direction of the level, scaled
# by main's and post's share of the level: main's edges step it by +-2M and post's by -+2 ratio M,
# so that the transition level is M (1 + ratio) and the steady level M (1 - ratio).
SHAPE_SPAN = (-10e-12, 200e-12)  # from the pair crossing of the line that moves; the driver takes about 50 ps
SHAPE_GRID = 1e-12
SAMPLE_GRID = 0.5e-12


def _shape_columns(samples, events, count):
    """Columns (up shape, then down shape) of each line's edges, linear between shape grid points."""
    columns = {0: np.zeros((samples.size, 2 * count)), 1: np.zeros((samples.size, 2 * count))}
    for t, line, direction in events:
        level_up = direction > 0 if line == 0 else direction < 0
        sign = 1.0 if level_up else -1.0
        base = 0 if level_up else count
        begin, end = np.searchsorted(samples, [t + SHAPE_SPAN[0], t + SHAPE_SPAN[1]])
        position = (samples[begin:end] - t - SHAPE_SPAN[0]) / SHAPE_GRID
        index = np.minimum(np.floor(position).astype(int), count - 2)
        part = position - index
        rows = np.arange(begin, end)
        columns[line][rows, base + index] += 2 * sign * (1 - part)
        columns[line][rows, base + index + 1] += 2 * sign * part
        columns[line][end:, base + count - 1] += 2 * sign
    return columns[0], columns[1]


def edge_shapes(time, source, events, ratios=(0.05, 0.95)):
    """Edge shapes of the driver's Thevenin source from a run with main and post edges.

    events are (time, line, direction) with line 0 for main and 1 for post. Returns the shape grid
    (seconds from the pair crossing), the rising and falling shapes of the level (0 before, 1 at the
    end), M (volts of source), the ratio of post's share to main's and the rms error of the fit.
    """
    time, source = _far_end(time, source)
    if not events:
        raise ValueError("no edge to fit")
    count = int(round((SHAPE_SPAN[1] - SHAPE_SPAN[0]) / SHAPE_GRID)) + 1
    first = min(t for t, _, _ in events)
    samples = np.arange(max(time[0], first + SHAPE_SPAN[0] - 20e-12), time[-1], SAMPLE_GRID)
    values = np.interp(samples, time, source)
    main, post = _shape_columns(samples, events, count)

    # normal equations, so that each ratio costs one small solve
    ones = np.ones((samples.size, 1))
    main, post = np.hstack([main, ones]), np.hstack([post, 0 * ones])
    products = (main.T @ main, main.T @ post + post.T @ main, post.T @ post)
    targets = (main.T @ values, post.T @ values)
    power = float(values @ values)

    def solve(ratio):
        normal = products[0] + ratio * products[1] + ratio ** 2 * products[2]
        target = targets[0] + ratio * targets[1]
        solution = np.linalg.solve(normal, target)
        square = power - 2 * solution @ target + solution @ normal @ solution
        return float(np.sqrt(max(square, 0.0) / samples.size)), solution

    # golden section over the ratio, whose error has one minimum
    low, high = ratios
    golden = (np.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    error_a, error_b = solve(a)[0], solve(b)[0]
    while high - low > 1e-4:
        if error_a < error_b:
            high, b, error_b = b, a, error_a
            a = high - golden * (high - low)
            error_a = solve(a)[0]
        else:
            low, a, error_a = a, b, error_b
            b = low + golden * (high - low)
            error_b = solve(b)[0]
    ratio = 0.5 * (low + high)
    error, solution = solve(ratio)
    up, down = solution[:count], solution[count:2 * count]
    if up[-1] <= 0 or down[-1] <= 0:
        raise ValueError("fitted edge shapes do not settle above zero")
    grid = SHAPE_SPAN[0] + SHAPE_GRID * np.arange(count)
    return grid, up / up[-1], down / down[-1], float(0.5 * (up[-1] + down[-1])), ratio, error


# REAL RUN FIGURES
REAL_CURSORS = (2, 3, 4, 5, 6, 7)
REAL_FLIGHT = (1.0e-9, 3.5e-9)  # ideal launch to far-end crossing


def model_edges(bits, first, rises, stage, codes):
    """Main and post edges (times, directions) that ser2to1_pe of the lane model makes of bits from
    first on, with the stage figures, ck8 rising edges (even bits launch on them, odd bits one UI
    later) and each bit's weight codes."""
    main, post = ([], []), ([], [])
    for j in range(first, len(bits)):
        even = j % 2 == 0
        launch = rises[j // 2 + PIPELINE] + (0.0 if even else UI)
        half = stage["phase_offset"] / 2 if even else -stage["phase_offset"] / 2
        if bits[j] != bits[j - 1]:
            pattern = model_params.tck(bits, j)
            delay = stage["latency"][bits[j], model_params.tck_index(pattern)] + half
            delay += sum(stage["weights"][n][codes[j][n]] for n in range(3) if pattern[n])
            main[0].append(launch + delay)
            main[1].append(1 if bits[j] else -1)
            delay += stage["post_rise_offset"] if bits[j - 1] else stage["post_fall_offset"]
        else:
            delay = (stage["post_hold_rise"] if bits[j - 1] else stage["post_hold_fall"]) + half
        if bits[j - 1] == bits[j - 3]:
            delay += stage["post_same_shift"]
        if bits[j - 1] != bits[j - 2]:
            post[0].append(launch + delay)
            post[1].append(1 if bits[j - 1] else -1)
    return tuple(np.array(v) for v in main), tuple(np.array(v) for v in post)


def far_crossings(time, far, bits, first):
    """Delay from the ideal launch of every transition from bit first on to its far-end crossing."""
    times, directions = measure.crossings(time, far, 0.0)
    launches = [_launch_time(j) for j in range(len(bits))]
    return model_params.match_edges(launches, bits, times, directions, first=first, span=REAL_FLIGHT, step=1e-12)


def unit_step(rundir, name, grid, shape, ohms, length, cfac, cwire, channel=CHANNEL):
    """Far end per volt of pad level of a Thevenin source step of this shape behind ohms on each side."""
    origin = 200e-12
    points = [(0.0, 0.0)] + [(origin + t, 0.5 * v) for t, v in zip(grid, shape)]
    stop = origin + length + 50e-12
    points.append((stop, points[-1][1]))
    far_time, far = passive_run(rundir, name, points, [(t, -v) for t, v in points], ohms, ohms, stop, cfac, cwire,
                                channel)
    # 1 V of source makes 100 / (100 + 2 ohms) V of pad level into the 100 ohm receiver
    return model_params.normalise_step(far_time, far, origin, RX_OHMS / (RX_OHMS + 2 * ohms), length)


def real_run(rundir, vdd, deemph, zp, zn, z_up, z_down, length, cfac, cwire, channel=CHANNEL):
    """The real stage run at the calibrated trim codes and register deemph, and what the model takes
    from it: stage figures, step response, the register code's levels and the cursor check, all on
    the channel netlist given."""
    bits, survey, blocks = real_bits()
    stream = [int(b) for b in bits]
    with open(os.path.join(rundir, "real_codes.spice"), "w") as handle:
        handle.write(code_nets.wrappers(deemph=deemph, w0=0, w1=0, w2=0, zp=zp, zn=zn,
                                         cells=os.path.join(rundir, "cells.spice")))
    deck, stop = real_deck(bits, blocks, channel)
    with open(os.path.join(rundir, "real_stage.sp"), "w") as handle:
        handle.write(deck)
    table = os.path.join(rundir, "real_stage.txt")
    if os.path.exists(table):
        os.remove(table)
    log, seconds = ngspice_aside(rundir, "real_stage.sp")
    time, (ck8, main, mainb, post, postb, padp, padn, current_p, current_n, far_run) = channel_check.read_table(
        table, ["v(ck8)", "v(main)", "v(mainb)", "v(post)", "v(postb)", "v(padp)", "v(padn)", "i(vsensep)",
                "i(vsensen)", "vfar"])
    if time[-1] < 0.999 * stop:
        raise SystemExit(f"real stage run stopped at {time[-1]:.4g} s, see {log}")
    try:
        stage = stage_figures(time, ck8, main, mainb, post, postb, vdd, bits, survey, blocks)
    except ValueError as error:
        raise SystemExit(f"real stage run: {error}, see {log}") from None
    figures = {}

    # DRIVER EDGES AND STEP
    ohms = 0.5 * (z_up + z_down)
    source = model_params.thevenin(padp, current_p, ohms) - model_params.thevenin(padn, current_n, ohms)
    main_times, main_directions = pair_crossings(time, main, mainb)
    post_times, post_directions = pair_crossings(time, post, postb)
    events = [(t, 0, d) for t, d in zip(main_times, main_directions)]
    events += [(t, 1, d) for t, d in zip(post_times, post_directions)]
    grid, up, down, size, source_ratio, shape_error = edge_shapes(time, source, events)
    step_time, rise = unit_step(rundir, "real_step_rise", grid, up, ohms, length, cfac, cwire, channel)
    _, fall = unit_step(rundir, "real_step_fall", grid, down, ohms, length, cfac, cwire, channel)
    figures["step_final_mismatch_pct"] = 100 * (rise[-1] / fall[-1] - 1)
    rise, fall = model_params.common_final(rise, fall)
    figures["source_level_ratio"] = (1 - source_ratio) / (1 + source_ratio)
    source_transition = size * (1 + source_ratio) * RX_OHMS / (RX_OHMS + 2 * ohms)
    source_steady = size * (1 - source_ratio) * RX_OHMS / (RX_OHMS + 2 * ohms)
    figures["source_fit_rms_mv"] = 1e3 * shape_error

    # FAR END
    # The pads' Thevenin change from the operating point is replayed into pads, channel and receiver,
    # which carries the far end past the run's end and is checked against the run's own far end.
    replay_stop = time[-1] + REAL_TAIL
    replay = []
    for pad, current in ((padp, current_p), (padn, current_n)):
        change = model_params.thevenin(pad, current, ohms)
        points = list(zip(*decimate(time, change - change[0])))
        replay.append(points + [(replay_stop, points[-1][1])])
    far_time, far = passive_run(rundir, "real_far", *replay, ohms, ohms, replay_stop, cfac, cwire, channel)
    far = far + far_run[0]
    figures["replay_error_mv"] = 1e3 * float(np.max(np.abs(np.interp(time, far_time, far) - far_run)))

    # LEVELS
    initial = (int(main[0] > mainb[0]), int(post[0] > postb[0]))
    if initial[0] != initial[1]:
        raise SystemExit(f"real stage run starts with main and post apart, see {log}")
    steps = level_steps(main_times, main_directions, post_times, post_directions, initial)
    fit_time = np.arange(0.0, replay_stop, FIT_GRID)
    fit_far = np.interp(fit_time, far_time, far)
    window = (main_times[0] + FLIGHT_MIN, main_times[-1] + FLIGHT_MAX)
    sign = 1.0 if initial[0] else -1.0
    ratio, spread = fit_crossings(fit_time, fit_far - far_run[0], far_run[0], steps, step_time, rise, fall, window,
                                  sign)
    transition = fit_scale(fit_time, fit_far - far_run[0], steps, step_time, rise, fall, ratio)
    steady = ratio * transition

    # CURSORS
    # The model's far end is rebuilt on the same bits from the figures above, and both are fitted on
    # the crossings of the zero-weight survey with the same regressors.
    first = len(REAL_WARM)
    rises = measure.crossings(time, ck8, vdd / 2)
    rises = rises[0][(rises[1] > 0) & (rises[0] > CLOCK_EDGE - UI)]
    codes = [next((tuple(w) for start, end, w in blocks if start <= j < end), (0, 0, 0)) for j in range(len(bits))]
    # The edges ahead of bit first are the run's own, so both far ends carry the same start-up tail.
    (model_main, model_main_dir), (model_post, model_post_dir) = model_edges(stream, first, rises, stage, codes)
    early = rises[first // 2 + PIPELINE] + (first % 2) * UI + min(stage["latency"].values()) - UI / 2
    model_main = np.concatenate([main_times[main_times < early], model_main])
    model_main_dir = np.concatenate([main_directions[main_times < early], model_main_dir])
    model_post = np.concatenate([post_times[post_times < early], model_post])
    model_post_dir = np.concatenate([post_directions[post_times < early], model_post_dir])
    model_steps = level_steps(model_main, model_main_dir, model_post, model_post_dir, initial)
    columns = level_columns(fit_time, model_steps, step_time, rise, fall)
    final = 0.5 * (rise[-1] + fall[-1])
    model_far = transition * columns[:, 0] + steady * (columns[:, 1] + sign * final)
    # A far end without a clean crossing on every transition (a post tap wired to main closes it) has
    # no cursors to compare. The check then prints why and gives no figure, so its row fails, and the
    # part goes on to the model's eye.
    figures.update(cursor_figures(fit_time, fit_far, model_far, stream, first, survey))
    return {"stage": stage, "grid": step_time, "rise": rise, "fall": fall, "transition": transition,
            "steady": steady, "spread": spread, "source_transition": source_transition,
            "source_steady": source_steady, "figures": figures, "seconds": seconds}


def cursor_figures(time, real_far, model_far, bits, first, survey):
    """Cursors 2 to 5, direction and parity of both far ends on the survey's crossings, and their
    largest cursor difference as model_cursor_error_ps; no figure when a far end misses a crossing."""
    fits = {}
    for name, values in (("real", real_far), ("model", model_far)):
        try:
            delays = far_crossings(time, values, bits, first)
        except ValueError as error:
            print(f"cursor check not made: far end of the {name} run: {error}", flush=True)
            return {}
        chosen = sorted(j for j in delays if survey[0] <= j < survey[1])
        fits[name] = cursors.cursor_fit(bits, chosen, [delays[j] for j in chosen], REAL_CURSORS)
    figures = {}
    for name, fit in fits.items():
        for k in (2, 3, 4, 5):
            figures[f"cursor{k}_{name}_ps"] = 1e12 * fit["cursors"][k]
        figures[f"cursor_direction_{name}_ps"] = 1e12 * fit["direction"]
        figures[f"cursor_parity_{name}_ps"] = 1e12 * fit["parity"]
    figures["model_cursor_error_ps"] = 1e12 * max(abs(fits["model"]["cursors"][k] - fits["real"]["cursors"][k])
                                                 for k in (2, 3, 4, 5))
    return figures
