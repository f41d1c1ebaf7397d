# Banlag

Banlag is a self-calibrating true-time delay IP on SKY130 for the post-LNA
self-interference canceller of a full-duplex receiver at 1.0 GHz with a 20 MHz
channel. It places a copy of the transmit signal anywhere from 0.75 to 5.5 ns.
The delay is a time-interleaved N-path structure: the input is buffered once,
sampled at 4 GS/s on four quadrature 1 GHz phases, held on one of 32 MIM
capacitors and released through a PMOS follower a programmed number of 250 ps
slots later. A 5-bit fine delay on the release clock fills one slot, and a
successive-approximation search at power-up trims the fine step so that 32
steps span exactly one slot.

```
RFIN ─► input_buffer ─bus─► phase_slice x4 (8 branches each) ─sum─► output_transconductor ─► OUTP, OUTN
                              ▲ 32 sample gates     ▲ 32 release enables
CLKP/N ─► clock_receiver ─CK,CKB─┬─► phase_generator S ─► branch_sequencer S ──┘   (free running)
                                 ├─► fine_delay_line A, B (CK or CKB by K[0]) ─► phase_generator R ─► branch_sequencer R
                                 └─► fine_delay_line replica (CK, all units) ─► phase_detector ─► controller ─► bias_dac
IREF ─► bias_mirrors ─► every bias current          controller ─► codes, trim, release start and hold
```

## Results

