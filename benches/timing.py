"""Trim search and release timing on the clock and calibration path.

The search runs on the clock path with every line, the DAC, the detector and
the controller, loaded by the array's gates, and stops a few ns after CAL_DONE
rises. BANLAG_TRIM_OUT names a file that receives the trim found. Beside the
search, the fine steps are measured on the lines alone at the reset trim, and
one clock-path run restarts the release side at two codes with the reset trim.
After the search, the fine steps are measured on the trimmed lines alone and
the coarse boundaries in one clock-path run that restarts the release side at
four codes with the trim found. A code's delay is the mean over the four phases
of release edge minus sampling edge, taken from the gates a few ns after a
restart.

The bench prints every figure that it measured, and then fails if a code, a
fine step or a figure built from them was not measured, at the trim found or
at the reset trim. A failed ngspice run stops it at once.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import common, search  # noqa: E402
from measure import edges, waves  # noqa: E402

RESET_TRIM = 64
K_FIRST = 4                    # first of the four coarse boundaries
COARSE_SPAN = 4
K_SMALLEST = 0
K_LARGEST = 27
RESTART_INTERVAL = 16e-9
FIRST_RESTART = 10e-9
WINDOW = (1e-9, 4.5e-9)        # after a start marker
GATES = [f"s{branch}" for branch in range(32)] + [f"r{branch}" for branch in range(32)]

# A run at (K, F) releases branch s + 2m in the slot and on the release phase
# where a run at (K + 2m, F) would release branch s, because the release ring
# is the same ring started at another slot. Only the branch's own enable
# driver differs, and a code's delay averages every branch in its window. So
# four codes give every coarse boundary from K_FIRST on, and the guard codes
# at both ends of the window.
CALIBRATED_RUNS = [32 * K_FIRST, 32 * K_FIRST + 31, 32 * (K_FIRST + 1), 32 * (K_FIRST + 1) + 31]
UNCALIBRATED_RUNS = [32 * K_FIRST + 31, 32 * (K_FIRST + 1)]

# Fine codes on the lines alone, each held while the line runs
FINE_CODES = list(range(32))
FINE_FIRST = 5e-9
FINE_HOLD = 3.5e-9
FINE_SETTLE = 2.5e-9           # past the line latency at the slowest corner
LINE_LOAD = "15f"              # estimated wire to the release generator


def coarse_targets(run_code):
    """Codes whose delays a run at `run_code` gives, with the branch shift of each."""
    coarse, fine = run_code >> 5, run_code & 31
    targets = {}
    for other in range(coarse & 1, K_LARGEST + 1, 2):
        wanted = (K_FIRST <= other <= K_FIRST + COARSE_SPAN
                  or (other == K_SMALLEST and fine == 0)
                  or (other == K_LARGEST and fine == 31))
        if wanted:
            targets[32 * other + fine] = other - coarse
    return targets


def boundary_pairs():
    """Coarse boundaries (K, 31) to (K + 1, 0) for four consecutive K."""
    return [(32 * coarse + 31, 32 * (coarse + 1)) for coarse in range(K_FIRST, K_FIRST + COARSE_SPAN)]


# CLOCK-PATH SWEEP

def sweep_deck(corner, folder, plan):
    """One run restarting the release side at each (code, trim) of `plan`."""
    stimulus = common.SweepStimulus(corner, plan[0][1])
    for index, (code, trim) in enumerate(plan):
        time = FIRST_RESTART + index * RESTART_INTERVAL
        stimulus.set_trim(trim, time)
        stimulus.restart(code, time)
    stop = FIRST_RESTART + len(plan) * RESTART_INTERVAL
    saved = " ".join([f"xdut.{gate}" for gate in GATES] + ["xdut.xclock.start"])
    text = common.sweep_head(corner, "release timing") + stimulus.text() + f"""
