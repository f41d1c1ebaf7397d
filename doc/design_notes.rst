Design notes
============

Each design failure met while building the first whole circuit is kept here
in a few lines, with its cause and the fix taken. Failures met inside one
block while it was brought up on its own bench are kept with that block's
notes, included at the end.

Integration
-----------

Summing-node pole far below 1.1 GHz
   The plan put one pole near 1.1 GHz on the summing node. With a 34 um2
   follower at 55 uA and the drains of 32 enable switches on one node, the
   first cut placed it near 150 MHz, and the chain gain at 1 GHz was -14 dB.
   A current sink on the summing node did not help, because all of its
   current passed through the enable switch. Each branch now has its own
   boost source, switched on with its release enable, so only the released
   follower carries about 220 uA. The follower went to 20 um2 (about 1.3 mV
   offset sigma, inside the spur budget) and each hold node got a half-size
   dummy switch. The pole rose to about 420 MHz and the gain to -6 dB. The
   noise row is still missed, see the pending list.

Fine delay line at 2 GHz
   A fine line must move its rising edge by 7.8 ps a unit while it carries a
   2 GHz clock, so every starved node has to finish its swing inside a 250 ps
   half-period. The first cut (ten starved stages, each with a restoring
   inverter, transmission-gate MIM units) passes pulses at F = 0 with a t0 of
   about 1.1 ns at tt, but loses them with 31 or more units on, so the replica
   of 64 units never runs and the search cannot work. Its load groups were
   also drawn with ``m=`` on a subcircuit that holds a MIM capacitor, which in
   ngspice multiplies the switches but not the plate, so the nodes carried
   fewer units than drawn. A replica of 32 units on CKB, compared with main
   line A on CK at F = 0, balances at 32 units per half clock period, one slot,
   and halves the load. Lines of four and six stages built for it still lost
   their pulses above about 8 units at tt, with t0 near 0.75 ns. The next
   candidates are self-resetting stages that starve only the rising edge, and
   an F = 0 copy of the line on the sample clock to take t0 out of the release
   latency. Until then the fine lines, the search and the boundary rows are
   open, and the top netlist keeps the first cut.

Simulation cost of the whole circuit
   The whole circuit has about 2,900 transistors with the kit's standard
   cells. With a 5 ps largest step it ran at about 36 s of CPU per simulated
   ns at tt, and the operating point alone took about a minute. A 20 ps
   largest step, with the truncation error still setting the step at every
   edge, brought it to about 17 s per ns. The command benches then still used
   ngspice's Sparse 1.3 solver, because the build does not choose KLU by
   itself. With ``.options klu`` in their decks, one whole-circuit run of
   70 ns at tt took 18.7 minutes instead of 45.5, and the delays of K = 0 and
   K = 4 agreed with the Sparse run to 0.01 ps and their gains to 0.005 dB.
   The search run went from over 40 minutes to 21.5 for 100 ns. Every command
   bench now uses KLU. The noise deck keeps Sparse, because KLU breaks
   ``.noise``.

Looser truncation tolerance for the XSPICE devices
   ngspice cuts trtol to 1 when d_cosim and bridges are in the deck. With
   ``set xtrtol=3`` the same 70 ns run took 6,328 time points instead of
   9,098, but the delays of K = 0 and K = 4 moved by 4.4 and 3.9 ps, which is
   too much for a 10 ps row. The benches keep the default.

Phase generator at ss_cold
   At ss, 1.62 V, -40 C the divider latches and pulse gates of the phase
   generator are too slow for 2 GHz. The pulses reach only about 1.3 V, pulses
   go missing and the sequence breaks. Stronger or low-threshold devices in
   the divider and less load on the gated clocks are the next step. Every
   ss_cold row is open until then.

   The generator now starts with a latch set and reset by the rising edges of
   its two clocks, as the plan's second revision asks, and has low-threshold
   stacks in the latch and pulse gates and wider divider devices (clock path
   notes). In the last clean-clone CI run the reset bench read 2.12, 3.13,
   83.77 and 0.40 ps at tt, ss_hot, ss_cold and ff_cold, against 3.9, 105,
   495 and 1.8 ps before. The ss_cold miss now comes from the branch
   sequencer.

d_cosim dropped controller outputs above bit 30
   The controller's outputs first left d_cosim as one 34-bit vector. The
   shim that ngspice's vlnggen builds forms its bit masks with a 32-bit
   integer shift, so bits 31 to 33 (START2, HOLD and CAL_EN) never changed in
   the circuit, and hitless steps were ignored while the same RTL toggled HOLD
   in Icarus and in a plain Verilator harness. The outputs now leave as two
   17-bit vectors, and the Makefile checks the port order that vlnggen finds.

