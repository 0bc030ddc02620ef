import argparse
import sys
import time
import warnings
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

SPEED_OF_LIGHT = 299792458.0  # m/s
REFERENCE_IMPEDANCE = 100.0  # ohm differential
REFERENCE_FREQUENCY = 1e9  # Hz, where permittivity, loss tangent and insertion loss are quoted
DIELECTRIC_LOW = 1e4  # rad/s, lower corner of the wideband Debye spread
DIELECTRIC_HIGH = 1e12  # rad/s, upper corner

# CHANNEL TABLE
# Per-unit-length values are those of one trace of the coupled pair. The pair is
# 100 um wide half-ounce copper in an FR4-like stripline, so the loss per length
# is the same in both modes and only the length differs.
CHANNELS = {
    "short": {
        "length": 0.2825,  # m of host trace
        "self_inductance": 370e-9,  # H/m
        "mutual_inductance": 37e-9,  # H/m
        "permittivity": 4.0,
        "loss_tangent": 0.022,
        "dc_resistance": 9.6,  # ohm/m
        "skin_resistance": 2.1e-3,  # ohm/m/sqrt(Hz), roughness included
        "connector_impedance": 85.0,  # ohm differential
        "connector_delay": 45e-12,  # s
    },
    "long": {
        "length": 1.417,
        "self_inductance": 370e-9,
        "mutual_inductance": 37e-9,
        "permittivity": 4.0,
        "loss_tangent": 0.022,
        "dc_resistance": 9.6,
        "skin_resistance": 2.1e-3,
        "connector_impedance": 85.0,
        "connector_delay": 45e-12,
    },
}

# FIT SETTINGS
FIT_MAXIMUM = 20e9  # Hz
FIT_ORDERS = ((3, 5), (3, 6), (4, 6), (5, 6))  # real poles, complex pairs
TRANSMISSION_TOLERANCE = 2.5e-3  # largest |S21| error of the fit
REFLECTION_TOLERANCE = 2.5e-2  # largest |S11| error of the fit
PASSIVITY_MARGIN = 1e-3
TLINE_OPTIONS = "rel=10"


class ChannelError(ValueError):
    pass


# PARAMETERS

def parameters(mode):
    if mode not in CHANNELS:
        raise ChannelError(f"unknown channel mode {mode!r}, expected one of {', '.join(CHANNELS)}")
    return checked(CHANNELS[mode])


def checked(table):
    if not isinstance(table, dict):
        raise ChannelError(f"channel parameters must be a dict, got {type(table).__name__}")
    expected = set(CHANNELS["short"])
    missing = sorted(expected - set(table))
    unknown = sorted(set(table) - expected)
    if missing:
        raise ChannelError(f"channel parameters lack {', '.join(missing)}")
    if unknown:
        raise ChannelError(f"unknown channel parameters {', '.join(unknown)}")

    values = {}
    for key in CHANNELS["short"]:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ChannelError(f"channel parameter {key} must be a number, got {value!r}")
        if not np.isfinite(value) or value <= 0:
            raise ChannelError(f"channel parameter {key} must be positive and finite, got {value!r}")
        values[key] = float(value)

    if values["mutual_inductance"] >= values["self_inductance"]:
        raise ChannelError("mutual_inductance must be smaller than self_inductance")
    if values["loss_tangent"] >= 1:
        raise ChannelError(f"loss_tangent {values['loss_tangent']} is not a dielectric")
    return values


def as_parameters(channel):
    return parameters(channel) if isinstance(channel, str) else checked(channel)


# DIELECTRIC

def debye_shape(omega):
    spread = np.log10(DIELECTRIC_HIGH / DIELECTRIC_LOW)
    return np.log10((DIELECTRIC_HIGH + 1j * omega) / (DIELECTRIC_LOW + 1j * omega)) / spread