.control
set num_threads=1
save {saved}
tran 20p {stop:.6e} 0 20p
wrdata gates.txt {saved}
.endc
.end
"""
    return folder / "deck.sp", text


def sweep_run(corner, folder, plan):
    path, text = sweep_deck(corner, folder, plan)
    common.run_decks([(path, text)], common.CLOCK_RUN_GB)
    time, data = waves.read_wrdata(path.parent / "gates.txt", GATES + ["start"])
    return code_timing(time, data, corner.vddd, plan)


def reset_trim_run(corner, misses):
    """Codes at the reset trim, in their own run beside the search.

    A record without its start markers goes on the list `misses`, so the
    search and the sweep after it still run and print before the bench
    fails. A failed ngspice run raises.
    """
    plan = [(code, RESET_TRIM) for code in UNCALIBRATED_RUNS]
    path, text = sweep_deck(corner, corner.folder / "sweep_reset", plan)
    common.run_decks([(path, text)], common.CLOCK_RUN_GB)
    time, data = waves.read_wrdata(path.parent / "gates.txt", GATES + ["start"])
    try:
        return code_timing(time, data, corner.vddd, plan)
    except common.BenchError as error:
        misses.append(f"codes at trim {RESET_TRIM}: {error}")
        return {}


def start_markers(time, data, vddd, count):
    starts = edges.crossings(time, data["start"], vddd / 2, rising=True)
    if starts.size < count:
        raise common.BenchError(f"{starts.size} start markers for {count} restarts")
    return starts[-count:]


def one_code(time, samples, releases, level, start, shift, nominal):
    """Delay, per-phase delays and guard margins of the code `shift` slots from the run's."""
    window = (start + WINDOW[0], start + WINDOW[1])
    present = {}
    for branch in range(32):
        wave = releases[(branch + shift) % 32]
        rises = edges.crossings(time, wave, level, rising=True)
        if np.any((rises >= window[0]) & (rises <= window[1])):
            present[branch] = wave
    delay = edges.code_delay(time, samples, present, level, window, nominal)
    phases = {}
    for phase in range(4):
        branch = next(b for b in sorted(present) if b % 4 == phase)
        phases[phase] = edges.branch_delay(time, samples[branch], present[branch], level, window, nominal)
    return delay, phases, guards(time, samples, present, level, window, nominal)


def guards(time, samples, releases, level, window, nominal):
    """Release start after its sampling edge, and release end before the next track.

    A release that starts in its own track, or runs into the next one or past
    it, gives a negative margin. A branch whose release end or next track
    lies outside the record makes the end margin NaN.
    """
    first = []
    last = []
    for branch, release in releases.items():
        rise = edges.crossings(time, release, level, rising=True)
        rise = rise[(rise >= window[0]) & (rise <= window[1])][-1]
        fall = edges.crossings(time, release, level, rising=False)
        fall = fall[fall > rise]
        sampling = edges.sampling_edge(time, samples[branch], rise, level, nominal)
        sample_rises = edges.crossings(time, samples[branch], level, rising=True)
        next_track = sample_rises[sample_rises > sampling]
        first.append(rise - sampling)
        last.append(next_track[0] - fall[0] if fall.size and next_track.size else float("nan"))
    return min(first), float(np.min(last))


def code_timing(time, data, vddd, runs):
    """Delays of every target code of each run, keyed by (code, trim)."""
    level = vddd / 2
    starts = start_markers(time, data, vddd, len(runs))
    samples = {branch: data[f"s{branch}"] for branch in range(32)}
    releases = {branch: data[f"r{branch}"] for branch in range(32)}
    results = {}
    for (run_code, trim), start in zip(runs, starts):
        for code, shift in coarse_targets(run_code).items():
            try:
                results[code, trim] = one_code(time, samples, releases, level, start, shift,
                                               edges.nominal_delay(code))
            except (edges.EdgeError, StopIteration, IndexError) as error:
                print(f"code {code} (K = {code >> 5}, F = {code & 31}) at trim {trim} not measured: "
                      f"{error or 'a phase has no release edge'}")
    return results


# LINES ALONE

