from dataclasses import dataclass

import numpy as np

HZ_PER_DEG = 7e6 * 0.003 / 2
LOWEST, HIGHEST = 0, 15


@dataclass
class Trim:
    codes: list
    unclipped: list
    missed: int
    reason: str
    predicted: np.ndarray
    worst_deg: float


def _vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if vector.shape != (4,) or not np.all(np.isfinite(vector)):
        raise ValueError(f"{name} must be four finite numbers, got {values!r}")
    return vector


def _matrix(values):
    try:
        matrix = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sensitivity matrix is not numeric: {error}") from None
    if matrix.shape != (4, 4) or not np.all(np.isfinite(matrix)):
        raise ValueError(f"sensitivity matrix must be 4x4 and finite, got shape {matrix.shape}")
    scale = np.abs(matrix).max(axis=1, keepdims=True)
    if np.any(scale == 0) or np.linalg.cond(matrix / scale) > 1e10:
        raise ValueError("sensitivity matrix is singular")
    return matrix


def worst_error(measured, f_target, hz_per_deg=HZ_PER_DEG):
    m = _vector(measured, "measurement")
    spacing = np.append(m[:3], 360 - m[:3].sum())
    return float(max(np.abs(spacing - 90).max(), abs(m[3] - f_target) / hz_per_deg))


def matrix_from_sweep(steps):
    steps = _vector(steps, "steps")
    column = np.append(steps[:3], -steps[:3].sum())
    matrix = np.empty((4, 4))
    for bank in range(4):
        matrix[:3, bank] = np.roll(column, bank)[:3]
        matrix[3, bank] = steps[3]
    return matrix


def solve(sensitivity, measured, f_target, codes=(8, 8, 8, 8), hz_per_deg=HZ_PER_DEG):
    matrix = _matrix(sensitivity)
    m = _vector(measured, "measurement")
    start = _vector(codes, "codes")
    if np.any(start != np.round(start)):
        raise ValueError(f"codes must be integers, got {codes!r}")
    if not f_target > 0 or not hz_per_deg > 0:
        raise ValueError("f_target and hz_per_deg must be positive")
    target = np.array([90.0, 90.0, 90.0, f_target])
    centre = np.floor(start + np.linalg.solve(matrix, target - m) + 0.5).astype(int)
    candidates = [centre]
    for bank in range(4):
        for step in (-1, 1):
            moved = centre.copy()
            moved[bank] += step
            candidates.append(moved)

    def predicted(c):
        return m + matrix @ (c - start)

    best = min(candidates, key=lambda c: worst_error(predicted(c), f_target, hz_per_deg))
    clipped = np.clip(best, LOWEST, HIGHEST)
    outside = [bank for bank in range(4) if clipped[bank] != best[bank]]
    worst = worst_error(predicted(clipped), f_target, hz_per_deg)
    reason = ""
    if outside:
        needs = ", ".join(f"bank {bank} needs {best[bank]}" for bank in outside)
        reason = f"{needs}, outside {LOWEST}..{HIGHEST}; clipped codes predict {worst:.3g} deg worst error"
    return Trim(
        codes=[int(c) for c in clipped],
        unclipped=[int(c) for c in best],
        missed=int(bool(outside)),
        reason=reason,
        predicted=predicted(clipped),
        worst_deg=worst,
    )
