Calibration path: design notes
==============================

The calibration path is the fine delay line (three identical instances), the bias DAC that starves
them, the arbiter phase detector and the controller. These notes record what went wrong on the way
to the first cut and what was changed. Only the typical corner was designed for, and the detector
was also checked at ss, 1.62 V, -40 C.

Status
------

The controller passes its directed test, lints clean and synthesises. The detector and the DAC work
at typical. The fine line does not meet its plan yet: a line at F = 0 runs with t0 of about 1.1 ns
against the planned 0.35 to 0.45 ns, and the replica with all 64 units on loses its pulses at every
trim code. The cal_line bench prints this as it is.

Design failures
---------------

Plain starved chain, switch-limited
   With ten plain starved inverters in a row, each switch saw the slow ramp of the node before it
   and limited the current, so the starve devices set little and t0 moved by 10 % for 50 % more
   current. We added a restoring inverter after every starved node, which gives each switch a sharp
   input.

NMOS-only load switches
   An NMOS switch passes the load node only up to about 1.0 V at typical, so a falling node saw
   about a fifth of the unit that a rising node saw. Rise and fall delays differed by tens of ps per
   node and the pulses died. The loads are now transmission gates onto a 1 x 1 um MIM capacitor,
   which is linear, so both edges see the same unit. The minimum MIM plate is about 2 fF, which
   forces about 250 uA per stage for a 7.8 ps unit.

Rise-fall imbalance adds up behind restoring inverters
   With a restoring inverter in every stage, all starved nodes move the same way on a given edge,
   so any imbalance between the PMOS and NMOS starve currents widens one half-period by the same
   amount at every stage. About 25 ps per stage killed a ten-stage line. The second half of the line
   now sits behind one extra inverter, so it shrinks what the first half stretched. Mirrors built
   from unit devices (m=) replaced width ratios, because narrow and wide devices do not mirror at
   the drawn ratio in this kit.

Node swing at 2 GHz
   A starved node must cross mid-rail well inside a 250 ps half-period and nearly reach the rail,
   otherwise the next crossing comes early and the delay stops following the load. With 6 to 8 MIM
   units per node and about 30 fF of node capacitance, the replica's nodes do not finish their
   swing, and its pulses die. This is the open failure. Either more nodes (t0 grows further), a
   smaller unit than the MIM plate allows, or a replica that is compared over half a period with
   32 units would fix it.

Bias settling
   With the trim switched by series switches only, a branch's mirror drain fell to ground while
   off and kicked VBP when it turned on, and VBN needed 6 ns just to come back. Each trim unit now
   steers its current either into the sum or into VDDD, so no unit ever stops. The starve devices
   were shortened to 0.15 um to halve the gate load on VBN and VBP.

Arbiter memory
   The detector's balance moved by several ps towards its last decision. The inputs first drove
   the upper device of each NAND stack, so the two stack nodes were charged differently after a
   win. The inputs now drive the lower device. At ss, 1.62 V, -40 C the latch nodes still do not
   reset completely within the 250 ps low phase, which leaves about 8 ps of hysteresis there.

Capture window
   Clocking the decision flip-flop from a delayed AND of the two inputs missed the decision at
   small skew and latched the hand-over that a NAND latch makes when the first input falls. The
   capture clock is now the win of one side AND the other input being high, so it waits for a slow
   decision and falls before the hand-over.

Multiplier on the load instances
   A multiplier on an instance of our load subcircuit multiplied its transistors but not the kit's
   MIM capacitor inside it (ngspice 45 with this kit), so every group drawn with m = 2 to 4 carried
   a single plate. Through 5 kohm, a four-unit load reached mid-rail in 19.7 ps (as one unit) with
   m = 4 on the subcircuit and 47 ps with m = 4 on the capacitor itself. The fix is to pass the
   unit count as a parameter of the load subcircuit and put it on each device. Every earlier line
   figure had fewer units on the nodes than drawn.