def debye_terms(table):
    """High-frequency permittivity and Debye step that give eps_r and tan(delta) at 1 GHz."""
    reference = debye_shape(2 * np.pi * REFERENCE_FREQUENCY)
    step = -table["permittivity"] * table["loss_tangent"] / reference.imag
    return table["permittivity"] - step * reference.real, step


def permittivity(frequency, table):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, eps' - j eps''."""
    high_frequency, step = debye_terms(table)
    return high_frequency + step * debye_shape(2 * np.pi * np.asarray(frequency, float))


# TRANSMISSION LINES

def evaluation_frequency(frequency):
    # The line impedance sqrt(Z/Y) is singular at 0 Hz, so the DC sample is taken at 1 Hz.
    frequency = np.atleast_1d(np.asarray(frequency, float))
    if frequency.ndim != 1 or np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise ChannelError("frequencies must be a rising list of values of 0 Hz or more")
    return np.where(frequency > 0, frequency, 1.0)


def differential_rlgc(frequency, table):
    """Series impedance and shunt admittance per metre of the odd mode, seen differentially."""
    omega = 2 * np.pi * frequency
    odd_inductance = table["self_inductance"] - table["mutual_inductance"]

    resistance = table["dc_resistance"] + table["skin_resistance"] * np.sqrt(frequency)
    # The skin term gets an equal internal reactance, without which the line is not causal
    # and the delay-free S21 cannot be fitted by stable poles.
    internal_reactance = table["skin_resistance"] * np.sqrt(frequency)
    impedance = 2 * (resistance + 1j * internal_reactance) + 1j * omega * 2 * odd_inductance

    odd_capacitance = permittivity(frequency, table) / (SPEED_OF_LIGHT**2 * odd_inductance)
    admittance = 1j * omega * odd_capacitance / 2
    return impedance, admittance


def trace_network(frequency, channel):
    table = as_parameters(channel)
    frequency = np.atleast_1d(np.asarray(frequency, float))
    evaluated = evaluation_frequency(frequency)
    omega = 2 * np.pi * evaluated
    impedance, admittance = differential_rlgc(evaluated, table)

    media = skrf.media.DistributedCircuit(
        skrf.Frequency.from_f(evaluated, unit="hz"),
        z0_port=REFERENCE_IMPEDANCE,
        R=impedance.real, L=impedance.imag / omega,
        G=admittance.real, C=admittance.imag / omega,
    )
    network = media.line(table["length"], "m", name="trace")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=network.s, z0=REFERENCE_IMPEDANCE, name="trace")


def connector_network(frequency, channel):
    table = as_parameters(channel)
    frequency = np.atleast_1d(np.asarray(frequency, float))
    evaluated = evaluation_frequency(frequency)
    media = skrf.media.DefinedGammaZ0(
        skrf.Frequency.from_f(evaluated, unit="hz"),
        z0_port=REFERENCE_IMPEDANCE,
        z0=table["connector_impedance"],
        gamma=2j * np.pi * evaluated / SPEED_OF_LIGHT,
    )
    network = media.line(table["connector_delay"] * SPEED_OF_LIGHT, "m", name="connector")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=network.s, z0=REFERENCE_IMPEDANCE, name="connector")


def channel_network(frequency, channel):
    """Differential two-port of the channel, port 1 at the driver and port 2 at the receiver."""
    return trace_network(frequency, channel) ** connector_network(frequency, channel)


def trace_delay(channel):
    """Wavefront delay of the trace, taken at the high-frequency permittivity."""
    table = as_parameters(channel)
    return table["length"] * np.sqrt(debye_terms(table)[0]) / SPEED_OF_LIGHT


def common_mode_impedance(channel):
    table = as_parameters(channel)
    even_inductance = table["self_inductance"] + table["mutual_inductance"]
    even_impedance = SPEED_OF_LIGHT * even_inductance / np.sqrt(table["permittivity"])
    return even_impedance / 2


def insertion_loss_db(frequency, channel):
    s21 = channel_network(frequency, channel).s[:, 1, 0]
    return -20 * np.log10(np.abs(s21))


