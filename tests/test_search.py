import numpy as np
import pytest

from benches import common, search, timing
from measure import waves

VDDD = 1.8
CORNER = type("Corner", (), {"name": "tt", "vdd": 1.8, "vddd": VDDD})()


def step(time, at, high=True):
    edge = np.clip((time - at) / 60e-12, 0, 1)
    return VDDD * (edge if high else 1 - edge)


def status_file(tmp_path, time, waves_by_name):
    columns = []
    for name in search.STATUS + ["dec"]:
        columns += [time, waves_by_name.get(name, np.zeros_like(time))]
    np.savetxt(tmp_path / "status.txt", np.column_stack(columns))


def search_record(tmp_path, done=87.5e-9, trim=37, fail=0, end=None):
    end = done + search.STATUS_SETTLE if end is None else end
    time = np.arange(0, end, 20e-12)
    named = {"cal_done": step(time, done)}
    for bit in range(7):
        if (trim >> bit) & 1:
            named[f"trim_out{bit}"] = step(time, done)
    if fail:
        named["cal_fail"] = step(time, done)
    status_file(tmp_path, time, named)
    return time, named


def test_status_is_read_after_cal_done_rises(tmp_path):
    search_record(tmp_path, done=87.5e-9, trim=37, fail=0)
    trim, failed, done = search.read_status(tmp_path, VDDD)
    assert (trim, failed) == (37, 0)
    assert done == pytest.approx(87.5e-9 + 30e-12, abs=1e-12)


def test_status_reads_a_rail_with_cal_fail(tmp_path):
    search_record(tmp_path, done=109.3e-9, trim=0, fail=1)
    assert search.read_status(tmp_path, VDDD)[:2] == (0, 1)


def test_cal_done_that_never_rises_fails(tmp_path):
    time = np.arange(0, 143e-9, 20e-12)
    status_file(tmp_path, time, {})
    with pytest.raises(common.BenchError, match="did not rise within 140 ns"):
        search.read_status(tmp_path, VDDD)


def test_cal_done_past_the_bound_fails(tmp_path):
    search_record(tmp_path, done=140.5e-9)
    with pytest.raises(common.BenchError, match="did not rise within"):
        search.read_status(tmp_path, VDDD)


def test_falling_cal_done_is_not_a_rise(tmp_path):
    time = np.arange(0, 100e-9, 20e-12)
    status_file(tmp_path, time, {"cal_done": step(time, 50e-9, high=False)})
    with pytest.raises(common.BenchError, match="did not rise"):
        search.read_status(tmp_path, VDDD)


def test_record_that_ends_before_the_status_settles_fails(tmp_path):
    search_record(tmp_path, done=87.5e-9, end=88.5e-9)
    with pytest.raises(common.BenchError, match="before the status settled"):
        search.read_status(tmp_path, VDDD)


def test_trim_that_moves_after_cal_done_fails(tmp_path):
    time, named = search_record(tmp_path, done=87.5e-9, trim=0)
    named["trim_out3"] = step(time, 89.5e-9)
    status_file(tmp_path, time, named)
    with pytest.raises(common.BenchError, match="trim_out3 changed"):
        search.read_status(tmp_path, VDDD)


def test_missing_or_garbled_status_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        search.read_status(tmp_path, VDDD)
    (tmp_path / "status.txt").write_text("0 0 0\n1e-12 x 1e-12\n")
    with pytest.raises(waves.WaveError):
        search.read_status(tmp_path, VDDD)


HALTED = """Reference value :  8.94298e-085 : condition met: stop  when v(done_late) > 0.9
doAnalyses: pause requested

tran simulation interrupted
"""


def test_a_stop_condition_is_an_error_only_where_not_allowed():
    assert common.log_error(HALTED, halts=True) is None
    assert common.log_error(HALTED) is not None
    # ngspice may name a stale error of the operating point on a halt
    stale = HALTED.replace("pause requested", "Too many iterations without convergence")
    assert common.log_error(stale, halts=True) is None
    interrupted = "doAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert common.log_error(interrupted, halts=True) is not None
    assert common.log_error(HALTED + "Error: no such vector done\n", halts=True) is not None


def test_search_deck_stops_on_late_cal_done_within_the_bound(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "deck_head", lambda corner, title: f"* {title}\n")
    _, text = search.search_deck(CORNER, tmp_path)
    assert "stop when v(done_late) > 0.9\n" in text
    assert f"tran 20p {143e-9:.6e} 0 20p" in text
    assert "d_buffer(rise_delay=3e-09" in text
    assert text.index("stop when") < text.index("tran ")
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    assert "done_late" in saved.split()


def test_reset_trim_sweep_restarts_twice_in_42_ns(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "sweep_head", lambda corner, title: f"* {title}\n")
    plan = [(code, timing.RESET_TRIM) for code in timing.UNCALIBRATED_RUNS]
    _, text = timing.sweep_deck(CORNER, tmp_path, plan)
    assert f"tran 20p {42e-9:.6e} 0 20p" in text
    _, text = timing.sweep_deck(CORNER, tmp_path, [(code, 0) for code in timing.CALIBRATED_RUNS])
    assert f"tran 20p {74e-9:.6e} 0 20p" in text


def _reset_trim_record(tmp_path, monkeypatch, starts):
    """A reset-trim run whose record holds `starts` start markers and no gate edges."""
    corner = type("Corner", (), {"name": "tt", "vdd": 1.8, "vddd": VDDD, "folder": tmp_path})()
    monkeypatch.setattr(common, "sweep_head", lambda corner, title: f"* {title}\n")
    monkeypatch.setattr(common, "run_decks", lambda decks, gigabytes: None)
    time = np.linspace(0, 42e-9, 4201)
    start = np.zeros_like(time)
    for index in range(starts):
        start[(time > 12e-9 + index * 16e-9) & (time < 13e-9 + index * 16e-9)] = VDDD
    data = {name: np.zeros_like(time) for name in timing.GATES}
    data["start"] = start
    monkeypatch.setattr(waves, "read_wrdata", lambda path, names: (time, {name: data[name] for name in names}))
    return corner


def test_reset_trim_run_without_start_markers_is_a_miss(tmp_path, monkeypatch):
    corner = _reset_trim_record(tmp_path, monkeypatch, starts=1)
    misses = []
    assert timing.reset_trim_run(corner, misses) == {}
    assert misses == ["codes at trim 64: 1 start markers for 2 restarts"]


def test_reset_trim_run_stops_the_sample_when_ngspice_fails(tmp_path, monkeypatch):
    corner = _reset_trim_record(tmp_path, monkeypatch, starts=2)

    def failed(decks, gigabytes):
        raise common.BenchError("ngspice failed")
    monkeypatch.setattr(common, "run_decks", failed)
    with pytest.raises(common.BenchError, match="ngspice failed"):
        timing.reset_trim_run(corner, [])
