#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import code_nets  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402
from pe2to1 import LATENCY, PERIOD, T_SOURCE, pwl  # noqa: E402
from pe2to1_measure import (EDGE_KINDS, TOPS, UI, alternation_delta, best_offset, crossings, edge_delays,  # noqa: E402
                            line_shifts, seed_extremes, tck, weight_figures)

DECK_SEED = 7               # .options seed of the drawing deck
SEEDS = 8                   # stage instances in that deck, each its own mismatch draw
SEEDS_PER_DECK = 2          # seeds of a step deck, each holding its instance's draws
SIGMA_VT = 0.01             # delvtrand sigma, V
WORKERS = 3                 # decks at once, each in its own folder with one ngspice thread
ZERO, FULL = (0, 0, 0), TOPS

# BIT PATTERNS
# The warm-up enables every unit once (even TCK 111 at bit 8, odd at bit 13) and ends on the last
# eight bits of a step block, so the first block has the same history as the others.
WARM = "00001110111101"
# The step decks leave out the four leading zeros, which moved no step by more than 1 fs.
STEP_WARM = WARM[4:]
STEP_BLOCK = "0000100001011110111101"  # TCK 111 and TCK 000 edges, both lines, both directions
TAIL = "00"
# Every odd transition has TCK 000, so the odd line never loads while the codes alternate.
ALTERNATION = "00000" + "10" + "0110" * 3 + "0" + "11111" + "01" + "1001" * 3 + "1"
ALTERNATION_TAIL = "11"

# CODES
# Codes only fall within a deck and no unit rests longer than one block, because the load of a
# disabled unit floats and leaks away from its idle level.
STEP_GROUPS = ([(7, 0, 0), (6, 0, 0), (5, 0, 0), (4, 0, 0), (3, 0, 0), (2, 0, 0), (1, 0, 0), ZERO],
               [FULL, (0, 3, 0), (0, 0, 3), (0, 2, 0), (0, 0, 2), (0, 1, 0), (0, 0, 1)])
CODE_SHIFT = -UI / 2 - 5e-12  # code lines reach the stage in the middle of the even line's idle half
MISMATCH_CELLS = ("inv", "pe_aoi22", "pe_cmux", "pe_ff", "pe_latch", "pe_nand2", "pe_nor2", "pe_unitn", "pe_unitp")
WEIGHT_LINES = [f"w{n}e{k}" for n, top in enumerate((7, 3, 3)) for k in range(top)]
LOADED = ("main", "mainb", "post", "postb")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RUN FOLDER
def leaf_cells(netlist_path):
    """Lines of each mismatch cell in the netlist, by name."""
    cells = {}
    for path in code_nets.included(netlist_path):
        name = None
        for line in open(path):
            words = line.split()
            if words[:1] == [".subckt"]:
                name = words[1]
            if name in MISMATCH_CELLS:
                cells.setdefault(name, []).append(line.rstrip("\n"))
            if words[:1] == [".ends"]:
                name = None
    missing = set(MISMATCH_CELLS) - set(cells)
    if missing:
        raise SystemExit(f"cells missing from the netlist: {', '.join(sorted(missing))}")
    return cells


def is_device(line):
    return line.startswith(("N", "n"))


def device_names(cells):
    return {name: [line.split()[0].lower() for line in lines if is_device(line)] for name, lines in cells.items()}


def stage_lines(name, suffix, cell_parameters=lambda instance, cell: ""):
    """ser2to1_pe renamed, its mismatch cells taken from their copies named with suffix."""
    text = []
    for line in open(os.path.join(ROOT, "spice", "ser2to1_pe.sp")):
        line = line.rstrip("\n")
        words = line.split(" $ ")[0].split()
        if words[:1] == [".subckt"]:
            line = line.replace(".subckt ser2to1_pe ", f".subckt {name} ", 1)
        elif words and words[0][0] in "xX":
            cell = [k for k, word in enumerate(words) if "=" not in word][-1]
            if words[cell] in MISMATCH_CELLS:
                extra = cell_parameters(words[0].lower(), words[cell])
                words[cell] += suffix
                line = " ".join(words + ([extra] if extra else []))
        text.append(line)
    return text