def return_loss_db(frequency, channel):
    s11 = channel_network(frequency, channel).s[:, 0, 0]
    return -20 * np.log10(np.abs(s11))


# TIME DOMAIN

def matched_response(waveform, step, channel, pad_capacitance=0.0):
    """Differential voltage at a 100 ohm load driven through the channel from a 100 ohm source.

    waveform is the open-circuit source voltage on a uniform grid of step seconds. A
    nonzero pad_capacitance (F a side) loads the receiver end as the pads do.
    """
    waveform = np.asarray(waveform, float)
    if waveform.ndim != 1 or waveform.size < 2 or step <= 0:
        raise ChannelError("a waveform needs at least two samples and a positive time step")
    if pad_capacitance < 0:
        raise ChannelError(f"pad capacitance must not be negative, got {pad_capacitance!r}")

    frequency = np.fft.rfftfreq(waveform.size, step)
    network = channel_network(frequency, channel)
    if pad_capacitance > 0:
        media = skrf.media.DefinedGammaZ0(network.frequency, z0=REFERENCE_IMPEDANCE)
        network = network ** media.shunt_capacitor(pad_capacitance / 2)
    return np.fft.irfft(np.fft.rfft(waveform) * network.s[:, 1, 0] / 2, waveform.size)


def pulse(time, start, width, edge):
    """Unit trapezoid, width measured between the 50 % points and edges from 0 to 100 %."""
    rising = np.clip((time - start) / edge, 0, 1)
    falling = np.clip((time - start - width) / edge, 0, 1)
    return rising - falling


# VECTOR FIT

def fit_grid():
    return np.concatenate([[0.0], np.logspace(5, 9, 161)[:-1], np.linspace(1e9, FIT_MAXIMUM, 400)])


def check_grid():
    return np.concatenate([[0.0], np.logspace(4, np.log10(FIT_MAXIMUM), 3000)])


def delay_free_trace(frequency, channel):
    s = trace_network(frequency, channel).s
    advance = np.exp(2j * np.pi * frequency * trace_delay(channel))
    return s[:, 0, 0], s[:, 1, 0] * advance


