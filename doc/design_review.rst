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
     - qvco bench: every run starts once from an I-leading and once from a Q-leading kick and must end I leading (row qvco_mode). The quad bench's corner runs start from both kicks as well and fail a run that does not end I leading (row quadrature_corners).
   * - R3
     - ss, band 0, window top: a 5.57 GHz nominal top less 3.5%, less 9 to 15 MHz for the 1.14 V window, less 0.13% for trap at 50 steps a cycle, gives about 5.36 GHz against 5.38.
     - serious
     - Nominal range 4.90 to 5.63 GHz centred on 5.25, band 0 above 5.40 GHz at ss with the 1.14 V window, corner shift from the tank's own capacitor mix, range ends at 200 steps a cycle.
     - qvco bench, rows tuning_low, tuning_high and band_overlap at tt, ss and ff. The crossings run outside CI (crossings note) found tuning_low at 5.1211 GHz at ff, 105 C and 1.14 V, listed in ``signoff/pending``.
   * - R4
     - ss, 105 C, a channel halfway between two bands: the search keeps the band closest at vmid, vtune rails past compliance while the neighbour would hold the channel, and cal_fail stays clear.
     - serious
     - Window comparators at 0.35 V and vdd - 0.35 V, a band step toward the centre and a relock, cal_fail only when neither neighbour holds the channel, and half a band's reach above half a step plus count error plus 10 MHz of drift.
     - The comparators are built in the filter (lf bench, rows lf_low_trip and lf_high_trip). seq steps the bank toward the centre and sets cal_fail where neither neighbour holds: logic bench cases band_overlap and calibration_fails (row logic_bench).
   * - R5
     - A steady error under about 20 MHz, or a wake from standby: one count in a 256-cycle window is 20 MHz, lock needs 6.4 us after wake, and a window spanning standby sets lost_lock every time.
     - serious
     - Lock from the PFD's window flags, 128 clear cycles in a row. lost_lock on a slip of the running reference minus fdiv count. The count compare is kept for gross loss only.
     - The window flags are built in the PFD (pfd bench, row pfd_window_flags). lockdet takes lock from the window flags after 128 clear cycles and lost_lock from the slip count: logic bench cases cold_start_channels and standby_and_wake.
   * - R6
     - Wake at ss for a channel locked near 0.4 V: the locked phase is the offset plus the kept modulator state (0.01 to 1.55 ns), so a restart at zero phase error is a step of up to 1.55 ns and 2.2 to 2.6 us of settling.
     - serious
     - The first division after release is lengthened by the locked phase offset in input cycles.
     - seq lengthens the first division at wake (logic bench case standby_and_wake, first fdiv edge within one input period of the locked phase). relock bench at the worst kept modulator state and both window ends at every corner (row relock), with the model's own copy of the wake sequence.
   * - R7
     - The loop bench from a 1 MHz offset and a 0.2 to 1 ns phase error settles within 50 kHz only after 1.6 to 2.4 us, so a 1.2 us run judges a ringing loop, and a settling run of the whole deck is 420k to 640k steps.
     - serious
     - A 2 us lock run from a 0.2 ns error and a 1 MHz offset, the error taken as the mean of the last 32 reference cycles. The settling run with the behavioural oscillator and dividers stands in where the whole deck takes over 30 minutes, and the whole deck is a recorded make target.
     - Loop bench, rows lock_typical, lock_corners, lock_count and lock_sign. ``make lock-full`` for the whole deck, not run yet because it needs about 12 to 13 CPU hours (listed in ``signoff/pending``). model_agreement is built and missed (pending): the model and the transistor run start several MHz apart (loop-model-agreement note).
   * - R8
     - A CI landing on the plan's own figures takes about 300 to 450 CPU minutes in the main phase and 90 to 120 minutes in all.
     - serious
     - Relock on its own short bench, faults aimed at short benches, the loop bench given its own minutes, CI budgeted as main phase plus faults.
     - CI wall time recorded in the README at each landing.
   * - R9
     - ss, m = 1: Leeson's -117 dBc/Hz less 105 C, a real tank Q near 7.5 and the coupling penalty give -109 to -106. Below m = 0.45 the 2 deg quadrature row fails, because the kit draws a 2 nm length error for each instance.
     - serious
     - m pinned at 0.5 to 0.6, a target of -111 at ss, margin from current at shorter length, tank-loading devices as repeated instances at longer length.
     - The coupling ratio (near 0.55, the coupling pair's mean current over the PMOS and NMOS cross pairs') is measured by the qvco bench (rows qvco_coupling_low and qvco_coupling_high). pnoise bench at every corner (row phase_noise). Quad bench over 20 mismatch samples (row quadrature_error).
   * - m1
     - 5180 MHz with Ioff at 1/8 gives 0.781 ns against a modulator span of 0.772 ns, 9 ps of margin.
     - minor
     - Default Ioff of 3/16.
     - The pump's default code is 3/16, and the loop bench runs with it (cp bench, row cp_offset, for the current; loop bench for lock). spur bench (row reference_spur) and model bench (row fractional_spur) at every corner.
   * - m2
     - ff, band 0: fdiv can reach 360 MHz at modulus 8 during start-up, above the counter's 350 MHz timing.
     - minor
     - Capture register resets to 16; counter timed at 400 MHz.
     - The capture register's reset to 16 is in the mmd schematic. The Gray counter is in rtl/fdiv_counter.sv. The flow bench that times it at 400 MHz is not built yet.
   * - m3
     - The modulator term of the jitter budget is 0.15 to 0.19 ps, not under 0.1, since each modulus step is two oscillator cycles.
     - minor
     - Budget corrected.
     - model bench, jitter printed by source at every corner (row jitter).
   * - m4
     - The 160 MHz ripple on vtune is about 0.3 mV, below what default tolerances resolve.
     - minor
     - The spur bench runs with a tight reltol.
     - spur bench, row reference_spur at every corner.
   * - m5
     - MMD cell 2 at 1.4 GHz has phases as short as 0.37 ns, and a kit latch takes 0.31 to 0.45 ns at ss.
     - minor
     - Cells 1 and 2 are custom.
     - mmd bench at every corner at the highest input frequency.
   * - m6
     - A divider copy on the Q tank with unloaded outputs differs in load from the real one by a few fF, about 1 deg of quadrature error per 0.1% of tank C.
     - minor
     - The copy drives a dummy first MMD cell.
     - qvco bench and loop decks load the copy with ``mmd_dummy``, and so does the quad bench.
   * - S1
     - Locked at 5.18 GHz, the user loads 5.32 GHz. Nothing ties word_load to a bank search, the new channel is 140 MHz away against a band of 120 to 138 MHz, vtune rails, and the band step never starts because it acts only in lock. The part sits unlocked with cal_fail clear. A word loaded in standby fails the same way on wake.
     - serious
     - word_load starts a bank search unless hold bank is set (after wake when loaded in standby), and a persistent comparator flag acts whenever the loop is closed, locked or not.
     - logic bench cases word_change_across_band and word_loaded_in_standby (row logic_bench).
   * - S2
     - The capture register resets to 16 and is clocked by fdiv, so it cannot take the lengthened word before the first edge after wake. At 5.32 GHz the first edge comes 6.02 ns after release against a locked phase of 7.42 +/- 0.77 ns, a kick of tens of MHz that the model's relock row would not see.
     - serious
     - The case held on transistors: a release at tt with 16 and with 19 presented gave the same 14 input cycles to the first fdiv edge. The cells were reset partway through a division, so the fix holds them at the start of one, and the capture register takes the presented word as they are released. The first division is then the word plus a release latency of one fixed step over the input cycle.
     - mmd bench, release from reset with every first modulus from 13 to 31 swept over the input cycle, rows mmd_release and divider_count at every corner: one release at ss, next to the step phase, gives a first division four cycles long (mmd-release note, pending). The wake sequence that presents the lengthened word is in seq (logic bench case standby_and_wake).
   * - S3
     - lockdet frozen in standby keeps lock high with the oscillator off and through the relock after wake, and the extra fdiv edge after the pump is tri-stated moves the slip count by one, setting lost_lock on every wake.
     - serious
     - Clear lock on standby entry. After wake take a new reference for the slip count and require 128 clear cycles before lock.
     - logic bench case standby_and_wake, two rounds (row logic_bench).
   * - S4
     - The tuning rows measured at 0.3 V and vdd - 0.3 V pass bands that the logic abandons at the comparators' 0.35 V and vdd - 0.35 V, so a channel in a 10 MHz overlap makes seq step up and down forever, and a top band that reaches 5.385 GHz at vdd - 0.3 V trips at about 5.376 GHz.
     - serious
     - The tuning window is the range between the comparators' trip points at the corner, moved inward by three sigma of their mismatch.
     - qvco bench, rows tuning_low, tuning_high and band_overlap. Each corner's run takes the trip points of the filter's comparators (ip/lf.sp fed by the bias block) and moves them inward by three sigma of 20 fixed-seed mismatch samples, and measures every band there (0.3736 V to 0.8189 V at tt, 0.3702 V to 0.7600 V at ss). The band step in a thin overlap and in a gap is the logic bench's band_overlap case.
   * - S5
     - With Ioff at 0 or 1/16 on a fractional channel, div leads by up to 0.77 ns or 0.38 ns in some cycles, dn outlasts its window, and lock never sets although the output is on frequency.
     - serious
     - Offer only codes that keep the pump one-sided on every fractional channel (3/16 with the pump's present weights), and test lock at every offered code.
     - The register accepts code 3 alone and refuses the others with reg_error, and lock holds through the writes (logic bench case ioff_codes). The pfd bench (row pfd_window_flags) puts the dn window at a divider lead of 0.26 to 0.46 ns over the corners, inside the 0.77 ns and 0.38 ns that codes 0 and 1/16 allow. The model's dn window is wider (0.78 ns), so the logic bench alone does not show why 1/16 is refused.

The first transistor loop was then read as a design review of its own, netlists and benches first and then the honesty of its figures, and the plan was revised. The findings D1 to D15 below came from reading and hand arithmetic. Their covering runs are named as they stand at the last CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - With the varactor gate on the tank and vtune on source and drain, the local gain falls from about 430 MHz/V at 0.35 V to about 60 MHz/V at 0.85 V, so the filter drawn for 290 MHz/V crosses at 0.3 MHz with 35 deg at the flat end and at 1.4 MHz at the steep end.
     - serious
     - PMOS varactors on their own well node, AC-coupled to the tank through cap_cmim and biased from a filtered level, so the C-V step lies inside the window. Icp table by band in the register block. The model prints bandwidth and margin at every channel's lock point.
     - qvco bench, row qvco_gain_spread (at most 2:1) at every corner, which also prints the middle-span gain of every band from which the Icp defaults come. model bench, row margin_min, with bandwidth and margin printed at every channel's lock point, and jitter and spur at the channels of highest and lowest gain.
   * - D2
     - The resistor that biases an AC-coupled varactor is a noise source: 80 kohm on 2 pF at 105 C is 29 nV/rtHz, about -110.6 dBc/Hz at 1 MHz from four such nodes, which with the -111 target fails -108.
     - serious
     - Feed resistors of 5.2 kohm and 0.92 kohm from a level filtered at about 40 kHz. The pnoise bench adds every low-frequency node's noise times its measured sensitivity.
     - pnoise bench at every corner (row phase_noise), which adds the varactor bias nodes, the bank switch ends, the tail bias and vtune by their measured sensitivities. The bank switch ends set -105.5 dBc/Hz at ss until their off lines were filtered (pnoise-row-attempts note).
   * - D3
     - An open bank switch pulled to vdd carries about 0.45 V of coupled swing on top, so about 1.65 V stands across a thin oxide.
     - serious
     - The switch ends of a clear bit sit at about vdd/2 from the level divider.
     - qvco bench, row qvco_oxide (at most 1.1 of vdd over every thin-oxide device of the qvco, varactors and level inverters included) at every corner.
   * - D4
     - The MMD's capture register shared the cells' reset, so the first division after release was always 16, and the MMD and its dummy had no enable and drew about 3.5 mW in standby.
     - serious
     - en cuts every tail of the MMD and mmd_dummy. The capture register takes the presented word at the rising edge of rst_n, and the release is retimed by the first cell's latches to an input edge, not by a separate synchroniser.
     - mmd bench at every corner: release from reset with every first modulus from 13 to 31 swept over the input cycle (row mmd_release), every transition among 13 to 20 (divider_count), standby current with en low (row mmd_standby).
   * - D5
     - lockdet counted clear cycles with the PFD off, so lock rose 0.8 us into every bank search, and a commanded channel change set the sticky lost_lock through the slip count.
     - serious
     - lockdet counts only in the closed-loop state. lock clears and the slip reference restarts at standby entry, word_load, search, band step and wake. lost_lock sets only from lock with no commanded change pending.
     - logic bench cases word_change_across_band, standby_and_wake and band_overlap (row logic_bench).
   * - D6
     - model_agreement on the whole deck's first 1.2 us would cost about 2 CPU hours a corner, and the plan's 60-minute main phase summed to 400 to 490 CPU minutes.
     - serious
     - The transistor run started in lock begins with a phase step and runs at least 16 cycles, giving count, sign and the loop's response in one run. The main phase is budgeted from measured times.
     - loop bench: the transistor run started in lock takes a 0.3 ns phase step and runs 16 cycles, giving lock_count, lock_sign and step_error_pct (row model_agreement, missed and pending). CI wall time and CPU by bench in the README.
   * - D7
     - Only benches that a row reads run in CI, so the div2, lobuf, lf, bias, pfd, cp and modulator benches never ran while this table named them.
     - serious
     - Every block bench has rows of the project's own configuration.
     - CI: the block-bench rows in ``signoff/driqo.toml`` (div2, lobuf, lf, bias, pfd, cp, mash_cosim, mmd).
   * - D8
     - The behavioural settling deck had no varactor capacitance on vtune while C3 counts 0.67 pF of it, so lock_corners was judged with more margin than the loop has.
     - serious
     - The fit run's measured capacitance on vtune, as a cap_cmim.
     - loop bench: the settling run carries the fit run's varactor capacitance on vtune as a cap_cmim, sized with the corner's capacitor density (rows lock_typical and lock_corners).
   * - D9
     - Block benches under binding rows fed ideal 20 uA sources and stand-in drivers, and the pump and PFD benches loaded the plan's filter.
     - serious
     - Every block bench uses the bias block, its real previous and next stage and the drawn filter.
     - qvco, mmd, cp, pfd, spur, droop and power benches: every block fed from the bias block and loaded by its next stage, the pump on the drawn filter, the MMD driven by div2 on a tank.
   * - D10
     - lf isolated C1 with one switch where the specification asks for a switch pair, and its droop was taken over 10 us with the keeper's offset near zero.
     - serious
     - A pair on the ground side of C1 with its middle node held at vss in hold. Droop from a 1 ms hold at 105 C and 1.14 V at every process corner with the keeper's offset at three sigma.
     - lf bench (rows lf_low_trip, lf_high_trip, lf_hold) and droop bench (row droop_hold, 1 ms at 105 C and 1.14 V at every process corner, keeper offset forced to 15 mV of either sign). The relock bench takes its droop from the same run.
   * - D11
     - An aborted ngspice run could still give a figure: errors were matched case-sensitively and no bench checked that a record reached its end.
     - serious
     - One runner (``lib/spice.py``) matches ngspice's error and abort messages without case, requires the last time point within one step of the end and the expected number of reference edges.
     - ``tests/test_spice.py`` with a truncated and an aborted log.
   * - D12
     - The ten-cycle transistor run started at zero phase error, so a reversed pump could pass unless the modulator moved the edge both ways, and its start error was unbounded.
     - minor
     - Both signs judged, start error bounded, at least two distinct moduli, the latency rule tested against a known sequence.
     - loop bench, rows lock_count and lock_sign: judged cycles of both signs, a start error bounded at 0.4 ns, at least two distinct moduli, and the latency rule tested against a known modulator sequence in tests/test_loop_measure.py.
   * - D13
     - PFD and pump enabled at the wake release edge can start an up pulse a whole cycle long, 1.25 pC, 10 mV on C1.
     - minor
     - PFD and pump are enabled at the following falling edge of ref.
     - logic bench case standby_and_wake checks on the RTL pins that PFD and pump are enabled after the release edge. The relock bench runs the model's own copy of the wake sequence, not the RTL.
   * - D14
     - The modulus word changed about 1.5 ns after the latest capture edge, short of the plan's 2 ns, and less below 50% reference duty.
     - minor
     - At least 1.5 ns each side over 40 to 60% duty.
     - logic bench case word_timing (row logic_bench), with the MMD's capture moved in the circuit (E3 below).
   * - D15
     - The register error bit had no output and standby had two sources.
     - minor
     - Sticky reg_error output cleared by a control write. Standby from its pin alone.
     - logic bench case bad_writes and the reset test (row logic_reset).

The landing with the logic, the loop model and the benches of every row was then read as a design review once more, netlists, model and benches first and then the pending list, the notes and the plots, beside a sign-off run of that landing. E1 to E8 came from that reading and from hand arithmetic, with the one transistor run named in E1. E9 to E13 were found while the fixes were run, each with its failing run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - Quadrature over mismatch: the QVCO counted its coupling ratio m as the NMOS coupling width over the NMOS cross pair's (0.6), but each core is complementary, so the PMOS pair switches the whole core current. By mean currents m was 0.14, and mismatch sample 2 gave 2.835 deg against 2.
     - serious
     - m redefined as the coupling pair's mean current over the PMOS and NMOS cross pairs' and brought to about 0.55: NMOS coupling pair about twice the NMOS cross pair, PMOS pair at 0.15 um, with per-group sensitivity runs first (quad-split note). 20 fixed-seed samples at tt then give 0.5555 deg at worst (quad-error note).
     - qvco bench (rows qvco_coupling_low and qvco_coupling_high, m between 0.5 and 0.6), quad bench over 20 samples at tt (row quadrature_error), pnoise bench (row phase_noise).
   * - E2
     - The quad bench cost about 26 CPU minutes a mismatch sample, so neither quadrature row ran in CI.
     - serious
     - A mismatch sample runs band 0 from the I kick alone (148 to 210 CPU seconds). On the worst sample the six-run figure was 0.5650 deg against 0.5555 deg from the one run (quad-error note). The corner runs keep all six runs.
     - quad bench in CI (rows quadrature_error and quadrature_corners). The six-run check of one sample is the quad_full bench, which no row reads and which was run once by hand (quad-error note).
   * - E3
     - The modulus word changed 0.69 ns after the latest capture edge at 40% reference duty, and the fix was left to a layout flow that does not exist.
     - serious
     - The MMD clocks its word register two input cycles ahead of fdiv, so the word's margin is made in the circuit at every corner (mmd-word-timing note).
     - logic bench at 40% and 60% duty with the early capture's ss and ff delays (row logic_bench); mmd bench with the word changing on every division at every corner (row divider_count).
   * - E4
     - model_agreement: the run started in lock starts 8 to 9.3 MHz off the channel, so the row judges the preset rather than the loop.
     - serious
     - Not fixed. A preset from the whole deck with the loop open was tried in three attempts that started within 0.05 MHz of the channel at tt but missed there by 39.57%, so the model's loop dynamics differ too; that variant raised the loop bench's CPU beyond what CI can carry beside the quad bench and was not kept (loop-model-agreement note).
     - loop bench at every corner (row model_agreement), in the pending list with the figures of the last CI run.
   * - E5
     - divider_count and mmd_release, met at the first landing, missed next to the step phase at tt and ss once the release was retimed by the first cell's own latches, and stood in the pending list.
     - serious
     - A CML retiming pair on the input clock releases the first cell's reset, and the word register is loaded while rst_n is low (mmd-release note). The rows are met at every corner and fail CI when missed.
     - mmd bench at every corner (rows divider_count and mmd_release).
   * - E6
     - phase_noise at ff printed -84.95 dBc/Hz from a coupling-gate impulse sensitivity of 69.1 rms, a failed measurement that the bench took. The cause was in the kicks' placement: they were timed by the band's nominal frequency, 2.9% slow at ff in band 7, so the gate kicks fell within a fifth of the cycle.
     - serious
     - Kicks placed by the period of a free-running run. Each group must leave no more than 0.25 of a cycle without a fitted kick, and three check kicks of twice the charge must give a gain within 0.25 of one, or the bench fails with no figure (pnoise-kick-placement note).
     - pnoise and model benches at every corner (rows phase_noise and jitter); tests/test_pnoise.py with the failed kicks of ff band 7 as a case.
   * - E7
     - The bias block found no operating point from zero in 3 of 80 mismatch samples at tt and a second state at ff, so its start-up was unproven.
     - serious
     - A supply ramp of the bias block, fast and slow, over 20 fixed-seed samples at every corner. Every sample reaches the one intended state with the circuit unchanged (bias-startup-mismatch note).
     - bias_start bench (rows bias_start_state, bias_start_current and bias_start_vmid).
   * - E8
     - tuning_low was 5.1211 GHz at ff, 105 C and 1.14 V against at most 5.12.
     - minor
     - The QVCO of E1 moves the band edges. It gives 5.0804 GHz at that crossing (crossings note).
     - qvco bench at the crossings, a make target outside CI (crossings note).
   * - E9
     - Mismatch sample 9 of the quad bench found no operating point (timestep too small in the bias block's bipolar).
     - minor
     - The quad deck takes a nodeset of every inner node of the bias block from an operating point of the bias block alone (quad-operating-point note).
     - quad bench over 20 samples at tt (row quadrature_error).
   * - E10
     - At ss and -40 C the QVCO of E1 runs short of headroom: gain spread 2.65 against at most 2, and m from 0.4535 to 0.6107 against 0.5 to 0.6.
     - serious
     - Fixed with F4 below.
     - qvco bench's slow, cold case at the ss corner (see F4).
   * - E11
     - At ss the first MMD cell's AND latches were unbalanced (one half of a pair off the b switch) and the first cell failed to swallow p0.
     - serious
     - Both halves of each pair on the b switch (mmd-release note).
     - mmd bench at every corner (row divider_count).
   * - E12
     - The MMD's release latency is part CMOS delay and reads 3 input cycles at tt, 4 at ss and 2 at ff, while the logic's constant is 3, so a wake lands one input cycle off at ss and ff.
     - minor
     - The relock bench releases its model MMD with the latency measured on transistors at its own corner and keeps the logic's constant in the first word, so the landing error is in its figure (relock-bench note).
     - relock bench at every corner (row relock).
   * - E13
     - With the QVCO of E1 and the MMD of E11, the operating points of the pnoise bench's decks failed at ss (the low-frequency .noise deck, then the free-running period deck), and with them the pnoise and model benches there.
     - serious
     - Every deck of the pnoise bench carries a 1 Gohm shunt on every node instead of 1 Tohm, with which source stepping finishes. Its current noise is 36.8 dB under that of the largest resistor in the QVCO and the bias block (pnoise-bench-start note).
     - pnoise and model benches at ss (rows phase_noise and jitter).

The open parts of the logic, the model and the corners were then finished, and E14 to E19 were found on the way, each with its failing run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E14
     - With the Icp table at its rule (16'hA955, code 1 in bands 0 to 4), the modulus word margin fell to 1.468 ns against 1.5 ns at ff in the logic bench. The bench's model ran every band at the design value of 290 MHz/V, a quarter below the loop gain that the table assumes with the qvco bench's 307 to 367 MHz/V.
     - minor
     - The logic bench turns each band about its frequency at vmid to the qvco bench's gain at tt, and the defaults follow the rule (Icp table defaults note). The model, spur and loop benches still run code 2 in every band (benches_icp_code in signoff/pending).
     - logic bench (row logic_bench).
   * - E15
     - The model bench fitted each band through the window ends and vmid. A parabola through three points cannot follow the gain's peak near vmid, so it read the local gain 6 to 13% low in the inner spans, where every channel locks, and the loop's bandwidth, jitter and spur were judged on a narrower loop than the design has.
     - serious
     - Each band that a channel uses is fitted at five points with a cubic, and a project row bounds the fitted gain against every measured span (model tuning points note).
     - model bench at every corner (rows jitter, fractional_spur, margin_min and model_tuning_fit).
   * - E16
     - The relock bench ran its own copy of the wake sequence and kept the MMD delay's design value at every corner, so the first division at wake and the enables were not the RTL's.
     - moderate
     - driqo_logic runs under cocotb with the model as its analog side through standby and wake, and the MMD's latency and delay are fitted to the transistor releases at the bench's corner (relock bench note).
     - relock bench at every corner (row relock).
   * - E17
     - The mmd bench took 39 to 45 minutes of wall time a corner, eight times the plan. The word source's XSPICE bridges cut ngspice's truncation tolerance from 7 to 1, so about one step in six was rejected and taken again, and every node was saved.
     - minor
     - The bench keeps the default truncation tolerance under its fixed step, saves the vectors that it judges, and ends the walk with 4 spare cycles (CI time note).
     - mmd bench at every corner (rows divider_count, mmd_release and mmd_standby).
   * - E18
     - At the corner crossings the pump gives 173.05 uA at ss and -40 C and 233.58 uA at ff, 105 C and 1.14 V against 175 to 225, win_dn sets with aligned inputs at ss and -40 C, and the pfd bench finds no operating point at ss transistors with fast passives.
     - moderate
     - Fixed with F8 below.
     - pfd and cp benches with their crossing rows (see F8), lf and droop benches at the four crossings outside CI (crossings note).
   * - E19
     - The MMD does not divide at 105 C and 1.14 V with fast passives, with ss or ff transistors: after release the first cell's q1 follows its 0.16 V clock with 16 mV and never latches, and the release pair's rstc falls only to 0.71 V.
     - serious
     - Fixed with F5 below.
     - mmd bench's case at the ss corner with fast passives (see F5).
   * - E20
     - The divider's schematic carried 3 to 6 fF of estimated wire on its latch nodes. Drawn, they carry 13.5 to 13.8 fF after the layout was reworked and 17 to 18 fF on the first cut, and on the schematic's sizes div2_swing fell to 259.1 mV at ss against at least 280.
     - serious
     - The divider is drawn by a klayout.db script, signed off alone in signoff/div2.toml and simulated from its extracted netlist in every bench that holds it, with Magic's gate stripes written back as the schematic's multi-finger devices, whose outer fringe the kit's model counts once a device. The tails carry 25% more current (60 um in ten fingers) with the replica narrowed to keep the clock pair's density (div2 layout note).
     - div2 bench on the extracted cell at every corner (rows div2_divides, div2_swing and div2_power), DRC, LVS and the planted layout fault, all in signoff/div2.toml.

The landing with the drawn divider, the flow, the planted faults and the crossing runs was read as a design review once more, by one reviewer of the netlists, RTL, constraints, benches and notes, and in a second reading of the pending list and the crossings note beside a sign-off run of that landing. F1 to F9 are its findings, and F10 came from the qvco bench at the passive crossings. The runs that cover them are those of the CI run of 9d20c78, which printed every value of the run of 436f9ea, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - p is launched from the falling reference edge, and the flow gives it 1.59 ns at the slow Liberty and 0.70 ns at the fast one. With the MMD's capture spread and a 40 to 60% reference duty no capture placement keeps 1.5 ns either side at both corners, and the flow's generic output delay on p says nothing about that window.
     - serious
     - Not built yet. p is to be launched from the rising edge by registers that drive the port directly, the MMD's capture moved earlier in its own cycle, and p given its own output-delay pair in the flow.
     - Not built yet (logic_word_delay in ``signoff/pending``).
   * - F2
     - model_agreement compares the absolute per-cycle frequency deviation of a run that starts about 10 MHz off the channel and up to 0.4 ns off its phase with a 0.3 ns step, so it cannot resolve the step's own response.
     - serious
     - Not built yet. The row is to judge the incremental response, the run with the step less the same run without it, with a bounded start error and its numerical floor shown.
     - Not built yet (model_agreement in ``signoff/pending``).
   * - F3
     - The qvco bench took figures from oscillators that had not started or settled: any run with zero crossings passed, so at ss and -40 C it read m and band 7's bottom from runs of 0.02 to 0.15 V.
     - serious
     - Every qvco and quad run counts only when the differential tank swing over its measured window is at least 0.4 V peak and changes by less than 2% across it. Otherwise it runs again with twice the settling, up to 200 cycles, and then fails with the swing it saw (QVCO settled runs note).
     - qvco bench at every corner (row qvco_swing), quad bench at every corner and over the 20 samples, tests of the check with settled, growing, decaying and cut-short records.
   * - F4
     - At ss, -40 C and 1.14 V the QVCO settled at about 0.15 V in band 7, and on the present cells it did not sustain oscillation there at all, with m at 0.45 to 0.48 in the runs with full swing.
     - fatal
     - PMOS pair widened to 8 x 30 um a side for headroom, coupling lag shortened to about 0.12 kohm with the pairs resized, the tail-gate coupling cut to 55 fF, the tank's fixed capacitor and the varactor level re-centred (QVCO at slow, cold and low supply note).
     - qvco bench's slow, cold case at the ss corner (rows qvco_cold_swing, qvco_cold_settle, qvco_cold_coupling_low, qvco_cold_coupling_high, qvco_cold_mode). Both transistor crossings of the whole qvco bench, outside CI (crossings note).
   * - F5
     - At 105 C and 1.14 V with fast passives the MMD did not divide with ss or ff transistors: the coupling capacitors into the first cell passed only about 0.2 V of div2's clock.
     - fatal
     - The first cell and the retiming pair are clocked straight from div2's outputs, whose level lies inside their clock window at every corner (MMD at hot with fast passives note).
     - mmd bench's case at the ss corner with fast passives (row mmd_hot_fast_passives). The four crossings of the whole mmd bench and div2's rows with fast passives, outside CI (crossings note). mmd_standby misses at ff, 105 C and 1.14 V there (crossing_mmd_standby in ``signoff/pending``).
   * - F6
     - CI took about 99 minutes on 8 cores for about 740 CPU minutes, and every repair adds runs.
     - serious
     - In part. The pnoise bench's low-frequency probes as current doublets, the loop bench's settling run in the phase domain and the mmd bench's word through kit buffers took about a fifth off the pnoise bench's CPU, a fifth off the settling run's at tt and ss and about 5% off the mmd bench's. Every simulator now holds one of as many core tokens as the host has cores, which took about a quarter off every bench's CPU, and ``.ci/run`` prints its total CPU (CI time note). The cut to 500 CPU minutes and a shorter model fault are not built yet.
     - CI run of 9d20c78: 7288 s and 770.4 CPU minutes on 8 cores here, against 8549 s for the same figures without tokens (run of 436f9ea).
   * - F7
     - The IP has no top-level subcircuit, and the loop, power and relock decks are assembled in Python.
     - serious
     - Not built yet. ip/driqo.sp is to hold the IP as a user instantiates it.
     - Not built yet.
   * - F8
     - At the crossings win_dn set with aligned inputs at ss and -40 C, the pfd bench found no operating point at ss with fast passives, and cp_current missed at both transistor crossings and at ff.
     - serious
     - The dn sample inverters at l = 1.15 um, the pfd bench as a command that takes the bias block's nodeset, and the pump's reference mirrors as self-cascodes with a thin-oxide top on the sink diode (pump real loads note, attempt 5).
     - pfd bench at every corner with its slow, cold row (pfd_window_flags_slow_cold) and its case at ss with fast passives (pfd_fast_passives rows). cp bench at every corner with its rows at both transistor crossings (cp_current_slow_cold, cp_current_fast_hot).
   * - F9
     - The power row counts the logic only through its kit buffers, while the flow's 4804 cells draw current too.
     - minor
     - Not built yet.
     - Not built yet.
   * - F10
     - Band 7 bottoms at 5.153 GHz at ss with fast passives, band 0 tops at 5.377 GHz at ff with slow passives.
     - serious
     - Bank units 6.8 um, tank capacitor 10.36 um (passive crossings note).
     - qvco bench rows qvco_fast_passives_low and qvco_slow_passives_high.
