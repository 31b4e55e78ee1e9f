#!/usr/bin/env python3
import argparse
import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import POST_ROWS, SEGMENTS, TRIM_BASE, TRIM_UNITS, deemph_level, segment_units  # noqa: E402

LEVEL_CODES = tuple(range(9, TRIM_UNITS + 1))
REGISTER_DEEMPH = 5
FILL = np.array([[segment_units(s, c) for s in range(SEGMENTS)] for c in range(TRIM_UNITS + 1)])


def all_rows(deemph):
    """Every choice of deemph post segments, one 0/1 row a choice."""
    deemph_level(deemph)
    chosen = np.array(list(itertools.combinations(range(SEGMENTS), deemph)), dtype=int).reshape(-1, deemph)
    rows = np.zeros((len(chosen), SEGMENTS), dtype=int)
    np.put_along_axis(rows, chosen, 1, axis=1)
    return rows


def level_errors(rows, post_base, deemph, code_list):
    """Steady level against (16 - 2*deemph)/16 in dB with equal units, one row of codes a post row.

    post_base is the base conductance of each row's post segments in units, so a base split enters only
    through it. A level at or below zero reads as -inf."""
    rows = np.atleast_2d(np.asarray(rows))
    post_base = np.broadcast_to(np.asarray(post_base, dtype=float), (len(rows),))
    code_list = np.asarray(code_list, dtype=int)
    if rows.shape[1] != SEGMENTS or not np.isin(rows, (0, 1)).all() or (rows.sum(axis=1) != deemph).any():
        raise ValueError(f"post rows need 16 bits with {deemph} set")
    if not len(code_list) or code_list.min() < 0 or code_list.max() > TRIM_UNITS:
        raise ValueError(f"trim codes must lie in 0..{TRIM_UNITS}")
    total = TRIM_BASE + code_list
    post = post_base[:, None] + rows @ FILL[code_list].T
    level = (total - 2 * post) / total
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(level > 0, 20 * np.log10(np.maximum(level, 1e-300) / deemph_level(deemph)), -np.inf)


def worst(errors):
    """Along the last axis, the error of largest magnitude with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape[-1] == 0:
        raise ValueError("no errors")
    pick = np.abs(errors).argmax(axis=-1)
    return np.take_along_axis(errors, pick[..., None], axis=-1)[..., 0]


def split_base(split):
    """Base units of each segment; a split of 16 that does not add up to K raises."""
    base = np.asarray(split, dtype=float)
    if base.shape != (SEGMENTS,) or (base < 0).any() or base.sum() != TRIM_BASE:
        raise ValueError(f"a base split needs 16 legs adding up to {TRIM_BASE}")
    return base


def fixed_row(split, deemph, code_list=LEVEL_CODES):
    """Row with the smallest worst error over the codes, and its errors at each code."""
    rows = all_rows(deemph)
    errors = level_errors(rows, rows @ split_base(split), deemph, code_list)
    best = np.abs(worst(errors)).argmin()
    return rows[best], errors[best]


def row_per_code(split, deemph, code_list=LEVEL_CODES):
    """Error at each code when every code takes its own best row."""
    rows = all_rows(deemph)
    errors = level_errors(rows, rows @ split_base(split), deemph, code_list)
    return np.take_along_axis(errors, np.abs(errors).argmin(axis=0)[None], axis=0)[0]


def best_whole_split(code_list=LEVEL_CODES, order=(REGISTER_DEEMPH, 1, 2, 3, 4, 6, 7)):
    """Segments of four units (the rest of three) that give the smallest worst error at the register code,
    then over the other deemph codes, each code on its own best fixed row."""
    fours = np.array(list(itertools.combinations(range(SEGMENTS), 8)), dtype=int)
    placements = np.zeros((len(fours), SEGMENTS), dtype=int)
    np.put_along_axis(placements, fours, 1, axis=1)
    scores = []
    for deemph in order:
        rows = all_rows(deemph)
        table = np.stack([np.abs(worst(level_errors(rows, 3 * deemph + k, deemph, code_list)))
                          for k in range(deemph + 1)], axis=1)
        scores.append(table[np.arange(len(rows))[:, None], rows @ placements.T].min(axis=0))
    register, others = np.round(scores[0], 4), np.max(scores[1:], axis=0)
    best = np.lexsort((others, register))[0]
    return 3 + placements[best]


def best_post_base(deemph=REGISTER_DEEMPH, steps=512, code_list=LEVEL_CODES):
    """Post base, free in steps of 1/steps unit within half a unit of deemph*K/16, whose best fixed row has
    the smallest worst error; returns the base, the row and the row's errors."""
    rows = all_rows(deemph)
    centre = deemph * TRIM_BASE / SEGMENTS
    found = []
    for step in range(-steps // 2, steps // 2 + 1):
        errors = level_errors(rows, centre + step / steps, deemph, code_list)
        best = np.abs(worst(errors)).argmin()
        found.append((abs(worst(errors[best])), centre + step / steps, rows[best], errors[best]))
    return min(found, key=lambda entry: entry[0])[1:]


def bits(row):
    return "".join(str(int(bit)) for bit in row)


def main():
    parser = argparse.ArgumentParser(description="Steady de-emphasis level with equal units, per base split "
                                     "and post row, over trim codes 9 to 150.")
    parser.parse_args()
    codes_at = {c: LEVEL_CODES.index(c) for c in (11, 16, 24)}
    half = np.full(SEGMENTS, TRIM_BASE / SEGMENTS)
    print("base  deemph  row               worst_dB  at_code  c11_dB  c16_dB  c24_dB  per_code_worst_dB")
    for name, split in (("3.5", half), ("3/4", best_whole_split())):
        if name == "3/4":
            print(f"# 3/4 split: {bits(split - 3)} (1 = four units)")
        for deemph in range(1, 8):
            row, errors = fixed_row(split, deemph)
            per_code = row_per_code(split, deemph)
            at = LEVEL_CODES[np.abs(errors).argmax()]
            print(f"{name:5} {deemph:6}  {bits(row)}  {worst(errors):+8.3f}  {at:7}  "
                  + "  ".join(f"{errors[i]:+6.3f}" for i in codes_at.values())
                  + f"  {worst(per_code):+8.3f} (code {LEVEL_CODES[np.abs(per_code).argmax()]})")
    register = np.array([[int(bit) for bit in POST_ROWS[REGISTER_DEEMPH]]])
    errors = level_errors(register, register @ half, REGISTER_DEEMPH, LEVEL_CODES)[0]
    print(f"3.5 register row {POST_ROWS[REGISTER_DEEMPH]}: worst {worst(errors):+.3f} dB, "
          f"code 11 {errors[codes_at[11]]:+.3f} dB")
    rows = all_rows(REGISTER_DEEMPH)
    for base in (17, 18):
        errors = level_errors(rows, base, REGISTER_DEEMPH, LEVEL_CODES)
        best = np.abs(worst(errors)).argmin()
        order = np.abs(errors[best]).argsort()[::-1][:3]
        print(f"whole post base {base} at deemph {REGISTER_DEEMPH}: row {bits(rows[best])}, "
              + ", ".join(f"code {LEVEL_CODES[i]} {errors[best, i]:+.3f} dB" for i in order))
    base, row, errors = best_post_base()
    print(f"free post base at deemph {REGISTER_DEEMPH}: {base:.4f} units, row {bits(row)}, worst {worst(errors):+.3f} dB "
          f"at code {LEVEL_CODES[np.abs(errors).argmax()]}")


if __name__ == "__main__":
    main()
