#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jeweleye import pi_phase  # noqa: E402
from jeweleye.ckdelay import CELLS, DelayError, delay_run, figures  # noqa: E402


def fail(message):
    print(f"ckdelay bench failed: {message}")
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/ckdelay/bench"))
    args = parser.parse_args()
    if not args.header or not Path(args.header).is_file():
        fail("no corner header (give --header or set SIGNOFF_HEADER)")
    if os.environ.get("SIGNOFF_NETLIST"):
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        netlists = [ROOT / f"circuits/{cell}.sp" for cell in dict.fromkeys(CELLS + pi_phase.CELLS)]

    # The delay run places its edges where the INL run put them, so that run comes first.
    try:
        inl = pi_phase.inl_run(args.header, netlists, Path(args.out) / "inl", jobs=1)
        found = delay_run(args.header, netlists, Path(args.out) / "delay", inl)
        table = {"ev": found["data_clock_delay_ev"], "od": found["data_clock_delay_od"],
                 "copy_ev": found["copy_delay_ev"], "copy_od": found["copy_delay_od"],
                 "duty_ev": found["data_clock_duty_ev"], "duty_od": found["data_clock_duty_od"],
                 "power": found["power"]}
        line = figures(table)
    except (DelayError, pi_phase.PhaseError) as error:
        fail(str(error))

    # PER CODE
    rows = [f"{'code':>4} {'even_ps':>8} {'odd_ps':>8} {'ev_e_ps':>8} {'od_e_ps':>8} {'duty_ev':>7} {'duty_od':>7} "
            f"{'power_mw':>8}"]
    for code in range(len(table["ev"])):
        behind_ev = table["ev"][code] - table["copy_ev"][code]
        behind_od = table["od"][code] - table["copy_od"][code]
        rows.append(f"{code:4d} {table['ev'][code] * 1e12:8.2f} {table['od'][code] * 1e12:8.2f} "
                    f"{behind_ev * 1e12:8.2f} {behind_od * 1e12:8.2f} "
                    f"{table['duty_ev'][code] * 100:7.2f} {table['duty_od'][code] * 100:7.2f} "
                    f"{table['power'][code] * 1e3:8.3f}")
    Path(args.out, "ckdelay_table.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))

    # FIGURES
    # Every figure is from the schematic. The INL run has the pi, bias and ckbuf as transistors. The
    # delay run drives the ckbuf through the pi's output impedance at the swing of the INL run's
    # first window, and has ckdelay and its copy at code 0 as transistors, loaded by two error
    # slicers on clk_e and clkb_e, and by two data slicers and the demux cells on clk_d and clkb_d.
    # The slicers' DACs and output latches and the copy's code buffers and open bank units hold
    # still and are held stand-ins. Each code is the line's delay plus the INL run's clk to clkb
    # skew, averaged over the pi codes that met it, and the range and steps are taken behind clk
    # and clkb.
    print(f"delay_code0_ps = {line['delay_code0'] * 1e12:.2f}")
    print(f"copy_delay_ps = {line['copy_delay'] * 1e12:.2f}")
    print(f"copy_spread_ps = {line['copy_spread'] * 1e12:.2f}")
    print(f"behind_clk_e_code0_ps = {line['behind_copy_code0'] * 1e12:.2f}")
    print(f"behind_clk_e_least_ps = {line['behind_copy_least'] * 1e12:.2f}")
    print(f"behind_clk_e_top_ps = {line['behind_copy_top'] * 1e12:.2f}")
    print(f"range_behind_clk_e_ps = {line['range_behind_copy'] * 1e12:.2f}")
    print(f"step_max_behind_clk_e_ps = {line['step_max_behind_copy'] * 1e12:.2f}")
    print(f"range_ps = {line['range'] * 1e12:.2f}")
    print(f"step_max_ps = {line['step_max'] * 1e12:.2f}")
    print(f"step_min_ps = {line['step_min'] * 1e12:.2f}")
    print(f"reversed_steps = {line['reversed_steps']}")
    print(f"even_odd_ps = {line['even_odd'] * 1e12:.2f}")
    print(f"duty_min_pct = {line['duty_min'] * 100:.2f}")
    print(f"duty_max_pct = {line['duty_max'] * 100:.2f}")
    print(f"power_mw = {line['power_mean'] * 1e3:.3f}")
    print(f"power_max_mw = {line['power_max'] * 1e3:.3f}")
    print(f"clkb_fall_from_aim_ps = {found['source_offset'] * 1e12:.2f}")
    print(f"inl_cpu_s = {inl['cpu_seconds']:.1f}")
    print(f"cpu_s = {found['cpu_seconds']:.1f}")


if __name__ == "__main__":
    main()
