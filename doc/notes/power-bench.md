# Power bench

The power bench (benches/power.py) runs the whole transistor deck of the loop bench in lock and gives every block its own supply source, so each block's power is the mean current of its source times vdd. It reuses the loop bench's decks. The oscillator fit run comes first and gives the lock point, the MMD's release count and its delay at the corner, and the locked deck is then started from that preset with no phase step.

The deck holds the QVCO with its coils, both div2 copies, both lobuf buffers with their mixer loads, the MMD, mmd_dummy, the PFD, the pump, the filter, the bias block and the kit buffers that carry the logic's outputs (controls, modulus word and the logic's reference clock). The mixer loads, the reference source and the control sources stay on a separate supply and are not counted.

## Window

The power is averaged over four reference cycles, from 0.5 ns before the second reference edge after the PFD and pump are enabled. The run ends 0.2 ns after the window, about 46 ns in all. Every reference edge in the window must be followed by an fdiv edge within 0.8 ns of the locked 1.17 ns lag, or the bench fails, because a deck out of lock would be measured with the wrong pump activity.

| figure | meaning |
|---|---|
| total_mw | sum of every block below |
| qvco_mw, div2_i_mw, div2_q_mw, lobuf_i_mw, lobuf_q_mw | oscillator, dividers and buffers |
| mmd_mw, mmd_dummy_mw, pfd_mw, cp_mw, lf_mw, bias_mw | the rest of the analog blocks |
| logic_buffers_mw | kit buffers that drive the analog blocks from the logic |
| lock_lag_max_ns | largest fdiv lag in the window |

Note that the bias block's figure includes the reference currents that it sources into the other blocks. The logic itself runs in Icarus through d_cosim and draws no supply current in the deck, so the logic's own power is not in the total.

## Results

Power bench at tt (`signoff sim build/cfg/loop.toml power --corner tt`, run folder build/work/loop_power_tt), on the schematics as they stood when that run started (its cells.spice), which hold a later revision of ip/qvco.sp than the loop runs at tt and ss. The fit put the channel in bank 4 at 0.7025 V with 242.6 MHz/V. Every fdiv lag in the window lay within the lock tolerance, the largest being 0.749 ns.

| block | mW | budget in the plan (mW) |
|---|---|---|
| qvco | 8.760 | 7.5 to 15 |
| div2 I | 2.434 | 3.6 |
| div2 Q | 2.434 | 3.6 |
| lobuf I | 4.141 | 5 |
| lobuf Q | 4.141 | 5 |
| mmd | 2.892 | 3 |
| mmd_dummy | 1.263 | |
| pfd | 0.132 | 1.5 with pump and bias |
| cp | 0.450 | |
| lf | 0.055 | |
| bias | 0.275 | |
| logic buffers | 0.008 | 2 for the logic |
| total | 26.984 | 90 (specification) |

The row power (at most 90 mW at typical) is met with 63 mW to spare. The run took 168 CPU s for the fit and 659 CPU s for the 46 ns of whole deck, about 14 CPU minutes with the operating point of the bias block, which is 14.3 CPU s a nanosecond.