def fit_response(frequency, response, check_frequency, check_response, tolerance, label):
    """Rational fit of one response, the most accurate of the orders in FIT_ORDERS."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=response.reshape(-1, 1, 1), z0=REFERENCE_IMPEDANCE)
    best = None
    for real_poles, complex_pairs in FIT_ORDERS:
        fit = VectorFitting(network)
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            fit.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_pairs, init_pole_spacing="lin")
        if np.any(fit.poles.real >= 0):
            continue
        error = np.max(np.abs(fit.get_model_response(0, 0, check_frequency) - check_response))
        if best is None or error < best["error"]:
            best = {"poles": fit.poles, "residues": fit.residues[0], "constant": float(fit.constant_coeff[0]),
                    "order": int(fit.get_model_order(fit.poles)), "error": float(error)}
    if best is not None and best["error"] <= tolerance:
        return best
    found = "no stable fit" if best is None else f"best error {best['error']:.2e}"
    raise ChannelError(f"vector fit of {label} missed its tolerance {tolerance:.1e} ({found})")


def rational(fit, frequency):
    s = 2j * np.pi * np.asarray(frequency, float)[:, None]
    poles = fit["poles"][None, :]
    residues = fit["residues"][None, :]
    terms = residues / (s - poles)
    # Complex poles are stored once, so their conjugate halves are added here.
    pairs = np.imag(fit["poles"]) != 0
    terms = terms + np.where(pairs, np.conj(residues) / (s - np.conj(poles)), 0)
    return fit["constant"] + terms.sum(axis=1)


def fit_trace(channel):
    table = as_parameters(channel)
    frequency = fit_grid()
    check = check_grid()
    reflection, transmission = delay_free_trace(frequency, table)
    check_reflection, check_transmission = delay_free_trace(check, table)

    model = {
        "transmission": fit_response(frequency, transmission, check, check_transmission,
                                     TRANSMISSION_TOLERANCE, "S21"),
        "reflection": fit_response(frequency, reflection, check, check_reflection,
                                   REFLECTION_TOLERANCE, "S11"),
        "delay": trace_delay(table),
    }
    model["gain"] = largest_gain(model)
    if model["gain"] > 1 + PASSIVITY_MARGIN:
        raise ChannelError(f"the fitted trace is not passive (largest singular value {model['gain']:.4f})")
    return model


def largest_gain(model):
    """Largest singular value of the symmetric fitted two-port with its delay, up to 200 GHz."""
    frequency = np.linspace(0, 200e9, 200001)
    reflection = rational(model["reflection"], frequency)
    transmission = rational(model["transmission"], frequency) * np.exp(-2j * np.pi * frequency * model["delay"])
    return float(np.max(np.maximum(np.abs(reflection + transmission), np.abs(reflection - transmission))))


# SPICE VIEW

class Netlist:
    def __init__(self):
        self.lines = []

    def add(self, text):
        self.lines.append(text)

    def section(self, title):
        self.lines.append("")
        self.lines.append(f"* {title.upper()}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def number(value):
    return f"{value:.10g}"


def add_state_network(netlist, fit, source, target, label):
    """Pole-residue form of one fitted response, driven by node source and summed into node target."""
    if fit["constant"] != 0:
        netlist.add(f"G{label}d 0 {target} {source} 0 {number(fit['constant'])}")

    for k, (pole, residue) in enumerate(zip(fit["poles"], fit["residues"]), start=1):
        rate = abs(pole)
        state = f"x{label}_{k}"
        if pole.imag == 0:
            netlist.add(f"C{state} {state} 0 {number(1 / rate)}")
            netlist.add(f"R{state} {state} 0 1")
            netlist.add(f"G{state} 0 {state} {source} 0 1")
            netlist.add(f"G{state}o 0 {target} {state} 0 {number(residue.real / rate)}")
            continue

        # States are scaled by |p|/2 so that both stay near the input wave in size.
        real, imag = f"{state}r", f"{state}i"
        damping = rate / -pole.real
        netlist.add(f"C{real} {real} 0 {number(1 / rate)}")
        netlist.add(f"R{real} {real} 0 {number(damping)}")
        netlist.add(f"G{real} 0 {real} {source} 0 1")
        netlist.add(f"G{real}x 0 {real} {imag} 0 {number(pole.imag / rate)}")
        netlist.add(f"C{imag} {imag} 0 {number(1 / rate)}")
        netlist.add(f"R{imag} {imag} 0 {number(damping)}")
        netlist.add(f"G{imag}x 0 {imag} {real} 0 {number(-pole.imag / rate)}")
        netlist.add(f"G{real}o 0 {target} {real} 0 {number(2 * residue.real / rate)}")
        netlist.add(f"G{imag}o 0 {target} {imag} 0 {number(2 * residue.imag / rate)}")


def add_mode_split(netlist, positive, negative, differential, common, side):
    """Ideal balun, differential port referred to 100 ohm and common port to the pair's centre."""
    netlist.add(f"Ediff{side} diff{side} 0 {positive} {negative} 1")
    netlist.add(f"Vdiff{side} diff{side} {differential} 0")
    netlist.add(f"Fdiff{side}p {positive} 0 Vdiff{side} 1")
    netlist.add(f"Fdiff{side}n {negative} 0 Vdiff{side} -1")
    netlist.add(f"Ecom{side}p half{side} 0 {positive} 0 0.5")
    netlist.add(f"Ecom{side}n com{side} half{side} {negative} 0 0.5")
    netlist.add(f"Vcom{side} com{side} {common} 0")
    netlist.add(f"Fcom{side}p {positive} 0 Vcom{side} 0.5")
    netlist.add(f"Fcom{side}n {negative} 0 Vcom{side} 0.5")


