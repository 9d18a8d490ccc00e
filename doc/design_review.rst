Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported only faults they could show with a failing case. The plan was fixed after each finding, and no requirement was eased. A second reading of the plan and the specification, again with no simulation, added the cases S1 to S5.

A run named below is built and runs in CI through ``signoff run`` unless it is marked otherwise. A row whose run is not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Channel 5180 in lock crosses modulus 16 in 30% of cycles (19% at 5320). A bypassed fourth 2/3 cell that keeps counting returns about 8 input periods (3 ns) off, so no fractional channel locks.
     - fatal
     - The fourth cell is held in a known state while bypassed and released from the capture edge. The capture register is timed against each cell's sampling instant and resets to 16.
     - mmd bench, row divider_count, every corner. Loop bench, row lock_count.
   * - R2
     - Plain parallel coupling has two modes, I leading and Q leading, and neither the coupling sign nor the switched tails picks one. A bench started from a single kick passes whichever way silicon goes.
     - fatal
     - A deliberate phase shift in the coupling path whose sign leaves only the I-leading mode with enough gain.
     - qvco bench: every run starts once from an I-leading and once from a Q-leading kick and must end I leading (mode_errors). The quad bench (rows quadrature_corners, quadrature_error) is not built yet.
   * - R3
     - ss, band 0, window top: a 5.57 GHz nominal top less 3.5%, less 9 to 15 MHz for the 1.14 V window, less 0.13% for trap at 50 steps a cycle, gives about 5.36 GHz against 5.38.
     - serious
     - Nominal range 4.90 to 5.63 GHz centred on 5.25, band 0 above 5.40 GHz at ss with the 1.14 V window, corner shift from the tank's own capacitor mix, range ends at 200 steps a cycle.
     - qvco bench, rows tuning_low, tuning_high and band_overlap at tt, ss and ff. The crossings run outside CI is not built yet.
   * - R4
     - ss, 105 C, a channel halfway between two bands: the search keeps the band closest at vmid, vtune rails past compliance while the neighbour would hold the channel, and cal_fail stays clear.
     - serious
     - Window comparators at 0.35 V and vdd - 0.35 V, a band step toward the centre and a relock, cal_fail only when neither neighbour holds the channel, and half a band's reach above half a step plus count error plus 10 MHz of drift.
     - The comparators are built in the filter (lf bench, rows lf_low_trip and lf_high_trip). The sequencer and the logic bench that would run this case are not built yet.
   * - R5
     - A steady error under about 20 MHz, or a wake from standby: one count in a 256-cycle window is 20 MHz, lock needs 6.4 us after wake, and a window spanning standby sets lost_lock every time.
     - serious
     - Lock from the PFD's window flags, 128 clear cycles in a row. lost_lock on a slip of the running reference minus fdiv count. The count compare is kept for gross loss only.
     - The window flags are built in the PFD (pfd bench, row pfd_window_flags). The lock detector and its logic bench cases are not built yet.
   * - R6
     - Wake at ss for a channel locked near 0.4 V: the locked phase is the offset plus the kept modulator state (0.01 to 1.55 ns), so a restart at zero phase error is a step of up to 1.55 ns and 2.2 to 2.6 us of settling.
     - serious
     - The first division after release is lengthened by the locked phase offset in input cycles.
     - Not built yet: the wake sequence, the relock bench and the logic bench wake case.
   * - R7
     - The loop bench from a 1 MHz offset and a 0.2 to 1 ns phase error settles within 50 kHz only after 1.6 to 2.4 us, so a 1.2 us run judges a ringing loop, and a settling run of the whole deck is 420k to 640k steps.
     - serious
     - A 2 us lock run from a 0.2 ns error and a 1 MHz offset, the error taken as the mean of the last 32 reference cycles. The settling run with the behavioural oscillator and dividers stands in where the whole deck takes over 30 minutes, and the whole deck is a recorded make target.
     - Loop bench, rows lock_typical, lock_corners, lock_count and lock_sign. ``make lock-full`` for the whole deck, not run yet because it needs about 12 to 13 CPU hours (listed in ``signoff/pending``). model_agreement is not built yet.
   * - R8
     - A CI landing on the plan's own figures takes about 300 to 450 CPU minutes in the main phase and 90 to 120 minutes in all.
     - serious
     - Relock on its own short bench, faults aimed at short benches, the loop bench given its own minutes, CI budgeted as main phase plus faults.
     - CI wall time recorded in the README at each landing.
   * - R9
     - ss, m = 1: Leeson's -117 dBc/Hz less 105 C, a real tank Q near 7.5 and the coupling penalty give -109 to -106. Below m = 0.45 the 2 deg quadrature row fails, because the kit draws a 2 nm length error for each instance.
     - serious
     - m pinned at 0.5 to 0.6, a target of -111 at ss, margin from current at shorter length, tank-loading devices as repeated instances at longer length.
     - The coupling ratio and repeated instances are in the qvco schematic. The pnoise and quad benches are not built yet.
   * - m1
     - 5180 MHz with Ioff at 1/8 gives 0.781 ns against a modulator span of 0.772 ns, 9 ps of margin.
     - minor
     - Default Ioff of 3/16.
     - The pump's default code is 3/16, and the loop bench runs with it (cp bench, row cp_offset, for the current; loop bench for lock). The spur bench and the model's fractional spur are not built yet.
   * - m2
     - ff, band 0: fdiv can reach 360 MHz at modulus 8 during start-up, above the counter's 350 MHz timing.
     - minor
     - Capture register resets to 16; counter timed at 400 MHz.
     - The capture register's reset to 16 is in the mmd schematic. The counter and the flow bench are not built yet.
   * - m3
     - The modulator term of the jitter budget is 0.15 to 0.19 ps, not under 0.1, since each modulus step is two oscillator cycles.
     - minor
     - Budget corrected.
     - Not built yet: the model bench's jitter by source.
   * - m4
     - The 160 MHz ripple on vtune is about 0.3 mV, below what default tolerances resolve.
     - minor
     - The spur bench runs with a tight reltol.
     - Not built yet: the spur bench.
   * - m5
     - MMD cell 2 at 1.4 GHz has phases as short as 0.37 ns, and a kit latch takes 0.31 to 0.45 ns at ss.
     - minor
     - Cells 1 and 2 are custom.
     - mmd bench at every corner at the highest input frequency.
   * - m6
     - A divider copy on the Q tank with unloaded outputs differs in load from the real one by a few fF, about 1 deg of quadrature error per 0.1% of tank C.
     - minor
     - The copy drives a dummy first MMD cell.
     - qvco bench and loop decks load the copy with ``mmd_dummy``. The quad bench is not built yet.
   * - S1
     - Locked at 5.18 GHz, the user loads 5.32 GHz. Nothing ties word_load to a bank search, the new channel is 140 MHz away against a band of 120 to 138 MHz, vtune rails, and the band step never starts because it acts only in lock. The part sits unlocked with cal_fail clear. A word loaded in standby fails the same way on wake.
     - serious
     - word_load starts a bank search unless hold bank is set (after wake when loaded in standby), and a persistent comparator flag acts whenever the loop is closed, locked or not.
     - Not built yet: seq and cal, and both cases in the logic bench.
   * - S2
     - The capture register resets to 16 and is clocked by fdiv, so it cannot take the lengthened word before the first edge after wake. At 5.32 GHz the first edge comes 6.02 ns after release against a locked phase of 7.42 +/- 0.77 ns, a kick of tens of MHz that the model's relock row would not see.
     - serious
     - The case held on transistors: a release at tt with 16 and with 19 presented gave the same 14 input cycles to the first fdiv edge. The cells were reset partway through a division, so the fix holds them at the start of one, and the capture register takes the presented word as they are released. The first division is then the word plus a release latency of one fixed step over the input cycle.
     - mmd bench, release from reset with every first modulus from 13 to 31 swept over the input cycle, rows mmd_release and divider_count at every corner. The wake sequence that presents the lengthened word is not built yet.
   * - S3
     - lockdet frozen in standby keeps lock high with the oscillator off and through the relock after wake, and the extra fdiv edge after the pump is tri-stated moves the slip count by one, setting lost_lock on every wake.
     - serious
     - Clear lock on standby entry. After wake take a new reference for the slip count and require 128 clear cycles before lock.
     - Not built yet: lockdet and the logic bench's standby case.
   * - S4
     - The tuning rows measured at 0.3 V and vdd - 0.3 V pass bands that the logic abandons at the comparators' 0.35 V and vdd - 0.35 V, so a channel in a 10 MHz overlap makes seq step up and down forever, and a top band that reaches 5.385 GHz at vdd - 0.3 V trips at about 5.376 GHz.
     - serious
     - The tuning window is the range between the comparators' trip points at the corner, moved inward by three sigma of their mismatch.
     - qvco bench, rows tuning_low, tuning_high and band_overlap. Each corner's run takes the trip points of the filter's comparators (ip/lf.sp fed by the bias block) and moves them inward by three sigma of 20 fixed-seed mismatch samples, and measures every band there (0.3736 V to 0.8189 V at tt, 0.3702 V to 0.7600 V at ss). The band step that would oscillate in a thin overlap belongs to seq, which is not built yet.
   * - S5
     - With Ioff at 0 or 1/16 on a fractional channel, div leads by up to 0.77 ns or 0.38 ns in some cycles, dn outlasts its window, and lock never sets although the output is on frequency.
     - serious
     - Offer only codes that keep the pump one-sided on every fractional channel (3/16 with the pump's present weights), and test lock at every offered code.
     - Still open. The pfd bench (row pfd_window_flags) puts the dn window at a divider lead of 0.26 to 0.46 ns over the corners, inside the 0.77 ns and 0.38 ns that codes 0 and 1/16 allow, so the case holds. The register that would refuse those codes, lockdet and the lock test over the codes are not built yet.
