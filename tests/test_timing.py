"""The timing bench as a whole, on records made here in place of ngspice runs.

Each record has a known answer: release edges one line latency after the
code's nominal delay, and fine lines that move one fine step a code. The
bench must print every figure from good records, and must exit non-zero
when any record of its own runs cannot give the figures it exists to print.
"""

import numpy as np
import pytest

from benches import common, search, timing
from measure import edges, waves
from records import clock_and_line, pulse

VDDD = 1.8
STEP = 5e-12
CYCLE = 8e-9
LATENCY = 1.1e-9
TRIM_FOUND = 37
LINE_T0 = 1.1e-9


def sweep_record(plan, starts=None):
    """Gates of a sweep that restarts at each code of `plan`, with `starts` start markers.

    Branch s samples from 8 ns cycles plus s slots for 220 ps. Between two
    restarts, every branch releases one line latency after its code's
    nominal delay past its sampling edge.
    """
    starts = len(plan) if starts is None else starts
    stop = timing.FIRST_RESTART + len(plan) * timing.RESTART_INTERVAL
    time = np.arange(0, stop, STEP)
    data = {}
    cycles = int(stop / CYCLE) + 1
    for branch in range(32):
        slot = branch * edges.SLOT
        data[f"s{branch}"] = sum(pulse(time, cycle * CYCLE + slot, 220e-12) for cycle in range(cycles))
        release = np.zeros_like(time)
        for index, (code, _) in enumerate(plan):
            begin = timing.FIRST_RESTART + index * timing.RESTART_INTERVAL
            delay = edges.nominal_delay(code) + LATENCY
            for cycle in range(-1, cycles):
                # Alike ramps: the release crossing sits `delay` after the sampling crossing
                rise = cycle * CYCLE + slot + 220e-12 + delay
                if begin <= rise < begin + timing.RESTART_INTERVAL - 1e-9:
                    release += pulse(time, rise, 250e-12)
        data[f"r{branch}"] = release
    data["start"] = sum(pulse(time, timing.FIRST_RESTART + index * timing.RESTART_INTERVAL + 0.5e-9, 1e-9)
                        for index in range(starts))
    return time, data


def lines_record(measurable=True):
    """A 2 GHz clock and lines A and B that move one fine step a code, or lines that never toggle."""
    time = np.arange(0, timing.fine_holds()[-1][1], STEP)
    offsets = [LINE_T0 + fine * edges.FINE_STEP for fine in timing.FINE_CODES]
    clock, line = clock_and_line(time, offsets, timing.FINE_HOLD, timing.FINE_FIRST)
    if not measurable:
        line = np.zeros_like(time)
    return time, {"ck": clock, "line_a": line, "line_b": line.copy()}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The timing bench with its ngspice runs replaced by records; returns the records to edit."""
    corner = type("Corner", (), {"name": "tt", "vdd": 1.8, "vddd": VDDD, "temp": 27.0,
                                 "folder": tmp_path})()
    records = {
        "sweep": sweep_record([(code, TRIM_FOUND) for code in timing.CALIBRATED_RUNS]),
        "sweep_reset": sweep_record([(code, timing.RESET_TRIM) for code in timing.UNCALIBRATED_RUNS]),
        f"lines_trim{TRIM_FOUND}": lines_record(),
        f"lines_trim{timing.RESET_TRIM}": lines_record(),
    }
    monkeypatch.delenv("BANLAG_TRIM_OUT", raising=False)
    monkeypatch.setattr(common, "Corner", lambda: corner)
    monkeypatch.setattr(search, "run_search", lambda corner, folder: (TRIM_FOUND, 0, 87.5e-9))
    monkeypatch.setattr(timing, "sweep_deck", lambda corner, folder, plan: (folder / "deck.sp", ""))
    monkeypatch.setattr(timing, "lines_deck",
                        lambda corner, folder, trim: (folder / f"lines_trim{trim}" / "lines.sp", ""))
    monkeypatch.setattr(common, "run_decks", lambda decks, gigabytes, **options: None)

    def read(path, names):
        time, data = records[path.parent.name]
        return time, {name: data[name] for name in names}
    monkeypatch.setattr(waves, "read_wrdata", read)
    return records


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_good_records_print_every_figure(bench, capsys):
    timing.main()
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == TRIM_FOUND
    assert printed["fine_step_ps"] == pytest.approx(edges.FINE_STEP * 1e12, abs=0.05)
    assert printed["fine_step_uncal_ps"] == pytest.approx(edges.FINE_STEP * 1e12, abs=0.05)
    assert printed["boundary_error_ps"] < 0.2
    assert printed["boundary_error_uncal_ps"] < 0.2
    assert printed["guard_start_ps"] == pytest.approx(LATENCY * 1e12 - 125, abs=0.5)
    assert "guard_end_ps" in printed
    assert "release_phase3_f31_ps" in printed


def test_reset_trim_record_without_its_start_markers_fails_the_bench(bench, capsys):
    bench["sweep_reset"] = sweep_record([(code, timing.RESET_TRIM) for code in timing.UNCALIBRATED_RUNS],
                                        starts=1)
    with pytest.raises(SystemExit) as stopped:
        timing.main()
    assert stopped.value.code != 0
    out, err = capsys.readouterr()
    assert "1 start markers for 2 restarts" in err
    # What was measured is printed before the bench fails
    assert "boundary_error_ps = " in out
    assert "cpu_s = " in out


def test_reset_trim_lines_without_fine_steps_fail_the_bench(bench, capsys):
    bench[f"lines_trim{timing.RESET_TRIM}"] = lines_record(measurable=False)
    with pytest.raises(SystemExit) as stopped:
        timing.main()
    assert stopped.value.code != 0
    out, err = capsys.readouterr()
    assert f"fine steps at trim {timing.RESET_TRIM}" in err
    assert "fine_step_ps = " in out


def test_lines_without_fine_steps_at_the_trim_found_fail_the_bench(bench, capsys):
    bench[f"lines_trim{TRIM_FOUND}"] = lines_record(measurable=False)
    with pytest.raises(SystemExit) as stopped:
        timing.main()
    assert stopped.value.code != 0
    assert f"fine steps at trim {TRIM_FOUND}" in capsys.readouterr().err


def test_a_code_without_a_release_fails_the_bench(bench, capsys):
    time, data = bench["sweep"]
    # The last restart (K = 5, F = 31) loses every release, so K = 27, F = 31 is not measured either
    last = timing.FIRST_RESTART + 3 * timing.RESTART_INTERVAL
    for branch in range(32):
        data[f"r{branch}"] = np.where(time >= last, 0.0, data[f"r{branch}"])
    with pytest.raises(SystemExit) as stopped:
        timing.main()
    assert stopped.value.code != 0
    out, err = capsys.readouterr()
    assert "code 895" in err
    assert "guard_end_ps" in err
    assert "guard_start_ps = " in out


def test_a_failed_ngspice_run_beside_the_search_still_stops_the_sample(bench, monkeypatch):
    def failed(decks, gigabytes, **options):
        if decks[0][0].parent.name == "sweep_reset":
            raise common.BenchError("ngspice failed")
    monkeypatch.setattr(common, "run_decks", failed)
    with pytest.raises(common.BenchError, match="ngspice failed"):
        timing.main()