def mismatch_copies(netlist_path):
    """Copies of the stage's leaf cells and of ser2to1_pe, renamed, with delvtrand drawn on every device."""
    text = []
    for name, lines in leaf_cells(netlist_path).items():
        for line in lines:
            if line.startswith(".subckt"):
                line = line.replace(f".subckt {name} ", f".subckt {name}_mismatch ", 1)
            elif is_device(line):
                line += f" delvtrand={{agauss(0,{SIGMA_VT},1)}}"
            text.append(line)
    return "\n".join(text + stage_lines("ser2to1_pe_mismatch", "_mismatch")) + "\n"


def fixed_copies(netlist_path):
    """Copies of the stage's leaf cells, renamed, whose devices take delvtrand from a parameter each."""
    text = []
    for name, lines in leaf_cells(netlist_path).items():
        devices = device_names({name: lines})[name]
        for line in lines:
            if line.startswith(".subckt"):
                line = line.replace(f".subckt {name} ", f".subckt {name}_fixed ", 1)
                line += "".join(f" dv_{device}=0" for device in devices)
            elif is_device(line):
                line += f" delvtrand={{dv_{line.split()[0].lower()}}}"
            text.append(line)
    return "\n".join(text) + "\n"


def read_draws(listing):
    """delvtrand of every stage device in an expanded listing, as {instance: {(cell instance, device): text}}."""
    draws = {}
    for line in listing.splitlines():
        found = re.match(r"\s*\d+ : n\.xs(\d+)\.xdut\.(\S+)\.(\S+) .*delvtrand=\s*(\S+)", line)
        if found:
            value = found.group(4)
            if not np.isfinite(float(value)):
                raise SystemExit(f"delvtrand not finite: {line.strip()}")
            draws.setdefault(int(found.group(1)), {})[(found.group(2), found.group(3))] = value
    return draws


def seed_stage(seed, draws, devices):
    """ser2to1_pe as ser2to1_pe_seed<seed>, every device holding its drawn delvtrand."""
    used = set()

    def values(instance, cell):
        keys = [(instance, device) for device in devices[cell]]
        missing = [key for key in keys if key not in draws]
        if missing:
            raise SystemExit(f"seed {seed}: no draw for {', '.join('.'.join(key) for key in missing)}")
        used.update(keys)
        return " ".join(f"dv_{device}={draws[instance, device]}" for device in devices[cell])

    text = stage_lines(f"ser2to1_pe_seed{seed}", "_fixed", values)
    if used != set(draws):
        raise SystemExit(f"seed {seed}: draws for devices not in the stage")
    return "\n".join(text) + "\n"


def slice_subckt(stage):
    """Bench clocks and data through 50 ohm, the stage, and the driver's input stage on each output."""
    lines = [f".subckt pw_slice_{stage} ck8_src ck8b_src even_src odd_src {' '.join(WEIGHT_LINES)} ck8 main vdd vss",
             "Rck8 ck8_src ck8_in 50",
             "Rck8b ck8b_src ck8b_in 50",
             "xck8a ck8_in ck8_mid vdd vss inv np=3 nn=2",
             "xck8b ck8_mid ck8 vdd vss inv np=8 nn=6",
             "xck8ba ck8b_in ck8b_mid vdd vss inv np=3 nn=2",
             "xck8bb ck8b_mid ck8b vdd vss inv np=8 nn=6",
             "Reven even_src even_in 50",
             "Rodd odd_src odd_in 50",
             "xbeven vss vdd even_in even BUFx2_ASAP7_75t_R",
             "xbodd vss vdd odd_in odd BUFx2_ASAP7_75t_R",
             f"xdut even odd ck8 ck8b {' '.join(WEIGHT_LINES)} main mainb post postb vdd vss {stage}"]
    for net in LOADED:
        lines += [f"xin{net} {net} g{net} vdd vss inv np=14 nn=12",
                  f"xseg{net} g{net} s{net} vdd vss inv np=80 nn=64",
                  f"Cw_g{net} g{net} vss {{cwire*cfac}}",
                  f"Cw_s{net} s{net} vss {{16*cwire*cfac}}"]
    for net in ("ck8_in", "ck8_mid", "ck8", "ck8b_in", "ck8b_mid", "ck8b", "even_in", "odd_in", "even", "odd",
                *LOADED):
        lines.append(f"Cw_{net} {net} vss {{cwire*cfac}}")
    return "\n".join(lines + [".ends"]) + "\n"


