#!/usr/bin/env python3
import argparse
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
LIGHT = 299792458.0
IMPEDANCE = 50.0
TARGET_LOSS_DB = 14.0
TARGET_FREQUENCY = 8e9

# SECTIONS
# Resistance in ohm/m, skin resistance in ohm/m at 1 GHz, dk and df at 1 GHz.
# The trace is a 180 mm stripline on an FR4-class laminate (df 0.02), a long route from the
# package escape to the cable header. Its skin resistance is solved for the 14 dB target, and
# lands near 175 ohm/m, which fits a 0.1 mm trace with rough copper. The cable is 120 mm of thin
# foam twinax with about 9 dB/m at 8 GHz. Flight time comes to 1.7 ns.
TRACE = {"name": "trace", "length": 0.18, "dk": 3.8, "df": 0.02, "rdc": 10.0, "skin": 175.0, "stages": 3}
CABLE = {"name": "cable", "length": 0.12, "dk": 1.6, "df": 0.0005, "rdc": 3.0, "skin": 33.0, "stages": 1}

# Connectors are short low-impedance steps, from the excess capacitance of the launch pads and
# the pin field. They stay lossless because their loss is tiny next to the trace.
CONNECTORS = [{"name": "board_connector", "impedance": 42.0, "delay": 15e-12},
              {"name": "cable_connector", "impedance": 45.0, "delay": 12e-12}]

# SHORT AND LONG CHANNELS
# These are ours with the board route cut to 95 mm or stretched to 235 mm, which puts them near 8 and
# 18 dB at 8 GHz. They keep the skin resistance solved for ours, because a route of another length on
# the same stackup has the same copper, width and roughness, so only its length may change. The trace
# keeps about one bridged T stage for each 4 dB of its loss, as ours does.
CHANNELS = {"short": {"length": 0.095, "stages": 2}, "ours": {}, "long": {"length": 0.235, "stages": 4}}

# FIT
# Each section is a lossless T line for its high-frequency delay behind a cascade of
# constant-resistance bridged T stages for its loss and dispersion. A stage bridges R-L branches
# and shunts their dual, series R-C branches, so it is matched at every frequency and the loss can
# sit at one end of the section without changing any reflection.
FIT_FREQUENCIES = np.linspace(10e6, 40e9, 4000)
BRANCH_CORNERS = np.logspace(np.log10(50e6), np.log10(40e9), 7)
DELAY_SCAN = np.linspace(0.97, 1.01, 41)
FIT_BAND = 20e9


