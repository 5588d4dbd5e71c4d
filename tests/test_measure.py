import math

import numpy as np
import pytest
from scipy.optimize import brentq

from inigm.measure import (
    ELECTRON_CHARGE,
    TIAN_CURRENT_RUN,
    MeasureError,
    bias_error_pct,
    enc_electrons,
    integrated_noise,
    loop_figures,
    pulse_figures,
    read_wrdata,
    tian_loop_gain,
    tian_probe,
)

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
T_PULSE = 50e-9
T_END = 1e-6
WIDTH = 1.8e-9
CHARGE = 160e-18
F_LOW = 10e3
F_HIGH = 1e9

# wrdata keeps 9 digits unless told otherwise, too few for a loop gain far below unity
WRDATA_HEADER = "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"


def rc_pulse(tau, width):
    """Step fraction, 10-90 % rise and 10 % tail of an RC driven by a rectangular pulse."""
    fraction = 1 - math.exp(-width / tau)
    rise = tau * math.log((1 - 0.1 * fraction) / (1 - 0.9 * fraction))
    return fraction, rise, width + tau * math.log(10)


# read_wrdata

def test_wrdata_real_columns(cases):
    data = read_wrdata(cases / "measure_wrdata_tran.txt", ["time", "v(out)", "I(VDD)"])
    assert data["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert data["v(out)"][2] == pytest.approx(0.92)
    assert data["I(VDD)"][0] == pytest.approx(-1e-4)


def test_wrdata_complex_pairs(cases):
    data = read_wrdata(cases / "measure_wrdata_ac.txt", ["frequency", "v(in_gate)", "i(vtian)"])
    assert data["frequency"].dtype == float
    assert data["v(in_gate)"][1] == pytest.approx(1.1e-3 - 2.1e-4j)
    assert data["i(vtian)"][0] == pytest.approx(3e-6 + 4e-7j)


@pytest.mark.parametrize("name, columns", [
    ("measure_wrdata_missing.txt", ["time"]),
    ("measure_wrdata_tran.txt", ["time", "v(in)"]),
    ("measure_wrdata_text.txt", ["time", "v(out)"]),
    ("measure_wrdata_one_row.txt", ["time", "v(out)"]),
    ("measure_wrdata_nan.txt", ["time", "v(out)"]),
    ("measure_wrdata_ragged.txt", ["time", "v(out)"]),
    ("measure_wrdata_no_header.txt", ["time"]),
])
def test_wrdata_bad_input_raises(cases, name, columns):
    with pytest.raises(MeasureError):
        read_wrdata(cases / name, columns)


def test_wrdata_operating_point_needs_one_row_allowed(cases):
    data = read_wrdata(cases / "measure_wrdata_one_row.txt", ["v(out)"], min_rows=1)
    assert data["v(out)"].tolist() == [0.9]


# pulse figures on RC networks in ngspice

RISE_TARGETS = {"ra": 4.9e-9, "rb": 5.1e-9}
TAIL_TARGETS = {"qa": 495e-9, "qb": 505e-9}
STEP_TARGETS = {"sa": 19.8e-3, "sb": 20.2e-3, "sc": 39.8e-3, "sd": 40.2e-3}
VOLTAGE_AMPLITUDE = 30e-3
VOLTAGE_WIDTH = 300e-9
TAIL_CAP = 5e-15
STEP_TAU = 100e-9


def pulse_circuits():
    """Hand figures and element values of every RC of the pulse deck."""
    circuits = {}
    for name, rise in RISE_TARGETS.items():
        tau = rise / math.log(9)
        fraction, rise, tail = rc_pulse(tau, VOLTAGE_WIDTH)
        circuits[name] = dict(kind="v", r=1e3, c=tau / 1e3,
                              step=VOLTAGE_AMPLITUDE * fraction, rise=rise, tail=tail)
    for name, tail in TAIL_TARGETS.items():
        tau = (tail - WIDTH) / math.log(10)
        fraction, rise, tail = rc_pulse(tau, WIDTH)
        circuits[name] = dict(kind="i", r=tau / TAIL_CAP, c=TAIL_CAP,
                              step=CHARGE / TAIL_CAP * tau / WIDTH * fraction, rise=rise, tail=tail)
    for name, step in STEP_TARGETS.items():
        fraction, rise, tail = rc_pulse(STEP_TAU, WIDTH)
        c = CHARGE * STEP_TAU / WIDTH * fraction / step
        circuits[name] = dict(kind="i", r=STEP_TAU / c, c=c, step=step, rise=rise, tail=tail)
    return circuits


@pytest.fixture(scope="module")
def pulse_run(ngspice):
    circuits = pulse_circuits()
    lines = ["rc networks with known pulse figures"]
    lines.append(f"vdrive drive 0 pulse(0 {VOLTAGE_AMPLITUDE} {T_PULSE} 1p 1p {VOLTAGE_WIDTH})")
    for name, circuit in circuits.items():
        if circuit["kind"] == "v":
            lines.append(f"r{name} drive {name} {circuit['r']:.6e}")
        else:
            # the source charge is exactly CHARGE because the 1 ps edges add one edge time to the width
            amplitude = CHARGE / WIDTH
            lines.append(f"i{name} 0 {name} pulse(0 {amplitude:.6e} {T_PULSE} 1p 1p {WIDTH - 1e-12:.6e})")
            lines.append(f"r{name} {name} 0 {circuit['r']:.6e}")
        lines.append(f"c{name} {name} 0 {circuit['c']:.6e}")
    vectors = " ".join(f"v({name})" for name in circuits)
    lines += [".control", WRDATA_HEADER.strip(), f"tran 0.05n {T_END} 0 0.05n",
              f"wrdata pulse.txt {vectors}", ".endc", ".end"]
    folder = ngspice("\n".join(lines) + "\n", "pulse")
    data = read_wrdata(folder / "pulse.txt", ["time"] + [f"v({name})" for name in circuits])
    figures = {name: pulse_figures(data["time"], data[f"v({name})"], T_PULSE, T_END)
               for name in circuits}
    return circuits, figures


@pytest.mark.parametrize("name", list(RISE_TARGETS) + list(TAIL_TARGETS) + list(STEP_TARGETS))
def test_rc_pulse_matches_hand(pulse_run, name):
    circuits, figures = pulse_run
    circuit, figure = circuits[name], figures[name]
    assert figure["step_mv"] == pytest.approx(circuit["step"] * 1e3, rel=1e-3)
    assert figure["rise_ns"] == pytest.approx(circuit["rise"] * 1e9, rel=1e-3)
    assert figure["tail_ns"] == pytest.approx(circuit["tail"] * 1e9, rel=1e-3)


def test_rc_rise_is_rc_ln9(pulse_run):
    circuits, figures = pulse_run
    for name in RISE_TARGETS:
        tau = circuits[name]["c"] * circuits[name]["r"]
        assert figures[name]["rise_ns"] == pytest.approx(tau * math.log(9) * 1e9, rel=1e-3)


def test_rc_pulse_limits(pulse_run, within_limit):
    _, figures = pulse_run
    assert within_limit("rise_time", figures["ra"]["rise_ns"])
    assert not within_limit("rise_time", figures["rb"]["rise_ns"])
    assert within_limit("tail", figures["qa"]["tail_ns"])
    assert not within_limit("tail", figures["qb"]["tail_ns"])
    assert not within_limit("output_step", figures["sa"]["step_mv"])
    assert within_limit("output_step", figures["sb"]["step_mv"])
    assert within_limit("output_step", figures["sc"]["step_mv"])
    assert not within_limit("output_step", figures["sd"]["step_mv"])


# pulse figures on synthetic waveforms

def time_axis(step=50e-12):
    return np.arange(0, T_END + step / 2, step)


def exponential_pulse(time, tau, amplitude=30e-3, ramp=1e-9, baseline=0.6):
    since = time - T_PULSE
    shape = np.where(since < ramp, np.clip(since / ramp, 0, None), np.exp(-(since - ramp) / tau))
    return baseline + amplitude * shape


def test_tail_of_exponential():
    time = time_axis()
    tau = 100e-9
    figure = pulse_figures(time, exponential_pulse(time, tau), T_PULSE, T_END)
    assert figure["tail_ns"] == pytest.approx((1e-9 + tau * math.log(10)) * 1e9, abs=0.01)
    assert figure["step_mv"] == pytest.approx(30, rel=1e-9)
    assert figure["rise_ns"] == pytest.approx(0.8, abs=1e-6)


def second_order(time, natural_hz, damping=0.5):
    """Impulse response of a second-order low pass from the pulse, scaled to a first peak of 1."""
    omega = 2 * math.pi * natural_hz
    decay = damping * omega
    ringing = omega * math.sqrt(1 - damping**2)
    first_peak = math.atan(ringing / decay) / ringing
    scale = math.exp(-decay * first_peak) * math.sin(ringing * first_peak)
    since = np.clip(np.asarray(time, dtype=float) - T_PULSE, 0, None)
    return np.exp(-decay * since) * np.sin(ringing * since) / scale, first_peak, math.pi / ringing


def test_tail_of_second_order_undershoot():
    # damping 0.5 undershoots by 16.3 % of the peak, so the last time past 10 % is on the undershoot
    time = time_axis(20e-12)
    shape, first_peak, half_period = second_order(time, 10e6)
    figure = pulse_figures(time, 0.9 + 25e-3 * shape, T_PULSE, T_END)

    shape_at = lambda t: float(second_order([t], 10e6)[0][0])
    peak = T_PULSE + first_peak
    end_positive = brentq(lambda t: shape_at(t) - 0.1, peak, T_PULSE + half_period)
    end_negative = brentq(lambda t: shape_at(t) + 0.1, peak + half_period, T_PULSE + 2 * half_period)
    assert end_negative - end_positive > 20e-9
    assert figure["tail_ns"] == pytest.approx((end_negative - T_PULSE) * 1e9, abs=0.02)
    assert figure["step_mv"] == pytest.approx(25, rel=1e-4)


def test_tail_when_the_positive_lobe_ends_last():
    # a dip of 20 % right at the pulse, then a rise to the peak and an exponential return
    time = time_axis(20e-12)
    since = time - T_PULSE
    tau = 40e-9
    shape = np.interp(since, [0, 5e-9, 10e-9, 20e-9], [0, -0.2, 0, 1])
    shape = np.where(since > 20e-9, np.exp(-(since - 20e-9) / tau), shape)
    figure = pulse_figures(time, 0.9 + 25e-3 * shape, T_PULSE, T_END)
    assert figure["tail_ns"] == pytest.approx(20 + tau * math.log(10) * 1e9, abs=0.01)


def test_tail_never_returning_raises():
    time = time_axis()
    with pytest.raises(MeasureError, match="window end"):
        pulse_figures(time, exponential_pulse(time, 10e-6), T_PULSE, T_END)


def test_tail_settling_below_baseline_raises():
    time = time_axis()
    vout = exponential_pulse(time, 50e-9) - 6e-3 * (time > 300e-9)
    with pytest.raises(MeasureError, match="window end"):
        pulse_figures(time, vout, T_PULSE, T_END)


@pytest.mark.parametrize("order", [(20e-3, 30e-3), (30e-3, 20e-3)])
def test_step_is_the_greatest_peak(order):
    time = time_axis()
    first, second = order
    bump = lambda start: np.exp(-(((time - start) / 3e-9) ** 2))
    vout = 0.5 + first * bump(60e-9) + second * bump(120e-9)
    figure = pulse_figures(time, vout, T_PULSE, T_END)
    assert figure["step_mv"] == pytest.approx(max(order) * 1e3, rel=1e-3)


def test_rise_takes_first_crossings():
    # rises to 95 %, sags to 85 % and then reaches 100 %; 90 % is first crossed at 0.95 of the ramp
    time = time_axis(10e-12)
    since = time - T_PULSE
    shape = np.interp(since, [0, 10e-9, 15e-9, 20e-9, 30e-9, 200e-9], [0, 0.95, 0.85, 1.0, 1.0, 0.0])
    figure = pulse_figures(time, 0.7 + 30e-3 * shape, T_PULSE, T_END)
    t10 = 0.1 / 0.95 * 10
    t90 = 0.9 / 0.95 * 10
    assert figure["rise_ns"] == pytest.approx(t90 - t10, abs=1e-3)


def test_pulse_input_errors():
    time = time_axis()
    vout = exponential_pulse(time, 50e-9)
    with pytest.raises(MeasureError, match="5 ns before"):
        late = time >= T_PULSE
        pulse_figures(time[late] + 1e-12, vout[late], T_PULSE, T_END)
    with pytest.raises(MeasureError, match="not positive"):
        pulse_figures(time, 1.2 - vout, T_PULSE, T_END)
    with pytest.raises(MeasureError, match="before the window end"):
        pulse_figures(time, vout, T_PULSE, 2e-6)
    with pytest.raises(MeasureError):
        pulse_figures(time[::-1], vout, T_PULSE, T_END)
    broken = vout.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        pulse_figures(time, broken, T_PULSE, T_END)


# noise and ENC

def in_band_fraction(corner):
    """Share of kT/C between F_LOW and F_HIGH for a one-pole RC with the given corner."""
    return 2 / math.pi * (math.atan(F_HIGH / corner) - math.atan(F_LOW / corner))


def noise_run(ngspice, capacitance, name):
    # the corner sits at the geometric centre of the band, where 99.6 % of kT/C falls inside
    corner = math.sqrt(F_LOW * F_HIGH)
    resistance = 1 / (2 * math.pi * corner * capacitance)
    deck = "\n".join([
        "kTC noise of an RC with a charge pulse",
        f"iq 0 out dc 0 ac 1 pulse(0 {CHARGE / WIDTH:.6e} {T_PULSE} 1p 1p {WIDTH - 1e-12:.6e})",
        f"r1 out 0 {resistance:.6e}",
        f"c1 out 0 {capacitance:.6e}",
        ".control", WRDATA_HEADER.strip(),
        f"tran 0.05n {T_END} 0 0.05n",
        "wrdata pulse.txt v(out)",
        f"noise v(out) iq dec 50 {F_LOW} {F_HIGH}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc", ".end"]) + "\n"
    folder = ngspice(deck, name)
    pulse = read_wrdata(folder / "pulse.txt", ["time", "v(out)"])
    noise = read_wrdata(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    step = pulse_figures(pulse["time"], pulse["v(out)"], T_PULSE, T_END)["step_mv"] * 1e-3
    vnoise = integrated_noise(noise["frequency"], noise["onoise_spectrum"], F_LOW, F_HIGH)
    tau = resistance * capacitance
    fraction, _, _ = rc_pulse(tau, WIDTH)
    hand_step = CHARGE / capacitance * tau / WIDTH * fraction
    return dict(corner=corner, vnoise=vnoise, step=step, hand_step=hand_step,
                enc=enc_electrons(vnoise, step, CHARGE))


def test_ktc_noise(ngspice):
    capacitance = 1e-12
    run = noise_run(ngspice, capacitance, "ktc")
    fraction = in_band_fraction(run["corner"])
    assert fraction == pytest.approx(0.99597, abs=1e-5)
    ktc_rms = math.sqrt(BOLTZMANN * KELVIN / capacitance)
    assert run["vnoise"] / ktc_rms == pytest.approx(math.sqrt(fraction), rel=2e-3)
    assert run["step"] == pytest.approx(run["hand_step"], rel=2e-3)
    hand_enc = math.sqrt(fraction * BOLTZMANN * KELVIN * capacitance) / ELECTRON_CHARGE \
        * (CHARGE / capacitance) / run["hand_step"]
    assert run["enc"] == pytest.approx(hand_enc, rel=3e-3)


@pytest.mark.parametrize("target, passes", [(89.5, True), (90.5, False)])
def test_enc_limit(ngspice, within_limit, target, passes):
    # choose C so that the kT/C charge, seen through the drooped step, lands on the target
    corner = math.sqrt(F_LOW * F_HIGH)
    fraction = in_band_fraction(corner)
    droop, _, _ = rc_pulse(1 / (2 * math.pi * corner), WIDTH)
    gain = droop / (2 * math.pi * corner) / WIDTH
    capacitance = (target * ELECTRON_CHARGE * gain) ** 2 / (fraction * BOLTZMANN * KELVIN)
    run = noise_run(ngspice, capacitance, f"enc{target}")
    assert run["enc"] == pytest.approx(target, rel=3e-3)
    assert within_limit("enc", run["enc"]) is passes


def test_integrated_noise_flat_density():
    freq = np.logspace(3, 10, 71)
    density = np.full(freq.size, 2e-9)
    assert integrated_noise(freq, density, 12e3, 0.7e9) == pytest.approx(
        2e-9 * math.sqrt(0.7e9 - 12e3), rel=1e-12)


def test_integrated_noise_ends_interpolated_in_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    density = np.sqrt(np.array([4.0, 2.0, 1.0]))
    # power 3 at sqrt(1e3 * 1e4), halfway in log frequency
    low = math.sqrt(1e3 * 1e4)
    expected = 0.5 * (3 + 2) * (1e4 - low) + 0.5 * (2 + 1) * (1e5 - 1e4)
    assert integrated_noise(freq, density, low, 1e5) == pytest.approx(math.sqrt(expected), rel=1e-12)


@pytest.mark.parametrize("freq, density, band", [
    ([2e4, 1e6, 1e9], [1e-9, 1e-9, 1e-9], (1e4, 1e9)),
    ([1e4, 1e6, 0.9e9], [1e-9, 1e-9, 1e-9], (1e4, 1e9)),
    ([1e4, 1e9, 1e6], [1e-9, 1e-9, 1e-9], (1e4, 1e9)),
    ([1e4, 1e6, 1e9], [1e-9, np.nan, 1e-9], (1e4, 1e9)),
    ([1e4, 1e6, 1e9], [1e-9, 1e-9], (1e4, 1e9)),
    ([1e4, 1e6, 1e9], [1e-9, 1e-9, 1e-9], (1e9, 1e4)),
])
def test_integrated_noise_errors(freq, density, band):
    with pytest.raises(MeasureError):
        integrated_noise(freq, density, *band)


def test_enc_arithmetic():
    electrons = 160e-18 / ELECTRON_CHARGE
    assert enc_electrons(1e-3, 30e-3, 160e-18) == pytest.approx(1e-3 * electrons / 30e-3, rel=1e-12)
    for step, charge in ((0.0, 160e-18), (-1e-3, 160e-18), (30e-3, 0.0), (30e-3, -1e-18)):
        with pytest.raises(MeasureError):
            enc_electrons(1e-3, step, charge)
    with pytest.raises(MeasureError):
        enc_electrons(float("nan"), 30e-3, 160e-18)


# loop gain through the Tian probe in ngspice

LOOP_MODELS = {
    "two_pole": (1000, [100e3], 200e6),
    "three_pole_54": (1000, [100e3, 278e6], 278e6),
    "three_pole_56": (1000, [100e3, 298e6], 298e6),
    "three_pole_unstable": (1000, [200e3, 60e6, 60e6], 60e6),
}
LOOP_RESISTANCE = 1e3


def model_gain(freq, gain, poles):
    value = np.full(np.shape(freq), float(gain), dtype=complex)
    for pole in poles:
        value = value / (1 + 1j * np.asarray(freq) / pole)
    return value


def model_margin(gain, poles):
    """Exact crossover and margin of T = gain / prod(1 + jf/p), with the phase unwrapped."""
    log_crossover = brentq(lambda x: abs(model_gain(10**x, gain, poles)) - 1, 3, 11, xtol=1e-12)
    crossover = 10**log_crossover
    phase = -sum(math.degrees(math.atan(crossover / pole)) for pole in poles)
    return crossover, 180 + phase


def loop_deck(gain, buffered, loading):
    # The last pole comes from the resistor into the capacitance on in and on in_gate, so
    # the probe must see the loading on both sides of the break to get it right.
    total = 1 / (2 * math.pi * LOOP_RESISTANCE * loading)
    gate = 0.4 * total
    lines = ["loop gain macromodel", f"egain n0 0 in_gate 0 {-gain}"]
    node = "n0"
    for index, pole in enumerate(buffered, start=1):
        lines += [f"rp{index} {node} p{index} 1k",
                  f"cp{index} p{index} 0 {1 / (2 * math.pi * 1e3 * pole):.9e}",
                  f"eb{index} n{index} 0 p{index} 0 1"]
        node = f"n{index}"
    lines += [f"rf {node} in {LOOP_RESISTANCE}",
              f"cd in 0 {total - gate:.9e}",
              f"cg in_gate 0 {gate:.9e}"]
    lines.append(tian_probe("in", "in_gate").rstrip())
    lines += [".control", WRDATA_HEADER.strip(),
              "ac dec 50 1k 10g",
              "wrdata vrun.txt v(in_gate) v(in)",
              *TIAN_CURRENT_RUN,
              "ac dec 50 1k 10g",
              "wrdata irun.txt i(vtian)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def loop_runs(ngspice):
    runs = {}
    for name, (gain, buffered, loading) in LOOP_MODELS.items():
        folder = ngspice(loop_deck(gain, buffered, loading), name)
        voltage_run = read_wrdata(folder / "vrun.txt", ["frequency", "v(in_gate)", "v(in)"])
        current_run = read_wrdata(folder / "irun.txt", ["frequency", "i(vtian)"])
        assert np.array_equal(voltage_run["frequency"], current_run["frequency"])
        runs[name] = (voltage_run, current_run)
    return runs


@pytest.mark.parametrize("name", list(LOOP_MODELS))
def test_tian_matches_macromodel(loop_runs, name):
    gain, buffered, loading = LOOP_MODELS[name]
    poles = buffered + [loading]
    voltage_run, current_run = loop_runs[name]
    freq = voltage_run["frequency"]
    loop = tian_loop_gain(voltage_run["v(in_gate)"], current_run["i(vtian)"])
    expected = model_gain(freq, gain, poles)
    assert np.max(np.abs(loop / expected - 1)) < 1e-6

    figures = loop_figures(freq, loop)
    crossover, margin = model_margin(gain, poles)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(abs(expected[0])), abs=1e-3)


def test_known_margins(loop_runs, within_limit):
    margins = {}
    for name, (voltage_run, current_run) in loop_runs.items():
        loop = tian_loop_gain(voltage_run["v(in_gate)"], current_run["i(vtian)"])
        margins[name] = loop_figures(voltage_run["frequency"], loop)["pm_deg"]
    assert margins["two_pole"] == pytest.approx(65.6, abs=0.2)
    assert margins["three_pole_54"] == pytest.approx(54.0, abs=0.2)
    assert margins["three_pole_56"] == pytest.approx(56.0, abs=0.2)
    assert margins["three_pole_unstable"] == pytest.approx(-50.4, abs=0.2)
    assert within_limit("phase_margin", margins["two_pole"])
    assert within_limit("phase_margin", margins["three_pole_56"])
    assert not within_limit("phase_margin", margins["three_pole_54"])
    assert not within_limit("phase_margin", margins["three_pole_unstable"])


def test_three_pole_unstable_crossover_and_wrapped_phase(loop_runs):
    voltage_run, current_run = loop_runs["three_pole_unstable"]
    freq = voltage_run["frequency"]
    loop = tian_loop_gain(voltage_run["v(in_gate)"], current_run["i(vtian)"])
    figures = loop_figures(freq, loop)
    assert figures["crossover_mhz"] == pytest.approx(64.0, abs=0.1)
    # the wrapped phase there reads about +130 deg, which would have passed
    index = np.searchsorted(freq, figures["crossover_mhz"] * 1e6)
    assert 120 < math.degrees(np.angle(loop[index])) < 140


def test_voltage_injection_alone_misses_the_gate_loading(loop_runs):
    voltage_run, current_run = loop_runs["two_pole"]
    freq = voltage_run["frequency"]
    naive = -voltage_run["v(in)"] / voltage_run["v(in_gate)"]
    exact = tian_loop_gain(voltage_run["v(in_gate)"], current_run["i(vtian)"])
    crossover = loop_figures(freq, exact)["crossover_mhz"] * 1e6
    index = np.searchsorted(freq, crossover)
    assert abs(naive[index] / exact[index] - 1) > 0.1


def test_tian_arithmetic_on_a_loaded_loop():
    # controlled source a with output impedance z drives a gate of admittance y
    a, z, y = 300 * np.exp(-0.4j), 2.0 + 1.0j, 0.3 - 0.2j
    gate_voltage = 1 / (1 + a + z * y)
    node_voltage = 1 / (y + (1 + a) / z)
    probe_current = -y * node_voltage
    assert tian_loop_gain(gate_voltage, probe_current) == pytest.approx(a / (1 + z * y), rel=1e-12)
    assert tian_loop_gain(2 * gate_voltage, 3 * probe_current, 2.0, 3.0) == pytest.approx(
        a / (1 + z * y), rel=1e-12)
    with pytest.raises(MeasureError):
        tian_loop_gain([gate_voltage, gate_voltage], [probe_current])
    with pytest.raises(MeasureError):
        tian_loop_gain([np.nan], [probe_current])


# loop figures on synthetic curves

def piecewise_loop(gain_points, phase_points, per_decade=100):
    log_freq = np.linspace(3, 10, 7 * per_decade + 1)
    gain_db = np.interp(log_freq, *zip(*gain_points))
    phase = np.interp(log_freq, *zip(*phase_points))
    return 10**log_freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_margin, second_margin", [(70, 30), (30, 70)])
def test_lowest_crossing_is_taken(first_margin, second_margin):
    # falls through 0 dB at 10^(3 + 40/11) Hz, rises above it and falls again near 24 MHz
    first = 3 + 40 / 11
    second = 7.3 + 0.3 * 4 / 14
    gain_points = [(3, 40), (7, -4), (7.3, 4), (7.6, -10), (10, -60)]
    phase_points = [(3, 0), (first, first_margin - 180), (second, second_margin - 180), (10, -200)]
    freq, loop = piecewise_loop(gain_points, phase_points)
    figures = loop_figures(freq, loop)
    assert figures["crossover_mhz"] == pytest.approx(10**first / 1e6, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(first_margin, abs=0.5)
    assert figures["loop_gain_db"] == pytest.approx(40)


@pytest.mark.parametrize("start_phase, raises", [(8, False), (-8, False), (12, True), (-12, True), (180, True)])
def test_low_frequency_phase_window(start_phase, raises):
    freq, loop = piecewise_loop([(3, 40), (10, -100)], [(3, start_phase), (10, start_phase - 150)])
    if raises:
        with pytest.raises(MeasureError, match="outside 0"):
            loop_figures(freq, loop)
    else:
        assert loop_figures(freq, loop)["pm_deg"] == pytest.approx(180 + start_phase - 150 * 2 / 7, abs=0.5)


def test_loop_errors():
    freq, loop = piecewise_loop([(3, 60), (10, 10)], [(3, 0), (10, -170)])
    with pytest.raises(MeasureError, match="never falls"):
        loop_figures(freq, loop)
    freq, loop = piecewise_loop([(3, -3), (7, 6), (10, -40)], [(3, 0), (10, -170)])
    with pytest.raises(MeasureError, match="lowest frequency"):
        loop_figures(freq, loop)
    freq, loop = piecewise_loop([(3, 60), (10, -60)], [(3, 0), (6, -10), (6.02, -250), (10, -270)],
                                per_decade=50)
    with pytest.raises(MeasureError, match="too coarse"):
        loop_figures(freq, loop)
    with pytest.raises(MeasureError):
        loop_figures(freq[::-1], loop)
    broken = loop.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        loop_figures(freq, broken)


@pytest.mark.parametrize("jump, raises", [(6.48, True), (6.52, False)])
def test_phase_jump_counts_up_to_the_unity_crossing(jump, raises):
    # the same jump in the last point before the crossing at 10^6.5, and in the first one after it
    freq, loop = piecewise_loop([(3, 60), (10, -60)], [(3, 0), (jump, -100), (jump + 0.02, -340), (10, -360)],
                                per_decade=50)
    if raises:
        with pytest.raises(MeasureError, match="too coarse"):
            loop_figures(freq, loop)
    else:
        assert loop_figures(freq, loop)["pm_deg"] == pytest.approx(180 - 100 * 3.5 / 3.52, abs=0.2)


# start-up

@pytest.fixture(scope="module")
def resistor_start(ngspice):
    deck = "\n".join([
        "supply ramps into resistors",
        "vdd1 vdd1 0 dc 1.8 pwl(0 0 1u 1.8)",
        "r1 vdd1 0 18k",
        "vdd2 vdd2 0 dc 1.8 pwl(0 0 100u 1.8)",
        "r2 vdd2 0 18k",
        ".control", WRDATA_HEADER.strip(),
        "op",
        "wrdata op.txt i(vdd1) i(vdd2)",
        "tran 0.1u 120u",
        "wrdata tran.txt i(vdd1) i(vdd2)",
        ".endc", ".end"]) + "\n"
    folder = ngspice(deck, "startres")
    operating = read_wrdata(folder / "op.txt", ["i(vdd1)", "i(vdd2)"], min_rows=1)
    ramp = read_wrdata(folder / "tran.txt", ["time", "i(vdd1)", "i(vdd2)"])
    return operating, ramp


def test_startup_of_resistor(resistor_start, within_limit):
    operating, ramp = resistor_start
    for name, ramp_time in (("i(vdd1)", 1e-6), ("i(vdd2)", 100e-6)):
        settled = float(np.interp(ramp_time + 20e-6, ramp["time"], ramp[name]))
        assert operating[name][0] == pytest.approx(-1.8 / 18e3, rel=1e-6)
        assert settled == pytest.approx(-1.8 / 18e3, rel=1e-6)
        error = bias_error_pct(operating[name][0], settled)
        assert error < 0.01
        assert within_limit("start_up", error)


def test_startup_of_core_that_stays_off(ngspice, within_limit):
    deck = "\n".join([
        "beta multiplier without a start-up circuit",
        ".model nch nmos level=1 vto=0.5 kp=100u lambda=0.01",
        ".model pch pmos level=1 vto=-0.5 kp=40u lambda=0.01",
        "vdd vdd 0 dc 1.8 pwl(0 0 1u 1.8)",
        "m1 n1 n1 0 0 nch w=2u l=1u",
        "m2 n2 n1 ns 0 nch w=8u l=1u",
        "rs ns 0 10k",
        "m3 n1 n2 vdd vdd pch w=10u l=1u",
        "m4 n2 n2 vdd vdd pch w=10u l=1u",
        # the operating point is steered to the conducting state, the ramp starts from zero current
        ".nodeset v(n1)=0.8 v(n2)=1.0",
        ".control", WRDATA_HEADER.strip(),
        "op",
        "wrdata op.txt i(vdd)",
        "tran 10n 21u",
        "wrdata tran.txt i(vdd)",
        ".endc", ".end"]) + "\n"
    folder = ngspice(deck, "startoff")
    operating = read_wrdata(folder / "op.txt", ["i(vdd)"], min_rows=1)["i(vdd)"][0]
    ramp = read_wrdata(folder / "tran.txt", ["time", "i(vdd)"])
    # two branches of 2 / (kp W/L Rs^2) (1 - 1/sqrt(4))^2 = 25 uA each
    assert -operating == pytest.approx(50e-6, rel=0.05)
    settled = float(np.interp(21e-6, ramp["time"], ramp["i(vdd)"]))
    error = bias_error_pct(operating, settled)
    assert error == pytest.approx(100, abs=0.1)
    assert not within_limit("start_up", error)


@pytest.mark.parametrize("after, passes", [(110.5e-6, False), (109.5e-6, True),
                                           (89.5e-6, False), (90.5e-6, True)])
def test_startup_limit(within_limit, after, passes):
    error = bias_error_pct(-100e-6, -after)
    assert error == pytest.approx(abs(after - 100e-6) / 100e-6 * 100)
    assert within_limit("start_up", error) is passes


@pytest.mark.parametrize("operating, after", [(0.0, 1e-6), (float("nan"), 1e-6),
                                              (float("inf"), 1e-6), (1e-6, float("nan"))])
def test_bias_error_inputs(operating, after):
    with pytest.raises(MeasureError):
        bias_error_pct(operating, after)