LINE_NETS = ["SEL", "SELB", "EN", "RRST"] + [f"F{bit}" for bit in range(5)] + [f"T{bit}" for bit in range(7)]
LINES_DUT = "\n".join(
    [".subckt banlag_lines_dut CLKP CLKN IREF VDDA VDDD VSS LINE_A LINE_B CK " + " ".join(f"{net}_IN" for net in LINE_NETS),
     "xbias VDDA VSS IREF IB_BUF IB_SL0 IB_SL1 IB_SL2 IB_SL3 IB_OTA IB_CLK IB_DAC bias_mirrors",
     "xreceiver VDDD VSS CLKP CLKN IB_CLK CK CKB clock_receiver",
     "xline_a VDDD VSS CK CKB SEL EN F0 F1 F2 F3 F4 VSS VSS VBN VBP LINE_A fine_delay_line",
     "xline_b VDDD VSS CK CKB SELB EN F0 F1 F2 F3 F4 VSS VSS VBN VBP LINE_B fine_delay_line",
     "xline_r VDDD VSS CK CKB VSS VSS VDDD VDDD VDDD VDDD VDDD VDDD VDDD VBN VBP LINE_R fine_delay_line",
     "xdac VDDD VSS IB_DAC T0 T1 T2 T3 T4 T5 T6 VBN VBP bias_dac",
     "xdetector VDDD VSS LINE_R LINE_A DEC phase_detector",
     "xgen_r VDDD VSS LINE_A LINE_B RRST VSS PR0 PR1 PR2 PR3 phase_generator"]
    + [f"xbuf_{net.lower()} {net}_IN VSS VSS VDDD VDDD {net} sky130_fd_sc_hd__buf_2" for net in LINE_NETS]
    + [f"cload_{phase} PR{phase} VSS {LINE_LOAD}" for phase in range(4)]
    + [".ends banlag_lines_dut"])


def fine_holds():
    return [(FINE_FIRST + index * FINE_HOLD, FINE_FIRST + (index + 1) * FINE_HOLD)
            for index in range(len(FINE_CODES))]


def lines_deck(corner, folder, trim):
    """Release lines A and B at even K, every fine code in turn, with the generator held as load."""
    pins = {net: common.LogicPin(net, 0) for net in LINE_NETS}
    pins["SELB"].events = [(0.0, 1)]
    pins["RRST"].events = [(0.0, 1)]
    for bit in range(7):
        pins[f"T{bit}"].events = [(0.0, (trim >> bit) & 1)]
    pins["EN"].set(2e-9, 1)
    for (start, _), fine in zip(fine_holds(), FINE_CODES):
        for bit in range(5):
            pins[f"F{bit}"].set(start, (fine >> bit) & 1)
    stop = fine_holds()[-1][1]
    lines = common.supplies_and_clock(corner) + ["* CONTROL NETS"]
    for pin in pins.values():
        lines.append(pin.source(corner.vddd).replace(f" {pin.name} 50", f" {pin.name}_IN 50"))
    lines += ["", "* LINES", LINES_DUT,
              "xdut CLKP CLKN IREF VDDA VDDD VSS LINE_A LINE_B CK "
              + " ".join(f"{net}_IN" for net in LINE_NETS) + " banlag_lines_dut", ""]
    text = common.sweep_head(corner, f"fine lines alone, trim {trim}") + "\n".join(lines) + f"""
.control
set num_threads=1
save ck line_a line_b
tran 20p {stop:.6e} 0 20p
wrdata lines.txt ck line_a line_b
.endc
.end
"""
    return folder / f"lines_trim{trim}" / "lines.sp", text


def fine_steps(folder, vddd):
    time, data = waves.read_wrdata(folder / "lines.txt", ["ck", "line_a", "line_b"])
    holds = fine_holds()
    offsets = {}
    for line in ("line_a", "line_b"):
        offsets[line] = edges.line_offsets(time, data["ck"], data[line], vddd / 2, holds, FINE_SETTLE)
    return edges.fine_carry_steps(offsets["line_a"], offsets["line_b"])


def lines_run(corner, trim, misses):
    """Fine steps at `trim`, or None with the reason on the list `misses`. A failed ngspice run raises."""
    path, text = lines_deck(corner, corner.folder, trim)
    common.run_decks([(path, text)], common.SMALL_RUN_GB)
    try:
        return fine_steps(path.parent, corner.vddd)
    except edges.EdgeError as error:
        misses.append(f"fine steps at trim {trim}: {error}")
        return None


# REPORT

def expected_codes(trim):
    """Every (code, trim) that the sweeps at the trim found and at the reset trim give."""
    runs = [(code, trim) for code in CALIBRATED_RUNS] + [(code, RESET_TRIM) for code in UNCALIBRATED_RUNS]
    return {(code, run_trim) for run_code, run_trim in runs for code in coarse_targets(run_code)}


def report_missing_codes(results, trim, misses):
    for code, code_trim in sorted(expected_codes(trim) - set(results)):
        misses.append(f"code {code} (K = {code >> 5}, F = {code & 31}) at trim {code_trim}")