def prepare(rundir, seeds=(), draws=None):
    """Levels with the nominal stage and, without seeds, the drawing copy, else each seed's stage holding its draws."""
    rundir_setup.prepare(rundir)
    netlist = os.environ["SIGNOFF_NETLIST"]
    if seeds:
        devices = device_names(leaf_cells(netlist))
        stages = [f"ser2to1_pe_seed{seed}" for seed in seeds]
        text = fixed_copies(netlist) + "".join(seed_stage(seed, draws[seed], devices) for seed in seeds)
    else:
        stages, text = ["ser2to1_pe_mismatch"], mismatch_copies(netlist)
    with open(os.path.join(rundir, "stage_mismatch.spice"), "w") as handle:
        handle.write(text)
    with open(os.path.join(rundir, "levels.spice"), "w") as handle:
        handle.write(f'.include "{os.path.join(ROOT, "spice", "ser2to1_pe.sp")}"\n')
        handle.write('.include "stage_mismatch.spice"\n')
        handle.write(slice_subckt("ser2to1_pe") + "".join(slice_subckt(stage) for stage in stages))
    with open(os.path.join(ROOT, "bench", "pw.sp")) as source:
        open(os.path.join(rundir, "pw.sp"), "w").write(source.read())


# DECKS
def sources(bits):
    even = [int(b) for b in bits[0::2]]
    odd = [int(b) for b in bits[1::2]]
    return (f"Veven even_src 0 pwl({pwl(even, 25e-12)})\nVodd odd_src 0 pwl({pwl(odd, 25e-12)})\n",
            T_SOURCE + (len(even) + LATENCY + 1) * PERIOD)


def periods_of(bits):
    return (len(bits) + 1) // 2 + LATENCY + 1


def line_drivers(prefix, levels):
    """Weight lines from a PWL source each, through 50 ohm and a kit buffer; levels maps a line to 0 or 1 per period."""
    lines = []
    for line, values in levels.items():
        source, driven, net = f"ws{prefix}_{line}", f"wr{prefix}_{line}", f"w{prefix}_{line}"
        lines += [f"Vw{prefix}_{line} {source} 0 pwl({pwl(values, CODE_SHIFT)})",
                  f"Rw{prefix}_{line} {source} {driven} 50",
                  f"xbw{prefix}_{line} vss vdd {driven} {net} BUFx2_ASAP7_75t_R",
                  f"Cw_{driven} {driven} vss {{cwire*cfac}}",
                  f"Cw_{net} {net} vss {{cwire*cfac}}"]
    return lines, [f"w{prefix}_{line}" for line in levels]


def write_deck(rundir, bits, instances, seed, timestep, drivers=(), run=True):
    """instances: list of (stage, weight nets); the first seed option read wins, so it goes ahead of the header.

    Drivers follow the stages, so the mismatch draws of the stages do not depend on them. Every deck
    writes its expanded netlist; without run it stops there.
    """
    pattern, stop = sources(bits)
    body = [pattern]
    for i, (stage, nets) in enumerate(instances):
        body.append(f"xs{i} ck8_src ck8b_src even_src odd_src {' '.join(nets)} ck8_{i} main_{i} vdd vss "
                    f"pw_slice_{stage}")
        body.append(f"Cw_ck8_{i} ck8_{i} vss {{cwire*cfac}}")
    body += drivers
    with open(os.path.join(rundir, "instances.spice"), "w") as handle:
        handle.write("\n".join(body) + "\n")
    with open(os.path.join(rundir, "seed.spice"), "w") as handle:
        handle.write(f".options seed={seed}\n")
    vectors = " ".join(f"v(ck8_{i}) v(main_{i})" for i in range(len(instances)))
    with open(os.path.join(rundir, "stop.spice"), "w") as handle:
        # Loose tolerances save Newton iterations: reltol 2e-3 and vntol 10 uV about 7%, then abstol 10 nA
        # and vntol 1 mV another 8%. Each step moved a one-stage run's figures by at most 0.2%. A reltol of
        # 5e-3 moved its step_min by 3.5%.
        handle.write(".option klu abstol=1e-8 reltol=2e-3 vntol=1e-3\n")
        handle.write(f".tran {timestep * 1e12:g}p {stop * 1e12:.1f}p uic\n.control\nlisting e > expanded.txt\n")
        handle.write(f"save {vectors}\nrun\nwrdata waves.txt {vectors}\nrusage all\n" if run else "quit\n")
        handle.write(".endc\n")
    return stop


