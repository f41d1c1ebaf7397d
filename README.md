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

This is the first whole circuit, every block as first-cut transistors with
the controller joined by d_cosim. Every figure below comes from the
schematic (no layout is drawn yet). The run named in each row made it.
Rows that miss, and every part not built yet, are listed with their reasons
in `signoff/pending`.

| Row (specification limit) | Result at tt | Run that made it |
|---|---|---|
| Function at typical (delay error at most 10 ps) | 3.3 ps over 11 coarse codes | whole bench, clean-clone CI run, waveforms measured again after the marker fix (see below) |
| Shortest delay (at most 0.75 ns) | 1.342 ns, missed | same run |
| Longest delay (at least 5.5 ns) | 7.843 ns at K = 26 | same run |
| Gain variation over coarse codes (at most 0.5 dB) | 0.91 dB, missed (odd K about 0.8 dB lower) | same run |
| Power (at most 21 mW) | 22.2 mW from the transistors plus the controller's 0.5 mW budget, missed | same run |
| Boundary error after calibration (at most 10 ps) | not measured: the search ends on a rail (trim 0, CAL_FAIL) and F = 7 gives no release edge | timing bench, clean-clone CI run |
| Coarse step at F = 0 (250 ps) | 249.4 ps from K = 4 to K = 5 at the reset trim | timing bench, clean-clone CI run |
| Input-referred noise (at most 8 nV/rtHz) | 10.07 nV/rtHz, missed (ss_hot 13.92) | noise bench, clean-clone CI run (ss_hot: `signoff sim signoff/banlag.toml noise --corner ss_hot` after the deck's own temperature was removed) |
| Reset alignment (project row, at most 10 ps) | 3.9 ps (ff_cold 1.8 ps; ss_hot 105 ps and ss_cold 495 ps, missed) | reset bench, clean-clone CI run |
| Detector balance point (recorded) | -0.003 ps (ss_cold 0.50 ps) | detector deck, `make detector` |

The chain gain at 1.0 GHz is about -5.5 dB for even K and -6.3 dB for odd K.
The whole bench took about 73 minutes of CPU for each of its four groups at
tt, run in parallel (about 290 CPU-minutes), and the timing bench 10,659 CPU
seconds. Both exceed the 30-minute aim, so their `minutes` is 105. In the
clean-clone run the whole bench stopped on a measurement fault (two images of
the envelope marker in one window) before it printed; the figures above come
from its waveforms, measured again with the fixed code and without K = 27,
whose delay passes the 8 ns marker period. The spur, cancellation and model
agreement rows wait for the model, and the logic rows for the logic bench
and flow.

The whole and timing benches are run in CI at tt alone, because each needs
hours of CPU at every corner. `make corners` runs them at ss_hot, ss_cold and
ff_cold; it has not been run yet. At ss, 1.62 V, -40 C the phase generator does
not divide at 2 GHz, so every ss_cold row is open.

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
| `make typ CODE=0x5A` | Whole circuit at typical with the trim from `make cal CORNER=tt`, F = CODE[4:0], every valid coarse code, delay and gain per code with the asked code marked |
| `make check` | Builds the controller, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, the detector's balance point and the project's own tests |

`make cal CORNER=ss_cold` runs the timing bench at that corner, prints the trim
code and the fine step before and after the search, and writes the trim that
`make typ` loads. `make core`, `make model`, `make logic` and `make datasheet`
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
