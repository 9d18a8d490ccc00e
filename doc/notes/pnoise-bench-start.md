# Phase noise bench start-up failures

## MMD ports

The first run at tt stopped in ngspice because the bench placed the MMD and its dummy with a fixed port list that predated the en port. Both dividers now take en from div_en. The bench builds the mmd, mmd_dummy and qvco instances from each subcircuit's port names, so a port added to any of them fails the bench with the name of the port instead of shifting the nets.

## Operating point at ss

At ss (105 C, 1.14 V) the first kicked transient stopped at its initial time point with "Timestep too small" on the bandgap transistor xbias.xq1 (run folder build/work/pnoise_ss1). The whole deck finds no bandgap state from zero at this corner, which the loop bench had already met. The bench now runs an operating point of the bias block alone, with 30 kOhm on each current output, and passes its inner nodes and vmid to every deck as a .nodeset. The next run at ss (build/work/pnoise_ss2) got through every deck of both bands.

## Time-out

The runs build/work/pnoise_tt4 and build/work/pnoise_ss4 were stopped by signoff after 40 minutes of wall time, the minutes of their bench definition, while in band 7. The host was shared with other runs (load near 15 on 8 cores), and a corner took about 42 minutes there. The bench definition proposed for the configuration gives 90 minutes.
