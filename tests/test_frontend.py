import numpy as np
import pytest

from jeweleye import channel, frontend

UI = frontend.UI


@pytest.fixture(scope="module")
def long_pulses():
    return frontend.pulse_responses("long", [0, 8])


@pytest.fixture(scope="module")
def short_pulses():
    return frontend.pulse_responses("short", [0])


# CTLE

def test_boost_at_the_end_codes():
    assert frontend.boost_db(0) == pytest.approx(-0.5, abs=0.01)
    assert frontend.boost_db(15) == pytest.approx(17.5, abs=0.01)


def test_boost_rises_evenly_with_code():
    boosts = np.array([frontend.boost_db(code) for code in range(16)])
    assert np.diff(boosts) == pytest.approx(np.full(15, 18.0 / 15), abs=0.01)


def test_dc_gain_does_not_move_with_boost():
    for code in (0, 7, 15):
        assert abs(frontend.ctle_gain(0.0, code)) == pytest.approx(frontend.DC_GAIN)


def test_zero_moves_down_with_boost():
    assert frontend.zero_for_code(15) < 1e9 < frontend.zero_for_code(0)
    assert frontend.zero_for_code(15) == pytest.approx(1e9 / np.sqrt(10 ** ((17.5 + frontend.pole_loss_db(1e9)) / 10) - 1))


@pytest.mark.parametrize("code", [-1, 16, 3.0, "3", None])
def test_illegal_boost_code_fails(code):
    with pytest.raises(frontend.FrontEndError):
        frontend.ctle_gain(1e9, code)


def test_pulses_are_not_limited_one_by_one(short_pulses):
    # The CTLE limits the sum of the pulses, which the plant does, so each pulse stays linear.
    time, frequency, pad = frontend.pad_spectrum("short")
    linear = np.fft.irfft(pad * frontend.ctle_gain(frequency, 0), time.size)
    step, t0, voltage = short_pulses[0]
    assert voltage.max() == pytest.approx(linear.max(), rel=1e-12)
    assert voltage.max() > frontend.LIMIT_SWING * np.tanh(linear.max() / frontend.LIMIT_SWING) * 1.01


# PULSE RESPONSES

def test_pulse_area_is_the_drive_times_the_dc_path(long_pulses):
    """A 1 UI pulse's area is the symbol's at the pad, times the channel and CTLE at DC.

    The trimmed tail takes a few percent.
    """
    step, t0, voltage = long_pulses[0]
    through = abs(channel.channel_network(np.array([0.0]), "long").s[0, 1, 0])
    expected = frontend.DRIVE / 2 * UI * through * frontend.DC_GAIN
    assert voltage.sum() * step == pytest.approx(expected, rel=0.08)


def test_long_channel_arrives_later_and_lower(long_pulses, short_pulses):
    long_time, long_peak = frontend.main_cursor(long_pulses[0])
    short_time, short_peak = frontend.main_cursor(short_pulses[0])

    # a symbol alone reaches the slicer through the CTLE's limiting
    long_peak, short_peak = (frontend.LIMIT_SWING * np.tanh(peak / frontend.LIMIT_SWING)
                             for peak in (long_peak, short_peak))
    flight = channel.trace_delay("long") - channel.trace_delay("short")
    assert long_time - short_time == pytest.approx(flight, abs=0.5e-9)
    assert 0.3 < short_peak < 0.5
    assert long_peak < 0.6 * short_peak


def test_boost_shortens_the_tail(long_pulses):
    def first_post_cursor(response):
        step, t0, voltage = response
        peak = int(np.argmax(voltage))
        return voltage[peak + round(UI / step)] / voltage[peak]
    assert first_post_cursor(long_pulses[8]) < 0.5 * first_post_cursor(long_pulses[0])


def test_unknown_channel_fails():
    with pytest.raises(channel.ChannelError):
        frontend.pulse_responses("nochannel", [0])
