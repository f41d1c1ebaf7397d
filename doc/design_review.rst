Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below was a failing case worked by hand at the worst corner.
We keep the case, how bad it was, what changed, and the run that now covers it.
Runs marked *with its part* arrive together with the part they test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - K = 1, F = 0 with the release clock always taken from CK. Both dividers
       enter phases 0 and 2 only on rising edges, so every odd code came out one
       slot late and the shortest delay missed its row.
     - Blocks the product
     - Each fine delay line has its own selector, loaded alike in both states,
       that passes CK for even K and CKB for odd K. The replica has the same
       selector held on CK. Odd codes then carried the image of the odd/even
       release imbalance on the carrier, so their delay and gain at 1.0 GHz
       moved with the carrier's phase, and the spur missed. The imbalance was
       a 15.5 ps skew from the selector's last NAND, which took line A's clock
       on one stack device and line B's on the other. A symmetric NAND cuts
       it to 0.6 ps in the line-skew block deck at tt (design notes).
     - ``whole`` bench (K = 0, 4, 19 and 23 in CI at every corner, every
       measurable code in ``make typ`` and ``make corners``); ``timing`` bench
       (boundaries K to K + 1 for four consecutive K)
   * - 2
     - A follower sized for 1 mV with the kit's low-threshold PMOS needs about
       119 um2 and, switched at release, lifts the hold node out of headroom.
     - Blocks the product
     - pfet_01v8 follower biased all the time, enabled by a series switch only,
       500 fF hold capacitor. The follower is 20 um2 (about 1.3 mV offset
       sigma), smaller than the plan's 34 um2, because the summing pole needed
       less capacitance (see the design notes).
     - Follower levels at ss_cold from the signal-path block bench now. The
       spur bench with two mismatch samples per corner comes *with its part*
       (the model).
   * - 3
     - F = 31 on release phases 1 and 3 timed by falling edges of one line,
       whose unit differs from the calibrated rising one.
     - Misses a row
     - Two matched release lines carry CK and CKB at the same code, so every
       release edge is a rising edge of a line.
     - ``timing`` bench prints all four release phases at F = 0 and F = 31
   * - 4
     - The search with a plain binary DAC reads the wrong sign at half current
       and ends on a rail.
     - Misses a row
     - A fixed starving current plus a 7-bit trim spanning about 2.4 to 1.
     - ``timing`` bench at every corner prints the trim and CAL_FAIL. The logic
       bench with answers near both ends comes *with its part*.
   * - 5
     - The whole-circuit bench as first planned needed about an hour a corner.
     - Cannot be verified as planned
     - Fine boundaries move to the ``timing`` bench, which also runs the
       search. The controller takes its first code when RSTN rises, and the
       ``whole`` bench runs two whole-circuit runs a corner, each a first code
       and one hitless +4 step, with a loaded trim. With the KLU solver each
       run of 68 ns costs about 19 CPU-minutes at tt.
     - ``whole`` bench prints its CPU seconds at every corner
   * - 6
     - A sense-amplifier flip-flop as detector balances tens of ps away from
       zero at ss_cold, and half of that lands on the coarse boundary.
     - Misses a row
     - An arbiter symmetric in its two inputs behind two identical buffers.
     - ``timing`` bench (boundary error at every corner) and the detector deck,
       whose balance point ``make check`` prints at tt and ss_cold
   * - 7
     - A start request from a kit flip-flop at ss_cold reaches the start logic on
       the edge where it is sampled and lets a runt into the fine lines.
     - Risk
     - Requests are levels held for a controller cycle and retimed by two
       flip-flops clocked from the sample generator. The line gates take their
       enable only while their clock is low. Bridges carry the kit flip-flop's
       clock-to-output delay at each corner.
     - ``whole`` bench at ss_cold and ff_cold. The logic bench comes *with its
       part*.
   * - 8
     - K = 29 with F = 31 runs a release into the branch's next track.
     - Risk
     - The controller accepts K = 0 to 27 and refuses other codes with ERR.
       K = 27 gives no delayed copy at tt, because its release runs into
       the branch's next track.
     - ``timing`` bench prints both guard margins (K = 0, and K = 27 at
       F = 31). Its end margin reads -1,169.6 ps at tt without mismatch and
       gates nothing. No whole bench runs K = 27, because its delay would
       pass the 8 ns marker period.
   * - 9
     - Noise added after the hold reaches the input through a gain near 0.54
       and misses the hold sinc, about 8.5 nV/rtHz at ss_hot.
     - Misses a row
     - A kit capacitor on the reference follower's output, and the sinc applied
       only to the held part in the noise estimate.
     - ``noise`` bench at tt and ss_hot
   * - 10
     - The only limits file was of kind models, so a planted layout fault could
       fail nothing.
     - Cannot be verified as planned
     - The drawn core gets its own configuration of kind analog.
     - *With its part* (the drawn core)

Second review of the plan
-------------------------

A second reading of the plan found four more cases. None was simulated by the
review. Each was checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A reset released between the two sample rings' shift times leaves them
       one branch apart, so phases 2 and 3 are 1 ns late until the next reset
       and the spur at 1.0625 GHz rises to about -17 dBc.
     - Misses a row
     - RSTN resets the sample generator and sequencer directly. The generator
       releases its own reset on a clock edge, and one latch open during P2
       frees both rings, so they leave reset in the same cycle.
     - ``reset`` bench and its row ``reset_alignment`` (reset released at
       505 ps and at 905 ps into the cycle)
   * - 12
     - The timing bench has no mismatch, while replica, detector and
       release-line mismatch make up more than half of the boundary budget.
     - Misses a row
     - The timing bench runs the search and every measurement once for each
       of two fixed-seed mismatch samples at every corner, and each sample is
       judged on its own.
     - ``timing`` bench, two samples at every corner
   * - 13
     - A load during the search or during a restart had no defined result,
       and LOAD had no timing.
     - Risk
     - LOAD is asynchronous and synchronised by two flip-flops. It must be high
       for at least 8 ns, with CODE and GAIN stable until 16 ns after it rises.
       The latest load received during the search or a restart is kept and
       applied when that ends.
     - Directed controller test (``make rtl-test``), loads during the search
   * - 14
     - The model leaves out track memory, so its spur reads about 1.8 dB too
       good at ss_cold and cancellation misses about 1 ns of group delay.
     - Misses a row
     - The model must carry the previous-sample term of the held value, with
       its coefficient from a block run at the same corner, for both spur and
       cancellation.
     - With its part (the model), on the pending list

Findings in the built circuit and its benches
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A reset-trim record without start markers, or lines without fine
       steps, read "not measured" and the timing bench passed.
     - Hides a failure
     - The bench prints what it measured, then fails on what it could not.
     - Timing bench unit tests
   * - 16
     - Under the kit's mismatch, the skew between release lines A and B and
       the sample-phase spreads put interleaving spurs above the limit at tt.
     - Misses a row
     - None yet; on the pending list.
     - *With its part* (the model)
