#!/usr/bin/env python3
"""Mismatch bench: offsets of the six slicers and the ZQ comparator before and after the logic's trims."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breakoutdq import mismatch, spice  # noqa: E402
from breakoutdq.fit import Costs, children_cpu  # noqa: E402
from breakoutdq.spice import SimulationError  # noqa: E402

NAMES = ["slicer 0 (vdd/12, CK)", "slicer 1 (vdd/4, CK)", "slicer 2 (5vdd/12, CK)", "slicer 3 (vdd/12, CKB)",
         "slicer 4 (vdd/4, CKB)", "slicer 5 (5vdd/12, CKB)", "ZQ comparator at vdd/6", "ZQ comparator at vdd/3",
         "ZQ comparator at vdd/2"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def session_for(corner):
    given = os.environ.get("SIGNOFF_DIR")
    if given:
        return spice.Session(Path(given) / "mismatch", corner)
    corner = corner or spice.corner_from_environment()
    label = corner.name + (f"_wire{corner.wire:g}" if corner.wire != 1 else "")
    return spice.Session(spice.ROOT / "build" / "mismatch" / label, corner)


def run(session, seeds):
    costs = Costs()
    vdd = session.corner.vdd
    shift_table = np.array([mismatch.position_shifts(mismatch.draws(seed)) for seed in seeds])
    note(f"seeds {seeds[0]} to {seeds[-1]}, one threshold shift a device from numpy's default_rng(seed), sigma "
         f"{mismatch.SIGMA * 1e3:g} mV, on Nin_p and Nin_n of each slicer and of the comparator (the same draw at "
         "its three taps)")
    note("ZQ comparator: the slicer cell behind the zq cell's sources (pad through R_ZQ and its select gate, "
         "taps of the string behind their select transistors)")
    reasons = []

    # Before trim, with seed-free groups at the transfer's codes first
    free = [mismatch.Group(f"c{index}", np.zeros((mismatch.POSITIONS, 2)), [mismatch.cell_code(code) for code in codes],
                           mismatch.WIDE if any(codes) else None) for index, codes in enumerate(mismatch.TRANSFER_GROUPS)]
    groups = free + [mismatch.Group(f"s{seed}", shifts, [0] * mismatch.POSITIONS) for seed, shifts in zip(seeds, shift_table)]
    found, _, high, low = mismatch.run_deck(session, costs, "pretrim", groups, mismatch.PRETRIM)
    reasons += silent_reasons("pretrim", [g.label for g in groups], high, low, vdd)
    transfer, pretrim = found[:len(free)], found[len(free):]
    seed_free = transfer[0]
    note("seed-free offsets: " + ", ".join(f"{value * 1e3:+.2f}" for value in seed_free) + " mV")
    curves = mismatch.transfer_curves(transfer)
    for name, (codes, shifts) in zip(NAMES, curves):
        note(f"{name}: threshold shift at codes " + ", ".join(
            f"{code:+d} {value * 1e3:+.2f}" for code, value in zip(codes, shifts)) + " mV")

    # Toggles through the cal switch, bracketed on transistors from the in-use model's
    trim_table = mismatch.trim_shifts(curves)
    predicted_toggles = mismatch.predicted_toggles(pretrim, trim_table)
    toggles, cal_reasons = bracket_toggles(session, costs, shift_table, predicted_toggles, seeds)
    reasons += cal_reasons
    for position, name in enumerate(NAMES):
        values, counts = np.unique(toggles[:, position] - predicted_toggles[:, position], return_counts=True)
        note(f"{name}: toggle through the cal switch less the in-use model's, codes (seeds) "
             + ", ".join(f"{int(value):+d} ({count})" for value, count in zip(values, counts)))
    between = cal_shift_estimate(pretrim, trim_table, toggles)
    note("threshold through the cal switch less the in-use model's, mid-bracket mean by position: "
         + ", ".join(f"{value * 1e3:+.2f}" for value in np.mean(between, axis=0)) + " mV")

    # The logic's searches on the cal-mode decisions
    logic = mismatch.Logic(session.folder / "logic", len(seeds))
    results = logic.run(mismatch.toggle_decisions(toggles))
    codes = np.array([results[row][2] for row in range(len(seeds))])
    failed = mismatch.search_failures(results, seeds)
    note(f"trims found by offset_cal and zq_cal (trim_polarity {mismatch.LANE_TRIM_POLARITY} as in the lane) on "
         "the decisions through the cal switch")
    reasons += failed

    # After trim, each input starting from the model's offset at the code found
    predicted = pretrim + np.take_along_axis(trim_table[None, :, :], codes[:, :, None], axis=2)[:, :, 0]
    groups = [mismatch.Group(f"s{seed}", shifts, list(row), start=start)
              for seed, shifts, row, start in zip(seeds, shift_table, codes, predicted)]
    residual, moved, high, low = mismatch.run_deck(session, costs, "residual", groups, mismatch.RESIDUAL)
    reasons += silent_reasons("residual", [g.label for g in groups], high, low, vdd)

    for position, name in enumerate(NAMES):
        worst = int(np.argmax(np.abs(residual[:, position])))
        note(f"{name}: pre-trim largest {mismatch.largest(pretrim[:, position]) * 1e3:.2f} mV, residual largest "
             f"{residual[worst, position] * 1e3:+.2f} mV (seed {seeds[worst]}), trims "
             + " ".join(f"{mismatch.signed_code(code):+d}" for code in codes[:, position]))
    for label, values, tracking in (("transfer", transfer, mismatch.WIDE), ("pre-trim", pretrim, mismatch.PRETRIM),
                                    ("residual", moved, mismatch.RESIDUAL)):
        edge = int(np.sum(np.abs(values) > tracking.range - 2 * tracking.resolution))
        if edge:
            note(f"{edge} {label} offsets sit at the edge of the {tracking.range * 1e3:.1f} mV search range, so "
                 "they are bounds")
    note(f"residual against the model's prediction: mean {np.mean(moved) * 1e3:+.2f} mV, largest "
         f"{mismatch.largest(moved) * 1e3:.2f} mV")

    measured = mismatch.sample_sigma(pretrim, seed_free)
    expected = mismatch.drawn_sigma(shift_table)
    note(f"drawn sigma of Nin_p - Nin_n over the same entries {expected * 1e3:.2f} mV; CPU s by run: "
         + ", ".join(f"{name} {seconds:.0f}" for name, seconds in costs.seconds.items()))
    figure("offset_residual_mv", mismatch.largest(residual) * 1e3)
    figure("offset_pretrim_sigma_mv", measured * 1e3)
    figure("offset_pretrim_mv", mismatch.largest(pretrim) * 1e3)
    figure("mismatch_bench_cpu_s", children_cpu())
    reasons += [f"the draws do not act: {reason}" for reason in mismatch.inactive_draws(measured, expected, pretrim, seed_free)]
    for reason in reasons:
        print(f"mismatch: {reason}", file=sys.stderr, flush=True)
    return 1 if reasons else 0


def bracket_toggles(session, costs, shift_table, predicted, seeds):
    """Each slicer's toggle through the cal switch, from rounds of decisions on transistors, and the reasons
    for a failure."""
    bracket = mismatch.Bracket(predicted)
    reasons = []
    for round_index in range(mismatch.CAL_ROUNDS):
        requests = bracket.plan()
        if not requests:
            break
        title = f"cal{round_index + 1}"
        groups, owners = mismatch.cal_groups(requests, shift_table, f"k{round_index + 1}")
        decisions, unseen = mismatch.run_cal_deck(session, costs, title, groups)
        for group, position in unseen:
            row, code = owners[group][position]
            reasons.append(f"{title}: {NAMES[position]} of seed {seeds[row]} at code {code:+d} was not seen deciding "
                           "through the cal switch, so its decision is no measurement")
        for (group, position), decision in decisions.items():
            row, code = owners[group][position]
            bracket.record(row, position, code, decision)
    reasons += [f"{NAMES[position]} of seed {seeds[row]}: the decisions through the cal switch are not monotonic in "
                f"the trim code (decided {decision} at {code:+d})" for row, position, code, decision in bracket.conflicts]
    reasons += [f"{NAMES[position]} of seed {seeds[row]}: the toggle through the cal switch lies between "
                f"{bracket.low[row, position]:+d} and {bracket.high[row, position]:+d} after "
                f"{mismatch.CAL_ROUNDS} rounds" for row, position in bracket.open()]
    return bracket.toggles(), reasons


def cal_shift_estimate(pretrim, trim_table, toggles):
    """The threshold through the cal switch less the in-use model's, by seed and position, at the middle of
    its bracket: through the switch the threshold sits above the reference one code below the toggle and below
    it at the toggle."""
    signed = np.clip(toggles, mismatch.LOWEST + 1, mismatch.HIGHEST)
    cells = np.vectorize(mismatch.cell_code)
    at = np.take_along_axis(trim_table[None, :, :], cells(signed)[:, :, None], axis=2)[:, :, 0]
    below = np.take_along_axis(trim_table[None, :, :], cells(signed - 1)[:, :, None], axis=2)[:, :, 0]
    return -(pretrim + (at + below) / 2)


def silent_reasons(title, labels, high, low, vdd):
    """A line for each slicer of a deck that was not seen deciding both ways."""
    return [f"{title}: {NAMES[position]} of group {labels[group]} was not seen deciding both ways, so its offset "
            "is no measurement" for group, position in mismatch.silent(high, low, vdd)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner of the locked limits (signoff sets its own)")
    parser.add_argument("--wire", type=float, help="wire-load factor for a run by hand")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="the first this many seeds, for a quick look")
    args = parser.parse_args()
    corner = spice.hand_corner(args.corner, args.wire)
    session = session_for(corner)
    try:
        return run(session, mismatch.SEEDS[:args.seeds])
    except SimulationError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