A bench killed by its own time limit
   The first whole-circuit run of twelve codes at tt reached the bench's
   45-minute limit and lost every figure, because each group writes its
   waveforms only at the end of its run. The limits of the whole and timing
   benches are now 100 minutes, and each of their runs is short enough to
   finish well inside that (about 20 CPU-minutes at tt).

Every corner in CI
   CI first ran the whole and timing benches at tt alone, because the whole
   bench needed about 290 CPU-minutes for eleven codes and the timing bench
   about 180. Three changes brought both to every corner. The controller
   takes the code on CODE when RSTN rises, so a whole-circuit run starts
   without a load and needs 68 ns for two codes. The timing bench measures
   the fine steps on the release lines alone, which cost a few minutes, and
   takes the coarse boundaries of K = 4 to 8 and both guard codes from one
   clock-path run at four codes, by reading the release edges of branch
   s + 2m as those of branch s at code K + 2m. And every command bench uses
   KLU. The whole bench also lost K = 27 for good, because its delay passes
   the 8 ns marker period.

Release side late at ss_cold
   At ss_cold the start marker of the release side rose at 52.8 ns instead of
   about 34.6 ns at tt, after the first hitless step, so the whole bench found
   no window for the first code and stopped. The hitless step itself came on
   time, so the controller's clock ran at its normal rate. The waveforms of
   the phase generator in this run were not examined. Its block bench had
   already shown it losing pulses at this corner, and it is the next fix.

No clean tone at ss_hot
   In the CI run at ss_hot the whole bench stopped because the marker delay
   (5.24 ns) and the phase delay of the first code disagreed. The output
   envelope there has extra dips and swings between 25 and 40 mV within one
   code, so the output is not a delayed copy of the tone. The reset bench puts
   the phase generator 105 ps off at this corner. The waveforms of the clock
   path in this run were not examined further.

Runs waiting on other benches' runs
   In the first CI run with every corner, one run each of the whole bench at
   tt and at ss_hot waited about 40 minutes for a slot, while later runs of
   other benches took the free slots first, because a waiting run polls the
   shared table and the first to look wins, which lengthened the 74-minute
   run. Runs now start in the order they were asked for, from one queue in
   the same table.

Search cut short at ss_cold
   The search run was shortened to 92 ns after CAL_DONE rose at 87.5 ns at
   tt. In CI the search at ss_cold then reported that it had not finished.
   A 140 ns run at ss_cold showed CAL_DONE at 109.3 ns, with the same trim 0
   and CAL_FAIL as at the other corners. Why CAL_DONE comes 22 ns later
   there was not examined. The search now runs for 120 ns.

Fine lines alone at the reset trim
   On their own, release lines A and B at the reset trim moved by 21 to 23 ps
   a fine code at tt, about three times the 7.8 ps target, and lost their
   pulses from F = 7 or 8 on. At trim 0, where the search ends, they lost
   them already at F = 0. So neither the fine steps nor the boundary error can
   be measured until the lines are redesigned.

Release lines at ss
   The whole bench stopped with an error at ss_hot and ss_cold, so the
   results read "not measured" there, and the phase generator was named as
   the likely cause. Runs of release line A alone at ss and 1.62 V, at both
   ends of the temperature range, then passed no pulse even at F = 0, at the
   reset trim and at the full trim, with the bench's clock and with a sine.
   At ss_cold the sample phase generator also loses pulses. No delayed copy
   of the tone exists at either ss corner, so the function, delay and gain
   rows fail there. These runs were made outside the project's benches, and
   their decks are not in the project. The lines are the next fix.

Boundary error fails at every corner
   The boundary row read "not measured", but it fails at every corner. The
   search ends on a rail with CAL_FAIL, because the replica line passes no
   pulse at the reset trim or at the full trim. On line A alone at tt and the
   full trim, F3 alone moves the rising edge less than F2 alone, so the fine
   code is not monotonic. In mismatch samples at tt at the reset trim, line A
   of one sample passed no pulse at all, and in others line B sat well away
   from its 250 ps spacing behind line A. These runs were also made outside
   the project's benches.

