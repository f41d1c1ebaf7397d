"""Trim search and release timing on the clock path with every line, the DAC,
the detector and the controller, loaded by the array's gates.

BANLAG_TRIM_OUT names a file that receives the trim found.
After the search, runs load one code after another with the stored trim (and
with the reset trim, for the figure before calibration). A code's delay is the
mean over the four phases of release edge minus sampling edge, taken from the
gates themselves a few ns after the release side restarts.
"""

import os
from concurrent.futures import ThreadPoolExecutor
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import common, search  # noqa: E402
from measure import edges, waves  # noqa: E402

RESET_TRIM = 64
K_FIRST = 4                    # the fine sweep and the first coarse boundary
FINE_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31]
UNCAL_FINE_CODES = [0, 15, 16, 31]
COARSE_SPAN = 4                # boundaries K to K + 1 for four consecutive K
K_SMALLEST = 0
K_LARGEST = 27
CODES_PER_RUN = 3
RESTART_INTERVAL = 16e-9
FIRST_RESTART = 10e-9
WINDOW = (1e-9, 4.5e-9)        # after a start marker
GATES = [f"s{branch}" for branch in range(32)] + [f"r{branch}" for branch in range(32)]


def boundary_codes():
    codes = {32 * K_FIRST + fine for fine in FINE_CODES}
    for coarse in range(K_FIRST, K_FIRST + COARSE_SPAN):
        codes.add(32 * coarse + 31)
        codes.add(32 * (coarse + 1))
    return sorted(codes)


def guard_codes():
    return [32 * K_SMALLEST, 32 * K_LARGEST + 31]


def uncalibrated_codes():
    return sorted({32 * K_FIRST + fine for fine in UNCAL_FINE_CODES} | {32 * (K_FIRST + 1)})


def sweep_deck(corner, folder, trim, codes):
    stimulus = common.SweepStimulus(corner, trim)
    for index, code in enumerate(codes):
        stimulus.restart(code, FIRST_RESTART + index * RESTART_INTERVAL)
    stop = FIRST_RESTART + len(codes) * RESTART_INTERVAL
    saved = " ".join([f"xdut.{gate}" for gate in GATES] + ["xdut.xclock.start"])
    text = common.sweep_head(corner, f"release timing, trim {trim}") + stimulus.text() + f"""
.control
set num_threads=1
save {saved}
tran 20p {stop:.6e} 0 20p
wrdata gates.txt {saved}
.endc
.end
"""
    return folder / "deck.sp", text


def code_timing(time, data, vddd, codes):
    """Delay of each code, and the guard margins where the code asks for them."""
    level = vddd / 2
    starts = edges.crossings(time, data["start"], level, rising=True)
    if starts.size < len(codes):
        raise common.BenchError(f"{starts.size} start markers for {len(codes)} codes")
    starts = starts[-len(codes):]
    samples = {branch: data[f"s{branch}"] for branch in range(32)}
    releases = {branch: data[f"r{branch}"] for branch in range(32)}
    results = {}
    for code, start in zip(codes, starts):
        try:
            results[code] = one_code(time, samples, releases, level, start)
        except (edges.EdgeError, StopIteration, IndexError) as error:
            print(f"code {code} (K = {code >> 5}, F = {code & 31}) not measured: {error or 'a phase has no release edge'}")
    return results


def one_code(time, samples, releases, level, start):
    window = (start + WINDOW[0], start + WINDOW[1])
    present = {}
    for branch, wave in releases.items():
        rises = edges.crossings(time, wave, level, rising=True)
        if np.any((rises >= window[0]) & (rises <= window[1])):
            present[branch] = wave
    delay = edges.code_delay(time, samples, present, level, window)
    phases = {}
    for phase in range(4):
        branch = next(b for b in sorted(present) if b % 4 == phase)
        phases[phase] = edges.branch_delay(time, samples[branch], present[branch], level, window)
    return delay, phases, guards(time, samples, present, level, window)


def guards(time, samples, releases, level, window):
    """Release start after the sampling edge, and release end before the next track."""
    first = []
    last = []
    for branch, release in releases.items():
        rise = edges.crossings(time, release, level, rising=True)
        rise = rise[(rise >= window[0]) & (rise <= window[1])][-1]
        fall = edges.crossings(time, release, level, rising=False)
        fall = fall[fall > rise]
        sample_falls = edges.crossings(time, samples[branch], level, rising=False)
        sample_rises = edges.crossings(time, samples[branch], level, rising=True)
        first.append(rise - sample_falls[sample_falls < rise][-1])
        if fall.size and np.any(sample_rises > fall[0]):
            last.append(sample_rises[sample_rises > fall[0]][0] - fall[0])
    return min(first), (min(last) if last else float("nan"))


