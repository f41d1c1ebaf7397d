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
                                 └─► fine_delay_line replica (CKB, 32 units) ─► phase_detector ─► controller ─► bias_dac
IREF ─► bias_mirrors ─► every bias current          controller ─► codes, trim, release start and hold
```

## Results

RESULTS_TABLE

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
