#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jeweleye.pi_phase import CELLS, CODES, PERIOD, STEP, PhaseError, inl_run  # noqa: E402

UNITS = 32
CORNERS = ("tt", "ss_hot", "ff_cold")
MIN_WEIGHT = 0.42  # the switches are 1 um a unit weight, so this keeps them at the minimum width
UNIT_LINE = re.compile(r"^(Xu(\d+) .* weight=)([0-9.]+)$", re.M)


# WEIGHTS

def read_weights(text):
    found = {int(unit): float(weight) for _, unit, weight in UNIT_LINE.findall(text)}
    if sorted(found) != list(range(UNITS)):
        raise SystemExit(f"pi netlist holds units {sorted(found)}, not 0 to {UNITS - 1}")
    return np.array([found[unit] for unit in range(UNITS)])


def write_weights(text, weights):
    return UNIT_LINE.sub(lambda match: f"{match.group(1)}{weights[int(match.group(2))]:.3f}", text)


def cumulative(weights):
    """Share of the current on the leading pair at k units moved, for k = 0 to 32."""
    return np.concatenate([[0.0], np.cumsum(weights)]) / np.sum(weights)


# UPDATE

def quadrant_curves(edges):
    """Phase of code 32 q + k against k = 0 to 32 for each quadrant measured whole, the first code
    of the next quadrant closing each curve."""
    curves, reference = [], None
    for quadrant in range(4):
        codes = np.arange(UNITS * quadrant, UNITS * (quadrant + 1) + 1)
        phases = edges[codes % CODES]
        if np.any(np.isnan(phases)):
            continue
        offsets = phases - codes * STEP
        if reference is None:
            reference = offsets[0]
        offsets = (offsets - reference + PERIOD / 2) % PERIOD - PERIOD / 2 + reference
        curves.append(offsets + np.arange(UNITS + 1) * STEP)
    if not curves:
        raise SystemExit("no quadrant was measured whole")
    return np.array(curves)


def residuals(curves):
    """Distance of each quadrant's codes from the line, its offset the mean over every code."""
    offsets = curves[:, :UNITS] - np.arange(UNITS) * STEP
    return offsets - offsets.mean()


def refit(weights, corner_curves):
    """New weights from the phase at clk of every corner, by a local linear model of phase against
    the cumulative share.

    Moving the share at k by dW moves the phase there by its slope times dW, and the line's
    offset by the mean of those moves, so the INL becomes r + v(k) with v summing to zero over k.
    A linear program picks v to minimise the worst |r + v| over corners, quadrants and codes.
    k = 0 holds all current on one pair and cannot move, so its v is the offset change alone.
    """
    share = cumulative(weights)
    slopes = np.mean([np.gradient(curve, share) for curves in corner_curves for curve in curves], axis=0)
    rows = np.concatenate([residuals(curves) for curves in corner_curves]) * 1e12  # in ps for the solver's tolerances

    # variables v(0) to v(31) and the bound b; minimise b
    count = len(rows)
    eye = np.tile(np.eye(UNITS), (count, 1))
    ones = np.ones((count * UNITS, 1))
    bounds_matrix = np.block([[eye, -ones], [-eye, -ones]])
    bounds_vector = np.concatenate([-rows.ravel(), rows.ravel()])
    result = linprog(np.r_[np.zeros(UNITS), 1.0], A_ub=bounds_matrix, b_ub=bounds_vector,
                     A_eq=np.r_[np.ones(UNITS), 0.0][None, :], b_eq=[0.0],
                     bounds=[(None, None)] * UNITS + [(0, None)], method="highs")
    if not result.success:
        raise SystemExit(f"the weight fit failed: {result.message}")
    bound = result.x[-1] + 0.1

    # The worst case leaves most v free within a band, and the solver returns a corner of it, so
    # v is then drawn as close as that band allows to the mean of the rows, which is smooth in k.
    # variables v(0) to v(31) and the distances d(0) to d(31) from the mean; minimise their sum
    mean = -rows.mean(axis=0)
    zero = np.zeros((count * UNITS, UNITS))
    unit = np.eye(UNITS)
    band_matrix = np.block([[eye, zero], [-eye, zero], [unit, -unit], [-unit, -unit]])
    band_vector = np.concatenate([bound - rows.ravel(), bound + rows.ravel(), mean, -mean])
    result = linprog(np.r_[np.zeros(UNITS), np.ones(UNITS)], A_ub=band_matrix, b_ub=band_vector,
                     A_eq=np.r_[np.ones(UNITS), np.zeros(UNITS)][None, :], b_eq=[0.0],
                     bounds=[(None, None)] * UNITS + [(0, None)] * UNITS, method="highs")
    if not result.success:
        raise SystemExit(f"the weight fit failed: {result.message}")
    v = result.x[:UNITS] * 1e-12

    moved = np.zeros(UNITS + 1)
    moved[1:UNITS] = (v[1:] - v[0]) / slopes[1:UNITS]
    new_weights = np.maximum(np.diff(share + moved) * np.sum(weights), MIN_WEIGHT)
    return new_weights * np.sum(weights) / np.sum(new_weights), bound * 1e-12


