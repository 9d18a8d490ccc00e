# Logic

The logic is synthesisable SystemVerilog in rtl/, clocked by the reference. The top, driqo_logic, holds the register block (regs), the modulator (mash), the Gray-coded fdiv counter (fdiv_counter), the bank search (cal), the sequencer (seq) and the lock detector (lockdet). The clock port is ref_clk because ref is a SystemVerilog keyword. Every asynchronous input (standby, bias_ok, vt_low, vt_high, win_up, win_dn) passes through a two-flop synchroniser, and the fdiv count crosses into the reference domain in Gray code.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset |
| n_int[4:0], n_frac[19:0], word_load | in | frequency word, taken while word_load is high at a rising edge |
| wr_en, wr_addr[2:0], wr_data[15:0] | in | register write port, synchronous to ref_clk |
| standby | in | standby request, the only source of standby |
| fdiv | in | MMD output, counted in its own domain |
| win_up, win_dn | in | PFD window flags |
| vt_low, vt_high | in | vtune window comparators |
| bias_ok | in | bias block ready |
| lock, cal_done, cal_fail | out | status |
| lost_lock, reg_error | out | sticky status, cleared by a control write |
| standby_ack | out | high while the blocks are off in standby and during wake |
| vco_en, div_en, buf_en, div_rst_n, pfd_en, cp_en, lf_hold, lf_cal | out | analog controls |
| bank[2:0], p[4:0], icp[1:0], ioff[1:0] | out | bank code, modulus word, pump current and offset codes |

## Registers

| address | register | bits | reset | accepted |
|---|---|---|---|---|
| 0 | control | enable (0), dither (1), hold bank (2), restart calibration (3) | enable and dither set | bits 15 to 4 zero |
| 1 | Ioff code | code (1:0) | 3, which is 3/16 of Icp | code 3 only |
| 2 | Icp table | two bits for each band, band 0 in bits 1:0 | ICP_DEFAULTS | every value |
| 3 | manual bank | bank (2:0) | 4 | bits 15 to 3 zero |
| 4 to 7 | unused | | | none |

A write to an unused address, or of a value that is not accepted, changes nothing and sets reg_error. A valid control write clears reg_error and lost_lock. The restart bit acts once and reads as zero afterwards. Ioff codes 0 to 2 are refused, because they leave the pump two-sided on some fractional channel (0 and 1/16 let the divider lead past the dn window, and 1/8 leaves about 9 ps of margin). The icp output is the table entry for the present bank.

## Sequencer

| state | entered | VCO and dividers | MMD reset released | vtune | PFD and pump |
|---|---|---|---|---|---|
| IDLE | reset, or enable cleared | off | no | held at vmid (lf_cal) | off |
| START | enable with bias_ok, for 16 cycles | on | no | vmid | off |
| SEARCH | start-up, restart, or word_load without hold bank | on | yes | vmid | off |
| CENTRE | a band step, or a search with hold bank set, for 256 cycles | on | yes | vmid | off |
| CLOSED | end of search or centring, or wake | on | yes | loop | on from the next falling edge |
| FAIL | the search misses, or a step is refused | on | yes | vmid | off |
| STANDBY_HOLD | standby from any running state, one cycle | on | yes | C1 held (lf_hold) | off |
| STANDBY | the cycle after | off | no | held | off |
| WAKE | standby released, for 16 cycles | on | no | held | off |

With hold bank set, a search is replaced by the manual bank and a centring of vtune, and word_load starts nothing. A word loaded in standby starts its search after wake. The bank code, the frequency word and the modulator state are kept through standby.

The modulator runs only in CLOSED, so it is frozen at standby entry and while a search runs. The PFD and pump are enabled at the falling edge that follows the rising edge that closes the loop, and disabled at the rising edge that opens it.

### Band step

In CLOSED, a comparator that stays set for 64 cycles steps the bank by one toward the channel (vt_low to the next higher code, which is a lower band) and centres vtune before closing again. A step is refused, and FAIL entered with cal_fail set, at either end of the bank or when the comparator is the opposite of the last step's. The comparators are counted only once the loop has been closed for 256 cycles, and that count restarts at word_load. A relock from vmid overshoots by about a quarter of its vtune step in the model, and without this wait a channel that two bands hold in a 10 MHz overlap was stepped into the other band and then refused (see the bench note).

### Wake

Wake enables the VCO and holds the MMD in reset for 16 cycles. While it is held, p carries the first division

    W = floor(N + Ioff x N / 16 + phase) - RELEASE_LATENCY

