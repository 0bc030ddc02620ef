import os
import pickle
import shutil
import socket
import tempfile
import threading
from functools import lru_cache
from pathlib import Path

import numpy as np

from jeweleye.plant import PI_STEPS, WORD_BITS, Controls, Plant, PlantConfig

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/rx_logic.sv", "rtl/word_2to1.sv", "rtl/pi_decode.sv", "rtl/cdr_mm.sv", "rtl/seq.sv",
       "rtl/prbs7_chk.sv", "rtl/regs.sv"]
BENCH = ROOT / "benches/logic"
TESTBENCH = BENCH / "logic_tb.sv"
TOP = "logic_tb"
UNITS = 32

# SIMULATORS
# Verilator gives the same words as Icarus for half the CPU a word but costs about 15 CPU s to build,
# so only a bench of many words should ask for it. The reset test always runs in Icarus, because
# Verilator has no unknown state to find.
SIMULATORS = {"icarus": [], "verilator": ["-Wno-fatal"]}
SIMULATOR = "icarus"

# REGISTER MAP
MODE, BOOST, LOCK_POINT, WAIT, ENABLE, DLEV_START, ACQ_LIMIT, STATUS, ERRORS, CODES, POLARITY = range(11)

# STATES
WAITING, CALIBRATING, SETTLING, ACQUIRING, TRACKING, FAILED, TRAINING = range(7)

# Words from the plant's decisions to the logic's word output, searched. The word register has no
# framing, so its word may also start a byte into the plant's.
WORD_LATENCY = range(10)

TRACE = ("word", "code", "boost", "cal", "trim_ev", "trim_od", "dlev_ev", "dlev_od", "data_delay", "state",
         "locked", "status", "errors", "phase", "bit_index", "data")

# MONITOR FIELDS
# (name, lowest bit, width) in logic_tb's monitor vector
MONITOR = (("ctrl", 0, 128), ("data", 128, 16), ("status", 144, 16), ("errors", 160, 16), ("data_delay", 176, 6),
           ("dlev_od", 182, 6), ("dlev_ev", 188, 6), ("trim_od", 194, 6), ("trim_ev", 200, 6), ("cal", 206, 1),
           ("boost", 207, 4))


class LogicRunError(RuntimeError):
    pass


# PIN DECODE

@lru_cache(maxsize=1024)
def code_from_ctrl(ctrl):
    """pi code from the 128 interpolator pins, ctrl[32 pair + unit]; raises on an illegal pattern."""
    units = [[(ctrl >> (UNITS * pair + unit)) & 1 for unit in range(UNITS)] for pair in range(4)]
    for unit in range(UNITS):
        if sum(units[pair][unit] for pair in range(4)) != 1:
            raise LogicRunError(f"interpolator unit {unit} is not on exactly one pair")
    for trail in range(4):
        lead = (trail + 1) % 4
        moved = sum(units[lead])
        if sum(units[trail]) + moved == UNITS and units[lead][:moved] == [1] * moved:
            return (UNITS * trail + moved) % PI_STEPS
    raise LogicRunError("the interpolator pins hold no legal code")


BIT_WEIGHTS = 1 << np.arange(16, dtype=np.int64)
CONTROLS = ("ctrl", "data_delay", "dlev_od", "dlev_ev", "trim_od", "trim_ev", "cal", "boost")
CONTROL_BITS = sum(((1 << width) - 1) << low for name, low, width in MONITOR if name in CONTROLS)
STATUS_LOW = next(low for name, low, _ in MONITOR if name == "status")


def pack(bits):
    return int(np.asarray(bits, dtype=np.int64) @ BIT_WEIGHTS[:len(bits)])


_packed = {}


def pack_word(bits):
    """pack() of 16 decisions, looked up by their bytes once seen."""
    key = np.asarray(bits, dtype=np.int8).tobytes()
    value = _packed.get(key)
    if value is None:
        if len(key) != 16:
            raise LogicRunError(f"a word holds 16 decisions, got {len(key)}")
        value = _packed[key] = pack(bits)
    return value


def pack_decisions(data, error):
    """logic_tb's decisions input: data in bits 0 to 15 and error in 16 to 31, bit 0 the earliest."""
    return pack_word(data) | pack_word(error) << 16


def sent_words(plant, first):
    """The words of sent bits that start at these symbol indices, bit 0 the earliest."""
    if plant.period_bits is None:
        return np.zeros(first.size, np.int64)
    index = np.mod(first[:, None] + np.arange(WORD_BITS), plant.period_bits.size)
    return plant.period_bits[index].astype(np.int64) @ BIT_WEIGHTS


def word_mismatches(trace, config, start, stop, inverted=False):
    """Words from start to stop that differ from the bits the plant sent, at the best latency."""
    plant = Plant(config)
    data = trace["data"][start:stop].astype(np.int64)
    index = trace["bit_index"]
    best = None
    for latency in WORD_LATENCY:
        if start - latency < 0:
            break
        for byte in (0, 8):
            first = index[start - latency:stop - latency].astype(np.int64) + byte
            sent = sent_words(plant, first)
            if inverted:
                sent ^= 0xFFFF
            wrong = int(np.count_nonzero(sent != data))
            best = wrong if best is None else min(best, wrong)
    return data.size if best is None else best


