import numpy as np
import pytest

from measure import edges
from records import clock_and_line, pulse

STEP = 1e-12
LEVEL = 0.9


@pytest.fixture
def time():
    return np.arange(0, 12e-9, STEP)


def test_crossings_find_both_edges(time):
    wave = pulse(time, 1e-9, 220e-12)
    rising = edges.crossings(time, wave, LEVEL, rising=True)
    falling = edges.crossings(time, wave, LEVEL, rising=False)
    assert rising == pytest.approx([1e-9 + 15e-12], abs=0.1e-12)
    assert falling == pytest.approx([1.22e-9 + 15e-12], abs=0.1e-12)


def test_code_delay_is_the_mean_over_phases(time):
    sample = {}
    release = {}
    offsets = [1.0e-12, -3.0e-12, 5.0e-12, 1.0e-12]
    for phase in range(4):
        start = 1e-9 + phase * 250e-12
        sample[phase] = pulse(time, start + 15e-12, 220e-12)
        release[phase] = pulse(time, start + 15e-12 + 220e-12 + 2.0e-9 + offsets[phase], 250e-12)
    measured = edges.code_delay(time, sample, release, LEVEL, (0, 12e-9), 0.0)
    assert measured == pytest.approx(2.0e-9 + 1.0e-12, abs=0.2e-12)


def test_sampling_edge_is_the_falling_one(time):
    sample = pulse(time, 1e-9, 220e-12)
    release = pulse(time, 3e-9, 250e-12)
    assert edges.branch_delay(time, sample, release, LEVEL, (0, 12e-9), 0.0) == pytest.approx(1.78e-9, abs=0.2e-12)


def test_a_release_belongs_to_the_sampling_edge_of_its_code(time):
    sample = pulse(time, 1e-9, 220e-12) + pulse(time, 9e-9, 220e-12)
    release = pulse(time, 9.5e-9, 250e-12)
    long_code = 32 * 27 + 31
    late = edges.branch_delay(time, sample, release, LEVEL, (0, 12e-9), edges.nominal_delay(long_code))
    assert late == pytest.approx(8.28e-9, abs=0.2e-12)
    assert edges.branch_delay(time, sample, release, LEVEL, (0, 12e-9), edges.nominal_delay(0)) == pytest.approx(
        0.28e-9, abs=0.2e-12)


def test_a_release_early_against_its_code_keeps_its_own_sampling_edge(time):
    sample = pulse(time, 1e-9, 220e-12) + pulse(time, 9e-9, 220e-12)
    release = pulse(time, 7.5e-9, 250e-12)
    early = edges.branch_delay(time, sample, release, LEVEL, (0, 12e-9), edges.nominal_delay(32 * 27 + 31))
    assert early == pytest.approx(6.28e-9, abs=0.2e-12)


def test_nominal_delay_counts_half_a_slot_less_than_k_slots():
    assert edges.nominal_delay(0) == pytest.approx(-125e-12)
    assert edges.nominal_delay(32 * 5 + 1) == pytest.approx(1.125e-9 + 250e-12 / 32)
    assert edges.nominal_delay(32 * 27 + 31) == pytest.approx(6.625e-9 + 31 * 250e-12 / 32)


def test_missing_phase_fails(time):
    sample = {0: pulse(time, 1e-9, 220e-12)}
    release = {0: pulse(time, 3e-9, 250e-12)}
    with pytest.raises(edges.EdgeError):
        edges.code_delay(time, sample, release, LEVEL, (0, 12e-9), 0.0)


def test_missing_release_edge_fails(time):
    sample = pulse(time, 1e-9, 220e-12)
    flat = np.zeros_like(time)
    with pytest.raises(edges.EdgeError):
        edges.branch_delay(time, sample, flat, LEVEL, (0, 12e-9), 0.0)


def test_boundary_error_in_both_orders():
    base = 1e-9
    delays = {31: base, 32: base + edges.FINE_STEP + 3e-12, 33: base + 2 * edges.FINE_STEP - 3e-12}
    assert edges.boundary_error(delays) == pytest.approx(6e-12)
    reordered = {33: delays[33], 32: delays[32], 31: delays[31]}
    assert edges.boundary_error(reordered) == pytest.approx(6e-12)


def test_boundary_error_sees_a_doubled_step():
    delays = {0: 0.0, 1: 2 * edges.FINE_STEP}
    assert edges.boundary_error(delays) == pytest.approx(edges.FINE_STEP)


def test_boundary_error_needs_neighbours():
    with pytest.raises(edges.EdgeError):
        edges.boundary_error({0: 0.0, 2: 1e-11})


@pytest.mark.parametrize("offsets, steps", [
    ([300e-12, 310e-12, 318e-12], [10e-12, 8e-12]),
    ([490e-12, 505e-12, 520e-12], [15e-12, 15e-12]),
])
def test_line_offsets_follow_each_hold_across_the_wrap(offsets, steps):
    time = np.arange(0, 8e-9, STEP)
    clock, line = clock_and_line(time, offsets, 2e-9, 1e-9)
    holds = [(1e-9 + i * 2e-9, 1e-9 + (i + 1) * 2e-9) for i in range(3)]
    measured = edges.line_offsets(time, clock, line, LEVEL, holds, 0.9e-9)
    assert np.diff(measured) == pytest.approx(steps, abs=0.2e-12)


def test_line_offsets_fail_on_a_lost_edge():
    time = np.arange(0, 8e-9, STEP)
    clock, line = clock_and_line(time, [300e-12], 2e-9, 1e-9)
    holds = [(1e-9, 3e-9), (3e-9, 5e-9)]
    with pytest.raises(edges.EdgeError):
        edges.line_offsets(time, clock, line, LEVEL, holds, 0.9e-9)


def test_fine_carry_steps_average_both_lines_in_order():
    steps = edges.fine_carry_steps([0.0, 8e-12, 20e-12], [1e-9, 1.006e-9, 1.012e-9])
    assert steps == pytest.approx([7e-12, 9e-12], abs=1e-15)
    with pytest.raises(edges.EdgeError):
        edges.fine_carry_steps([0.0, 8e-12], [0.0])