in input cycles, where N is the word and phase is seq's running sum of the modulus less N, kept through standby. The MMD is released at a rising edge, the pair closes at the same edge, and the PFD and pump follow at the next falling edge. The first fdiv edge then lands within one input period of the locked phase at tt and ff, and up to two input periods late at ss, where the MMD's release latency is 4 input cycles against the logic's 3. Row relock includes this landing error.

At each rising edge seq adds to phase the word that mash's falling-edge register took half a period before, read from the register's input (p_next), so the sum has a whole reference period. The offset Ioff x N / 16 and the sum are each registered once, so W follows the word by two cycles. phase stops when the loop opens and W is final one edge later, and p takes W again in every WAKE cycle.

## Bank search

cal searches the three bank bits by successive approximation with vtune at vmid and the modulus at 16, then compares the two codes on either side of the target and keeps the nearer. Each compare counts fdiv edges over 1024 cycles after 16 cycles of settling, so one count is 5 MHz at the output. A result more than 16 counts (80 MHz) from the target is a miss, and seq enters FAIL. cal_done clears when FAIL is entered.

The fdiv count is registered once more after its Gray decode in the reference domain. The search and the lock detector use only differences of the count, so the extra cycle cancels.

## Lock detector

lockdet counts only in CLOSED. lock sets after 128 cycles in a row with both window flags and both vtune comparators clear. The comparators are included so that a loop held past the window while seq waits to step is never reported as locked. lock clears, and the slip reference restarts, at standby entry, word_load, every search, every band step and wake.

Once locked, any of these clears lock and sets lost_lock, unless a commanded change is pending (word_load, restart, standby, a due band step, or enable cleared):

- the running ref count less the fdiv count moves more than one from its value at lock,
- a window flag is set for 4 cycles in a row,
- a 256-cycle fdiv count is more than 4 away from 256.

## Parameters

| module | parameter | value | meaning |
|---|---|---|---|
| driqo_logic, seq | RELEASE_LATENCY | 3 | input cycles from the MMD's release to its first fdiv edge beyond the presented word, as the mmd bench measures it at tt |
| driqo_logic, regs | ICP_DEFAULTS | 16'hA955 | Icp code 1 (150 uA) in bands 0 to 4 and code 2 (200 uA) in bands 5 to 7, from the qvco bench's gain at tt (Icp table defaults note) |
| seq | VCO_SETTLE_CYCLES, WAKE_CYCLES | 16, 16 | VCO start before the search, and before the release at wake |
| seq | STEP_CYCLES, CENTRE_CYCLES, LOOP_SETTLE_CYCLES | 64, 256, 256 | comparator run for a step, centring time, closed time before comparators count |
| cal | SETTLE_CYCLES, COUNT_CYCLES, REACH | 16, 1024, 16 | settling and count length of each compare, largest accepted miss in counts |
| lockdet | LOCK_CYCLES, OUT_OF_WINDOW_CYCLES, GROSS_CYCLES, GROSS_TOLERANCE | 128, 4, 256, 4 | lock and loss rules |

The loop model's design values (tests/cases/logic_analog.toml) release the MMD with a latency of 3, the value that the mmd bench measured at tt with the retiming pair on the input clock (mmd-release note). The logic bench builds the RTL with the model's value. The same bench measured 4 at ss and 2 at ff, because the CMOS delays of the release and of the fdiv path are part of the latency and spread by about 0.5 ns between those corners, so a wake at ss lands about one input cycle late and at ff one early. The relock bench releases its model MMD with the latency measured at its own corner and keeps this constant in the first word, so that landing error is part of its figure.

## Modulus word timing

mash places the word on p at the falling edge of the reference. In lock, with the table's pump codes and the qvco bench's gains, the fdiv edges lie 0.47 to 1.87 ns after the rising edge, so the word must be taken 0.87 to 1.47 ns ahead of fdiv to stay 1.5 ns from every change over 40 to 60% duty. The MMD's word register does this: it takes p two input cycles plus a measured delay ahead of each fdiv edge (mmd-word-timing note), and the logic bench checks the margin with that delay at ss and at ff. The logic's own delay from the falling edge to p must stay below about 0.32 ns at the slow corner (Icp table defaults note). The logic flow gives 1.5896 ns at the kit's slow Liberty and 0.7019 ns at its fast one (logic flow note), so this bound is not met yet.