def unpack_monitor(value):
    return {name: (value >> low) & ((1 << width) - 1) for name, low, width in MONITOR}


def monitor_value(handle):
    """logic_tb's monitor vector as a whole number; raises where a bit is unknown."""
    # The simulator's bit string is read straight from cocotb's handle (as in cocotb 2.1), because
    # building a LogicArray from it cost more than the rest of the read.
    bits = handle._handle.get_signal_val_binstr()
    try:
        return int(bits, 2)
    except ValueError:
        raise LogicRunError(f"an output of the logic is unknown: {bits}") from None


@lru_cache(maxsize=4096)
def controls_from_monitor(bits):
    """Plant controls from the monitor's CONTROL_BITS, which change far less often than the word."""
    row = unpack_monitor(bits)
    return Controls(code=code_from_ctrl(row["ctrl"]), boost=row["boost"], cal=bool(row["cal"]),
                    trim_ev=row["trim_ev"], trim_od=row["trim_od"], dlev_ev=row["dlev_ev"],
                    dlev_od=row["dlev_od"], delay=row["data_delay"])


def controls(value):
    return controls_from_monitor(value & CONTROL_BITS)


def state_and_lock(value):
    status = value >> STATUS_LOW
    return status & 7, (status >> 3) & 1


def trace_columns(values, phases, bit_indices):
    """The trace, one array a TRACE name, from each word's monitor value and the plant's phase and
    symbol index of that word."""
    if not len(values) == len(phases) == len(bit_indices):
        raise LogicRunError("the trace's monitor values, phases and symbol indices differ in length")
    fields = {name: [(value >> low) & ((1 << width) - 1) for value in values] for name, low, width in MONITOR
              if name != "ctrl"}
    fields.update(word=list(range(len(values))), code=[controls(value).code for value in values],
                  state=[status & 7 for status in fields["status"]],
                  locked=[(status >> 3) & 1 for status in fields["status"]], phase=phases, bit_index=bit_indices)
    return {name: np.asarray(fields[name]) for name in TRACE}


# VERILATOR BUILD
# cocotb's runner makes every signal public and compiles Verilator's runtime in five units, which
# took about 28 CPU s. Only logic_tb's ports are made public here, and the runtime and cocotb's main
# loop are compiled as one unit, so their headers are parsed once. The model is compiled at -O1,
# which costs what -O0 does and runs as fast as -Os, and the runtime at Verilator's -Os, because its
# VPI calls run in every word.
PUBLIC = '`verilator_config\npublic_flat_rw -module "logic_tb" -var "*"\n'
RUNTIME = ("verilated.cpp", "verilated_dpi.cpp", "verilated_vpi.cpp", "verilated_threads.cpp")
OPTIMISATION = ("OPT_FAST=-O1", "OPT_GLOBAL=-Os")


def verilator_runner():
    from cocotb_tools import config, runner as runners

    class Verilator(runners.Verilator):
        def _build_command(self):
            verilate, make = super()._build_command()
            folder = Path(self.build_dir)
            (folder / "ports.vlt").write_text(PUBLIC)
            main = config.share_dir / "lib" / "verilator" / "verilator.cpp"
            (folder / "runtime.cpp").write_text("".join(f'#include "{name}"\n' for name in [*RUNTIME, main]))
            verilate = [arg for arg in verilate if arg != "--public-flat-rw"] + [str(folder / "ports.vlt")]
            return [verilate, make + ["VM_GLOBAL_FAST=runtime", "VM_GLOBAL_SLOW=", "VM_USER_CLASSES=",
                                      *OPTIMISATION]]

    return Verilator()


# SIMULATION

def build(folder, simulator=SIMULATOR):
    from cocotb_tools import runner as runners

    if simulator not in SIMULATORS:
        raise LogicRunError(f"the logic runs in {' or '.join(SIMULATORS)}, not {simulator!r}")
    # one compile job, as the bench runs on one core
    runners.MAX_PARALLEL_BUILD_JOBS = 1
    runner = verilator_runner() if simulator == "verilator" else runners.get_runner(simulator)
    runner.build(sources=[ROOT / path for path in RTL] + [TESTBENCH], hdl_toplevel=TOP,
                 build_dir=Path(folder), timescale=("1ns", "1ps"), always=True,
                 build_args=SIMULATORS[simulator], log_file=Path(folder) / "build.log")
    return runner


