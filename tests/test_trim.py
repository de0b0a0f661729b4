import numpy as np
import pytest

from tools.trim import HZ_PER_DEG, matrix_from_sweep, solve, worst_error

F_TARGET = 7e6


def measured_at(matrix, offsets, start=(8, 8, 8, 8)):
    # ring whose exact trim lies at start + offsets
    target = np.array([90.0, 90.0, 90.0, F_TARGET])
    return target - matrix @ np.asarray(offsets, dtype=float), start


@pytest.fixture
def matrix():
    return matrix_from_sweep([-0.8, 0.15, 0.05, -2.1e3])


def test_weight_counts_03pct_as_2deg():
    assert HZ_PER_DEG == pytest.approx(10500)
    assert worst_error([90, 90, 90, F_TARGET * 1.003], F_TARGET) == pytest.approx(2.0)
    assert worst_error([90, 90, 90, F_TARGET - 31500], F_TARGET) == pytest.approx(3.0)


@pytest.mark.parametrize("measured, worst", [
    ([92, 87, 90, F_TARGET], 3),
    ([87, 92, 90, F_TARGET], 3),
    ([92, 88, 90, F_TARGET + 10500], 2),
    ([91, 91, 91, F_TARGET], 3),
    ([89, 89, 89, F_TARGET], 3),
])
def test_worst_error_includes_s30(measured, worst):
    assert worst_error(measured, F_TARGET) == pytest.approx(worst)


def test_matrix_from_delay_model():
    # bank j delays ph_j: s(j-1, j) grows, s(j, j+1) shrinks
    delay, pull = 0.8, -2.1e3
    expected = [[-delay, delay, 0, 0], [0, -delay, delay, 0], [0, 0, -delay, delay], [pull] * 4]
    assert np.array_equal(matrix_from_sweep([-delay, 0, 0, pull]), expected)


def test_matrix_rotates_uneven_steps():
    matrix = matrix_from_sweep([-0.5, 0.1, 0.05, -2e3])
    assert matrix[:, 0] == pytest.approx([-0.5, 0.1, 0.05, -2e3])
    assert matrix[:, 1] == pytest.approx([0.35, -0.5, 0.1, -2e3])
    assert matrix[:, 2] == pytest.approx([0.05, 0.35, -0.5, -2e3])
    assert matrix[:, 3] == pytest.approx([0.1, 0.05, 0.35, -2e3])


@pytest.mark.parametrize("offsets, start", [
    ([3, -2, 5, -4], (8, 8, 8, 8)),
    ([-5, 4, -1, 6], (8, 8, 8, 8)),
    ([2, 1, -3, -6], (3, 12, 7, 9)),
])
def test_solve_returns_exact_codes(matrix, offsets, start):
    measured, start = measured_at(matrix, offsets, start)
    result = solve(matrix, measured, F_TARGET, start)
    expected = [c + d for c, d in zip(start, offsets)]
    assert result.codes == expected and result.unclipped == expected
    assert all(type(c) is int for c in result.codes)
    assert result.missed == 0 and result.reason == ""
    assert result.worst_deg == pytest.approx(0, abs=1e-6)


def test_solve_with_measurement_noise(matrix):
    measured, _ = measured_at(matrix, [3, -2, 5, -4])
    measured = measured + [0.05, -0.04, 0.03, 60]
    assert solve(matrix, measured, F_TARGET).codes == [11, 6, 13, 4]


def test_solve_prefers_neighbour_over_rounding():
    matrix = matrix_from_sweep([-0.8, 0.15, 0.05, -2.1e3])
    matrix[:, 2] *= 1.3
    measured = [94.11, 85.62, 88.21, 6998393.78]
    rounded = np.array([10, 3, 8, 11])
    assert np.array_equal(np.floor(8 + np.linalg.solve(matrix, [90, 90, 90, F_TARGET] - np.array(measured)) + 0.5),
                          rounded)
    result = solve(matrix, measured, F_TARGET)
    assert result.codes == [10, 3, 8, 12]
    assert result.worst_deg == pytest.approx(0.353, abs=1e-3)
    assert worst_error(measured + matrix @ (rounded - 8), F_TARGET) == pytest.approx(0.64, abs=1e-6)


@pytest.mark.parametrize("offsets, bank, unclipped, clipped", [
    ([9, 0, -1, 0], 0, 17, 15),
    ([0, 1, -11, 2], 2, -3, 0),
])
def test_solve_out_of_range(matrix, offsets, bank, unclipped, clipped):
    measured, _ = measured_at(matrix, offsets)
    result = solve(matrix, measured, F_TARGET)
    assert result.missed == 1
    assert result.unclipped[bank] == unclipped
    assert result.codes[bank] == clipped
    assert f"bank {bank} needs {unclipped}" in result.reason
    assert result.worst_deg > 0.5


@pytest.mark.parametrize("sensitivity, message", [
    (matrix_from_sweep([-0.8, 0.15, 0.05, 0.0]), "singular"),
    (np.array([[1, 1, 0, 0], [0, 1, 1, 0], [0, 0, 1, 1], [1, 2, 1, 0]], dtype=float), "singular"),
    (np.ones((3, 4)), "4x4"),
    ([[1, 0, 0, 0], [0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, np.nan]], "finite"),
    ([["a", 0, 0, 0], [0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]], "not numeric"),
    ([[1, 0, 0], [0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]], "not numeric"),
])
def test_solve_rejects_bad_matrix(sensitivity, message):
    with pytest.raises(ValueError, match=message):
        solve(sensitivity, [90, 90, 90, F_TARGET], F_TARGET)


def test_solve_rejects_bad_measurement(matrix):
    with pytest.raises(ValueError, match="four finite"):
        solve(matrix, [90, 90, F_TARGET], F_TARGET)
    with pytest.raises(ValueError, match="integers"):
        solve(matrix, [90, 90, 90, F_TARGET], F_TARGET, codes=(8, 8, 8.5, 8))
