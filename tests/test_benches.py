import re
import subprocess
import sys

import numpy as np
import pytest

from benches import common, timing, whole
from records import pulse

STEP = 2e-12
VDDD = 1.8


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


def gates(time, delay, width=220e-12, release_width=250e-12, cycles=3):
    data = {}
    for branch in range(32):
        slot = branch * 250e-12
        sample = sum(pulse(time, cycle * 8e-9 + slot, width) for cycle in range(cycles))
        data[f"s{branch}"] = sample
        release_start = 8e-9 + slot + width + delay
        data[f"r{branch}"] = pulse(time, release_start, release_width)
    return data


def test_code_timing_reads_release_minus_sampling():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9)
    data["start"] = pulse(time, 8.5e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(128, 64)])
    delay, phases, (first, _) = results[128, 64]
    assert delay == pytest.approx(1.5e-9, abs=0.5e-12)
    assert all(value == pytest.approx(1.5e-9, abs=0.5e-12) for value in phases.values())
    assert first == pytest.approx(1.5e-9, abs=0.5e-12)


def test_code_timing_shifts_branches_for_other_coarse_codes():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9)
    data["start"] = pulse(time, 8.5e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(128, 64)])
    assert results[192, 64][0] == pytest.approx(2.0e-9, abs=0.5e-12)
    assert results[256, 64][0] == pytest.approx(2.5e-9, abs=0.5e-12)
    assert results[0, 64][0] == pytest.approx(0.5e-9, abs=0.5e-12)
    assert (160, 64) not in results


def test_coarse_targets_keep_parity_and_the_window_ends():
    assert timing.coarse_targets(32 * 4) == {128: 0, 192: 2, 256: 4, 0: -4}
    assert timing.coarse_targets(32 * 5 + 31) == {191: 0, 255: 2, 32 * 27 + 31: 22}
    assert timing.coarse_targets(32 * 4 + 31) == {159: 0, 223: 2, 287: 4}


def test_end_guard_reads_the_next_track_minus_the_release_end():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9)
    data["start"] = pulse(time, 8.5e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(128, 64)])
    assert results[128, 64][2][1] == pytest.approx(8e-9 - 1.97e-9, abs=0.5e-12)
    assert results[256, 64][2][1] == pytest.approx(8e-9 - 2.97e-9, abs=0.5e-12)


def test_end_guard_goes_negative_when_a_release_runs_into_the_next_track():
    time = np.arange(0, 32e-9, STEP)
    data = gates(time, 1.5e-9, release_width=7e-9, cycles=4)
    data["start"] = pulse(time, 8.5e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(128, 64)])
    assert results[128, 64][2][1] == pytest.approx(-0.72e-9, abs=0.5e-12)


def test_end_guard_goes_negative_when_a_release_lands_past_the_next_track():
    time = np.arange(0, 32e-9, STEP)
    data = gates(time, 8.2e-9, cycles=4)
    data["start"] = pulse(time, 15e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(32 * 27 + 31, 64)])
    assert results[32 * 27 + 31, 64][2][1] == pytest.approx(-0.67e-9, abs=0.5e-12)


def test_start_guard_goes_negative_when_a_release_starts_in_the_track():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, -0.05e-9)
    data["start"] = pulse(time, 7e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(0, 64)])
    assert results[0, 64][2][0] == pytest.approx(-0.05e-9, abs=0.5e-12)


def test_end_guard_past_the_record_is_not_printed_and_is_a_miss(capsys):
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9, release_width=15e-9)
    data["start"] = pulse(time, 8.5e-9, 10e-9)
    results = timing.code_timing(time, data, VDDD, [(32 * 27 + 31, 64)])
    misses = []
    timing.report_guards(results, 64, misses)
    assert "guard_end_ps" not in capsys.readouterr().out
    assert any(item.startswith("guard_end_ps: a release end") for item in misses)


def test_code_timing_needs_a_start_per_code():
    time = np.arange(0, 24e-9, STEP)
    data = gates(time, 1.5e-9)
    data["start"] = np.zeros_like(time)
    with pytest.raises(common.BenchError):
        timing.code_timing(time, data, VDDD, [(128, 64)])


def test_boundary_report_takes_the_worst_of_fine_and_coarse(capsys):
    step = 250e-12 / 32
    results = {(159, 64): (1.0e-9,), (160, 64): (1.0e-9 + step + 4e-12,)}
    misses = []
    timing.report_boundary("error", [step, step - 6e-12], results, 64, [(159, 160)], misses)
    assert capsys.readouterr().out.strip() == "error = 6.000"
    timing.report_boundary("error", [step, step + 2e-12], results, 64, [(159, 160)], misses)
    assert capsys.readouterr().out.strip() == "error = 4.000"
    assert misses == []
    timing.report_boundary("error", None, results, 64, [(159, 160)], misses)
    assert capsys.readouterr().out == ""
    assert misses == ["error: the fine steps were not measured"]
    timing.report_boundary("error", [step], {(159, 64): (1.0e-9,)}, 64, [(159, 160)], misses)
    assert misses[-1] == "error: codes [159] were not measured"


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


@pytest.fixture
def table(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "RUNS_FILE", tmp_path / "queue.json")
    monkeypatch.setattr(common, "machine_budget", lambda: (2, 5.0))
    return tmp_path / "queue.json"


def test_run_slots_share_one_table_and_drop_ended_processes(table):
    table.write_text('{"runs": {"gone": [999999999, 4.0]}, "queue": [["late", 999999999, 1.0]]}')
    with common.run_slot(3.0):
        with common._locked_table() as shared:
            assert [size for _, size in shared["runs"].values()] == [3.0]
            assert shared["queue"] == []
    with common._locked_table() as shared:
        assert shared == {"runs": {}, "queue": []}


def test_run_slot_waits_for_memory_and_for_earlier_requests(table, monkeypatch):
    own = common.os.getpid()
    with common._locked_table() as shared:
        shared["runs"]["other"] = (own, 3.0)
        shared["queue"].append(["earlier", own, 0.5])
    steps = []

    def sleep(seconds):
        # The earlier request leaves the queue first, and the memory frees after it
        with common._locked_table() as shared:
            if shared["queue"][0][0] == "earlier":
                steps.append("earlier first")
                shared["queue"].pop(0)
            else:
                steps.append("memory freed")
                shared["runs"].pop("other")

    monkeypatch.setattr(common.time, "sleep", sleep)
    with common.run_slot(3.0):
        pass
    assert steps == ["earlier first", "memory freed"]


def test_a_failing_bench_still_prints_its_cpu_time():
    environment = {key: value for key, value in common.os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(common.ROOT / "benches" / "whole.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert re.fullmatch(r"cpu_s = \d+\n", result.stdout)
    assert "bench error: run this bench through signoff" in result.stderr
