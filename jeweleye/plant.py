from collections import deque
from dataclasses import dataclass, field

import numpy as np

UI = 500e-12
PERIOD = 2 * UI
PI_STEPS = 128
DAC_CODES = 64
DELAY_CODES = 64
WORD_BITS = 16
CK0_FIRST_EDGE = 250e-12  # ck0 through 1.2 V, then every PERIOD
PATTERN_START = 4.5e-9
PRBS7_PERIOD = 127
PRBS15_PERIOD = 32767
PATTERNS = ("prbs7", "clock", "silent", "bits")


class PlantError(ValueError):
    pass


@dataclass
class PlantConfig:
    pulses: dict  # boost code: (dt, t0, v), the slicer input for one +1 symbol launched at t = 0
    clk_edge: np.ndarray  # [128] clk rising edge after ck0's, modulo PERIOD, per pi code
    clkb_edge: np.ndarray
    decision_delay: tuple  # (even, odd) from the clock edge to the error slicers' sampling instant
    trim_dac: tuple  # (even, odd) [64] data-slicer threshold per trim code
    dlev_dac: tuple  # (even, odd) [64] error-slicer threshold per dlev code
    slicer_offset: tuple  # (even, odd) slicer-input difference with cal asserted, a signal as extract reads it
    ui: float = UI
    pattern: str = "prbs7"
    bits: np.ndarray = None  # the sent bits when pattern is "bits", repeated
    ppm: float = 0.0  # sender faster than the receiver's clock when positive
    step_time: float = None  # s after the pattern starts, where the sender's rate steps
    step_ppm: float = 0.0  # sender's offset from then on
    rj_rms: float = 0.0
    pj_pp: float = 0.0
    pj_frequency: float = 5e6
    noise_rms: float = 0.0
    limit_swing: float = None  # V, the CTLE's limiting of the summed pulses; None where the pulses hold it already
    decision_words: int = 1  # words from sampling to the bytes at the logic's input
    code_words: int = 0  # words from the logic's outputs to the slicers
    data_delay: float = 0.0  # s, moves the whole pattern later
    data_clock_delay: tuple = ((0.0,) * DELAY_CODES, (0.0,) * DELAY_CODES)  # (even, odd) data slicers' instant behind the error slicers', per code
    seed: int = 1
    prbs_seed: int = 0x7F
    extra: dict = field(default_factory=dict)


@dataclass
class Controls:
    code: int
    boost: int
    cal: bool = False
    trim_ev: int = 32
    trim_od: int = 32
    dlev_ev: int = 32
    dlev_od: int = 32
    delay: int = 0


# CHECKS

def table(values, size, name):
    array = np.asarray(values, float)
    if array.shape != (size,) or not np.all(np.isfinite(array)):
        raise PlantError(f"{name} must hold {size} finite numbers")
    return array


def pair(values, size, name):
    if not isinstance(values, (tuple, list)) or len(values) != 2:
        raise PlantError(f"{name} must be an (even, odd) pair")
    return tuple(table(value, size, f"{name} {phase}") for value, phase in zip(values, ("even", "odd")))


