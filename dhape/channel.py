import argparse
import re
import sys

import numpy as np

LOSS_FREQUENCY = 8e9

# OUR CHANNELS
# netlist under channel/ and nominal loss at 8 GHz without pads (dB); every bench runs ours unless told
OURS = {"ours": ("channel.sp", 14.0), "short": ("channel_short.sp", 8.0), "long": ("channel_long.sp", 18.0)}
DEFAULT = "ours"
TIME_STEP = 1e-12
WINDOW_FRACTION = 0.01


def read_table(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns (real, imaginary) under one name and comes back complex.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise ValueError(f"{path}: no wrdata header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise ValueError(f"{path}: rows do not match the header {header}")
    columns = {}
    position = 1
    while position < len(header):
        name = header[position]
        if position + 1 < len(header) and header[position + 1] == name:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
            position += 2
        else:
            columns[name] = data[:, position]
            position += 1
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return data[:, 0], [columns[name] for name in names]


def read_s_parameters(dc_path, ac_path, source="v(source)", near="v(inp)", far="v(outp)"):
    """Frequency from DC, S21 and S11 of a line driven through 50 ohm from a Thevenin source."""
    _, (dc_source, dc_near, dc_far) = read_table(dc_path, [source, near, far])
    frequency, (ac_source, ac_near, ac_far) = read_table(ac_path, [source, near, far])
    frequency = np.concatenate([[0.0], frequency.real])
    drive = np.concatenate([dc_source[:1], ac_source])
    if np.any(np.abs(drive) == 0):
        raise ValueError(f"{ac_path}: source is zero")
    s21 = 2 * np.concatenate([dc_far[:1], ac_far]) / drive
    s11 = 2 * np.concatenate([dc_near[:1], ac_near]) / drive - 1
    return frequency, s21, s11


def pwl_spectrum(time, value, frequency):
    """Fourier transform of the piecewise-linear waveform through the samples, which must start
    and end at zero. Its second derivative is a train of slope steps, so X = -sum(ds exp(-jwt)) / w^2.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    frequency = np.asarray(frequency, float)
    if time.size < 3 or time.size != value.size or np.any(np.diff(time) <= 0):
        raise ValueError("source waveform needs rising times and at least three samples")
    scale = np.max(np.abs(value))
    if scale == 0 or abs(value[0]) > 1e-6 * scale or abs(value[-1]) > 1e-6 * scale:
        raise ValueError("source waveform must start and end at zero")
    slope = np.diff(value) / np.diff(time)
    steps = np.diff(np.concatenate([[0.0], slope, [0.0]]))
    corner = np.abs(steps) > 1e-9 * np.max(np.abs(steps))
    steps, corners = steps[corner], time[corner]
    spectrum = np.empty(frequency.size, complex)
    omega = 2 * np.pi * frequency
    for start in range(0, frequency.size, 2048):
        part = omega[start:start + 2048]
        spectrum[start:start + 2048] = np.exp(-1j * np.outer(part, corners)) @ steps
    nonzero = omega != 0
    spectrum[nonzero] = -spectrum[nonzero] / omega[nonzero] ** 2
    spectrum[~nonzero] = np.sum((value[1:] + value[:-1]) / 2 * np.diff(time))
    return spectrum


def predicted_pulse(frequency, s21, source_time, source_value, time_step=TIME_STEP):
    """Far-end voltage that S21 gives for the source waveform, by an inverse FFT.

    The frequency grid must run from DC in equal steps. The response repeats every 1/step,
    so the sweep step must be fine enough for the response to die out within that period.
    """
    frequency = np.asarray(frequency, float)
    if frequency.size < 16 or frequency[0] != 0:
        raise ValueError("S21 must start at DC")
    spacing = frequency[1]
    if spacing <= 0 or np.max(np.abs(np.diff(frequency) - spacing)) > 1e-6 * spacing:
        raise ValueError("S21 frequencies are not equally spaced")
    points = int(round(1 / (spacing * time_step)))
    if points // 2 + 1 < frequency.size:
        raise ValueError("time step too coarse for the sweep")
    spectrum = np.zeros(points // 2 + 1, complex)
    spectrum[:frequency.size] = np.asarray(s21) * pwl_spectrum(source_time, source_value, frequency) / 2
    response = np.fft.irfft(spectrum, points) * points * spacing
    return np.arange(points) / (points * spacing), response


def peak(time, value):
    """Largest value and its time, refined by a parabola through the three samples around it."""
    index = int(np.argmax(value))
    if 0 < index < len(value) - 1:
        left, middle, right = value[index - 1:index + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            shift = 0.5 * (left - right) / curvature
            step = time[index + 1] - time[index - 1]
            return middle - 0.25 * (left - right) * shift, time[index] + shift * step / 2
    return value[index], time[index]


def compare(reference_time, reference, time, value):
    """Peak error, peak time error and RMS difference of a simulated pulse against the reference.

    The RMS runs over the span where the reference exceeds 1% of its peak, inside the simulated span.
    """
    reference_peak, reference_when = peak(reference_time, reference)
    if reference_peak <= 0:
        raise ValueError("reference pulse has no positive peak")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    significant = inside & (np.abs(reference) >= WINDOW_FRACTION * reference_peak)
    if not significant.any():
        raise ValueError("simulated span misses the pulse")
    first, last = np.flatnonzero(significant)[[0, -1]]
    window = slice(first, last + 1)
    difference = np.interp(reference_time[window], time, value) - reference[window]
    value_peak, value_when = peak(time, value)
    return {"peak_v": value_peak,
            "peak_error_pct": 100 * (value_peak - reference_peak) / reference_peak,
            "peak_time_error_ps": (value_when - reference_when) * 1e12,
            "rms_error_pct": 100 * np.sqrt(np.mean(difference ** 2)) / reference_peak,
            "window_ps": (reference_time[last] - reference_time[first]) * 1e12}


def loss_db(frequency, s21, at):
    return -20 * np.log10(np.interp(at, frequency, np.abs(s21)))


def log_problems(log_text):
    """Lines of an ngspice log that show a failed or aborted run, which can still exit 0."""
    pattern = re.compile(r"error|abort|too small|singular|not converge", re.IGNORECASE)
    return [line.strip() for line in log_text.splitlines() if pattern.search(line)]


def analysis_seconds(log_text, analysis="Transient"):
    """CPU time of one analysis from an ngspice log with `rusage all`."""
    found = re.findall(rf"^{analysis} analysis time\s*=\s*([0-9.eE+-]+)", log_text, re.MULTILINE)
    if not found:
        raise ValueError(f"no {analysis.lower()} analysis time in the log")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dhape.channel")
    parser.add_argument("--dc", required=True)
    parser.add_argument("--ac", required=True)
    parser.add_argument("--pulse", required=True)
    parser.add_argument("--log", action="append", default=[], help="ngspice log to scan for a failed run")
    parser.add_argument("--cost-log", help="ngspice log of the 18 ns PRBS run, for its CPU time")
    parser.add_argument("--loss-db", type=float, default=14.0)
    parser.add_argument("--loss-tolerance-db", type=float, default=0.5)
    parser.add_argument("--max-error-pct", type=float, default=2.0)
    parser.add_argument("--max-time-error-ps", type=float, default=1.0)
    parser.add_argument("--suffix", default="", help="added to every figure name, _short for the short channel")
    args = parser.parse_args(argv)

    failures = []
    for path in args.log + ([args.cost_log] if args.cost_log else []):
        with open(path) as handle:
            failures += [f"{path}: {line}" for line in log_problems(handle.read())]

    frequency, s21, s11 = read_s_parameters(args.dc, args.ac)
    time, (source, far) = read_table(args.pulse, ["v(source)", "v(outp)"])
    reference_time, reference = predicted_pulse(frequency, s21, time, source)
    result = compare(reference_time, reference, time, far)

    loss = loss_db(frequency, s21, LOSS_FREQUENCY)
    figures = {"loss_db_8g": loss,
               "loss_db_16g": loss_db(frequency, s21, 2 * LOSS_FREQUENCY),
               "return_loss_db_8g": -20 * np.log10(max(np.interp(LOSS_FREQUENCY, frequency, np.abs(s11)), 1e-12)),
               "dc_gain": abs(s21[0]),
               "pulse_peak_v": result["peak_v"],
               "pulse_peak_error_pct": result["peak_error_pct"],
               "pulse_peak_time_error_ps": result["peak_time_error_ps"],
               "pulse_rms_error_pct": result["rms_error_pct"],
               "pulse_window_ps": result["window_ps"]}
    if args.cost_log:
        with open(args.cost_log) as handle:
            figures["tran_cpu_s"] = analysis_seconds(handle.read())
    for name, value in figures.items():
        digits = 2 if name.endswith(("_db_8g", "_db_16g", "_cpu_s", "_window_ps")) else 4
        print(f"{name}{args.suffix} = {value:.{digits}f}")

    if not abs(loss - args.loss_db) <= args.loss_tolerance_db:
        failures.append(f"loss {loss:.2f} dB is not {args.loss_db} +- {args.loss_tolerance_db} dB")
    for name in ("pulse_peak_error_pct", "pulse_rms_error_pct"):
        if not abs(figures[name]) <= args.max_error_pct:
            failures.append(f"{name} {figures[name]:.3g} beyond {args.max_error_pct}")
    if not abs(figures["pulse_peak_time_error_ps"]) <= args.max_time_error_ps:
        failures.append(f"peak time error {figures['pulse_peak_time_error_ps']:.3g} ps beyond {args.max_time_error_ps} ps")
    for failure in failures:
        print(f"channel{args.suffix} check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
