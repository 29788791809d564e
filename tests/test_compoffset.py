from pathlib import Path

import numpy as np
import pytest

from cupfir import compoffset

CASE = Path(__file__).parent / "cases" / "comp_offset_wave.txt"
PERIOD = 78.125e-9
SUPPLY = 1.2


def schedule(after_one, after_zero, groups=10, first_step=16e-3, prime=10e-3, hang=None):
    """The deck's search around a comparator with the given thresholds, as wrdata columns.

    A decision is a 1 when the input exceeds the threshold that follows the previous decision.
    """
    hold = [0.0, 0.0]
    previous = 0
    points = []
    for cycle in range(4 * groups):
        group, phase = divmod(cycle, 4)
        probe = hold[0] if phase < 2 else hold[1]
        level = probe + (prime if phase == 0 else -prime if phase == 2 else 0.0)
        decision = int(level > (after_one if previous else after_zero))
        start = PERIOD / 4 + cycle * PERIOD
        edge = PERIOD / 2 + cycle * PERIOD
        output = SUPPLY / 2 if cycle == hang else SUPPLY * decision
        old = SUPPLY * previous
        points += [(start, level, old), (edge + 1e-9, level, old), (edge + 1.1e-9, level, output),
                   (start + PERIOD - 1e-12, level, output)]
        if phase in (1, 3):
            step = first_step * 2.0 ** -group
            hold[phase // 2] += -step if decision else step
        previous = decision
    rows = []
    for time, level, output in points:
        rows.append([time, 0.4 + level / 2, time, 0.4 - level / 2, time, output, time, SUPPLY,
                     time, PERIOD, time, groups])
    return np.array(rows)


def write(path, rows):
    np.savetxt(path, rows, fmt="%.12e")
    return path


def test_known_case():
    figures = compoffset.figures(CASE)
    assert figures["threshold_one_mv"] == pytest.approx(1.0, abs=0.04)
    assert figures["threshold_zero_mv"] == pytest.approx(-0.2, abs=0.04)
    assert figures["offset_mv"] == pytest.approx(0.4, abs=0.04)
    assert figures["memory_mv"] == pytest.approx(0.6, abs=0.04)
    assert figures["bracket_uv"] < 70


def test_memory_sign_follows_the_order(tmp_path):
    swapped = compoffset.figures(write(tmp_path / "wave.txt", schedule(-0.2e-3, 1.0e-3)))
    assert swapped["memory_mv"] == pytest.approx(-0.6, abs=0.04)
    assert swapped["offset_mv"] == pytest.approx(0.4, abs=0.04)


def test_large_offset_of_either_sign(tmp_path):
    for offset in (-12e-3, 7e-3):
        figures = compoffset.figures(write(tmp_path / "wave.txt", schedule(offset + 0.3e-3, offset - 0.3e-3)))
        assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.04)
        assert figures["memory_mv"] == pytest.approx(0.3, abs=0.04)


def test_threshold_outside_the_range_fails(tmp_path):
    with pytest.raises(ValueError, match="outside the search range"):
        compoffset.figures(write(tmp_path / "wave.txt", schedule(40e-3, 39e-3)))


def test_a_decision_between_levels_fails(tmp_path):
    with pytest.raises(ValueError, match="not at a logic level"):
        compoffset.figures(write(tmp_path / "wave.txt", schedule(1e-3, 0.0, hang=17)))


def test_a_run_that_stops_early_fails(tmp_path):
    rows = schedule(1e-3, 0.0)
    with pytest.raises(ValueError, match="before its last decision"):
        compoffset.figures(write(tmp_path / "wave.txt", rows[: len(rows) // 2]))


def test_garbled_files_fail(tmp_path):
    rows = schedule(1e-3, 0.0)
    with pytest.raises(ValueError, match="six vectors"):
        compoffset.figures(write(tmp_path / "wave.txt", rows[:, :10]))
    reversed_time = rows[::-1]
    with pytest.raises(ValueError, match="does not increase"):
        compoffset.figures(write(tmp_path / "wave.txt", reversed_time))
    with pytest.raises(OSError):
        compoffset.figures(tmp_path / "absent.txt")


def test_threshold_rejects_non_monotonic_decisions():
    with pytest.raises(ValueError, match="not monotonic"):
        compoffset.threshold([1e-3, 2e-3], [1, 0])
    middle, bracket = compoffset.threshold([1e-3, 2e-3, 3e-3], [0, 1, 1])
    assert middle == pytest.approx(1.5e-3)
    assert bracket == pytest.approx(1e-3)


def test_a_prime_that_goes_the_wrong_way_fails(tmp_path):
    with pytest.raises(ValueError, match="prime"):
        compoffset.figures(write(tmp_path / "wave.txt", schedule(1e-3, -1e-3, prime=0.0)))
