"""Edge times of logic waveforms and the step error of the delay codes."""

import numpy as np

SLOT = 250e-12
FINE_STEP = SLOT / 32
LATENCY_EARLIEST = -2e-9       # line latency read without ambiguity: -2 to 6 ns


class EdgeError(ValueError):
    """An expected edge is missing."""


def crossings(time, values, level, rising):
    """Times where `values` crosses `level`, rising or falling, interpolated."""
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    left = values[index]
    right = values[index + 1]
    fraction = (level - left) / (right - left)
    return time[index] + fraction * (time[index + 1] - time[index])


def nominal_delay(code):
    """(K - 0.5) slots plus F fine steps, the delay of code 32 K + F without the line latency."""
    return ((code >> 5) - 0.5) * SLOT + (code & 31) * FINE_STEP


def sampling_edge(time, sample_gate, release, level, nominal):
    """The sampling edge that a release edge at `release` belongs to.

    A release edge is ambiguous by whole 8 ns periods. It is taken to belong
    to the last falling edge of the sample gate at which its latency beyond
    the code's nominal delay is at least LATENCY_EARLIEST, so a latency from
    -2 to 6 ns is read as it is, and a release that runs into the next track
    or past it reads long rather than short.
    """
    samples = crossings(time, sample_gate, level, rising=False)
    samples = samples[samples <= release - nominal - LATENCY_EARLIEST]
    if samples.size == 0:
        raise EdgeError("no sampling edge before the release edge")
    return samples[-1]


def branch_delay(time, sample_gate, release_gate, level, window, nominal):
    """Release edge minus sampling edge of one branch.

    The release edge is the last rising edge of the release enable in the
    window, and the sampling edge is the one it belongs to for a code of
    nominal delay `nominal`.
    """
    start, stop = window
    releases = crossings(time, release_gate, level, rising=True)
    releases = releases[(releases >= start) & (releases <= stop)]
    if releases.size == 0:
        raise EdgeError("no release edge in the window")
    release = releases[-1]
    return release - sampling_edge(time, sample_gate, release, level, nominal)


def code_delay(time, sample_gates, release_gates, level, window, nominal):
    """Mean over the four phases of release edge minus sampling edge.

    `sample_gates` and `release_gates` map a branch number s = 4b + p to its
    waveform. Each phase must have at least one branch.
    """
    per_phase = {phase: [] for phase in range(4)}
    for branch, release in release_gates.items():
        if branch not in sample_gates:
            raise EdgeError(f"branch {branch} has no sample gate")
        delay = branch_delay(time, sample_gates[branch], release, level, window, nominal)
        per_phase[branch % 4].append(delay)
    for phase, delays in per_phase.items():
        if not delays:
            raise EdgeError(f"phase {phase} has no branch")
    return float(np.mean([np.mean(delays) for delays in per_phase.values()]))


def boundary_error(delays):
    """Largest deviation from one fine step of a step between adjacent codes.

    `delays` maps a code (32 K + F) to its delay. Only pairs of codes that
    are both present are compared, and at least one pair must be.
    """
    steps = [delays[code + 1] - delays[code] - FINE_STEP
             for code in sorted(delays) if code + 1 in delays]
    if not steps:
        raise EdgeError("no two adjacent codes were measured")
    return float(max(abs(step) for step in steps))


def line_offsets(time, clock, output, level, holds, settle):
    """Output edge of a free-running line for each held code, modulo the clock period.

    `holds` lists (start, stop) of each code's hold. The rising output edges
    after `start + settle` are taken as phases of the clock's period, counted
    from its first rising edge, and averaged as phasors so that edges on either
    side of the wrap agree. The codes' phases are then unwrapped in order, so
    neighbouring codes differ by less than half a period. Returns the offsets in
    seconds. A hold with no output edge raises.
    """
    rises = crossings(time, clock, level, rising=True)
    if rises.size < 3:
        raise EdgeError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(rises)))
    reference = rises[0]
    edges_out = crossings(time, output, level, rising=True)
    angles = []
    for index, (start, stop) in enumerate(holds):
        taken = edges_out[(edges_out >= start + settle) & (edges_out <= stop)]
        if taken.size == 0:
            raise EdgeError(f"no output edge in hold {index}")
        mean = np.mean(np.exp(2j * np.pi * (taken - reference) / period))
        angles.append(np.angle(mean))
    return np.unwrap(np.array(angles)) * period / (2 * np.pi)


def fine_carry_steps(offsets_a, offsets_b):
    """Steps between adjacent fine codes of a code that uses both lines of a pair.

    A code's delay is the mean over four phases, two from each line, so its
    step is the mean of the two lines' steps.
    """
    offsets_a = np.asarray(offsets_a, dtype=float)
    offsets_b = np.asarray(offsets_b, dtype=float)
    if offsets_a.shape != offsets_b.shape or offsets_a.size < 2:
        raise EdgeError("both lines need the same two or more codes")
    return 0.5 * (np.diff(offsets_a) + np.diff(offsets_b))
