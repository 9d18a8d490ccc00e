# MMD bench on div2 and the bias block

The mmd bench now drives the MMD from div2 on a driven tank and takes every bias from the bias block. Three faults of the bench itself were met while it was brought up. None of them changed the MMD.

| attempt | what failed | cause | fix |
|---|---|---|---|
| 1 | short run at tt (walk of 15 and 16, first moduli 13 and 31): the first division after enable lasted 41 input cycles instead of 19 | release 9.5 ns after en, before the tail bias had settled (mmd-standby note) | release about 50 ns after en |
| 2 | the standby deck stopped with an unknown subcircuit mmd_dummy | the bench's cell list held only mmd, div2, bias and coil, and signoff writes only the listed cells into the netlist | mmd_dummy added to the cell list |
| 3 | short run at ss: the walk ended one fdiv edge short | the schedule left no room for the first division from release (16 + K) once the spare cycles were cut from 40 to 10 | the schedule adds the first word and four cycles of latency |

The time step is a twentieth of the tank period (8.5 ps), the spare cycles after the walk are 4, and each release case holds reset for 1.5 ns and reasserts it 1 ns after its second division. The modulus word reaches the MMD through five sg13g2_buf_1, with the same output stage as sg13g2_mux2_1 (1.12 um PMOS, 0.74 um NMOS), fed by a DAC bridge from a digital select between the walk's state machine and the release cases' words. The bench's CPU time and what sets it are given in the MMD bench time note.