def nnls(matrix, target, iterations=500):
    """Lawson and Hanson active-set solution of min |Ax - b| with x >= 0."""
    columns = matrix.shape[1]
    active = np.zeros(columns, bool)
    solution = np.zeros(columns)
    gradient = matrix.T @ (target - matrix @ solution)
    for _ in range(iterations):
        if active.all() or gradient[~active].max() <= 1e-12 * np.abs(gradient).max():
            break
        active[np.argmax(np.where(active, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(columns)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if (trial[active] > 0).all():
                solution = trial
                break
            falling = active & (trial <= 0)
            step = np.min(solution[falling] / (solution[falling] - trial[falling]))
            solution = solution + step * (trial - solution)
            active &= solution > 1e-15
            solution[~active] = 0
        gradient = matrix.T @ (target - matrix @ solution)
    return solution


def permittivity(frequency, dk, df):
    """Wideband Debye permittivity (1 kHz to 1 THz) with dk and df at 1 GHz."""
    low, high = 2 * np.pi * 1e3, 2 * np.pi * 1e12
    span = np.log(high / low)
    step = df * dk * span / (np.pi / 2)
    def shape(omega):
        return np.log((high + 1j * omega) / (low + 1j * omega)) * step / span
    infinite = dk - shape(2 * np.pi * 1e9).real
    return infinite + shape(2 * np.pi * np.asarray(frequency))


def propagation(section, frequency):
    """Complex propagation exponent of a section from its RLGC per metre."""
    omega = 2 * np.pi * frequency
    inductance = IMPEDANCE * np.sqrt(section["dk"]) / LIGHT
    capacitance = permittivity(frequency, section["dk"], section["df"]) / (IMPEDANCE * LIGHT * np.sqrt(section["dk"]))
    series = section["rdc"] + section["skin"] * np.sqrt(frequency / 1e9) * (1 + 1j) + 1j * omega * inductance
    return np.sqrt(series * 1j * omega * capacitance) * section["length"]


def fit_section(section, frequency=FIT_FREQUENCIES):
    """Bridge branches and delay of one section, picked for the least loss error to FIT_BAND."""
    omega = 2 * np.pi * frequency
    exponent = propagation(section, frequency)
    stages = section["stages"]
    laplace = 1j * omega
    taus = 1 / (2 * np.pi * BRANCH_CORNERS)
    basis = np.array([np.ones_like(laplace)] + [laplace * tau / (1 + laplace * tau) for tau in taus]
                     + [laplace * 1e-9]).T
    best = None
    for factor in DELAY_SCAN:
        delay = factor * exponent[-1].imag / omega[-1]
        bridge = IMPEDANCE * (np.exp((exponent - 1j * omega * delay) / stages) - 1)
        weight = np.where(frequency < FIT_BAND, 1.0, 0.3) / np.abs(IMPEDANCE + bridge)
        weighted = basis * weight[:, None]
        values = nnls(np.vstack([weighted.real, weighted.imag]),
                      np.concatenate([(bridge * weight).real, (bridge * weight).imag]))
        fitted = (IMPEDANCE / (IMPEDANCE + basis @ values)) ** stages
        wanted = np.exp(-exponent + 1j * omega * delay)
        band = frequency < FIT_BAND
        error = np.max(np.abs(20 * np.log10(np.abs(fitted[band]) / np.abs(wanted[band]))))
        if best is None or error < best["error_db"]:
            best = {"delay": delay, "error_db": error, "rdc": values[0], "inductance": values[-1] * 1e-9,
                    "branches": [(values[1 + k], values[1 + k] * taus[k]) for k in range(len(taus))
                                 if values[1 + k] > 0]}
    best["section"] = section
    return best


def bridge_impedance(fit, frequency):
    laplace = 2j * np.pi * frequency
    total = fit["rdc"] + laplace * fit["inductance"]
    for resistance, inductance in fit["branches"]:
        total = total + resistance * laplace * inductance / (resistance + laplace * inductance)
    return total


def line_abcd(impedance, delay, frequency):
    angle = 2 * np.pi * frequency * delay
    return np.array([[np.cos(angle), 1j * impedance * np.sin(angle)],
                     [1j * np.sin(angle) / impedance, np.cos(angle)]])


def matched_abcd(transfer):
    return np.array([[(1 + transfer ** 2) / (2 * transfer), IMPEDANCE * (1 - transfer ** 2) / (2 * transfer)],
                     [(1 - transfer ** 2) / (2 * transfer * IMPEDANCE), (1 + transfer ** 2) / (2 * transfer)]])


def s_parameters(fits, frequency):
    """S21 and S11 of one line of the fitted circuit between 50 ohm ports."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    total = np.broadcast_to(np.eye(2, dtype=complex)[:, :, None], (2, 2, frequency.size)).copy()
    blocks = []
    for fit, connector in zip(fits, CONNECTORS):
        stage = IMPEDANCE / (IMPEDANCE + bridge_impedance(fit, frequency))
        blocks.append(matched_abcd(stage ** fit["section"]["stages"]))
        blocks.append(line_abcd(IMPEDANCE, fit["delay"], frequency))
        blocks.append(line_abcd(connector["impedance"], connector["delay"], frequency))
    for block in blocks:
        total = np.einsum("ijf,jkf->ikf", total, block)
    (a, b), (c, d) = total
    denominator = a + b / IMPEDANCE + c * IMPEDANCE + d
    return 2 / denominator, (a + b / IMPEDANCE - c * IMPEDANCE - d) / denominator


def design(channel="ours"):
    """Fits of the trace and cable of a channel, the others on our trace at their own length."""
    fits = design_ours()
    if channel == "ours":
        return fits
    trace = dict(fits[0]["section"], **CHANNELS[channel])
    return [fit_section(trace), fit_section(CABLE)]


def design_ours():
    """Solve the trace skin resistance so the fitted line loses TARGET_LOSS_DB at TARGET_FREQUENCY."""
    trace = dict(TRACE)
    def loss(skin):
        trace["skin"] = skin
        fits = [fit_section(trace), fit_section(CABLE)]
        return -20 * np.log10(abs(s_parameters(fits, TARGET_FREQUENCY)[0][0])), fits
    low, high = 0.5 * TRACE["skin"], 1.5 * TRACE["skin"]
    loss_low, loss_high = loss(low)[0], loss(high)[0]
    for _ in range(20):
        middle = low + (high - low) * (TARGET_LOSS_DB - loss_low) / (loss_high - loss_low)
        value, fits = loss(middle)
        if abs(value - TARGET_LOSS_DB) < 1e-3:
            return fits
        if value < TARGET_LOSS_DB:
            low, loss_low = middle, value
        else:
            high, loss_high = middle, value
    raise SystemExit("trace skin resistance did not converge on the loss target")


def file_name(kind, channel):
    """channel.sp, cost.sp, ac.sp or pulse.sp for ours, and channel_short.sp and so on for the others."""
    return f"{kind}.sp" if channel == "ours" else f"{kind}_{channel}.sp"


def generator(channel):
    return "channel/make_channel.py" + ("" if channel == "ours" else f" --channel {channel}")


def netlist(fits, channel="ours"):
    loss = -20 * np.log10(abs(s_parameters(fits, TARGET_FREQUENCY)[0][0]))
    lines = [f"* Generated by {generator(channel)} from its section table, do not edit by hand.",
             f"* Board and cable values stay nominal at every corner, so the loss is {loss:.0f} dB at 8 GHz everywhere.",
             ".subckt channel inp inn outp outn",
             "Xp inp outp channel_line",
             "Xn inn outn channel_line",
             ".ends channel", "",
             ".subckt channel_line in out"]
    node = "in"
    for fit, connector in zip(fits, CONNECTORS):
        name = fit["section"]["name"]
        lines.append(f"* {name.upper()}")
        for stage in range(fit["section"]["stages"]):
            prefix = f"{name}{stage}"
            after = f"{prefix}_out"
            middle = f"{prefix}_mid"
            lines.append(f"R{prefix}_a {node} {middle} {IMPEDANCE:g}")
            lines.append(f"R{prefix}_b {middle} {after} {IMPEDANCE:g}")
            chain = [node]
            parts = [("R", f"{fit['rdc']:.6g}")] if fit["rdc"] > 0 else []
            parts += [("L", f"{fit['inductance']:.6g}")] if fit["inductance"] > 0 else []
            parts += [("B", branch) for branch in fit["branches"]]
            for index, (kind, value) in enumerate(parts):
                end = after if index == len(parts) - 1 else f"{prefix}_s{index}"
                if kind == "B":
                    resistance, inductance = value
                    lines.append(f"R{prefix}_s{index} {chain[-1]} {end} {resistance:.6g}")
                    lines.append(f"L{prefix}_s{index} {chain[-1]} {end} {inductance:.6g}")
                else:
                    lines.append(f"{kind}{prefix}_s{index} {chain[-1]} {end} {value}")
                chain.append(end)
            square = IMPEDANCE ** 2
            if fit["rdc"] > 0:
                lines.append(f"R{prefix}_g {middle} 0 {square / fit['rdc']:.6g}")
            if fit["inductance"] > 0:
                lines.append(f"C{prefix}_g {middle} 0 {fit['inductance'] / square:.6g}")
            for index, (resistance, inductance) in enumerate(fit["branches"]):
                lines.append(f"R{prefix}_d{index} {middle} {prefix}_d{index} {square / resistance:.6g}")
                lines.append(f"C{prefix}_d{index} {prefix}_d{index} 0 {inductance / square:.6g}")
            node = after
        lines.append(f"T{name} {node} 0 {name}_end 0 z0={IMPEDANCE:g} td={fit['delay']:.6g} rel=10")
        after = "out" if connector is CONNECTORS[-1] else f"{connector['name']}_end"
        lines.append(f"T{connector['name']} {name}_end 0 {after} 0 z0={connector['impedance']:g} "
                     f"td={connector['delay']:.6g} rel=10")
        node = after
    lines += [".ends channel_line", ""]
    return "\n".join(lines)


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def cost_deck(channel="ours", duration=18e-9, unit=62.5e-12, ramp=20e-12, start=100e-12):
    """Differential PRBS7 at 16 Gb/s on both lines for the transient cost of the channel alone."""
    bits = prbs7(int((duration - start) / unit))
    sources = []
    for name, low, high in (("p", 0.25, 0.75), ("n", 0.75, 0.25)):
        level = [high if bit else low for bit in bits]
        points = [(0.0, low)]
        previous = low
        for index, value in enumerate(level):
            if value != previous:
                edge = start + index * unit
                points += [(edge - ramp / 2, previous), (edge + ramp / 2, value)]
                previous = value
        text = " ".join(f"{time * 1e12:.1f}p {value:g}" for time, value in points)
        sources.append(f"Vdata_{name} source_{name} 0 pwl({text})")
    which = "" if channel == "ours" else f" of the {channel} channel"
    return "\n".join([
        f"Channel transient cost{which}, PRBS7 at 16 Gb/s for {duration * 1e9:g} ns (generated by {generator(channel)})",
        ".include header.spice",
        ".include cells.spice",
        f".include {file_name('channel', channel)}", "",
        *sources,
        "Rsource_p source_p inp 50",
        "Rsource_n source_n inn 50",
        "Rload_p outp 0 50",
        "Rload_n outn 0 50",
        "Xchannel inp inn outp outn channel", "",
        ".control",
        f"tran 1p {duration * 1e9:g}n",
        "rusage all",
        ".endc",
        ".end", ""])


def channel_deck(text, channel, source):
    """Copy of one of our hand-written decks for another channel, on its own subcircuit and output files."""
    title, body = text.split("\n", 1)
    for old, new in ((".include channel.sp\n", f".include {file_name('channel', channel)}\n"),
                     ("wrdata channel_", f"wrdata channel_{channel}_")):
        if old not in body:
            raise SystemExit(f"{source}: no {old.strip()!r} to point at the {channel} channel")
        body = body.replace(old, new)
    return f"{title}, {channel} channel (generated by {generator(channel)} from {source})\n{body}"


def element_count(text):
    inside = [line for line in text.splitlines() if line[:1] in ("R", "L", "C", "T")]
    return 2 * len(inside)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=list(CHANNELS), default="ours")
    parser.add_argument("--folder", default=HERE, help="where the generated files go")
    args = parser.parse_args(argv)
    fits = design(args.channel)
    text = netlist(fits, args.channel)
    outputs = {"channel": text, "cost": cost_deck(args.channel)}
    if args.channel != "ours":
        for kind in ("ac", "pulse"):
            with open(os.path.join(HERE, f"{kind}.sp")) as handle:
                outputs[kind] = channel_deck(handle.read(), args.channel, f"channel/{kind}.sp")
    for kind, content in outputs.items():
        with open(os.path.join(args.folder, file_name(kind, args.channel)), "w") as handle:
            handle.write(content)

    flight = sum(fit["delay"] for fit in fits) + sum(connector["delay"] for connector in CONNECTORS)
    s21, s11 = s_parameters(fits, np.array([TARGET_FREQUENCY, 16e9]))
    print(f"channel.trace_length_mm = {fits[0]['section']['length'] * 1e3:.0f}")
    print(f"channel.trace_skin_ohm_per_m = {fits[0]['section']['skin']:.1f}")
    for fit in fits:
        section = fit["section"]
        own = -20 * np.log10(abs(np.exp(-propagation(section, TARGET_FREQUENCY))))
        print(f"channel.{section['name']}_loss_db_8g = {own:.2f}")
        print(f"channel.{section['name']}_fit_error_db = {fit['error_db']:.3f}")
    print(f"channel.design_loss_db_8g = {-20 * np.log10(abs(s21[0])):.2f}")
    print(f"channel.design_loss_db_16g = {-20 * np.log10(abs(s21[1])):.2f}")
    print(f"channel.flight_ns = {flight * 1e9:.3f}")
    print(f"channel.elements = {element_count(text)}")


if __name__ == "__main__":
    main()
