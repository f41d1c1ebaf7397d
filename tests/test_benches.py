import numpy as np
import pytest

from benches import common, timing, whole

STEP = 2e-12
VDDD = 1.8


def pulse(time, start, width, edge=30e-12):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return VDDD * (rise - fall)


def test_code_windows_follow_start_and_hold_toggles():
    time = np.arange(0, 100e-9, 10e-12)
    start = pulse(time, 10e-9, 5e-9) + pulse(time, 40e-9, 30e-9)
    hold = pulse(time, 60e-9, 14e-9)
    spans = whole.windows(time, hold, start, VDDD, time[-1])
    edge = 15e-12
    expected = [(40e-9 + edge + 3e-9, 60e-9 + edge + 1e-9),
                (60e-9 + edge + 6e-9, 74e-9 + edge + 1e-9),
                (74e-9 + edge + 6e-9, time[-1])]
    assert np.allclose(spans, expected, atol=0.1e-12)


def test_code_windows_need_a_start():
    time = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(common.BenchError):
        whole.windows(time, pulse(time, 20e-9, 5e-9), np.zeros_like(time), VDDD, time[-1])


def gates(time, delay, width=220e-12):
    data = {}
    for branch in range(32):
        slot = branch * 250e-12
        sample = sum(pulse(time, cycle * 8e-9 + slot, width) for cycle in range(3))
        data[f"s{branch}"] = sample
        release_start = 8e-9 + slot + width + delay
        data[f"r{branch}"] = pulse(time, release_start, 250e-12)
    return data


def test_code_timing_reads_release_minus_sampling():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9)
    data["start"] = pulse(time, 8.5e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [128])
    delay, phases, (first, _) = results[128]
    assert delay == pytest.approx(1.5e-9, abs=0.5e-12)
    assert all(value == pytest.approx(1.5e-9, abs=0.5e-12) for value in phases.values())
    assert first == pytest.approx(1.5e-9, abs=0.5e-12)


def test_code_timing_needs_a_start_per_code():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9)
    data["start"] = np.zeros_like(time)
    with pytest.raises(common.BenchError):
        timing.code_timing(time, data, VDDD, [128])


def test_restart_preset_follows_the_release_slot_formula():
    corner = type("Corner", (), {"vdd": 1.8, "vddd": 1.8})()
    for coarse in (0, 1, 6, 27):
        stimulus = common.SweepStimulus(corner, 64)
        stimulus.restart(32 * coarse + 5, 10e-9)
        level = {name: pin.events[-1][1] for name, pin in stimulus.pins.items()}
        first = ((coarse & 1) - coarse) % 32
        assert level["SEL"] == coarse & 1 and level["SELB"] == 1 - (coarse & 1)
        assert level["PRE0"] + 2 * level["PRE1"] + 4 * level["PRE2"] == first >> 2
        assert level["START2"] == (first >> 1) & 1
        assert level["F0"] == 1 and level["F2"] == 1 and level["F1"] == 0
