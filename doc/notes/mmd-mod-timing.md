# MMD end-of-cycle and capture timing at ss

## What failed

Two timing faults showed up at ss and 2.95 GHz, one after the other, on the bench's word sequence 16, 13, 20, 15, 16, 17, 14, 19. Both came out as 16, 13, 20, 14, 16, 16, 14, 18, so every odd modulus after the first lost its extra input cycle and the first cell did not swallow.

In the first case the first cell's mod was a CMOS AND of the converted second-cell output and the third cell's end-of-cycle signal, which itself went through the fourth cell's q3 latch. Probing the run showed this mod settling about 20 ps after the first cell's q3 latch had closed, because its path through the second cell, the converter and the gates took about 0.65 ns at ss.

In the second case that path was already short, and the probe showed the capture register instead. p0 changed 1.47 ns after the input edge that starts fdiv, which is 4.3 input periods, while the first cell reads p0 4.5 periods after that edge less its setup time. fdiv came from a buffered copy of the mod signal, and the capture register was clocked from the fdiv pin.

## Fix

The mod signals are taken before the latches that would delay them. The end-of-cycle condition is q2 of the third cell AND q2 of the fourth cell (mod3), and the fourth cell's hold forces its q2 high, so mod3 also covers the bypassed case. mod3 drives the third and second cells, and the first cell gets mod3 AND q2 of the second cell from a CML gate. A zero-delay model of the latch chain gave the right modulus for every ordered pair of words from 8 to 31 with this logic.

fdiv has a NAND gate of its own on the same two latch outputs, and the capture register is clocked from the fdiv buffer's input. With this, the short sequence above divided correctly at ss, tt and ff.

## q4 of the first cell

Adding 5 fF wire estimates on the reset, ck3 and mod3 nets broke the same sequence at ss again (16, 15, ... instead of 16, 13, ...). The probe showed the first cell's q4 crossing zero 40 ps after its latch had closed, so q1 switched only halfway, q2 of the first cell sat near balance for about 0.3 ns and the second cell took a runt clock. q4 swings 0.55 V into the lower switch of the q1 latch and was the slowest node of the cell.

The first cell's q4 latch now runs at 240 uA with the same swing, and the lower switch of every AND latch is twice the data width instead of three times, which lightens q4. With this the short sequence passes at ss at 2.95 and 3.1 GHz. At 3.25 GHz it fails once (13 read as 12 right after reset), so the ss margin in input frequency lies between 5 and 10%. In the final netlist the ss probe shows p0 settling 0.29 ns before the first cell closes on it.
