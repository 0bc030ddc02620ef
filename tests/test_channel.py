import copy
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jeweleye import channel

NGSPICE = "/usr/local/bin/ngspice"
UNIT_INTERVAL = 500e-12
EDGE = 100e-12
PAD_CAPACITANCE = 200e-15  # a side
PULSE_TOLERANCE = 0.01  # of the pulse peak
DROOP_LIMIT = 0.01
LOSS_TARGETS = {"short": 3.0, "long": 15.0}  # dB at 1 GHz


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    channel.write_spice(folder)
    return folder


def run_ngspice(deck, folder, output):
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([NGSPICE, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    data_file = folder / output
    if result.returncode != 0 or not data_file.exists():
        pytest.fail(f"ngspice failed on {path}: {result.stderr.strip()[-400:] or result.stdout.strip()[-400:]}")
    return np.loadtxt(data_file)


def driver_sources(waveform_points):
    """Differential drive of 1 V open circuit, split +-0.5 V over two 50 ohm sources."""
    positive = " ".join(f"{t:.6g} {0.5 * v:.6g}" for t, v in waveform_points)
    negative = " ".join(f"{t:.6g} {-0.5 * v:.6g}" for t, v in waveform_points)
    return f"Vp source_p 0 pwl({positive})\nVn source_n 0 pwl({negative})\n"


# LOSS

@pytest.mark.parametrize("mode", ["short", "long"])
def test_insertion_loss_at_1ghz(mode):
    loss = channel.insertion_loss_db([1e9], mode)[0]
    assert abs(loss - LOSS_TARGETS[mode]) <= 0.3, f"{mode}: {loss:.3f} dB at 1 GHz"


@pytest.mark.parametrize("mode", ["short", "long"])
def test_loss_rises_with_frequency(mode):
    frequency = np.linspace(0, 5e9, 501)
    loss = channel.insertion_loss_db(frequency, mode)
    assert np.all(np.diff(loss) > 0)
    assert loss[0] > 0


def test_trace_is_100_ohm_differential():
    impedance, admittance = channel.differential_rlgc(np.array([1e9]), channel.parameters("long"))
    assert abs(np.sqrt(impedance / admittance)[0] - 100) < 2


def test_long_trace_delay_scales_with_length():
    ratio = channel.trace_delay("long") / channel.trace_delay("short")
    lengths = channel.CHANNELS["long"]["length"] / channel.CHANNELS["short"]["length"]
    assert ratio == pytest.approx(lengths, rel=1e-9)


# SPICE VIEW AGAINST S21

@pytest.mark.parametrize("pads", [False, True], ids=["matched", "pads"])
@pytest.mark.parametrize("mode", ["short", "long"])
def test_spice_pulse_matches_fft(mode, pads, views, tmp_path):
    start = 1e-9
    stop = start + channel.trace_delay(mode) + 12e-9
    pad_capacitance = PAD_CAPACITANCE if pads else 0.0
    corners = [(0, 0), (start, 0), (start + EDGE, 1), (start + UNIT_INTERVAL, 1), (start + UNIT_INTERVAL + EDGE, 0)]
    deck = (
        f"pulse through channel_{mode}\n"
        f".include {views / f'channel_{mode}.sp'}\n"
        + driver_sources(corners)
        + "Rsp source_p in_p 50\nRsn source_n in_n 50\n"
        f"Xchannel in_p in_n out_p out_n channel_{mode}\n"
        "Rlp out_p 0 50\nRln out_n 0 50\n"
        f"Clp out_p 0 {pad_capacitance:.6g}\nCln out_n 0 {pad_capacitance:.6g}\n"
        ".control\nset num_threads=1\n"
        f"tran 2p {stop:.6g} 0 2p\n"
        "wrdata pulse.txt v(out_p)-v(out_n)\n"
        ".endc\n.end\n"
    )
    data = run_ngspice(deck, tmp_path, "pulse.txt")

    step = 1e-12
    time = np.arange(65536) * step
    waveform = channel.pulse(time, start, UNIT_INTERVAL, EDGE)
    expected = channel.matched_response(waveform, step, mode, pad_capacitance)
    inside = time <= data[-1, 0]
    simulated = np.interp(time[inside], data[:, 0], data[:, 1])
    error = np.max(np.abs(simulated - expected[inside])) / expected.max()
    assert expected.max() > 0.1
    assert error <= PULSE_TOLERANCE, f"{mode}: pulse differs by {100 * error:.2f} % of its peak"


# AC COUPLING

@pytest.mark.parametrize("mode", ["short", "long"])
def test_coupling_droop_over_7_ui(mode, views, tmp_path):
    start = 1e-9
    arrival = start + EDGE / 2 + channel.trace_delay(mode) + channel.CHANNELS[mode]["connector_delay"]
    sample = arrival + 7 * UNIT_INTERVAL
    deck = (
        f"step through 100 nF coupling and channel_{mode}\n"
        f".include {views / f'channel_{mode}.sp'}\n"
        + driver_sources([(0, 0), (start, 0), (start + EDGE, 1)])
        + "Rsp source_p drive_p 50\nRsn source_n drive_n 50\n"
        "Ccp drive_p in_p 100n\nCcn drive_n in_n 100n\n"
        f"Xcoupled in_p in_n out_p out_n channel_{mode}\n"
        "Rtp out_p 0 50\nRtn out_n 0 50\nCpp out_p 0 200f\nCpn out_n 0 200f\n"
        "Rdp source_p direct_p 50\nRdn source_n direct_n 50\n"
        f"Xdirect direct_p direct_n dout_p dout_n channel_{mode}\n"
        "Rup dout_p 0 50\nRun dout_n 0 50\nCup dout_p 0 200f\nCun dout_n 0 200f\n"
        ".control\nset num_threads=1\n"
        f"tran 5p {sample + 0.2e-9:.6g} 0 5p\n"
        "wrdata step.txt v(out_p)-v(out_n) v(dout_p)-v(dout_n)\n"
        ".endc\n.end\n"
    )
    data = run_ngspice(deck, tmp_path, "step.txt")

    coupled = np.interp(sample, data[:, 0], data[:, 1])
    direct = np.interp(sample, data[:, 0], data[:, 3])
    assert direct > 0.3, f"{mode}: step reached only {direct:.3f} V"
    droop = 1 - coupled / direct
    assert abs(droop) < DROOP_LIMIT, f"{mode}: droop {100 * droop:.3f} % after 7 UI"


# PARAMETER CHECKS

def test_unknown_mode_fails():
    with pytest.raises(ValueError, match="unknown channel mode 'medium'"):
        channel.parameters("medium")


def test_negative_length_fails():
    table = copy.deepcopy(channel.CHANNELS["short"])
    table["length"] = -0.2
    with pytest.raises(ValueError, match="length must be positive"):
        channel.insertion_loss_db([1e9], table)


def test_missing_key_fails():
    table = copy.deepcopy(channel.CHANNELS["long"])
    del table["loss_tangent"]
    with pytest.raises(ValueError, match="lack loss_tangent"):
        channel.insertion_loss_db([1e9], table)


def test_garbled_value_fails():
    table = copy.deepcopy(channel.CHANNELS["long"])
    table["skin_resistance"] = "2.1m"
    with pytest.raises(ValueError, match="skin_resistance must be a number"):
        channel.trace_delay(table)


def test_misspelt_key_fails():
    table = copy.deepcopy(channel.CHANNELS["long"])
    table["lenght"] = table.pop("length")
    with pytest.raises(ValueError, match="lack length"):
        channel.trace_delay(table)


def test_spice_command_needs_folder(capsys):
    with pytest.raises(SystemExit):
        channel.main([])
    assert "--spice" in capsys.readouterr().err


def test_views_have_balanced_ports(views):
    for mode in ("short", "long"):
        text = Path(views / f"channel_{mode}.sp").read_text()
        assert f".subckt channel_{mode} in_p in_n out_p out_n" in text
        assert f".ends channel_{mode}" in text
