#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e-9
STEP = PERIOD / 128
CODES_PER_RUN = 64
CODE_TIME = 2e-9
START = 10e-9
CK0_RISE = 0.25e-9
EDGE = 100e-12
CELLS = ("pi", "bias", "ckbuf")


def fail(message):
    print(f"pi bench failed: {message}")
    sys.exit(1)


def decode_table(work):
    vvp = work / "pi_decode_table.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp),
         str(ROOT / "rtl/pi_decode.sv"), str(ROOT / "benches/pi_decode_table.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        fail("iverilog: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if run.returncode != 0:
        fail("vvp: " + run.stderr.strip())

    table = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and set(words[1]) <= {"0", "1"}:
            table[words[0]] = [int(bit) for bit in reversed(words[1])]
    if any(str(code) not in table for code in range(128)) or "reset" not in table:
        fail("the decode table is incomplete or holds unknown bits")
    if table["reset"] != table["0"]:
        fail("reset does not give the pattern of code 0")
    return [table[str(code)] for code in range(128)]


def write_pins(path, rows):
    # Each pin is a PWL that moves only when its bit changes, through 1 kohm like the lane's drivers.
    lines = []
    for pin in range(len(rows[0])):
        points = [f"0 {{vdd*{rows[0][pin]}}}"]
        for index in range(1, len(rows)):
            if rows[index][pin] != rows[index - 1][pin]:
                t = START + index * CODE_TIME
                points.append(f"{t:.4e} {{vdd*{rows[index - 1][pin]}}}")
                points.append(f"{t + EDGE:.4e} {{vdd*{rows[index][pin]}}}")
        lines.append(f"Vc{pin} drive{pin} 0 PWL({' '.join(points)})")
        lines.append(f"Rc{pin} drive{pin} c{pin} 1k")
    path.write_text("\n".join(lines) + "\n")


def write_deck(folder, header, netlists):
    body = (ROOT / "benches/pi.sp").read_text().splitlines()
    deck = [body[0], f".include {header}"]
    deck += [f".include {netlist}" for netlist in netlists]
    deck += body[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")


def crossings(t, v):
    index = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def measure(folder, first_code):
    data = np.loadtxt(folder / "pi_wave.txt")
    t = data[:, 0]
    out_p, out_n = data[:, 1], data[:, 3]
    differential = out_p - out_n
    rising = crossings(t, differential)

    delays, swings, commons = [], [], []
    for index in range(CODES_PER_RUN):
        begin = START + index * CODE_TIME + PERIOD
        end = begin + PERIOD
        found = rising[(rising >= begin) & (rising < end)]
        if len(found) != 1:
            fail(f"code {first_code + index}: {len(found)} rising crossings in its window")
        delays.append((found[0] - CK0_RISE) % PERIOD)
        window = (t >= begin) & (t < end)
        swings.append(np.ptp(differential[window]))
        commons.append(np.mean((out_p[window] + out_n[window]) / 2))

    settled = t >= START
    power = -np.trapezoid(data[settled, 9] * data[settled, 11], t[settled]) / (t[-1] - START)
    return delays, swings, commons, power


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--load", choices=("ckbuf", "caps"), default="ckbuf")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/pi/bench"))
    args = parser.parse_args()
    if not args.header or not Path(args.header).is_file():
        fail("no corner header (give --header or set SIGNOFF_HEADER)")
    header = Path(args.header).resolve()
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # CELLS
    if os.environ.get("SIGNOFF_NETLIST"):
        netlists = [Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
    else:
        netlists = [ROOT / f"circuits/{cell}.sp" for cell in CELLS if cell != "ckbuf"]
        if args.load == "ckbuf":
            netlists.append(ROOT / "circuits/ckbuf.sp")
        else:
            # The stand-in is 20 fF a side, the ckbuf input estimate, until the ckbuf exists.
            standin = work / "ckbuf_caps.sp"
            standin.write_text(".subckt ckbuf in_p in_n clk clkb vdd vss\n"
                               "Cp in_p vss 20f\nCn in_n vss 20f\n.ends ckbuf\n")
            netlists.append(standin)
    for netlist in netlists:
        if not netlist.is_file():
            fail(f"missing {netlist}")

    # DECODE TABLE
    rows = decode_table(work)

    # TRANSIENTS
    jobs = []
    for part in range(128 // CODES_PER_RUN):
        folder = work / f"codes{part}"
        folder.mkdir(exist_ok=True)
        first = part * CODES_PER_RUN
        write_pins(folder / "pi_pins.inc", rows[first:first + CODES_PER_RUN])
        write_deck(folder, header, netlists)
        log = open(folder / "run.log", "w")
        jobs.append((folder, first, log,
                     subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                      stdout=log, stderr=subprocess.STDOUT)))
    for folder, first, log, job in jobs:
        job.wait()
        log.close()
        text = (folder / "run.log").read_text()
        if job.returncode != 0 or "error" in text.lower() or "aborted" in text.lower():
            fail(f"ngspice failed in {folder}")
        if not (folder / "pi_wave.txt").is_file():
            fail(f"no waveform in {folder}")

    # PHASE AND LINEARITY
    delays, swings, commons, powers = [], [], [], []
    for folder, first, log, job in jobs:
        part_delays, part_swings, part_commons, power = measure(folder, first)
        delays += part_delays
        swings += part_swings
        commons += part_commons
        powers.append(power)

    delays = np.array(delays)
    offsets = delays - np.arange(128) * STEP
    offsets = (offsets - offsets[0] + PERIOD / 2) % PERIOD - PERIOD / 2 + offsets[0]
    inl = offsets - offsets.mean()
    dnl = np.diff(np.concatenate([inl[-1:], inl]))

    print(f"{'code':>4} {'delay_ps':>9} {'inl_ps':>7} {'dnl_ps':>7} {'swing_vppd':>10}")
    for code in range(128):
        print(f"{code:4d} {delays[code] * 1e12:9.2f} {inl[code] * 1e12:7.2f} "
              f"{dnl[code] * 1e12:7.2f} {swings[code]:10.3f}")
    print(f"load = {args.load}")
    print(f"inl_max_ps = {np.abs(inl).max() * 1e12:.2f}")
    print(f"dnl_max_ps = {np.abs(dnl).max() * 1e12:.2f}")
    print(f"swing_min_vppd = {min(swings):.3f}")
    print(f"common_mode_v = {np.mean(commons):.3f}")
    print(f"power_mw = {np.mean(powers) * 1e3:.3f}")


if __name__ == "__main__":
    main()
