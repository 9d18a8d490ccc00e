# Phase noise bench start-up failures

## MMD ports

The first run at tt stopped in ngspice because the bench placed the MMD and its dummy with a fixed port list that predated the en port. Both dividers now take en from div_en. The bench builds the mmd, mmd_dummy and qvco instances from each subcircuit's port names, so a port added to any of them fails the bench with the name of the port instead of shifting the nets.

## Operating point at ss

At ss (105 C, 1.14 V) the first kicked transient stopped at its initial time point with "Timestep too small" on the bandgap transistor xbias.xq1 (run folder build/work/pnoise_ss1). The whole deck finds no bandgap state from zero at this corner, which the loop bench had already met. The bench now runs an operating point of the bias block alone, with 30 kOhm on each current output, and passes its inner nodes and vmid to every deck as a .nodeset. The next run at ss (build/work/pnoise_ss2) got through every deck of both bands.

## Time-out

The runs build/work/pnoise_tt4 and build/work/pnoise_ss4 were stopped by signoff after 40 minutes of wall time, the minutes of their bench definition, while in band 7. The host was shared with other runs (load near 15 on 8 cores), and a corner took about 42 minutes there. The bench definition proposed for the configuration gives 90 minutes.

## Operating point at ss with the new QVCO and MMD

With the QVCO at m near 0.55 the low-frequency .noise deck at ss found no operating point (run folder build/work/pn_ss of the bench on the earlier MMD), and once the MMD's AND latches were balanced the free-running period deck of the same bench failed in the model bench at ss as well, "Timestep too small" at the initial time point on xbias.xq1 (build/work/model_ss, first run). The bias block's .nodeset was in both decks. The period deck's operating point alone, run by hand outside the bench with the same header and cells, went through dynamic gmin stepping, true gmin stepping and source stepping and failed all three with the 1 Tohm shunt on every node that every deck had, and finished in source stepping with a 1 Gohm shunt. Every deck of the bench now takes the 1 Gohm shunt, so that the transients and the .noise runs still share one operating point. Its current noise, 4.6 fA/rtHz at 105 C, is 36.8 dB under that of the largest resistor in the QVCO and the bias block (211 kOhm), and it draws at most about 1 nA from any node. With this shunt, `signoff sim signoff/driqo.toml pnoise --corner C -j 1 --out build/work/pn_C` on commit 6c3cfbf printed phase_noise as met at every corner: -113.76 dBc/Hz at tt, -112.36 at ss and -115.50 at ff, band 0 the worse band at each, 37.2 to 43.0 CPU minutes a corner. The model bench on the same commit (build/work/model_C) printed jitter 1.0864 ps at tt, 1.2143 at ss and 1.0142 at ff.
