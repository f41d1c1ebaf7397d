"""Whole circuit with its controller: the low end of the coarse window and a
code near its top, odd and even, and one hitless +4 step in each run.

Each run takes its first code from CODE when RSTN rises and then steps by +4
without a restart. CI runs two runs a corner; BANLAG_ALL_CODES runs K = 0
to 26 in four groups. The trim comes from BANLAG_TRIM_FILE, or else the
reset trim is loaded. Delay is the phase delay of the 1.0 GHz component with
the whole periods from the envelope marker. BANLAG_FINE sets F (default 0) and
BANLAG_MARK marks one coarse code.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import common  # noqa: E402
from measure import edges, tone, waves  # noqa: E402

K_MAX = 27
GROUPS = 4
RESET_RELEASE = 2e-9
FIRST_STEP_LOAD = 38e-9       # the first code runs from RSTN; this load is its +4 step
STEP_INTERVAL = 16e-9         # load to load within a group
STOP_AFTER_LOAD = 30e-9
HOLD_SETTLE = 6e-9            # hold toggle to a clean new code, past the held cycle
HOLD_LEAD = 1e-9              # the old code holds this long after a toggle
RESTART_SETTLE = 3e-9         # start marker to a clean first code
CONTROLLER_POWER_MW = 0.5     # budget; d_cosim does not simulate the controller's power
SAVED = ["rfin", "outp", "outn", "xdut.hold", "xdut.xclock.start", "vdda#branch", "vddd#branch"]
NAMES = ["rfin", "outp", "outn", "hold", "start", "idda", "iddd"]


RESET_TRIM = 64
# K = 27 is left out even with BANLAG_ALL_CODES. At tt its release runs into
# the branch's next track, so it gives no delayed copy, and its delay would
# pass the 8 ns marker period. The high run stays a few codes lower for the
# slower corners.
CI_CODES = {"low": [0, 4], "high": [19, 23]}


def run_codes():
    if os.environ.get("BANLAG_ALL_CODES"):
        return {f"group{group}": list(range(group, K_MAX, 4)) for group in range(GROUPS)}
    return CI_CODES


def run_deck(corner, name, codes, trim, fine, folder):
    stimulus = common.Stimulus(corner)
    stimulus.set_bus("TRIM_IN", 7, trim, 0.5e-9)
    stimulus.pins["TRIM_USE"].set(0.5e-9, 1)
    stimulus.set_bus("CODE", 10, (codes[0] << 5) | fine, 0.5e-9)
    stimulus.pins["RSTN"].set(RESET_RELEASE, 1)
    load_times = [FIRST_STEP_LOAD + index * STEP_INTERVAL for index in range(len(codes) - 1)]
    for coarse, time in zip(codes[1:], load_times):
        stimulus.load((coarse << 5) | fine, time)
    stop = (load_times[-1] if load_times else FIRST_STEP_LOAD) + STOP_AFTER_LOAD
    text = common.deck_head(corner, f"whole circuit, run {name}") + stimulus.text() + f"""
.control
set num_threads=1
save {' '.join(SAVED)}
tran 20p {stop:.6e} 0 20p
wrdata waves.txt {' '.join(SAVED)}
.endc
.end
"""
    return folder / name / "whole.sp", text


def windows(time, hold, start, vddd, stop):
    """Code windows from the controller's hold toggles and the last start marker."""
    level = vddd / 2
    toggles = np.sort(np.concatenate([
        edges.crossings(time, hold, level, True), edges.crossings(time, hold, level, False)]))
    starts = edges.crossings(time, start, level, True)
    if starts.size == 0:
        raise common.BenchError("the release side never started")
    first = starts[starts < (toggles[0] if toggles.size else stop)]
    if first.size == 0:
        raise common.BenchError("no start marker before the first step")
    bounds = [first[-1] + RESTART_SETTLE] + [t + HOLD_SETTLE for t in toggles]
    ends = [t + HOLD_LEAD for t in toggles] + [stop]
    return list(zip(bounds, ends))


def main():
    corner = common.Corner()
    fine = int(os.environ.get("BANLAG_FINE", "0"))
    mark = os.environ.get("BANLAG_MARK")

    # The search is not run here while the replica line loses its pulses; the
    # timing bench runs it and prints its result.
    trim_file = os.environ.get("BANLAG_TRIM_FILE")
    if trim_file:
        trim = int(Path(trim_file).read_text().split()[0])
        print(f"trim loaded from {trim_file}: {trim}")
    else:
        trim = RESET_TRIM
        print(f"reset trim loaded: {trim}")

    plans = []
    for name, codes in run_codes().items():
        path, text = run_deck(corner, name, codes, trim, fine, corner.folder)
        plans.append((path, text, codes))
    common.run_decks([(path, text) for path, text, _ in plans], common.WHOLE_RUN_GB,
                     progress=True)

    rows = []
    power = None
    for path, _, codes in plans:
        time, data = waves.read_wrdata(path.parent / "waves.txt", NAMES)
        vout = data["outp"] - data["outn"]
        spans = windows(time, data["hold"], data["start"], corner.vddd, time[-1])
        if len(spans) != len(codes):
            raise common.BenchError(f"{path}: {len(spans)} code windows for {len(codes)} codes")
        input_dip = common.MARKER_START + 0.5 / common.TONE_FREQUENCY
        for coarse, span in zip(codes, spans):
            delay, gain = tone.code_delay(time, data["rfin"], vout, common.TONE_FREQUENCY, span,
                                          input_dip, common.MARKER_PERIOD)
            rows.append((coarse, delay, gain))
        if power is None:
            start, stop = spans[0]
            inside = (time >= start) & (time <= stop)
            span = time[inside][-1] - time[inside][0]
            power = [-np.trapezoid(data[name][inside], time[inside]) * volts / span
                     for name, volts in (("idda", corner.vdd), ("iddd", corner.vddd))]

    rows.sort()
    print(f"{'K':>3} {'delay_ns':>10} {'gain_db':>8}")
    for coarse, delay, gain in rows:
        flag = "  <- code asked for" if mark is not None and int(mark) == coarse else ""
        print(f"{coarse:3d} {delay * 1e9:10.4f} {gain:8.3f}{flag}")

    coarse_codes = [row[0] for row in rows]
    delays = [row[1] for row in rows]
    gains = [row[2] for row in rows]
    error = tone.line_error(coarse_codes, delays, 250e-12)
    print(f"codes_run = {len(rows)}")
    print(f"delay_min_ns = {min(delays) * 1e9:.4f}")
    print(f"delay_max_ns = {max(delays) * 1e9:.4f}")
    print(f"delay_error_ps = {error * 1e12:.3f}")
    print(f"gain_pp_db = {tone.peak_to_peak(gains):.4f}")
    print(f"power_vdda_mw = {power[0] * 1e3:.3f}")
    print(f"power_vddd_mw = {power[1] * 1e3:.3f}")
    print(f"power_mw = {sum(power) * 1e3 + CONTROLLER_POWER_MW:.3f}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, tone.MeasureError, waves.WaveError, OSError, ValueError) as error:
        common.fail(str(error))
