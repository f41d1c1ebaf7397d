Signal path first cut
=====================

The signal path was simulated at tt on its own benches (the signal path bench
with bench slot clocks, and the noise deck). These notes keep the design
failures met on the way, with their cause and the fix taken or proposed.

Release follower threshold
--------------------------

A pfet_01v8 follower of 34 um2 at L = 0.5 needed Vsg = 1.05 V at 55 uA, which
put its output at 1.5 V at tt and above the supply at ss_cold. The kit's
pfet_01v8 has a strong reverse short-channel effect (about 0.6 V threshold at
L = 0.15, about 1.0 V from L = 0.5 up). We drew the follower at L = 0.15 and
W = 227 (34 um2), which gives Vsg = 0.59 V at tt and 0.83 V at ss_cold.

Bus level at ss_cold
--------------------

With a 1.1 V input common mode, the nfet_01v8_lvt follower needs Vgs of about
0.75 V at ss_cold even at W = 320, so the bus sits near 0.36 V there instead of
0.45 V. The sink is a self-cascode that works down to about 0.25 V, which
leaves about 50 mV for the signal trough at ss_cold.

PMOS bias reference headroom
----------------------------

A pfet_01v8 self-cascode reference at L = 1 left its gate node at 0.14 V at
ss_cold, starving the NMOS that feeds it. The bias mirrors use pfet_01v8_lvt,
which moves that node to 0.56 V.

Summing-node pole
-----------------

The summing pole came out near 150 MHz instead of 1.1 GHz, so the chain gain at
1 GHz is about -14 dB instead of 0 dB. At 55 uA the 34 um2 follower has only
0.82 mS and about 200 fF on its own output (drain junction to its well, gate
charge through the floating hold node), and the summing node carries about
200 fF from 32 enable drains, the pair gates and the wire. No capacitor is
placed on the summing node, because the parasitic load alone is too large.
A boost source of 210 uA into the summing node, which only the released
follower carries, raised the pole to 510 MHz in a trial. That changes the
architecture and needs review before it is adopted.

Pedestal offset at the pair
---------------------------

The held level sits about 55 mV below the bus because of the sample switch's
charge injection, while the reference follower sees the filtered bus. The pair
then runs 55 mV off balance (89 mV differential at the output), and its tail
noise leaks into the differential output. A matching pedestal on the reference
side, or a dummy switch on each hold node, is the next step.

Release boost
-------------

A current source into the summing node, taken by the released follower
through its enable switch, raised the pole but put the boost current through
the enable switch. The drop across it moved SUM up by 0.15 to 0.25 V, its Ron
mismatch became an offset between branches, and because the switch's gate sits
at VSS its on-resistance follows the SUM level, which cost about 15 % of the
low-frequency gain. We moved the boost into each branch instead. A 165 uA
source (three branch sources wide) feeds the follower output through a switch
driven by the same release gate as the enable switch, so the enable switch
carries no DC current. The follower is drawn at 20 um2 (W = 133), which keeps
its offset near 1.3 mV and removes about a quarter of the follower output
capacitance. The reference follower is half a released branch at half its
current, with a series device standing in for the boost switch.

Wider enable switches
---------------------

With no DC current in the enable switch, a wider switch only lowers Ron.
Widening it from 12 um to 24 um and 36 um lowered the pole from 480 MHz to
430 MHz and 370 MHz, because 32 switch drains load SUM. We kept 12 um.

Pair offset after the boost
---------------------------

The dummy switch on each hold node takes back part of the sample switch's
charge, and the boost switch's source node, which rises to VDDA while the
branch is idle, dumps charge into the follower output at each release. Both
lift the mean SUM level, so the pair now runs about 60 mV the other way at tt
(27 mV at ss_cold). A matching offset on the reference side is still open.

Envelope marker and slot ripple
-------------------------------

The slot-rate ripple at the output grew with the boost and crossed half the
tone amplitude before the tone arrived, so the envelope marker fired early and
the delay came out one carrier period short. The signal path bench now takes
the marker after two 1.6 GHz poles applied alike to input and output.
