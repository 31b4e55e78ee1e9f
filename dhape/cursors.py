import numpy as np


def cursor_fit(bits, indices, offsets, cursors=(2, 3, 4, 5), parity=True):
    """Least-squares shift of far-end crossings against the bits before them.

    indices[i] is the bit j whose transition (bits[j] != bits[j - 1]) the crossing offsets[i] (seconds,
    from any fixed grid of one UI a bit) lies ahead of. A cursor coefficient is the shift per +-1 of
    "D[-k] equals D[0]", so an edge with that bit equal moves by twice it against one without. The
    direction term is the shift per +-1 of a rising edge, and the parity term that of an even bit.
    Raises ValueError on unreadable input or when the regressors are not independent (over one PRBS7
    period the cursor 6 and 8 regressors are exact negatives).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a list of 0 and 1")
    bits = bits.astype(int)
    indices = np.asarray(indices)
    offsets = np.asarray(offsets, dtype=float)
    if indices.ndim != 1 or indices.shape != offsets.shape or indices.size == 0:
        raise ValueError("one bit index a crossing offset is needed")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("a crossing offset is not finite")
    cursors = [int(k) for k in cursors]
    if not cursors or min(cursors) < 1 or len(set(cursors)) != len(cursors):
        raise ValueError(f"cursors {cursors} must be distinct and at least 1")
    rows = []
    for j in indices:
        if int(j) != j or j - max(cursors) < 0 or j >= bits.size:
            raise ValueError(f"bit {j} has not the history the cursors need")
        j = int(j)
        if bits[j] == bits[j - 1]:
            raise ValueError(f"bit {j} is not a transition")
        row = [1.0, 1.0 if bits[j] else -1.0]
        if parity:
            row.append(1.0 if j % 2 == 0 else -1.0)
        row += [1.0 if bits[j - k] == bits[j] else -1.0 for k in cursors]
        rows.append(row)
    matrix = np.array(rows)
    if matrix.shape[0] <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("rank-deficient cursor fit: too few crossings or collinear regressors")
    solution, *_ = np.linalg.lstsq(matrix, offsets, rcond=None)
    residual = offsets - matrix @ solution
    skip = 3 if parity else 2
    return {"constant": float(solution[0]), "direction": float(solution[1]),
            "parity": float(solution[2]) if parity else 0.0,
            "cursors": {k: float(c) for k, c in zip(cursors, solution[skip:])},
            "rms": float(np.sqrt(np.mean(residual ** 2)))}
