#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jeweleye.pi_phase import CELLS, PERIOD, PhaseError, inl_run  # noqa: E402


def fail(message):
    print(f"pi bench failed: {message}")
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/pi/bench"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not args.header or not Path(args.header).is_file():
        fail("no corner header (give --header or set SIGNOFF_HEADER)")
    if os.environ.get("SIGNOFF_NETLIST"):
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        netlists = [ROOT / f"circuits/{cell}.sp" for cell in CELLS]

    try:
        found = inl_run(args.header, netlists, args.out, jobs=args.jobs)
    except PhaseError as error:
        fail(str(error))

    # PER CODE
    print(f"{'code':>4} {'clk_ps':>8} {'clkb_ps':>8} {'inl_ps':>7} {'dnl_ps':>7} "
          f"{'out_inl_ps':>10} {'swing_vppd':>10} {'duty':>6}")
    for code in range(len(found["clk_edge"])):
        print(f"{code:4d} {found['clk_edge'][code] * 1e12:8.2f} {found['clkb_edge'][code] * 1e12:8.2f} "
              f"{found['clk_inl'][code] * 1e12:7.2f} {found['clk_dnl'][code] * 1e12:7.2f} "
              f"{found['out_inl'][code] * 1e12:10.2f} {found['swing'][code]:10.3f} "
              f"{found['clk_duty'][code]:6.3f}")

    # FIGURES
    # Every figure is from the schematic: pi, bias and ckbuf as transistors, loaded by the first
    # stages of both delay lines.
    clkb_offset = (found["clkb_edge"] - found["clk_edge"]) % PERIOD
    print(f"inl_ps = {np.abs(found['clk_inl']).max() * 1e12:.2f}")
    print(f"dnl_ps = {np.abs(found['clk_dnl']).max() * 1e12:.2f}")
    print(f"out_inl_ps = {np.abs(found['out_inl']).max() * 1e12:.2f}")
    print(f"out_dnl_ps = {np.abs(found['out_dnl']).max() * 1e12:.2f}")
    print(f"clk_code0_ps = {found['clk_edge'][0] * 1e12:.2f}")
    print(f"mean_step_ps = {found['mean_step'] * 1e12:.4f}")
    print(f"clkb_after_clk_ps = {np.mean(clkb_offset) * 1e12:.2f}")
    print(f"duty_min = {found['clk_duty'].min():.4f}")
    print(f"duty_max = {found['clk_duty'].max():.4f}")
    print(f"swing_min_vppd = {found['swing'].min():.3f}")
    print(f"common_mode_v = {np.mean(found['common']):.3f}")
    print(f"repeat_ps = {found['repeat'] * 1e12:.2f}")
    print(f"power_mw = {found['power'] * 1e3:.3f}")
    print(f"ckbuf_power_mw = {found['ckbuf_power'] * 1e3:.3f}")
    print(f"cpu_s = {found['cpu_seconds']:.1f}")


if __name__ == "__main__":
    main()
