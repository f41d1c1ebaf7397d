Clock path design notes
=======================

These notes record the failures we met while bringing up the first cut of the
clock receiver, the phase generator and the branch sequencer at tt, with the
cause and the fix of each.

Phase generator
---------------

- **Slow pulses and wide gaps.** The first sizing drove about 80 fF of
  sequencer gates through stages with a fanout near 7, so P0 to P3 had
  150 ps edges and the gaps were 45 to 60 ps. We resized every stage to a
  fanout near 3 and set the gap with a weak copy of the gated clock that
  starts each pulse while the strong copy ends it.
- **Phase imbalance.** The CLK side carried one more latch than the CLKB
  side, which moved the CLKB pulses by about 4 ps. A dummy transmission-gate
  pair on the CLKB side balances it.
- **Master too slow at ss_cold.** The master used an AOI21 in its loop to
  force M to START2. Its series PMOS could not pull M above about 1.2 V within
  a half period at 1.62 V and -40 C. The preset now enters through the
  master's feedback path, so the loop holds only inverters. The generator
  still does not divide at ss_cold, as recorded below.

Branch sequencer
----------------

- **Internal net equal to a pin name.** The hold window net was called
  ``hold``, which SPICE reads as the ``HOLD`` pin, so the window drove the
  input and froze both rings after the first change of HOLD. We renamed it
  and now check every block for internal nets that equal a pin name in any
  case.
- **Reset release too late for the first shift.** A flip-flop on P2 with an
  AOI22 in its slave released the rings 190 to 270 ps after P2, after ring A
  should have shifted on P3. The release is now a latch open during P2 with a
  NAND clear, about 130 ps after P2.
- **Ring A shift too slow.** Ring A was preset through AOI22 forward gates
  (two series PMOS) and its clock gate drove eight latches directly, so a
  shift took 230 to 280 ps from P3. The preset now enters through the
  feedback path of each ring A latch, the forward gate is an inverter, and
  both ring clocks are buffered. A shift now settles about 120 ps after its
  pulse edge.
- **Hold window after P3.** Flip-flops on P2 followed by an XOR gate opened
  the window 250 ps after P2, that is on the P3 edge it had to suppress. The
  three hold flip-flops are now latch pairs on P3 and P1, the XOR is made of
  pass gates, and the window opens during P1, about 250 ps ahead of P3. Only
  ring A is gated, because ring B copies ring A and so repeats its state in
  the same cycle.
- **START late in its slot.** A flip-flop clocked by the branch pulse of slot
  30 placed START near the end of the slot. START is now a NAND latch set by
  P2 or P3 qualified with ring A bit 7 or ring B bit 7 and the retimed ARM,
  all settled a slot ahead.

Clock receiver
--------------

- **Duty cycle 40 %.** The mirror-loaded amplifier swings from about 0.4 V to
  VDDD, and a converter inverter with its threshold near 0.8 V saw a long
  high phase. A first inverter with a 1.6 um PMOS over a 0.42 um NMOS
  switches near the middle of the swing and gives 49.7 %.

Corner runs
-----------

The clock path testbench was run once at ss_cold (ss, 1.62 V, -40 C) and once
at ff_cold (ff, 1.98 V, -40 C) without retuning. At ff_cold the path divides
and sequences, with gaps of 24 to 30 ps and the rings aligned after both late
releases. At ss_cold the receiver works (skew -1.3 ps, duty 46.6 %) but the
phase generator does not divide at 2 GHz: its pulses reach only about 1.3 V,
pulses go missing and the sequence breaks. This is unmet and open.

Rising-edge front end
---------------------

The generator now starts with a NAND latch set by a short pulse from each
rising edge of CLK and reset by one from each rising edge of CLKB. A pulse
ends when its line falls or three gate delays after the edge, whichever is
first, so the latch sees edges only and works from the 50 % receiver pair and
from release lines with any high time we tried (70 ps and 350 ps). The CLK
phase is taken from ckb and the CLKB phase from ck, so each phase ends one
gate delay before the next one starts. The failures we met on the way:

- **Window longer than a slot.** The first edge windows used five inverters,
  two with long channels. At ss_cold the window lasted 310 ps, so with 350 ps
  high times the CLK window was still open when CLKB rose and the latch stayed
  set. Three minimum gates now give a window well inside the slot.
- **Window reopening too slowly.** With 350 ps high times a line is low for
  only 150 ps. The window gate was a NOR, whose series PMOS at ss_cold reopened
  the window just 20 ps before the next edge and to 1.1 V. A NAND and an
  inverter now reopen it in time.
