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