Node base against the unit
   For the half-period replica the line carries at most 32 units plus one. The bare node of a stage
   (switch drains, restoring inverter gate, the off transmission gates) is about seven units, and
   at 2 GHz a starved node must swing rail to rail within 250 ps, so one node can hold only about
   five units with all units on. Four stages of eight units lost the replica pulses at both
   currents tried, and six stages of five or six units passed only in a narrow window at typical. A
   smaller unit does not help, because the switches and starve devices scale with the current
   that a 7.8 ps step needs and their parasitics scale with it.

Stage delay sets t0
   At F = 0 a stage with a restoring inverter costs about 96 ps (44 ps of starved ramp, 52 ps of
   restore into the next switches) and the selector and gate about 140 ps. Six stages give t0 of
   0.73 to 0.79 ns, against 0.35 to 0.5 ns planned. A plain starved chain without restoring
   inverters reached 0.52 ns at F = 0, but its loaded nodes did not finish their swing either.

Rise-fall imbalance with real loads
   One flip in the middle of the line cancels the stage imbalance only while both halves stay
   linear. With five to six real units per node a stage stretches one half-period by 20 to 40 ps,
   and a change of the PMOS starve from 16 to 18 units turned a line that lost its pulses one way
   into one that lost them the other way. No setting survived at ss, 1.62 V, -40 C or ff, 1.98 V,
   -40 C. Balancing both edges of a loaded node is not a workable margin at this step size.

Bias ripple
   With eight lines on one ideal-diode bias, VBN moved by 50 mV peak to peak and the delays of a
   line depended on the codes of the others. A 4 x 4 um MOS capacitor on VBN and on VBP in every
   line cut this to about 20 mV. The DAC must settle this load within 6 ns, which still has to be
   checked.

Self-resetting stage, first attempt
   We built the stage that the plan's second revision describes and ran it outside the project's
   benches (a copy of the cal_line deck with four lines at F = 0, 16, 31 and all 64 units, 9 ns,
   edges taken after 5.5 ns). That deck and the stage are not in the project yet. Each stage
   precharges its node, starves only its fall, and restores it through a high-trip inverter. A
   small latch set by the input holds the fall path open however short the input pulse is, and a
   reset pulse from two gates after the rising output until the output falls again cuts the fall
   path and precharges the node. A PMOS switch onto an NMOS gate of about 1.2 fF is the unit, and
   the starve device carries 3.5 times the DAC current.

   - At tt every line kept the 500 ps period at trims 16, 64 and 127. F = 16 and F = 31 gave
     11.2 and 12.0 ps a unit at trim 16, 7.72 and 7.97 at trim 64, and 5.79 and 5.83 at trim 127.
     The replica's 64 units gave 523 ps at trim 64, 8.2 ps a unit, because a unit on a node that
     already holds eight costs more than one on a node with two. The search would then set the
     release unit about 4 % short, which alone is about 10 ps at a coarse boundary. At trim 0 the
     replica lost pulses.
   - At ff_cold every line passed at the same trims (6.58 and 6.67 ps a unit at trim 64).
   - At ss_hot and ss_cold no line kept the period, even at F = 0. The reset loop alone (restore,
     two gates, precharge and the output's fall) took about 570 ps at ss_cold, because the
     restore PMOS only turns on once the slow node is well below VDD minus its threshold at
     1.62 V and -40 C. One run with low-threshold devices in the loop, on the replica at trim 64,
     did not close the gap.
   - One line at F = 0 with the deck's clock buffers and the DAC drew 3.10 mA at tt, against
     0.98 mA for the first cut in the same deck. Three lines would add about 11 mW to a power row
     that is already missed, mostly from the crowbar current of the restore inverter on the slow
     node and the wide devices of the reset loop.

   So the stage was not put into the top. The next attempt needs a reset loop of about half the
   delay at ss_cold with far less switched capacitance, for example more stages with four units
   at most on a node, which also removes the replica's convexity against the release lines.

Open
   The line still has no configuration that passes. The self-resetting stage above works at tt
   and ff_cold but not at ss, and it costs too much power. A copy of the line at F = 0 in the
   sample clock path, which takes t0 out of the release latency, is still to be added.