def add_wave_port(netlist, port):
    """Port as a 100 ohm source of 2b, with the incident wave a = v - b on node a<port>."""
    z0 = number(REFERENCE_IMPEDANCE)
    netlist.add(f"Rport{port} d{port} t{port} {z0}")
    netlist.add(f"Eport{port} t{port} 0 b{port} 0 2")
    netlist.add(f"Rsum{port} b{port} 0 1")
    netlist.add(f"Ewave{port} a{port} 0 d{port} b{port} 1")


def spice_subckt(name, channel):
    table = as_parameters(channel)
    model = fit_trace(table)
    delay = model["delay"]
    z0 = number(REFERENCE_IMPEDANCE)

    netlist = Netlist()
    netlist.add(f"* {name}: generated by python3 -m jeweleye.channel, never edit or commit")
    netlist.add(f"* trace {table['length']:.4g} m, {insertion_loss_db([REFERENCE_FREQUENCY], table)[0]:.2f} dB "
                f"at 1 GHz, fit orders {model['transmission']['order']} (S21) and "
                f"{model['reflection']['order']} (S11), trace delay {delay * 1e9:.4f} ns")
    netlist.add(f".subckt {name} in_p in_n out_p out_n")

    netlist.section("mode split")
    add_mode_split(netlist, "in_p", "in_n", "d1", "cm1", "1")
    add_mode_split(netlist, "out_p", "out_n", "e2", "cm2", "2")

    netlist.section("common mode")
    netlist.add(f"Tcom cm1 0 cm2 0 z0={number(common_mode_impedance(table))} "
                f"td={number(delay + table['connector_delay'])} {TLINE_OPTIONS}")

    netlist.section("trace ports")
    add_wave_port(netlist, 1)
    add_wave_port(netlist, 2)

    netlist.section("trace delay")
    # Each incident wave is delayed by a matched line of its own, so S11 and S22 stay undelayed.
    for port in (1, 2):
        netlist.add(f"Tdelay{port} a{port} 0 late{port} 0 z0={z0} td={number(delay)} {TLINE_OPTIONS}")
        netlist.add(f"Rdelay{port} late{port} 0 {z0}")

    netlist.section("reflection")
    # The trace is uniform, so S22 reuses the S11 fit and S12 the S21 fit.
    add_state_network(netlist, model["reflection"], "a1", "b1", "r1")
    add_state_network(netlist, model["reflection"], "a2", "b2", "r2")

    netlist.section("transmission")
    add_state_network(netlist, model["transmission"], "late1", "b2", "t21")
    add_state_network(netlist, model["transmission"], "late2", "b1", "t12")

    netlist.section("connector")
    netlist.add(f"Tconnector d2 0 e2 0 z0={number(table['connector_impedance'])} "
                f"td={number(table['connector_delay'])} {TLINE_OPTIONS}")

    netlist.add(f".ends {name}")
    return netlist.text(), model


def write_spice(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = {}
    for mode in CHANNELS:
        name = f"channel_{mode}"
        text, model = spice_subckt(name, mode)
        (folder / f"{name}.sp").write_text(text)
        summary[mode] = model
    return summary


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeweleye.channel")
    parser.add_argument("--spice", metavar="FOLDER", required=True,
                        help="folder for channel_short.sp and channel_long.sp")
    options = parser.parse_args(arguments)

    start = time.process_time()
    try:
        summary = write_spice(options.spice)
    except (ChannelError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    for mode, model in summary.items():
        loss = insertion_loss_db([REFERENCE_FREQUENCY], mode)[0]
        print(f"channel_{mode}: loss_1ghz_db = {loss:.3f}, delay_ns = {model['delay'] * 1e9:.4f}, "
              f"order_s21 = {model['transmission']['order']}, error_s21 = {model['transmission']['error']:.2e}, "
              f"order_s11 = {model['reflection']['order']}, error_s11 = {model['reflection']['error']:.2e}, "
              f"gain_max = {model['gain']:.5f}")
    print(f"channel: wrote {len(summary)} views to {options.spice} in {time.process_time() - start:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
