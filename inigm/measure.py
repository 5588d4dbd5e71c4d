import math
from pathlib import Path

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
BASELINE_WINDOW = 5e-9
SETTLE_FRACTION = 0.1
PHASE_WINDOW_DEG = 10.0
PHASE_STEP_LIMIT_DEG = 90.0


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two neighbouring columns of the same name
    (real part first) and is returned as one complex array. An operating point
    gives a single row, so min_rows=1 must be passed for one.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: non-numeric field") from error
    if len(rows) < max(min_rows, 1):
        raise MeasureError(f"{path} holds {len(rows)} rows of data, at least {max(min_rows, 1)} are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    # group neighbouring columns of one name
    groups = {}
    start = 0
    while start < len(header):
        width = 1
        while start + width < len(header) and header[start + width] == header[start]:
            width += 1
        name = header[start].lower()
        if width > 2:
            raise MeasureError(f"{path}: column {header[start]} repeated {width} times")
        if name in groups:
            raise MeasureError(f"{path}: column {header[start]} appears twice apart")
        groups[name] = (start, width)
        start += width

    result = {}
    for column in columns:
        if column.lower() not in groups:
            raise MeasureError(f"{path} has no column {column}")
        start, width = groups[column.lower()]
        if width == 1:
            result[column] = table[:, start].copy()
        else:
            result[column] = table[:, start] + 1j * table[:, start + 1]
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _real_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a real array") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _check_axis(axis, values, axis_name):
    if axis.size < 2:
        raise MeasureError(f"{axis_name} holds fewer than 2 points")
    if axis.size != values.size:
        raise MeasureError(f"{axis_name} and its data differ in length")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{axis_name} is not strictly increasing")


def pulse_figures(time, vout, t_pulse, t_end):
    """Step, 10-90 % rise and tail of a positive output pulse, in mV and ns."""
    time = _real_array(time, "time")
    vout = _real_array(vout, "vout")
    _check_axis(time, vout, "time")
    if not t_pulse < t_end:
        raise MeasureError(f"window end {t_end} is not after the pulse at {t_pulse}")

    # window end
    tolerance = 1e-6 * t_end
    inside = time <= t_end + tolerance
    time, vout = time[inside], vout[inside]
    if time[-1] < t_end - tolerance:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before the window end {t_end:.4g} s")

    # baseline and step
    before = (time >= t_pulse - BASELINE_WINDOW) & (time <= t_pulse)
    if not np.any(before):
        raise MeasureError("no samples in the 5 ns before the pulse")
    baseline = float(np.mean(vout[before]))
    after = time > t_pulse
    if np.count_nonzero(after) < 2:
        raise MeasureError("fewer than 2 samples after the pulse")
    deviation = vout - baseline
    step = float(np.max(deviation[after]))
    if not step > 0:
        raise MeasureError(f"output step {step * 1e3:.4g} mV is not positive")

    # rise
    t10 = _first_rise(time, deviation, SETTLE_FRACTION * step, t_pulse)
    t90 = _first_rise(time, deviation, 0.9 * step, t_pulse)

    # tail on the absolute deviation
    threshold = SETTLE_FRACTION * step
    outside = np.nonzero(after & (np.abs(deviation) > threshold))[0]
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(
            f"output is still {deviation[-1] * 1e3:.4g} mV off its baseline at the window end")
    level = math.copysign(threshold, deviation[last])
    t_settled = _crossing(time, deviation, last, level)

    return {
        "step_mv": step * 1e3,
        "rise_ns": (t90 - t10) * 1e9,
        "tail_ns": (t_settled - t_pulse) * 1e9,
    }


def _crossing(time, values, index, level):
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def _first_rise(time, deviation, level, start):
    above = np.nonzero((time > start) & (deviation >= level))[0]
    index = above[0]
    if index == 0 or deviation[index - 1] >= level:
        raise MeasureError(f"output is already {level * 1e3:.4g} mV above its baseline at the pulse")
    return _crossing(time, deviation, index - 1, level)


def integrated_noise(freq, density, f_low, f_high):
    """Rms in volts of a noise density (V/sqrt(Hz)) integrated from f_low to f_high."""
    freq = _real_array(freq, "frequency")
    density = _real_array(density, "noise density")
    _check_axis(freq, density, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if not 0 < f_low < f_high:
        raise MeasureError(f"band {f_low} to {f_high} Hz is empty")

    # ngspice sweeps land within rounding of their end points
    tolerance = 1e-6
    if freq[0] > f_low * (1 + tolerance) or freq[-1] < f_high * (1 - tolerance):
        raise MeasureError(
            f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {f_low:.4g} to {f_high:.4g} Hz")

    # trapezoids of the power in the band
    power = density**2
    log_freq = np.log(freq)
    inner = (freq > f_low) & (freq < f_high)
    ends = np.interp(np.log([f_low, f_high]), log_freq, power)
    points = np.concatenate(([f_low], freq[inner], [f_high]))
    values = np.concatenate(([ends[0]], power[inner], [ends[1]]))
    area = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    return math.sqrt(area)


def enc_electrons(vnoise_rms, step_volts, charge_coulombs):
    """Equivalent noise charge in electrons from the rms output noise and the step of a charge."""
    for name, value in (("noise", vnoise_rms), ("step", step_volts), ("charge", charge_coulombs)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} {value} is not finite")
    if vnoise_rms < 0:
        raise MeasureError(f"rms noise {vnoise_rms} is negative")
    if step_volts <= 0:
        raise MeasureError(f"step {step_volts} V is not positive")
    if charge_coulombs <= 0:
        raise MeasureError(f"charge {charge_coulombs} C is not positive")
    step_per_electron = step_volts / (charge_coulombs / ELECTRON_CHARGE)
    return vnoise_rms / step_per_electron


def loop_figures(freq, gain):
    """Phase margin, crossover and low-frequency gain of a loop gain T.

    T follows the negative-feedback convention, positive real at low frequency.
    """
    freq = _real_array(freq, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if gain.ndim != 1 or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain must be a one-dimensional finite array")
    _check_axis(freq, gain, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)

    # unwrapped phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > PHASE_WINDOW_DEG:
        raise MeasureError(
            f"phase at {freq[0]:.4g} Hz is {phase[0]:.1f} deg, outside 0 +/- {PHASE_WINDOW_DEG:g} deg")
    # lowest unity crossing
    if gain_db[0] < 0:
        raise MeasureError(f"loop gain is {gain_db[0]:.2f} dB at the lowest frequency")
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through unity in the sweep")
    index = int(falls[0])

    # A jump this large between neighbouring points cannot be unwrapped reliably,
    # so the sweep must be made finer instead. Only the points up to the crossing
    # decide the phase there; far above it, where the loop gain is tens of dB
    # under unity, the phase of an extracted netlist may turn fast and is not used.
    jumps = np.abs(np.diff(phase[:index + 2]))
    if np.max(jumps) > PHASE_STEP_LIMIT_DEG:
        at = int(np.argmax(jumps))
        raise MeasureError(
            f"phase moves {jumps[at]:.1f} deg between {freq[at]:.4g} and "
            f"{freq[at + 1]:.4g} Hz, the sweep is too coarse")

    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_freq = np.log(freq)
    crossover = math.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])

    return {
        "pm_deg": float(180 + phase_at),
        "crossover_mhz": crossover / 1e6,
        "loop_gain_db": float(gain_db[0]),
    }


def bias_error_pct(i_operating, i_after):
    """Distance of the supply current after power-up from its operating point, in percent."""
    if not math.isfinite(i_operating) or i_operating == 0:
        raise MeasureError(f"operating-point current {i_operating} is zero or not finite")
    if not math.isfinite(i_after):
        raise MeasureError(f"current after power-up {i_after} is not finite")
    return 100 * abs(i_after - i_operating) / abs(i_operating)


def tian_probe(node="in", gate_node="in_gate"):
    """Element lines of the loop probe, set for the voltage run.

    The current run follows after the lines of TIAN_CURRENT_RUN.
    """
    return (f"vtian {gate_node} {node} dc 0 ac 1\n"
            f"itian 0 {node} dc 0 ac 0\n")


TIAN_CURRENT_RUN = ("alter vtian acmag=0", "alter itian acmag=1")


def tian_loop_gain(gate_voltage, probe_current, voltage_ac=1.0, current_ac=1.0):
    """Loop gain T from the two runs of the probe of tian_probe."""
    gate_voltage = np.asarray(gate_voltage, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if gate_voltage.shape != probe_current.shape:
        raise MeasureError("the two probe runs differ in length")
    if not (np.all(np.isfinite(gate_voltage)) and np.all(np.isfinite(probe_current))):
        raise MeasureError("probe data hold NaN or infinite values")
    if voltage_ac == 0 or current_ac == 0:
        raise MeasureError("probe amplitudes must not be zero")

    # Run 1 drives vtian (+ on the gate node, - on in) and takes v(gate node), which is
    # 1/(1 + T_v) times the drive; run 2 injects into in and takes i(vtian), which flows
    # from the gate node to in, so -i(vtian) is 1/(1 + T_i) times the injection. Then
    # 1/(1 + T) = 1/(1 + T_v) + 1/(1 + T_i), Middlebrook's combination that Tian's method gives.
    inverse = gate_voltage / voltage_ac - probe_current / current_ac
    if np.any(inverse == 0):
        raise MeasureError("probe data give an infinite loop gain")
    return 1 / inverse - 1