Image of the odd codes
   Odd coarse codes are released through CKB, where lines A and B take CK and
   CKB the other way round from the sample side. Whole-circuit runs at tt
   with two tones (1.0 and 1.0625 GHz), repeated with the carrier 90 degrees
   later against the clock, separate each code's direct transfer at 1.0 GHz
   from the image that lands on the carrier there, at a quarter of the
   sample rate. With the first-cut selector, odd codes carried an image far
   above that of even codes and above the spur limit, without mismatch, and
   the 1.0625 GHz tone got its image at 0.9375 GHz. With the image set aside,
   the codes agreed closely in delay and gain. With it, the delay and gain of
   an odd code at exactly 1.0 GHz moved either way with the carrier's phase
   against the clock. Our whole bench runs at one carrier phase and read this
   as odd K sitting below even K, so the gain row missed. The cause and its
   fix are in the next paragraph. The spur row is missed on the transistors
   under mismatch (spurs under mismatch, below).

Skew between release lines A and B
   The image of the odd codes came from the lines themselves. The input
   selector's last NAND took line A's clock on the upper device of its stack
   and line B's on the lower one, so with ideal complementary clocks line B's
   rising edge sat 15.5 ps off its 250 ps place at tt (12.2 ps at ff_cold) in
   the line-skew block deck, which runs the two lines alone at the reset trim
   and F = 0 on ideal clocks. The NAND is now symmetric (each input drives
   the upper device of one half stack and the lower device of the other), and
   the same deck gives 0.6 ps at tt and 0.4 ps at ff_cold. The deck was run
   by hand at those two corners. The new phase generator, which takes the
   rising edges of both lines, had made the skew show as a 20 ps gap between
   the delays of odd and even codes in one whole run at tt (function 10.4 ps).
   With the symmetric NAND the same whole run gives 1.45 ps and a gain
   variation of 0.16 dB, as did the clean-clone CI run after it. The image
   itself was not measured again, because the spur bench is not built.

Spurs under mismatch
   Whole-circuit runs at tt on the transistors with fixed-seed samples of the
   kit's mismatch models, one tone at 1.0625 GHz, K = 0, F = 0 and the reset
   trim loaded, made outside the project's benches and not repeated here,
   put interleaving spurs above the spur limit: the tone's image at
   0.9375 GHz, and a tone at 1.0 GHz, a quarter of the sample rate, that the
   input does not make. In those samples release line B sat away from its
   250 ps place behind line A, and in one of them line B passed no pulse, so
   the output held no delayed copy at all. Without mismatch the same run kept
   both tones below the limit, so the symmetric selector did remove the skew
   of the first cut. What is left is the mismatch that the spur row names.
   The release phase generator takes its timing from the rising edges of
   both release lines, so every code carries the skew between lines A and B,
   which one trim for both lines cannot remove, together with the spreads
   between the sample phases. The line-skew block deck runs without mismatch
   on ideal clocks, the whole bench runs without mismatch, and the spur bench
   waits for the model, so none of the project's benches shows this. The
   spur row is missed on the transistors under mismatch.

Line copies on the sample side
   The plan puts copies of the release lines at F = 0 in front of the sample
   phase generator, so the line latency (about 1.1 ns at tt) leaves every
   code's delay. One whole run at tt with two such copies gave a shortest
   delay of 1.241 ns instead of 1.333 ns, but K = 19 and 23 moved about
   400 ps later than K = 0 and 4 (function 251 ps), and power rose from 22.63
   to 25.01 mW, all of it on VDDD. The waveforms of that run were not
   examined. The release side takes its start from the sample sequencer, so
   the likely cause is that a sample side later by more than four slots hands
   the start over in another slot than the codes assume. The copies were
   taken out again. They need that hand-over checked, and the search would also
   stop the controller's clock, which comes from the sample sequencer, at any
   trim where the first-cut line loses its pulses.

Top coarse code
   No bench ran K = 27, because its delay would pass the envelope marker's
   8 ns period, and the design review called K = 0 to 27 the valid window. A
   run at tt with F = 0 showed no delayed copy at K = 27. Its 1.0 GHz delay
   read far from the expected value and moved between two windows, because
   the release ends after the branch has started to track again. The
   first-cut line's t0 adds to the release latency. The controller accepts
   K = 27 without ERR. The timing bench's end guard margin for K = 27 at
   F = 31 reads -1,169.6 ps at tt (schematic, the trim 0 that the search
   ends on, no mismatch). The highest code that works at each corner has not
   been measured.