def checked(config):
    if not isinstance(config, PlantConfig):
        raise PlantError(f"a plant needs a PlantConfig, got {type(config).__name__}")
    if not config.pulses:
        raise PlantError("the plant has no pulse response")
    for boost, response in config.pulses.items():
        try:
            step, t0, voltage = response
        except (TypeError, ValueError):
            raise PlantError(f"pulse response of boost {boost} must be (dt, t0, v)")
        voltage = np.asarray(voltage, float)
        if not (np.isfinite(step) and step > 0 and np.isfinite(t0)) or voltage.ndim != 1 or voltage.size < 4 \
                or not np.all(np.isfinite(voltage)):
            raise PlantError(f"pulse response of boost {boost} is garbled")
    table(config.clk_edge, PI_STEPS, "clk_edge")
    table(config.clkb_edge, PI_STEPS, "clkb_edge")
    table(config.decision_delay, 2, "decision_delay")
    pair(config.trim_dac, DAC_CODES, "trim_dac")
    pair(config.dlev_dac, DAC_CODES, "dlev_dac")
    table(config.slicer_offset, 2, "slicer_offset")
    pair(config.data_clock_delay, DELAY_CODES, "data_clock_delay")
    if config.pattern not in PATTERNS:
        raise PlantError(f"pattern must be one of {', '.join(PATTERNS)}, got {config.pattern!r}")
    if config.pattern == "bits":
        bits = np.asarray(config.bits)
        if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise PlantError("a given pattern must be a list of zeros and ones")
    names = ["ui", "rj_rms", "pj_pp", "pj_frequency", "noise_rms", "ppm", "data_delay", "step_ppm"]
    if config.step_time is not None:
        names.append("step_time")
    for name in names:
        value = getattr(config, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise PlantError(f"{name} must be a number, got {value!r}")
    if config.ui <= 0 or min(config.rj_rms, config.pj_pp, config.noise_rms) < 0 or config.pj_frequency <= 0:
        raise PlantError("ui and pj_frequency must be positive, and jitter and noise not negative")
    if config.limit_swing is not None and (isinstance(config.limit_swing, bool)
                                           or not isinstance(config.limit_swing, (int, float))
                                           or not np.isfinite(config.limit_swing) or config.limit_swing <= 0):
        raise PlantError(f"limit_swing must be a positive number or None, got {config.limit_swing!r}")
    for name in ("decision_words", "code_words"):
        value = getattr(config, name)
        if not isinstance(value, int) or value < 0:
            raise PlantError(f"{name} must be a whole number of words, got {value!r}")
    return config


def phase_step(table_, start, stop):
    """Measured move of one code step, taken as the short way round the clock period."""
    return (table_[stop] - table_[start] + PERIOD / 2) % PERIOD - PERIOD / 2


def signed_steps(start, stop):
    return (stop - start + PI_STEPS // 2) % PI_STEPS - PI_STEPS // 2


def prbs(count, length, seed):
    """Bits of x^length + x^(length-1) + 1 from a register whose newest bit is bit 0."""
    mask = (1 << length) - 1
    state = seed & mask
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> (length - 1)) ^ (state >> (length - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits[n] = bit
    return bits


def prbs7(count, seed=0x7F):
    return prbs(count, 7, seed)


def prbs15(count, seed=0x7FFF):
    return prbs(count, 15, seed)


# PLANT

class Plant:
    """Slicer decisions of the lane, one word at a time, around the logic's controls."""

    def __init__(self, config):
        self.config = checked(config)
        c = self.config
        self.rng = np.random.default_rng(c.seed)
        self.sender_ui = c.ui / (1 + 1e-6 * c.ppm)
        self.step_stretch = (1 + 1e-6 * c.step_ppm) / (1 + 1e-6 * c.ppm) - 1
        self.pj_start = self.rng.uniform(0, 2 * np.pi)

        # clock phase of code 0's clk edge, unwrapped from here on
        self.code = 0
        self.clock_phase = float(c.clk_edge[0])
        self.word_index = 0

        if c.pattern == "prbs7":
            self.period_bits = prbs7(PRBS7_PERIOD, c.prbs_seed)
        elif c.pattern == "clock":
            self.period_bits = np.array([1, 0], dtype=np.int8)
        elif c.pattern == "bits":
            self.period_bits = np.asarray(c.bits, dtype=np.int8)
        else:
            self.period_bits = None
        self.period_symbols = None if self.period_bits is None else 2.0 * self.period_bits - 1.0

        self.pulses = {}
        for boost, (step, t0, voltage) in c.pulses.items():
            voltage = np.asarray(voltage, float)
            self.pulses[int(boost)] = (float(step), float(t0), voltage)
        self.cursor_delay = {boost: t0 + step * int(np.argmax(v)) for boost, (step, t0, v) in self.pulses.items()}
        self.tap_index = {boost: np.arange(int(np.ceil(v.size * step / self.sender_ui)) + 1)[None, :]
                          for boost, (step, t0, v) in self.pulses.items()}

        # tables of the controls, so that a word looks them up
        self.data_lag = [np.tile([even, odd], WORD_BITS // 2) for even, odd in zip(*c.data_clock_delay)]
        self.data_thresholds = {}
        self.error_thresholds = {}

        self.pending_controls = deque()
        self.pending_words = deque((np.zeros(WORD_BITS, np.int8), np.zeros(WORD_BITS, np.int8))
                                   for _ in range(c.decision_words))
        self.history = []

    # SENT SYMBOLS
    def symbols(self, index):
        index = np.asarray(index)
        if self.period_bits is None:
            return np.zeros(index.shape)
        if index.min() >= 0:
            return self.period_symbols[index % self.period_bits.size]
        return np.where(index >= 0, self.period_symbols[np.mod(index, self.period_bits.size)], 0.0)

    def sent_bits(self, first, count):
        if self.period_bits is None:
            return np.zeros(count, dtype=np.int8)
        return self.period_bits[np.mod(np.arange(first, first + count), self.period_bits.size)]

    def jitter(self, time):
        c = self.config
        if not c.pj_pp:
            return 0.0
        return 0.5 * c.pj_pp * np.sin(2 * np.pi * c.pj_frequency * time + self.pj_start)

    def sender_time(self, since_start):
        """Time since the pattern started, on the sender's clock before any rate step."""
        c = self.config
        if c.step_time is None:
            return since_start
        return since_start + self.step_stretch * np.maximum(since_start - c.step_time, 0.0)

    # SLICER INPUT
    def slicer_input(self, times, boost):
        if boost not in self.pulses:
            raise PlantError(f"the plant has no pulse response for boost code {boost}")
        step, t0, voltage = self.pulses[boost]
        since_start = self.sender_time(times - PATTERN_START - self.config.data_delay - self.jitter(times))
        newest = np.floor((since_start - t0) / self.sender_ui).astype(int)
        index = newest[:, None] - self.tap_index[boost]
        position = (since_start[:, None] - index * self.sender_ui - t0) / step
        whole = np.floor(position).astype(int)
        inside = (whole >= 0) & (whole < voltage.size - 1)
        whole = np.minimum(np.maximum(whole, 0), voltage.size - 2)
        fraction = position - whole
        response = np.where(inside, voltage[whole] * (1 - fraction) + voltage[whole + 1] * fraction, 0.0)
        total = (self.symbols(index) * response).sum(axis=1)
        if self.config.limit_swing is None:
            return total
        return self.config.limit_swing * np.tanh(total / self.config.limit_swing)

    # CLOCK
    def move_code(self, code):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < PI_STEPS):
            raise PlantError(f"pi code must be 0 to 127, got {code!r}")
        steps = signed_steps(self.code, int(code))
        direction = 1 if steps > 0 else -1
        for _ in range(abs(steps)):
            after = (self.code + direction) % PI_STEPS
            self.clock_phase += phase_step(self.config.clk_edge, self.code, after)
            self.code = after

    def sample_times(self, word):
        c = self.config
        odd_offset = (c.clkb_edge[self.code] - c.clk_edge[self.code]) % PERIOD
        edges = CK0_FIRST_EDGE + PERIOD * (8 * word + np.arange(8)) + self.clock_phase
        times = np.empty(WORD_BITS)
        times[0::2] = edges + c.decision_delay[0]
        times[1::2] = edges + odd_offset + c.decision_delay[1]
        return times

    # THRESHOLDS
    def data_threshold(self, trim_ev, trim_od):
        key = (int(trim_ev), int(trim_od))
        if key not in self.data_thresholds:
            c = self.config
            threshold = np.empty(WORD_BITS)
            # The offset is a signal at the slicer input, so it lowers the threshold that the
            # signal alone must cross.
            threshold[0::2] = c.trim_dac[0][trim_ev] - c.slicer_offset[0]
            threshold[1::2] = c.trim_dac[1][trim_od] - c.slicer_offset[1]
            self.data_thresholds[key] = threshold
        return self.data_thresholds[key]

    def error_threshold(self, dlev_ev, dlev_od):
        key = (int(dlev_ev), int(dlev_od))
        if key not in self.error_thresholds:
            c = self.config
            threshold = np.empty(WORD_BITS)
            threshold[0::2] = c.dlev_dac[0][dlev_ev]
            threshold[1::2] = c.dlev_dac[1][dlev_od]
            self.error_thresholds[key] = threshold
        return self.error_thresholds[key]

    # ONE WORD
    def word(self, controls):
        """Decisions (data, error) of the next word reaching the logic, bit 0 the earliest."""
        c = self.config
        if not isinstance(controls, Controls):
            raise PlantError(f"plant controls must be Controls, got {type(controls).__name__}")
        for name in ("trim_ev", "trim_od", "dlev_ev", "dlev_od", "delay"):
            value = getattr(controls, name)
            if not (isinstance(value, (int, np.integer)) and 0 <= value < DAC_CODES):
                raise PlantError(f"{name} must be 0 to 63, got {value!r}")
        if not self.pending_controls and self.word_index == 0:
            # the slicers start from the first controls the logic shows
            self.pending_controls.extend([controls] * c.code_words)
        self.pending_controls.append(controls)
        applied = self.pending_controls.popleft()
        self.move_code(applied.code)

        # The data slicers share the error slicers' clock jitter and sample later by the delay.
        lag = self.data_lag[applied.delay]
        ideal = self.sample_times(self.word_index)
        times = ideal + c.rj_rms * self.rng.standard_normal(WORD_BITS)
        if applied.cal:
            signal = data_signal = np.zeros(WORD_BITS)
        else:
            both = self.slicer_input(np.concatenate([times, times + lag]), int(applied.boost))
            signal, data_signal = both[:WORD_BITS], both[WORD_BITS:]
        noise = c.noise_rms * self.rng.standard_normal(WORD_BITS)
        signal = signal + noise
        data_signal = data_signal + noise

        data_threshold = self.data_threshold(applied.trim_ev, applied.trim_od)
        error_threshold = self.error_threshold(applied.dlev_ev, applied.dlev_od)
        data = (data_signal > data_threshold).astype(np.int8)
        error = (signal > error_threshold).astype(np.int8)

        # true phase of the first even data sample against the cursor of the symbol it takes
        cursor = self.cursor_delay.get(int(applied.boost), next(iter(self.cursor_delay.values())))
        start = self.sender_time(ideal[0] + lag[0] - PATTERN_START - c.data_delay - self.jitter(ideal[0])) - cursor
        phase = start - WORD_BITS * self.word_index * self.sender_ui
        self.history.append((self.word_index, applied.code, phase,
                             WORD_BITS * self.word_index + int(np.floor(phase / self.sender_ui + 0.5))))
        self.word_index += 1

        self.pending_words.append((data, error))
        return self.pending_words.popleft()

    # CHECKS AND MODEL FIGURES
    @property
    def sampling_phase(self):
        """Unwrapped phase of the last word's first sample from its symbol's cursor (s)."""
        return self.history[-1][2]

    @property
    def bit_index(self):
        """Index of the symbol that the last word's first sample takes."""
        return self.history[-1][3]
