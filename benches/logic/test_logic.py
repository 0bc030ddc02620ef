import os
import pickle
import socket

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from jeweleye import logic_run
from jeweleye.plant import Plant

WORD_NS = 8
OUTPUTS = ("clk125", "word", "ctrl", "boost", "cal", "trim_ev", "trim_od", "dlev_ev", "dlev_od", "data_delay", "status", "reg_read_data")


def load_job():
    with open(os.environ["JEWELEYE_JOB"], "rb") as handle:
        return pickle.load(handle)


def save_result(result):
    with open(os.environ["JEWELEYE_RESULT"], "wb") as handle:
        pickle.dump(result, handle)


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        count += sum(character not in "01" for character in value)
    return count


def idle_inputs(dut):
    dut.decisions.value = 0
    dut.reg_address.value = logic_run.ERRORS
    dut.reg_write_data.value = 0
    dut.reg_write_enable.value = 0


# CLOSED LOOP

async def loop(dut, job, clock=None):
    """One closed loop from reset; returns the trace and the clock left running."""
    plant = Plant(job["config"])
    writes = {}
    for word, address, data in job["writes"]:
        writes.setdefault(word, []).append((address, data))

    # A loop after another one first stops the clock in reset, so that every loop starts from the
    # same reset and clock phase as the first one in a new simulator.
    idle_inputs(dut)
    dut.rst_n.value = 0
    if clock is not None:
        await Timer(1, unit="ns")
        clock.stop()
    dut.clk250.value = 0
    await Timer(20, unit="ns")
    clock = Clock(dut.clk250, 4, unit="ns", impl="gpi")
    clock.start(start_high=False)
    await Timer(10, unit="ns")
    dut.rst_n.value = 1

    # Read 1 ns after each word-clock edge, as the slicers see the outputs from this word on. After
    # the first edge the clock is periodic, so one timer a word replaces the edge and the timer.
    await RisingEdge(dut.clk125)
    await Timer(1, unit="ns")

    # Each word keeps its monitor value alone, and the trace's columns are unpacked at the end.
    monitor, decisions = dut.monitor, dut.decisions
    word_timer = Timer(WORD_NS, unit="ns")
    values, phases, bit_indices = [], [], []
    stop = job.get("stop_after_lock")
    locked_at = None
    writing = False
    for word in range(job["words"]):
        if word:
            await word_timer
        value = logic_run.monitor_value(monitor)
        data, error = plant.word(logic_run.controls(value))
        decisions.value = logic_run.pack_decisions(data, error)

        if word in writes:
            address, register_data = writes[word].pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = register_data
            dut.reg_write_enable.value = 1
            writing = True
            if not writes[word]:
                del writes[word]
            else:
                writes[word + 1] = writes.pop(word) + writes.get(word + 1, [])
        elif writing:
            dut.reg_address.value = logic_run.ERRORS
            dut.reg_write_enable.value = 0
            writing = False

        _, _, phase, bit_index = plant.history[-1]
        values.append(value)
        phases.append(phase)
        bit_indices.append(bit_index)

        # The run's length after lock counts from the last entry into tracking, after the delay
        # training, once every register write is done.
        state, locked = logic_run.state_and_lock(value)
        if not (locked and state == logic_run.TRACKING):
            locked_at = None
        elif locked_at is None:
            locked_at = word
        if stop is not None and locked_at is not None and not writes and word >= locked_at + stop:
            break

    return logic_run.trace_columns(values, phases, bit_indices), clock


@cocotb.test()
async def closed_loop(dut):
    trace, _ = await loop(dut, load_job())
    save_result(trace)


@cocotb.test()
async def served_loops(dut):
    """Closed loops one after another, each job's path read from the bench's socket and answered
    there with its result's path once saved."""
    clock = None
    with socket.socket(socket.AF_UNIX, socket.SOCK_STREAM) as connection:
        connection.connect(os.environ["JEWELEYE_SOCKET"])
        stream = connection.makefile("rw")
        while job_path := stream.readline().strip():
            with open(job_path, "rb") as handle:
                job = pickle.load(handle)
            trace, clock = await loop(dut, job, clock)
            with open(job["result"], "wb") as handle:
                pickle.dump(trace, handle)
            stream.write(job["result"] + "\n")
            stream.flush()


# RESET

@cocotb.test()
async def reset_test(dut):
    """Reset with clk250 stopped, release, then run: every output known throughout."""
    idle_inputs(dut)
    dut.clk250.value = 0
    dut.rst_n.value = 1
    await Timer(5, unit="ns")
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    during = unknown_bits(dut)
    reset_ctrl = str(dut.ctrl.value)

    dut.rst_n.value = 1
    await Timer(20, unit="ns")
    released = unknown_bits(dut)

    Clock(dut.clk250, 4, unit="ns", impl="gpi").start(start_high=False)
    running = 0
    for word in range(64):
        await RisingEdge(dut.clk125)
        await Timer(1, unit="ns")
        running = max(running, unknown_bits(dut))
        data, error = (0x5A3C * (word + 1)) & 0xFFFF, (0x1F2E * (word + 3)) & 0xFFFF
        dut.decisions.value = error << 16 | data

    save_result({"during": during, "released": released, "running": running, "reset_ctrl": reset_ctrl})