- **Timing that depended on the high time.** While the lines drove transistors
  stacked on the latch nodes, the inner stack node hung on a rising latch node
  in one of the two high-time cases, and the gap moved from 20 to 53 ps between
  them at tt. The lines now drive only the two pulse NANDs. The latch delay is
  the same within 3 ps for both high times.
- **Ratioed latch too slow at ss_cold.** Cross-coupled inverters overwritten
  by NMOS stacks or PMOS switches needed weak cell devices, which could not
  finish the flip within a 70 ps pulse at ss_cold. The NAND latch with a
  low-threshold stack flips in time.
- **Master too slow at ss_cold.** With 0.6 um gates the master had not
  finished when it closed, and its feedback restored the old state. The divider
  now has 1 um gates and 1 um / 2 um inverters, and the divider input of each
  pulse gate has a minimum PMOS, because it only holds the output high.
- **First CLKB pulse cut short at ss_hot.** The first-edge latch opened on
  clkg and raised run_b 170 ps later, after the CLKB phase had begun, which
  gave a 0.7 V P1 and a stray P2. It now opens on the latch outputs and drives
  run_b through a 1 um / 2 um inverter.
- **Release in the middle of a CLK pulse.** The synchronizer on the raw clocks
  is gone. RST closes the CLK window and clears the latch to the CLKB state,
  and a window reopens only while its line is low, so the first CLK pulse after
  a release is always a whole one. With both lines stopped, the first CLK edge
  after the release gives the first pulse, as before.

Schematic figures of the phase generator deck and the reset bench:

=========================  ======  =======  =======  =======
Figure                     tt      ss_hot   ss_cold  ff_cold
=========================  ======  =======  =======  =======
Slot error, deck (ps)      1.1     2.9      2.8      0.4
Gap, deck (ps)             20-22   49-59    43-54    10-12
ring_step_error_ps         2.12    3.13     83.77    0.40
=========================  ======  =======  =======  =======

The supply current of the generator in the reset bench at tt is 1.39 mA,
against 1.23 mA before. The gap is 15 to 30 ps only at tt. It grows to about
50 ps at ss because it comes from gate delays, and CK to P0 at tt went from
251 to 328 ps.

At ss_cold the reset bench still misses. The generator's phases there are
250 ps apart within 2 ps with 38 to 41 ps gaps, but the slot steps alternate
between about 167 and 294 ps, which is G4 starting late. The branch sequencer
driven by ideal phases (30 ps edges, 250 ps apart) shows the same pattern at
ss_hot (95 to 102 ps), though it passes there with this generator. So the
ring A shift of the sequencer still settles after the P0 pulse it gates at
ss, and the remaining error lies there.

Branch sequencer at ss_cold
---------------------------

At ss_cold a ring shift takes longer than a slot. On the reset bench deck
(schematic, ss_cold) ring A settles 295 ps after P3 for the rising bit and
377 ps for the falling bit, and ring B 260 and 360 ps after P1. The clock gate
and its inverter take 160 ps of this. The falling bit also waits for ena_n,
the third stage after P3. G4 therefore starts with ring A instead of P0, and
G0 and G2 give a second pulse of about 1.5 V in the next slot group. We tried
the following, and kept none of it:

- **Low-threshold ring.** Low-threshold NMOS in the two ring clock gates and
  in the input gates and inverters of both rings, with 1 um input gates and
  1.5 um / 3 um output inverters, gave 41.4 ps at ss_cold but 48.6 ps at
  ss_hot, against 3.1 ps before. With the old latch sizes it gave 51.7 and
  57.6 ps. A low-threshold output inverter switches later on a falling input,
  which delays the rising bit that G4 waits for.
- **ena_n from the clock gate.** Taking ena_n one stage earlier closes the
  input PMOS before the feedback from qb has flipped, so the falling bit is
  restored and ring A fills with ones.
- **Always-on keeper.** A 0.42 um / 1 um NMOS keeper in place of the clocked
  feedback holds the latch node against the minimum decoder PMOS through the
  load gate at ss_cold, so the operating point keeps a wrong preset.
- **Retimed slot enables.** The P0 branches took the state ring A loads at the
  next P3, latched during P2, and the P2 branches took ring A latched during
  P0. At ss_cold the worst slot step error was 0.8 ps in the steady state and
  7.6 ps after a release early in the cycle, and the sequencer power at tt rose
  by 10 %. The release latch sets run 270 ps after P2 at ss_cold, after the
  P2 enable latch has closed, so a release late in P2 enabled G4 one cycle
  before ring A moved (a 1242 ps step). The next state has to come from the
  release decision itself, or the release has to be taken earlier, before
  these enables can be used.

The reset bench at ss_cold is still at 83.77 ps and is open.