This is the first whole circuit, every block as first-cut transistors with the
controller joined by d_cosim. Every figure below comes from the schematic (no
layout is drawn yet). Unless a row says otherwise, it comes from one
clean-clone CI run (`bash .ci/run` with an empty HOME, 5,602 s or 93 minutes
of wall time on 8 cores, on the commit that made the deck benches print their
CPU time and corrected the timing bench's guard margins). Two earlier CI runs
of the same netlists, on the commit that rewrote these results for the ss
corners, the boundary error and the odd codes and on the commit that first
corrected the guard margins, gave the same figures. Rows that miss, and every
part not built yet, are listed with their reasons in `signoff/pending`.

| Row (specification limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Function (delay error at most 10 ps, K = 0, 4, 19, 23) | 2.63 ps, at one carrier phase; at exactly 1.0 GHz the delay and gain of odd codes move with the carrier's phase against the clock | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | 5.51 ps, at one carrier phase; at exactly 1.0 GHz the delay and gain of odd codes move with the carrier's phase against the clock |
| Shortest delay (at most 0.75 ns) | 1.342 ns, missed | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | 1.041 ns, missed |
| Longest delay (at least 5.5 ns) | 7.097 ns | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | 6.801 ns |
| Gain variation over coarse codes (at most 0.5 dB) | 0.954 dB, missed, at one carrier phase; at exactly 1.0 GHz the delay and gain of odd codes move with the carrier's phase against the clock | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | 0.257 dB, at one carrier phase; at exactly 1.0 GHz the delay and gain of odd codes move with the carrier's phase against the clock |
| Power (at most 21 mW, typical only) | 22.80 mW at GAIN = 3, missed | | | |
| Boundary error after calibration (at most 10 ps, two mismatch samples) | fails at every corner: the search ends on a rail, the fine code is not monotonic, a release line can lose its pulses under mismatch, and odd codes carry the image of the odd/even release imbalance | fails | fails | fails |
| Input-referred noise (at most 8 nV/rtHz, tt and ss_hot) | 10.07 nV/rtHz at GAIN = 3, missed | 13.92 at GAIN = 3, missed | | |
| Reset alignment (project row, at most 10 ps) | 3.9 ps | 105 ps, missed | 495 ps, missed | 1.8 ps |

Power at tt is 11.67 mW on VDDA and 10.63 mW on VDDD from the transistors at
GAIN = 3, plus the controller's 0.5 mW budget. At ss_hot and ss_cold the
release lines pass no pulse, so no delayed copy of the tone exists at either
corner. The whole bench stops at both corners with an error. At ss_hot the
output envelope has extra dips and the marker and phase delays of a code
disagree, and at ss_cold the release side starts about 18 ns late, after the
first hitless step. The reset bench shows the phase generator 105 and 495 ps
off at these two corners. The search ends on a rail (trim 0, CAL_FAIL) at
every corner in both mismatch samples. The release lines alone lose their
pulses from F = 7 or 8 on at the reset trim and at every F at trim 0, so the
timing bench prints no fine step and no boundary error. Its end guard margin
(K = 27 at F = 31, the trim found) reads -1,665.5 and -1,925.6 ps at tt, so
the release runs into the branch's next track. It reads -2,652.1 ps in the
second ss_hot sample, while the first measured no K = 27 code because one
phase had no release in its window. At ff_cold it reads -5,002.9 and
-5,149.3 ps, but there up to seven release gates fire twice in one window
at trim 0. At ss_cold the sweep shows no start marker. The detector's balance
point, printed by `make detector` in the same run, is -0.003 ps at tt and
0.50 ps at ss_cold (recorded, it gates nothing).

Every measurable coarse code at tt (K = 0 to 26, the reset trim) was run once
outside CI with `BANLAG_ALL_CODES=1 signoff sim signoff/banlag.toml whole
--corner tt`, as `make typ` does: delay error 3.48 ps over 27 codes (limit
10 ps), shortest delay 1.342 ns, longest 7.843 ns at K = 26, gain variation
1.10 dB. The chain gain at 1.0 GHz is about -5.5 dB for even K and -6.3 dB for
odd K in that run. These figures hold at the bench's carrier phase only. Odd
codes are released through CKB and carry the image of the odd/even release
imbalance on the carrier, so at exactly 1.0 GHz the delay and gain of odd
codes move with the carrier's phase against the clock. The controller accepts
K = 0 to 27, but K = 27 gives no delayed copy at tt, because its release runs
into the branch's next track. `make corners` has not been run. The spur row is
missed on the transistors already, because the odd codes carry that image
above the limit without mismatch. Its bench waits for the model, as do the
cancellation and model agreement rows, and the logic rows wait for the logic
bench and flow.

## Simulation cost

CI runs every row at every corner that the locked limits name. The
controller takes its first code when RSTN rises, so a whole-circuit run needs
no separate load. The whole bench runs two whole-circuit runs a corner, side
by side: K = 0 with a hitless step to K = 4, and K = 19 with a step to K = 23,
68 ns each. The timing bench runs, for each of two fixed-seed mismatch samples
at every corner, the search on the clock and calibration path (120 ns), every
fine code on the release lines alone at the reset trim and at the trim
found, and one clock-path run that restarts the release side at four codes
with the trim found and two with the reset trim. The coarse boundaries of
K = 4 to 8 and both guard codes come from those four codes, because a run at
K releases branch s + 2m in the slot and on the release phase where a run at
K + 2m would release branch s. Only that branch's own enable driver differs,
and each code's delay is a mean over every branch in its window.

Every command bench uses ngspice's KLU solver, which ran a whole-circuit run
2.4 times faster than the Sparse solver with the same delays to 0.01 ps (see
the design notes). All benches share one table of ngspice runs on the
machine, so that together they start no more runs than the cores and the
memory hold (a whole-circuit run held 2.17 GiB in an earlier CI run), in the
order they were asked for.

| Bench, CPU seconds in the CI run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| whole (two runs) | 1,931 | 1,653 (stopped) | 1,629 (stopped) | 2,900 |
| timing (each sample) | 2,757 and 2,720 | 2,264 and 2,197 | 2,341 and 2,338 | 3,261 and 3,250 |
| reset deck | 183 | 214 | 217 | 197 |
| noise deck | 2.0 | 2.8 | | |
| detector deck (`make detector`) | 51 | | 55 | |

The whole and timing benches together took about 487 CPU-minutes in this run,
and the `signoff run` part of CI 5,455 s of wall time, over the 60-minute
bound for CI. The same netlists took about 281 CPU-minutes and 3,238 s in the
CI run on the commit that rewrote the results for the ss corners, and the whole
of CI 4,721 s on the commit that first corrected the guard margins. The speed of this machine changed within the day: a small RC
deck used 5.2 s of user time per 100 ns of transient in the morning and 7.8 s
in the afternoon, each time on an otherwise idle machine. A timing sample is a
chain of two runs (the search, then the sweep at the trim found), and signoff
runs at most eight bench points at once, so the timing points of the last
corners start late. In this run the ff_cold timing samples started their
searches 44 and 46 minutes after CI began.

## Tools

The project needs these tools, which the machine provides: ngspice 45 with its
`vlnggen` script and d_cosim, Verilator, Icarus Verilog, Yosys with
`read_slang`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Use

On a fresh machine, `bash .ci/run` installs the packages and runs the tests.
After that, the two main commands are:

| Command | What it does |
|---|---|
| `make typ CODE=0x5A` | Whole circuit at typical with the trim from `make cal CORNER=tt`, F = CODE[4:0], every measurable coarse code (K = 0 to 26), delay and gain per code with the asked code marked |
| `make check` | Builds the controller, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, the detector's balance point and the project's own tests |

`make cal CORNER=ss_cold` runs the timing bench at that corner without
mismatch, prints the trim code and the fine step before and after the search,
and writes the trim that `make typ` loads. `make corners` runs every
measurable coarse code at all four corners. `make core`, `make model`, `make logic` and `make datasheet`
are not built yet and fail with a pointer to `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One SPICE subcircuit per block, and the top netlist `banlag_top.spice` |
| `rtl/` | The controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | Sign-off benches (`whole`, `timing`, `noise`, `detector`) and block benches |
| `measure/` | Delay, gain, edge and noise measurements, with tests in `tests/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings and design notes |