def simulate(runner, folder, testcase, job):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handle, job_path = tempfile.mkstemp(suffix=".job", dir=folder)
    os.close(handle)
    result_path = Path(job_path).with_suffix(".result")
    with open(job_path, "wb") as stream:
        pickle.dump(job, stream)
    environment = {"JEWELEYE_JOB": job_path, "JEWELEYE_RESULT": str(result_path),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), str(BENCH), os.environ.get("PYTHONPATH")])),
                   "COCOTB_LOG_LEVEL": "WARNING"}
    results = runner.test(test_module="test_logic", hdl_toplevel=TOP, testcase=testcase, test_dir=BENCH,
                          build_dir=folder, extra_env=environment, seed=1,
                          results_xml=str(Path(job_path).with_suffix(".xml")),
                          log_file=Path(job_path).with_suffix(".log"))
    failures = Path(results).read_text().count("<failure")
    if failures or not result_path.exists():
        log = Path(job_path).with_suffix(".log")
        tail = log.read_text()[-2000:] if log.exists() else ""
        raise LogicRunError(f"the {testcase} simulation failed\n{tail}")
    with open(result_path, "rb") as stream:
        return pickle.load(stream)


def closed_loop_job(config, words, writes, stop_after_lock):
    if not isinstance(config, PlantConfig):
        raise LogicRunError(f"the logic runs around a PlantConfig, got {type(config).__name__}")
    if not isinstance(words, int) or words <= 0:
        raise LogicRunError(f"words must be a positive whole number, got {words!r}")
    for entry in writes:
        if len(entry) != 3 or not all(isinstance(value, int) for value in entry):
            raise LogicRunError(f"a register write is (word, address, data), got {entry!r}")
    return {"config": config, "words": words, "writes": sorted(writes), "stop_after_lock": stop_after_lock}


def run(config, words, writes=(), stop_after_lock=None, folder=None, runner=None):
    """Run the RTL closed around a plant; returns the trace, one entry a word."""
    job = closed_loop_job(config, words, writes, stop_after_lock)
    folder = Path(folder or tempfile.mkdtemp(prefix="logic_"))
    runner = runner or build(folder)
    return simulate(runner, folder, "closed_loop", job)


class Server:
    """One simulator that runs closed loops one after another, each from its own reset.

    A new simulator costs about 2 CPU s to start, as much as 3000 words. Each loop gives the same
    trace as in a simulator of its own (the tests run one both ways).
    """

    def __init__(self, runner, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.error = None

        # a short path, as a socket's name is limited to about 100 characters
        self.socket_folder = Path(tempfile.mkdtemp(prefix="logic_"))
        address = str(self.socket_folder / "loops")
        listener = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
        listener.bind(address)
        listener.listen(1)
        environment = {"JEWELEYE_SOCKET": address,
                       "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), str(BENCH),
                                                                   os.environ.get("PYTHONPATH")])),
                       "COCOTB_LOG_LEVEL": "WARNING"}
        results = self.folder / "served.xml"

        def serve():
            try:
                runner.test(test_module="test_logic", hdl_toplevel=TOP, testcase="served_loops", test_dir=BENCH,
                            build_dir=self.folder, extra_env=environment, seed=1, results_xml=str(results),
                            log_file=self.folder / "served.log")
                if results.read_text().count("<failure"):
                    self.error = "its test failed"
            except SystemExit as error:
                # cocotb's runner exits when its test fails
                self.error = f"its test failed, exit {error.code}"
            except Exception as error:
                self.error = str(error)
            finally:
                # A simulator that never connected would leave accept waiting, so connect once here.
                # The bench then reads an empty answer and fails.
                try:
                    with socket.socket(socket.AF_UNIX, socket.SOCK_STREAM) as late:
                        late.connect(address)
                except OSError:
                    pass

        self.thread = threading.Thread(target=serve, daemon=True)
        self.thread.start()
        self.connection, _ = listener.accept()
        listener.close()
        self.stream = self.connection.makefile("rw")

    def run(self, config, words, writes=(), stop_after_lock=None):
        job = closed_loop_job(config, words, writes, stop_after_lock)
        self.count += 1
        job_path = self.folder / f"served{self.count}.job"
        job["result"] = str(job_path.with_suffix(".result"))
        with open(job_path, "wb") as stream:
            pickle.dump(job, stream)
        try:
            self.stream.write(f"{job_path}\n")
            self.stream.flush()
            answer = self.stream.readline().strip()
        except OSError as error:
            answer = ""
            self.error = self.error or str(error)
        if answer != job["result"]:
            # the simulator has closed its end, so it is ending
            self.thread.join()
            log = self.folder / "served.log"
            tail = log.read_text()[-2000:] if log.exists() else ""
            raise LogicRunError(f"the simulator stopped in closed loop {self.count}: {self.error}\n{tail}")
        with open(job["result"], "rb") as stream:
            return pickle.load(stream)

    def close(self):
        """Ends the simulator; raises if it failed."""
        for handle in (self.stream, self.connection):
            try:
                handle.close()
            except OSError:
                pass
        self.thread.join()
        shutil.rmtree(self.socket_folder, ignore_errors=True)
        if self.error:
            raise LogicRunError(f"the simulator of the closed loops failed: {self.error}")


def reset_check(folder=None):
    """The reset test, always in Icarus."""
    folder = Path(folder or tempfile.mkdtemp(prefix="logic_")) / "icarus"
    return simulate(build(folder, "icarus"), folder, "reset_test", {})


def first_lock(trace):
    found = np.nonzero(trace["locked"])[0]
    return int(trace["word"][found[0]]) if found.size else None
