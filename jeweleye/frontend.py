import numpy as np

from jeweleye import channel

UI = 500e-12
DRIVE = 0.8  # V, open-circuit differential step of the driver, 800 mVppd into 100 ohm
EDGE = 100e-12  # 0 to 100 %
PAD_CAPACITANCE = 200e-15  # a side

# CTLE MODEL
# DC gain and two fixed poles, with a zero that the boost code moves. The boost at 1 GHz over DC
# (the ctle bench's figure) rises evenly in dB from code 0 to code 15.
DC_GAIN = 1.5
POLES = (5e9, 3e9)  # Hz
BOOST_FREQUENCY = 1e9  # Hz
BOOST_ENDS = (-0.5, 17.5)  # dB at codes 0 and 15
BOOST_CODES = 16
LIMIT_SWING = 0.59  # V, peak differential at the slicer input, applied by the plant to the summed pulses

# GRID
STEP = 2e-12
SPAN = 65.536e-9
LAUNCH = 1e-9  # start of the pulse on the grid
KEEP_BEFORE = 4 * UI  # pulse kept before its peak
TAIL_FRACTION = 2e-3  # of the peak, where the kept tail ends


class FrontEndError(ValueError):
    pass


def pole_loss_db(frequency):
    frequency = np.asarray(frequency, float)
    return sum(10 * np.log10(1 + (frequency / pole) ** 2) for pole in POLES)


def zero_frequency(boost):
    """Zero that gives this boost in dB at 1 GHz over DC."""
    zero_gain = 10 ** ((boost + pole_loss_db(BOOST_FREQUENCY)) / 10) - 1
    if zero_gain <= 0:
        raise FrontEndError(f"a boost of {boost} dB is below what the poles alone give")
    return BOOST_FREQUENCY / np.sqrt(zero_gain)


def zero_for_code(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code < BOOST_CODES):
        raise FrontEndError(f"boost code must be an integer from 0 to {BOOST_CODES - 1}, got {code!r}")
    low, high = BOOST_ENDS
    return zero_frequency(low + (high - low) * code / (BOOST_CODES - 1))


def ctle_gain(frequency, code):
    """H(f) = A0 (1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2))."""
    s = 1j * np.asarray(frequency, float)
    return DC_GAIN * (1 + s / zero_for_code(code)) / ((1 + s / POLES[0]) * (1 + s / POLES[1]))


def boost_db(code, frequency=BOOST_FREQUENCY):
    return float(20 * np.log10(abs(ctle_gain(frequency, code)) / DC_GAIN))


# PULSE RESPONSES

def driver_pulse(time):
    """Open-circuit differential source for one +1 symbol launched at LAUNCH."""
    return DRIVE * channel.pulse(time, LAUNCH, UI, EDGE)


def pad_spectrum(mode):
    time = np.arange(round(SPAN / STEP)) * STEP
    frequency = np.fft.rfftfreq(time.size, STEP)
    pad = channel.matched_response(driver_pulse(time), STEP, mode, PAD_CAPACITANCE)
    return time, frequency, np.fft.rfft(pad)


def trimmed(time, voltage):
    peak = int(np.argmax(voltage))
    first = max(0, peak - round(KEEP_BEFORE / STEP))
    above = np.nonzero(np.abs(voltage) > TAIL_FRACTION * voltage[peak])[0]
    last = int(above[-1]) + 1
    return float(time[first] - LAUNCH), voltage[first:last].copy()


def pulse_responses(mode, codes=range(BOOST_CODES)):
    """Slicer-input pulse of one +1 symbol at each boost code, as {code: (dt, t0, v)}.

    t0 counts from the symbol's launch, so the channel's flight time is inside it. The pulses are
    linear, because the CTLE limits the sum of every symbol's pulse, not each pulse alone.
    """
    time, frequency, pad = pad_spectrum(mode)
    responses = {}
    for code in codes:
        linear = np.fft.irfft(pad * ctle_gain(frequency, code), time.size)
        t0, voltage = trimmed(time, linear)
        responses[int(code)] = (STEP, t0, voltage)
    return responses


def main_cursor(response):
    step, t0, voltage = response
    peak = int(np.argmax(voltage))
    return t0 + peak * step, float(voltage[peak])