def report_phases(results, trim):
    for fine in (0, 31):
        code = 32 * K_FIRST + fine
        if (code, trim) in results:
            for phase, delay in results[code, trim][1].items():
                print(f"release_phase{phase}_f{fine}_ps = {delay * 1e12:.2f}")


def report_guards(results, trim, misses):
    if (32 * K_SMALLEST, trim) in results:
        print(f"guard_start_ps = {results[32 * K_SMALLEST, trim][2][0] * 1e12:.1f}")
    else:
        misses.append(f"guard_start_ps: code {32 * K_SMALLEST} at trim {trim} was not measured")
    if (32 * K_LARGEST + 31, trim) in results:
        margin = results[32 * K_LARGEST + 31, trim][2][1]
        if np.isnan(margin):
            misses.append("guard_end_ps: a release end or the track after it is past the record")
        else:
            print(f"guard_end_ps = {margin * 1e12:.1f}")
    else:
        misses.append(f"guard_end_ps: code {32 * K_LARGEST + 31} at trim {trim} was not measured")


def report_boundary(name, steps, results, trim, pairs, misses):
    """Largest step error over the fine carries and the coarse boundaries."""
    missing = [low for low, high in pairs if (low, trim) not in results or (high, trim) not in results]
    if steps is None or missing:
        misses.append(f"{name}: " + ("the fine steps" if steps is None else f"codes {missing}")
                   + " were not measured")
        return
    delays = {}
    for low, high in pairs:
        delays[low] = results[low, trim][0]
        delays[low + 1] = results[high, trim][0]
    errors = [abs(step - edges.FINE_STEP) for step in steps]
    errors.append(edges.boundary_error(delays))
    print(f"{name} = {max(errors) * 1e12:.3f}")


def report_step(name, steps, misses):
    if steps is None:
        misses.append(f"{name}: the fine steps were not measured")
    else:
        print(f"{name} = {np.mean(steps) * 1e12:.3f}")


def main():
    trim_out = os.environ.get("BANLAG_TRIM_OUT")
    corner = common.Corner()

    # What the bench exists to print and could not measure; it fails on these at its end
    misses = []

    # The runs at the reset trim need no search, so they run beside it.
    with ThreadPoolExecutor(max_workers=3) as pool:
        searching = pool.submit(search.run_search, corner, corner.folder / "search")
        uncalibrated_steps = pool.submit(lines_run, corner, RESET_TRIM, misses)
        uncalibrated = pool.submit(reset_trim_run, corner, misses)
        trim, failed, done = searching.result()
        uncalibrated_steps = uncalibrated_steps.result()
        uncalibrated = uncalibrated.result()
    print(f"search: CAL_DONE rose at {done * 1e9:.2f} ns")
    print(f"trim_code = {trim}")
    print(f"cal_fail = {failed}")
    if trim_out:
        Path(trim_out).parent.mkdir(parents=True, exist_ok=True)
        Path(trim_out).write_text(f"{trim}\n")

    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeping = pool.submit(sweep_run, corner, corner.folder / "sweep",
                               [(code, trim) for code in CALIBRATED_RUNS])
        if trim == RESET_TRIM:
            calibrated_steps = uncalibrated_steps
        else:
            calibrated_steps = pool.submit(lines_run, corner, trim, misses).result()
        results = sweeping.result()

    # At a trim found equal to the reset trim, the reset-trim run has the last word
    results.update(uncalibrated)

    print(f"{'code':>6} {'K':>3} {'F':>3} {'trim':>5} {'delay_ps':>10}")
    for code, code_trim in sorted(results):
        print(f"{code:6d} {code >> 5:3d} {code & 31:3d} {code_trim:5d} {results[code, code_trim][0] * 1e12:10.2f}")

    report_missing_codes(results, trim, misses)
    report_phases(results, trim)
    report_guards(results, trim, misses)
    report_step("fine_step_uncal_ps", uncalibrated_steps, misses)
    report_step("fine_step_ps", calibrated_steps, misses)
    report_boundary("boundary_error_ps", calibrated_steps, results, trim, boundary_pairs(), misses)
    report_boundary("boundary_error_uncal_ps", uncalibrated_steps, results, RESET_TRIM, boundary_pairs()[:1],
                    misses)
    if misses:
        common.fail("not measured: " + "; ".join(misses))
    print(f"cpu_s = {common.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, edges.EdgeError, waves.WaveError, OSError, ValueError, StopIteration) as error:
        common.fail(str(error))