def sweep(corner, folder, trim, codes, jobs):
    chunks = [codes[i:i + CODES_PER_RUN] for i in range(0, len(codes), CODES_PER_RUN)]
    decks = []
    for index, chunk in enumerate(chunks):
        path, text = sweep_deck(corner, folder / f"trim{trim}_run{index}", trim, chunk)
        decks.append((path, text))
    common.run_decks(decks, jobs)
    results = {}
    for (path, _), chunk in zip(decks, chunks):
        time, data = waves.read_wrdata(path.parent / "gates.txt", GATES + ["start"])
        results.update(code_timing(time, data, corner.vddd, chunk))
    return results


def fine_step(results):
    low = results[32 * K_FIRST][0]
    high = results[32 * K_FIRST + 31][0]
    return (high - low) / 31


def report_phases(results):
    for fine in (0, 31):
        code = 32 * K_FIRST + fine
        if code in results:
            for phase, delay in results[code][1].items():
                print(f"release_phase{phase}_f{fine}_ps = {delay * 1e12:.2f}")


def report_guards(results):
    if 32 * K_SMALLEST in results:
        print(f"guard_start_ps = {results[32 * K_SMALLEST][2][0] * 1e12:.1f}")
    if 32 * K_LARGEST + 31 in results:
        print(f"guard_end_ps = {results[32 * K_LARGEST + 31][2][1] * 1e12:.1f}")


def report_step(name, results):
    if 32 * K_FIRST in results and 32 * K_FIRST + 31 in results:
        print(f"{name} = {fine_step(results) * 1e12:.3f}")
    else:
        print(f"{name} not printed: F = 0 or F = 31 was not measured")


def report_boundary(name, results, wanted):
    missing = [code for code in wanted if code not in results]
    if missing:
        print(f"{name} not printed: codes {missing} were not measured")
        return
    print(f"{name} = {edges.boundary_error({code: results[code][0] for code in wanted}) * 1e12:.3f}")


def main():
    trim_out = os.environ.get("BANLAG_TRIM_OUT")
    corner = common.Corner()
    common.require_ci_corner(corner, "timing", 2)
    jobs = common.jobs_from_environment(7)
    started = clock.process_time()

    # The sweep at the reset trim does not need the search, so both run at once.
    with ThreadPoolExecutor(max_workers=2) as pool:
        searching = pool.submit(search.run_search, corner, corner.folder / "search")
        before = pool.submit(sweep, corner, corner.folder, RESET_TRIM, uncalibrated_codes(), jobs - 1)
        trim, failed = searching.result()
        uncalibrated = before.result()
    print(f"trim_code = {trim}")
    print(f"cal_fail = {failed}")
    if trim_out:
        Path(trim_out).parent.mkdir(parents=True, exist_ok=True)
        Path(trim_out).write_text(f"{trim}\n")

    calibrated = sweep(corner, corner.folder, trim, boundary_codes() + guard_codes(), jobs)

    print(f"{'code':>6} {'K':>3} {'F':>3} {'delay_ps':>10} {'reset_trim_ps':>14}")
    for code in sorted(set(calibrated) | set(uncalibrated)):
        after = calibrated.get(code)
        before = uncalibrated.get(code)
        after_text = f"{after[0] * 1e12:10.2f}" if after else f"{'-':>10}"
        before_text = f"{before[0] * 1e12:14.2f}" if before else f"{'-':>14}"
        print(f"{code:6d} {code >> 5:3d} {code & 31:3d} {after_text}{before_text}")

    report_phases(calibrated)
    report_guards(calibrated)
    report_step("fine_step_uncal_ps", uncalibrated)
    report_step("fine_step_ps", calibrated)
    report_boundary("boundary_error_ps", calibrated, boundary_codes())
    report_boundary("boundary_error_uncal_ps", uncalibrated, uncalibrated_codes())
    print(f"cpu_s = {clock.process_time() - started + common.child_cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, edges.EdgeError, waves.WaveError, OSError, ValueError, StopIteration) as error:
        common.fail(str(error))