def launch(folder, tag):
    log = open(os.path.join(folder, f"ngspice_{tag}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "pw.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def run_decks(jobs, workers=WORKERS):
    """Runs each (folder, tag) deck, at most workers at once. Returns {tag: (exit code, CPU seconds)}."""
    waiting, running, done = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < workers:
            folder, tag = waiting.pop(0)
            process = launch(folder, tag)
            running[process.pid] = (process, tag)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        process, tag = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        done[tag] = (process.returncode, usage.ru_utime + usage.ru_stime)
    return done


def check_log(folder, tag, returncode):
    path = os.path.join(folder, f"ngspice_{tag}.log")
    log = open(path).read()
    for word in ("Error", "error:", "aborted", "too small", "singular"):
        if word in log:
            raise SystemExit(f"ngspice failed ({word}) in {tag}, see {path}")
    if returncode != 0:
        raise SystemExit(f"ngspice exited with {returncode} in {tag}, see {path}")
    return path


def read_waves(folder, tag, count, stop, returncode):
    path = check_log(folder, tag, returncode)
    data = np.loadtxt(os.path.join(folder, "waves.txt"))
    if returncode != 0 or data.ndim != 2 or data.shape[1] != 4 * count or data[-1, 0] < 0.999 * stop:
        raise SystemExit(f"ngspice stopped early in {tag}, see {path}")
    return data[:, 0], [(data[:, 4 * i + 1], data[:, 4 * i + 3]) for i in range(count)]


def delays_of(time, ck8, main, bits, vdd, tag, first):
    level = vdd / 2
    times, directions = crossings(time, ck8, level)
    first_rise = times[(directions == 1) & (times > T_SOURCE - UI / 2)][0]
    nominal = np.array([first_rise + (j // 2 + LATENCY) * PERIOD + (j % 2) * UI for j in range(len(bits))])
    stream = [int(b) for b in bits]
    offset, errors = best_offset(time, main, stream, nominal, level, first)
    delays, faults = edge_delays(time, main, stream, nominal, offset, level, first)
    if errors or faults:
        raise SystemExit(f"{tag}: {errors} bit errors and {faults} misplaced edges on main")
    return delays


def code_levels(codes):
    """Level (0 or 1) of each weight line for each code, from the RTL decoder."""
    decoded = code_nets.decode([dict(deemph=0, w0=c[0], w1=c[1], w2=c[2], zp=64, zn=64) for c in codes])
    return {code: [bit for name in ("w0e", "w1e", "w2e") for bit in lines[name]] for code, lines in zip(codes, decoded)}


# WEIGHT STEPS
def block_starts(count):
    return [len(STEP_WARM) + k * len(STEP_BLOCK) for k in range(count)]


def code_schedule(count):
    """Index of the step block whose code holds in each ck8 period of a run of count blocks.

    A block opens on a run of four equal bits. Its code takes over in the period after its first bit,
    where neither line launches a transition, so no load is switched during a launch.
    """
    changes = [0] + [start // 2 + 1 + LATENCY for start in block_starts(count)[1:]]
    bits = STEP_WARM + STEP_BLOCK * count + TAIL
    return [sum(m >= change for change in changes) - 1 for m in range(periods_of(bits))]


def write_steps(folder, codes, levels, timestep, seeds=()):
    """Stages running one step block at each code in turn: the given seeds, or without them the drawing deck.

    The drawing deck holds all eight seeds as copies that draw their own offsets, and only writes its
    expanded netlist, from which each seed's draws are read.
    """
    bits = STEP_WARM + STEP_BLOCK * len(codes) + TAIL
    schedule = code_schedule(len(codes))
    lines = {line: [levels[codes[k]][n] for k in schedule] for n, line in enumerate(WEIGHT_LINES)}
    drivers, nets = line_drivers("", lines)
    stages = [f"ser2to1_pe_seed{seed}" for seed in seeds] or ["ser2to1_pe_mismatch"] * SEEDS
    return write_deck(folder, bits, [(stage, nets) for stage in stages], DECK_SEED, timestep, drivers, run=bool(seeds))


def deck_seeds():
    return [list(range(first, min(first + SEEDS_PER_DECK, SEEDS + 1))) for first in range(1, SEEDS + 1, SEEDS_PER_DECK)]


def check_draws(expanded, seeds, draws):
    """The stages of a step deck, in order, must hold exactly their seeds' draws."""
    held = read_draws(expanded)
    for instance, seed in enumerate(seeds):
        got, wanted = held.get(instance, {}), draws[seed]
        if set(got) != set(wanted) or any(abs(float(got[key]) - float(wanted[key])) > 1e-15 for key in wanted):
            raise SystemExit(f"stage {instance} of the deck does not hold the draws of seed {seed}")


def block_shifts(delays, bits, codes):
    """line_shifts of each code's block in a run of step blocks."""
    shifts = {}
    for code, start in zip(codes, block_starts(len(codes))):
        inside = {j: delay for j, delay in delays.items() if start <= j < start + len(STEP_BLOCK)}
        shifts[code] = line_shifts(inside, bits, start)
    return shifts


# ALTERNATING CODES
def alternation_schedules(bits):
    """Code of each stage in each ck8 period, 1 for full and 0 for zero. Every stage runs the warm-up at full.

    The codes part one period after the warm-up, as a step block's code takes over.
    """
    periods = periods_of(bits)
    start = len(WARM) // 2 + 1 + LATENCY
    warm = [1] * start
    return {"zero": warm + [0] * (periods - start), "full": [1] * periods,
            "alternating_a": warm + [int((m - start) % 2 == 0) for m in range(start, periods)],
            "alternating_b": warm + [int((m - start) % 2 == 1) for m in range(start, periods)]}


def write_alternation(folder, timestep):
    """Constant zero, constant full, and codes alternating by period in both phases, on nominal devices.

    Every odd transition of the pattern has TCK 000, so the odd line never loads and the code may
    change while it runs. The even edges then differ from the constant runs only through the even line.
    """
    bits = WARM + ALTERNATION + ALTERNATION_TAIL
    instances, drivers = [], []
    for i, schedule in enumerate(alternation_schedules(bits).values()):
        lines, nets = line_drivers(str(i), {line: schedule for line in WEIGHT_LINES})
        drivers += lines
        instances.append(("ser2to1_pe", nets))
    return write_deck(folder, bits, instances, DECK_SEED, timestep, drivers)


def alternation_edges(bits, schedules):
    """Even edges with a nonzero TCK launched while the two alternating stages hold opposite codes."""
    stream = [int(b) for b in bits]
    split = [m for m, (a, b) in enumerate(zip(schedules["alternating_a"], schedules["alternating_b"])) if a != b]
    return [j for j in range(1, len(stream)) if j % 2 == 0 and stream[j] != stream[j - 1] and j >= 4
            and tck(stream, j) != (0, 0, 0) and j // 2 + LATENCY in split]


def alternation_worst(delays, bits, schedules):
    """Largest gap of an alternating edge from its constant-code run over both phases, and the edges compared."""
    worst, compared = 0.0, 0
    edges = alternation_edges(bits, schedules)
    for name in ("alternating_a", "alternating_b"):
        codes = {j: ("full" if schedules[name][j // 2 + LATENCY] else "zero") for j in edges}
        worst = max(worst, alternation_delta(delays[name], delays, codes))
        compared += len(codes)
    return worst, compared


def read_alternation(folder, vdd, stop, returncode):
    bits = WARM + ALTERNATION + ALTERNATION_TAIL
    schedules = alternation_schedules(bits)
    time, waves = read_waves(folder, "alternation", len(schedules), stop, returncode)
    delays = {name: delays_of(time, ck8, main, bits, vdd, f"alternation {name}", len(WARM))
              for name, (ck8, main) in zip(schedules, waves)}
    return alternation_worst(delays, bits, schedules)


def main():
    parser = argparse.ArgumentParser(description="Weight steps of the 2:1 stage over mismatch seeds, run by signoff sim")
    parser.add_argument("--timestep", type=float, default=2.0, help="largest time step, ps")
    args = parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    timestep = args.timestep * 1e-12
    figures = {}
    try:
        # MISMATCH DRAWS
        # Each seed keeps the offsets its instance draws in the eight-seed deck of its group.
        levels = code_levels([code for group in STEP_GROUPS for code in group])
        draws, jobs = {}, []
        for number, group in enumerate(STEP_GROUPS, 1):
            folder = os.path.join(rundir, f"draws_{number}")
            os.makedirs(folder, exist_ok=True)
            prepare(folder)
            write_steps(folder, group, levels, timestep)
            jobs.append((folder, f"draws_{number}"))
        for tag, (returncode, _) in run_decks(jobs).items():
            check_log(os.path.join(rundir, tag), tag, returncode)
            drawn = read_draws(open(os.path.join(rundir, tag, "expanded.txt")).read())
            if sorted(drawn) != list(range(SEEDS)) or len({frozenset(values) for values in drawn.values()}) != 1:
                raise SystemExit(f"{tag}: not every seed drew offsets for the same devices")
            draws[tag] = {instance + 1: values for instance, values in drawn.items()}

        # DECKS
        # one folder a deck, so the decks can run side by side; the longest go first
        jobs, stops, decks = [], {}, []
        for number, group in enumerate(STEP_GROUPS, 1):
            for seeds in deck_seeds():
                tag = f"steps_{number}_seeds_{seeds[0]}_{seeds[-1]}"
                folder = os.path.join(rundir, tag)
                os.makedirs(folder, exist_ok=True)
                prepare(folder, seeds, draws[f"draws_{number}"])
                stops[tag] = write_steps(folder, group, levels, timestep, seeds)
                jobs.append((folder, tag))
                decks.append((tag, number, group, seeds))
        folder = os.path.join(rundir, "alternation")
        os.makedirs(folder, exist_ok=True)
        prepare(folder)
        stops["alternation"] = write_alternation(folder, timestep)
        jobs.append((folder, "alternation"))
        done = run_decks(jobs)
        for number in range(1, len(STEP_GROUPS) + 1):
            figures[f"cpu_steps_{number}_s"] = sum(cpu for tag, (_, cpu) in done.items()
                                                   if tag.startswith(f"steps_{number}_"))
        figures["cpu_alternation_s"] = done["alternation"][1]
        figures["cpu_longest_deck_s"] = max(cpu for _, cpu in done.values())

        # WEIGHT STEPS
        shifts = {seed: {} for seed in range(1, SEEDS + 1)}
        latency = []
        for tag, number, group, seeds in decks:
            bits = STEP_WARM + STEP_BLOCK * len(group) + TAIL
            stream = [int(b) for b in bits]
            folder = os.path.join(rundir, tag)
            time, waves = read_waves(folder, tag, len(seeds), stops[tag], done[tag][0])
            check_draws(open(os.path.join(folder, "expanded.txt")).read(), seeds, draws[f"draws_{number}"])
            for seed, (ck8, main) in zip(seeds, waves):
                delays = delays_of(time, ck8, main, bits, vdd, f"{tag} seed {seed}", len(STEP_WARM))
                shifts[seed].update(block_shifts(delays, bits, group))
                if ZERO in group:
                    start = block_starts(len(group))[group.index(ZERO)]
                    latency.append(np.mean([d for j, d in delays.items()
                                            if start <= j < start + len(STEP_BLOCK) and tck(stream, j) == (0, 0, 0)]))
        per_seed = [weight_figures(shifts[seed]) for seed in sorted(shifts)]
        for seed, result in enumerate(per_seed, 1):
            for name, value in result.items():
                figures[f"seed{seed}_{name}_ps"] = value * 1e12
        step_max, step_min, span = seed_extremes(per_seed)
        figures["step_max_ps"], figures["step_min_ps"], figures["span_ps"] = step_max * 1e12, step_min * 1e12, span * 1e12
        figures["latency_spread_ps"] = (max(latency) - min(latency)) * 1e12
        for kind in EDGE_KINDS:
            label = f"{'even' if kind[0] == 0 else 'odd'}_{'rise' if kind[1] else 'fall'}"
            figures[f"span_{label}_min_ps"] = min(s[FULL][kind] - s[ZERO][kind] for s in shifts.values()) * 1e12

        # ALTERNATING CODES
        folder = os.path.join(rundir, "alternation")
        delta, compared = read_alternation(folder, vdd, stops["alternation"], done["alternation"][0])
        figures["r3_delta_ps"] = delta * 1e12
        figures["r3_edges"] = compared

    finally:
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()