End guard margin
   The timing bench's end guard margin counted from a release's end to the
   first track after that end, so it stayed positive when a release ran into
   the branch's next track or past it. The start margin took the last
   sampling edge before the release, so a release that began inside its own
   track read as nearly a whole period late. At K = 27 and F = 31 the line
   latency brings some releases past the next track. A release edge is
   ambiguous by whole 8 ns periods, so the margins and the code delays now
   take the sampling edge at which the release's latency beyond the code's
   nominal delay lies between -2 and 6 ns, and the end margin counts to the
   track that follows that edge. A first version allowed only one slot of
   early latency. In the CI run that followed it, the F = 31 codes at
   ff_cold moved by several ns, because at trim 0 some of their release
   gates fire twice in one window, so those delays mean nothing under any
   choice of edge. On the waveforms of one timing run at tt (schematic, no
   mismatch) the end margin went from +31.9 ps to -1,169.6 ps, and the
   delays of K = 4 to 8 did not move.

Gain code of the power and noise figures
   The whole bench and the noise deck drive both gain pins high (GAIN = 3),
   and the power and noise figures did not say so. At GAIN = 0 the noise
   estimate is higher and the power lower. Both figures now name the code.

CPU time of the deck benches
   The noise, detector and reset decks printed no CPU time, because
   ngspice's own ``rusage`` reports elapsed time. In twelve runs at once of
   a small RC deck on eight cores, one run read 14.4 s there against 8.7 s
   of user and 1.5 s of system time from the kernel. Each deck now ends by calling a short script through
   ngspice's ``shell`` command, which prints the user and system time of the
   ngspice process that called it, as the kernel counts them.

CI over its 60-minute bound
   Two clean-clone CI runs on one day took 4,721 and 5,602 s, where the same
   netlists had taken 3,329 s before. The whole and timing benches used 487
   CPU-minutes in the second run against 281 before, and a small RC deck on
   an idle machine ran 50 % slower in the afternoon than in the morning. The
   ff_cold timing samples, each a chain of the search and the sweep, started
   44 and 46 minutes in, because signoff runs eight bench points at once and
   takes the whole points and the earlier corners first. The first two of
   the cuts in view are made (shorter timing chain, below), and the next
   clean-clone CI run took 2,745 s. A search on the calibration path alone is
   not made.

Shorter timing chain
   The search run now stops 3 ns after CAL_DONE rises, on ngspice's ``stop
   when`` over a copy of CAL_DONE delayed by 3 ns in the deck, and the bench
   fails if CAL_DONE has not risen by 140 ns. ngspice ends such a run with the
   words of an interrupt, which the benches accept only right after the met
   condition. The first version saved only the measured nodes, so the
   condition could not see its own node, the search ran its whole 143 ns and
   the log held an error at every time point. The delayed copy is now saved
   as well. The two restarts at the reset trim run as a clock-path run of
   their own (42 ns) beside the search, so the sweep after the search
   restarts at four codes (74 ns). Most of a sample's CPU time is the search,
   because the controller's XSPICE devices cut trtol to 1 there, while the
   sweep has none. In the last clean-clone CI run a timing sample at tt
   used 2,757 and 2,720 CPU-s. With both cuts, ``signoff sim`` of the timing
   bench at tt with two samples (schematic) used 1,576 and 1,578 CPU-s and
   took 17.9 minutes of wall time for both samples side by side. CAL_DONE
   rose at 87.50 and 87.51 ns, the trim (0, CAL_FAIL) and both end guard
   margins (-1,665.5 and -1,925.6 ps) read as in CI.
   In the clean-clone CI run that followed, with the new phase generator and
   the symmetric line selector as well, a timing sample used 1,371 to
   1,771 CPU-s at tt and ff_cold, and the whole of CI took 2,745 s.
   In that run the first sample at ss_hot and at ss_cold stopped, because the
   42 ns reset-trim run held one and no start markers for its two restarts,
   while in the 106 ns sweep those restarts had come last. In a later CI run
   those samples stopped in the sweep at the trim found (two and no start
   markers for four restarts), which is the release side failing at ss.
   The timing bench prints every figure that it measured and then fails if
   any code, fine step, guard margin or boundary error was not measured, at
   the trim found or at the reset trim; a failed ngspice run stops it at
   once. In the fourth clean-clone CI run (2,012 s) no sample measured a fine
   step, and every timing sample printed what it measured and then failed,
   as every sample will until the release lines hold their pulses.

Block notes
-----------

.. include:: notes/signal_path.rst

.. include:: notes/clock_path.rst

.. include:: notes/calibration_path.rst