# RUNS

def netlists_with(folder, weights):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        text = (ROOT / f"circuits/{cell}.sp").read_text()
        if cell == "pi":
            text = write_weights(text, weights)
        (folder / f"{cell}.sp").write_text(text)
        paths.append(folder / f"{cell}.sp")
    return paths


def measure(headers, weights, folder, codes):
    netlists = netlists_with(folder / "cells", weights)
    found = {}
    for corner in CORNERS:
        try:
            found[corner] = inl_run(headers[corner], netlists, folder / corner, codes=codes)
        except PhaseError as error:
            raise SystemExit(f"{folder.name} at {corner}: {error}")
    return found


def worst_inl(found):
    """Largest INL magnitude at clk over the corners of a run over every code."""
    return max(float(np.abs(figures["clk_inl"]).max()) for figures in found.values())


def report(name, weights, found):
    for corner, figures in found.items():
        text = f"{name} {corner}: "
        if "clk_inl" in figures:
            text += (f"inl_ps = {np.abs(figures['clk_inl']).max() * 1e12:.2f}, "
                     f"dnl_ps = {np.abs(figures['clk_dnl']).max() * 1e12:.2f}, "
                     f"mean_step_ps = {figures['mean_step'] * 1e12:.4f}, ")
        else:
            text += f"quadrant_inl_ps = {np.abs(residuals(quadrant_curves(figures['clk_edge']))).max() * 1e12:.2f}, "
        text += (f"clk_code0_ps = {figures['clk_edge'][0] * 1e12:.2f}, power_mw = {figures['power'] * 1e3:.3f}, "
                 f"cpu_s = {figures['cpu_seconds']:.0f}")
        print(text, flush=True)
    print(f"{name} weights " + " ".join(f"{weight:.3f}" for weight in weights), flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", action="append", required=True, metavar="CORNER=PATH",
                        help="signoff's model header of each corner")
    parser.add_argument("--rounds", type=int, default=1, help="refits after the first measurement")
    parser.add_argument("--full-rounds", type=int, default=0,
                        help="refits over every code of the last check, each checked again")
    parser.add_argument("--out", default="build/pi_fit")
    parser.add_argument("--write", action="store_true", help="put the best weights into circuits/pi.sp")
    args = parser.parse_args()
    headers = dict(item.split("=", 1) for item in args.header)
    if sorted(headers) != sorted(CORNERS):
        raise SystemExit(f"give a header for each of {', '.join(CORNERS)}")
    for corner, path in headers.items():
        if not Path(path).is_file() or not re.search(r"^\.param vdd=", Path(path).read_text(), re.M):
            raise SystemExit(f"the {corner} header {path} is missing or sets no vdd")
    work = Path(args.out).resolve()
    source = (ROOT / "circuits/pi.sp").read_text()
    weights = read_weights(source)

    # ROUNDS
    # Every quadrant holds the same units in the same order, so the rounds measure the first
    # quadrant alone (codes 0 to 32), a quarter of the simulation.
    best = None
    for round_number in range(args.rounds + 1):
        found = measure(headers, weights, work / f"round{round_number}", (0, UNITS))
        report(f"round {round_number}", weights, found)
        curves = [quadrant_curves(figures["clk_edge"]) for figures in found.values()]
        worst = max(np.abs(residuals(corner)).max() for corner in curves)
        if best is None or worst < best[0]:
            best = (worst, weights)
        if round_number == args.rounds:
            break
        weights, predicted = refit(weights, curves)
        print(f"round {round_number + 1}: predicted quadrant_inl_ps = {predicted * 1e12:.2f}", flush=True)

    # CHECK, ALL CODES
    worst, weights = best
    found = measure(headers, weights, work / "check", None)
    report("check", weights, found)
    best = (worst_inl(found), weights)

    # FULL ROUNDS
    # The quadrants are not alike to a picosecond, so a full round refits to all four quadrants of
    # the last check at every corner and checks the new weights over every code.
    for round_number in range(1, args.full_rounds + 1):
        curves = [quadrant_curves(figures["clk_edge"]) for figures in found.values()]
        weights, predicted = refit(weights, curves)
        print(f"full {round_number}: predicted inl_ps = {predicted * 1e12:.2f}", flush=True)
        found = measure(headers, weights, work / f"full{round_number}", None)
        report(f"full {round_number}", weights, found)
        if worst_inl(found) < best[0]:
            best = (worst_inl(found), weights)

    worst, weights = best
    print(f"kept weights, inl_ps = {worst * 1e12:.2f} at the worst corner", flush=True)
    if args.write:
        (ROOT / "circuits/pi.sp").write_text(write_weights(source, weights))


if __name__ == "__main__":
    main()
