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
clean-clone CI run (`bash .ci/run` with an empty HOME, 2,745 s or 46 minutes
of wall time on 8 cores, on the commit whose design notes say that the
waveforms of the sample-side line copies were not examined). That commit
holds the phase generator
with a rising-edge front end and the fine line's symmetric input selector.
A second clean-clone CI run, on the commit that wrote these results, gave the
same figures in 2,936 s, and a third, on a later commit that changed only how
the timing bench reads its reset-trim run, in 3,093 s. A fourth, on the
commit that states that the spur row is missed under mismatch, which holds
the timing bench that fails on every figure it could not measure, gave the
same figures in 2,012 s (34 minutes), and a fifth, on a later commit
that makes the timing bench's list of figures not measured a plain list, in
2,027 s, and a sixth, on the commit that shares the tests' waveform helpers,
in 1,929 s. Rows that miss, and every part not built yet, are listed with their
reasons in `signoff/pending`.

| Row (specification limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Function (delay error at most 10 ps, K = 0, 4, 19, 23) | 1.45 ps, at one carrier phase | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | fails: no delayed copy of the tone (the release lines pass no pulse at ss) | 1.05 ps, at one carrier phase |
| Shortest delay (at most 0.75 ns) | 1.333 ns, missed | fails: no delayed copy of the tone | fails: no delayed copy of the tone | 1.023 ns, missed |
| Longest delay (at least 5.5 ns) | 7.083 ns | fails: no delayed copy of the tone | fails: no delayed copy of the tone | 6.771 ns |
| Gain variation over coarse codes (at most 0.5 dB) | 0.158 dB, at one carrier phase | fails: no delayed copy of the tone | fails: no delayed copy of the tone | 0.224 dB, at one carrier phase |
| Power (at most 21 mW, typical only) | 22.63 mW at GAIN = 3, missed | | | |
| Boundary error after calibration (at most 10 ps, two mismatch samples) | fails: the search ends on a rail and the release lines lose their pulses, so no fine step is measured | fails, and the first sample stops | fails, and the first sample stops | fails |
| Input-referred noise (at most 8 nV/rtHz, tt and ss_hot) | 10.07 nV/rtHz at GAIN = 3, missed | 13.92 at GAIN = 3, missed | | |
| Reset alignment (project row, at most 10 ps) | 2.12 ps | 3.13 ps | 83.77 ps, missed | 0.40 ps |

Power at tt is 11.02 mW on VDDA and 11.11 mW on VDDD from the transistors at
GAIN = 3, plus the controller's 0.5 mW budget. The release lines A and B took
their clocks through different devices of the selector's last NAND, so line
B sat 15.5 ps off its 250 ps place at tt. With the new phase generator that
skew showed as a 20 ps gap between odd and even codes (function 10.4 ps in a
whole run at tt). The selector is now symmetric, and the line-skew block deck
gives 0.6 ps at tt (design notes). The odd codes had carried
the image of that skew on the carrier, which made their delay and gain move
with the carrier's phase against the clock. The whole bench runs at one
carrier phase, and the phase was not varied again after the fix.

At ss_hot and ss_cold the release lines pass no pulse, so no delayed copy of
the tone exists, and the whole bench stops with an error at both corners.
The search ends on a rail (trim 0, CAL_FAIL) in every sample that finished,
with CAL_DONE at 87.1 ns at tt, 87.8 and 87.9 ns in the second sample at
ss_hot and ss_cold, and 86.7 ns at ff_cold. At trim 0 the release lines lose their pulses, and at the reset
trim from F = 7 or 8 on, so the timing bench measures no fine step, no
boundary error and no end guard margin, and many codes have a phase without
a release. In the fourth CI run every timing sample printed what it measured
and then exited with an error naming every figure it could not measure. In
the first mismatch sample at ss_hot and ss_cold the release side shows too
few start markers in the sweep at the trim found, and that sample stops
there.
At tt the release delays of the four phases at F = 0 (first sample, trim 0)
lie within 10 ps of each other (1,992.2 to 2,001.9 ps). The reset bench now
meets its row at tt, ss_hot and ff_cold. At ss_cold the branch sequencer's
ring shift takes longer than a slot (clock path notes). The detector's
balance point, printed by `make detector` in the same run, is -0.003 ps at
tt and 0.50 ps at ss_cold (recorded, it gates nothing).

Every measurable coarse code at tt (K = 0 to 26, the reset trim) was run once
outside CI with `BANLAG_ALL_CODES=1 signoff sim signoff/banlag.toml whole
--corner tt`, as `make typ` does, on the commit that CI ran: delay error
2.66 ps over 27 codes (limit 10 ps), shortest delay 1.333 ns, longest
7.830 ns at K = 26, gain variation 0.28 dB, 4,698 CPU-s. The chain gain at
1.0 GHz lies between -5.78 and -6.05 dB, with no pattern between odd and even
K. An earlier run of the same kind, before the new phase generator and the
symmetric selector, gave 3.48 ps and 1.10 dB, with odd K about 0.8 dB below
even K. These figures hold at the
bench's carrier phase. The controller accepts K = 0 to 27, but K = 27 gave no
delayed copy at tt in an earlier run, because its release ran into the
branch's next track. `make corners` has not been run. The spur row is
missed on the transistors under mismatch (design notes, spurs under
mismatch), and its bench waits for the model, as do the cancellation and
model agreement rows. The logic rows wait for the logic bench and flow.

## Simulation cost

CI runs every row at every corner that the locked limits name. The
controller takes its first code when RSTN rises, so a whole-circuit run needs
no separate load. The whole bench runs two whole-circuit runs a corner, side
by side: K = 0 with a hitless step to K = 4, and K = 19 with a step to K = 23,
68 ns each. The timing bench runs, for each of two fixed-seed mismatch samples
at every corner, the search on the clock and calibration path, which stops
3 ns after CAL_DONE rises (at most 140 ns), every fine code on the release
lines alone at the reset trim and at the trim found, one clock-path run beside
the search that restarts the release side at two codes with the reset trim
(42 ns), and one clock-path run after the search that restarts it at four
codes with the trim found (74 ns). The coarse boundaries of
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

| Bench, CPU seconds in the fourth CI run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| whole (two runs) | 920 | 680 (stopped) | 769 (stopped) | 1,264 |
| timing (each sample, each ends with an error) | 1,050 and 1,041 | 842 (stopped) and 859 | 972 (stopped) and 969 | 1,248 and 1,259 |
| reset deck | 54.5 | 53.2 | 54.1 | 70.2 |
| noise deck | 0.8 | 0.8 | | |
| detector deck (`make detector`) | 24.7 | | 24.1 | |

The whole and timing benches together took about 198 CPU-minutes in the
fourth clean-clone CI run, and the whole of CI 2,012 s of wall time. In the
first of the four runs, with the same figures, they took about 262
CPU-minutes and CI 2,745 s; why the fourth took less CPU time was not examined.
The clean-clone CI run before those four took 5,602 s, with a timing sample
at tt of 2,757 and 2,720 CPU-s. Most of that sample was the search, which
ran a fixed 120 ns, and the sweep after it restarted the release side at six
codes. The search now stops 3 ns after CAL_DONE rises and the reset-trim
restarts run beside it (design notes, shorter timing chain). The whole bench
at ss_hot and ss_cold and the first timing sample at those corners stop
early, so a CI run with a working release line at ss will take longer.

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
and writes the trim that `make typ` loads. It fails, after printing what it
measured, when the bench could not measure one of its figures. `make corners` runs every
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
