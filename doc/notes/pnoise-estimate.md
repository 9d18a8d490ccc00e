# QVCO phase noise estimate

The pnoise testbench (benches/pnoise.py, which writes and runs the decks, with the impulse sensitivity and noise arithmetic in lib/pnoise.py) gives the QVCO's phase noise at 1 MHz offset in bands 0 and 7 at each corner and prints the worse band as pn_1mhz_dbc. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate from simulated sensitivities and device noise. The method is that of "A General Theory of Phase Noise in Electrical Oscillators" (A. Hajimiri and T. H. Lee, IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998), with the low-frequency bias nodes added as frequency modulation.

The QVCO runs with its real neighbours: the bias block, both div2 copies, each into mmd_dummy (the MMD's clock input, first cell and level shift, which is all of the MMD that loads a divider, as in the qvco bench), both lobuf into mixer-sized loads, and the drawn filter in cal, which holds vtune at vmid. Controls come through kit buffers. Every instance of a block of our own is built from its subcircuit's port names. At every corner the bias block's operating point is solved alone first and given to the other decks as a .nodeset, because the whole deck finds no bandgap state from zero at ss.

## Impulse sensitivity

A free-running transient of 28 nominal cycles, the same deck without kicks, first gives the period over its last four cycles, just after the point where the first kick will fall. The kicks are placed by that period, because a band can run several percent from its nominal frequency (5.4 GHz less 60 MHz a band), and then a group's golden-ratio steps no longer spread over the cycle.

One transient carries 43 charge kicks, 10 cycles apart, each at a new point of the cycle (golden-ratio steps) and each of the opposite sign to the one before, so that no net charge builds up on vtune and the varactor wells. A second transient repeats them with every sign reversed, and half the difference of matching zero crossings gives the phase shift. The shift is taken on the mean phase of the I and Q cores, because the two cores pull back to quadrature after a kick and only their common phase keeps it. That common phase itself keeps moving for about 12 cycles after a kick at ss, so each shift is read from the crossings from 7 cycles after it to a third of a cycle before the next kick (note Phase noise kick spacing). Each node's shifts are fitted with a Fourier series to the fourth harmonic, because the tail node moves at twice the carrier and its sensitivity carries a fourth harmonic.

The free-running run must show a settled swing over its last 12 cycles (at least 0.4 V and changing by under 2%), or it is rerun with twice the settling length, up to 200 cycles, and the kicks start after the length that settled. Each kicked run must hold the same rule across its kicks, or the bench fails.

| kick node | charge | fitted kicks | check kicks at twice the charge |
|---|---|---|---|
| ip (tank) | 20 fC | 12 | 3 |
| xvco.xcorei.tail | 10 fC | 12 | 3 |
| xvco.xcorei.gcp (coupling gate) | 2 fC | 10 | 3 |

A group's fit is refused, and the bench fails with no figure, when its fitted kicks leave more than a quarter of the cycle uncovered, or when the check kicks' gain against the fit, by least squares, is more than 0.25 from one. Because the shift is half the difference of the two signs, even orders of the response cancel, and the leading error of a response a1 q + a3 q^3 is a3 q^2. Kicks of twice the charge then show a gain of 1 + 3 a3 q^2 / a1, so the bound keeps the fitted sensitivity within about 8%. The method's own scatter moves the gain by up to 0.14 at ff, which sets the bound. The gap, the gain, the check kicks' scatter about the scaled fit and the fit's residual of each group are printed. The check kicks come after all fitted kicks, and take the golden-ratio steps that follow the fitted kicks' own. The failure that led to these checks is in the note Phase noise kick placement.

The time step is the period over 50 with trap.

## Device noise

Each transistor and rppd of qvco_core with a channel between two different nodes is held at its terminal voltages from 16 points of one cycle before the first kick, and .noise gives its noise current (flicker included) at each point. These decks use the Sparse solver, because KLU gives wrong .noise results. The white noise near each harmonic enters through the whole ISF and the noise near the carrier through its mean. Both cores are counted by symmetry and repeated instances by their count. The coil's series resistance is added as tank loss. The varactor feeds (xrvp, xrvn) act through the ISF at the carrier's harmonics only, since their low-frequency noise is counted with the varactor bias below.

## Low-frequency nodes

A node that moves the frequency directly is probed after the kicks, one family every 14 cycles, with a current of one sign for 5 cycles and of the other for 5, so that no charge is left on the slow nodes. Each family's sensitivity K is fitted over its own window, with a line of the window's own and a term in the voltage itself for the charge that the probe couples into the tank. The family's voltage change is summed over both cores' nodes, because a probe also moves the levels that both cores share (the bank off lines and vbank_off most of all). vtune and the varactor wells are tied by the varactors, so each of their two K also acts in the other's window. A family whose standard error is more than a quarter of its K and more than 1 MHz/V fails the testbench. The probes, the fit, the check and the failure that led to them are in the note Phase noise low-frequency sensitivities.

| family | nodes in each core | probe on the I core |
|---|---|---|
| vtune | vtune (shared) | 10 uA |
| tail_gate | tg1, tg2 | 10 uA |
| bank0, bank1, bank2 | x0 and y0, x1 and y1, x2 and y2 | 40 uA |
| varactor_bias | vvarp, vvarn | 20 uA |

A chain of controlled sources then sums K times each node over both cores, and one .noise at the whole deck's operating point gives the frequency noise S_f of that sum with every correlation kept. The phase noise is S_f / (2 fm^2). The nodes vvar, vvar_ref, vbtail, vbtail_f, off0 to off2 and vbank_off reach the frequency only through these nodes, so their noise is already in the nodes' .noise. Adding them again with their own sensitivity would count them twice. ngspice's noise summary names the device behind each part of S_f at 1 MHz, and the testbench prints the eight largest.

## What the row counts

pn_1mhz_dbc is the sum of the groups below, taken in the worse band. The vtune group is printed apart as pn_vtune_filter_dbc, because vtune's noise in this testbench comes from the filter in cal and the vmid divider of the bias block. In the loop it is the filter's noise, which the model counts in the jitter row. pn_with_vtune_1mhz_dbc adds it to the row's sum.

| group | source | in pn_1mhz_dbc |
|---|---|---|
| tank | coil series resistance | yes |
| pairs | PMOS and NMOS cross-coupled pairs | yes |
| coupling | coupling pair and its series resistors | yes |
| tails | tail transistors | yes |
| varactors | varactor feeds at the carrier's harmonics | yes |
| tail_bias | tg1 and tg2, with vbtail_f, its filter, the diode and the bias block | yes |
| varactor_bias | vvarp and vvarn, with vvar, vvar_ref and their divider | yes |
| bank_ends | bank switch ends, with the off-level inverters, vbank_off and its divider | yes |
| vtune_filter | vtune with the filter in cal and vmid | no, printed as pn_vtune_filter_dbc |

Not counted: the bank switches' channel noise near the carrier (the switch ends are not tank nodes in the ISF mapping), the foot switches under the tails, the dividers' and buffers' own noise fed back into the tank, and the supply, which is ideal. Each is expected to be small against the groups above, but none was simulated.

## Figures

| figure | meaning |
|---|---|
| pn_1mhz_dbc | worse band's sum of every group but vtune, dBc/Hz at 1 MHz |
| pn_vtune_filter_dbc | worse band's vtune group |
| pn_with_vtune_1mhz_dbc | worse band's sum with vtune |
| bandN_GROUP_1mhz_dbc | each group in band N |
| bandN_k_FAMILY_mhz_per_v, bandN_k_FAMILY_error_mhz_per_v | sensitivity of one node of the family and its standard error from the fit, scaled for the residual's correlation |
| bandN_probe_residual_mrad | rms residual of the probe fit |
| bandN_lf_device_PATH_1mhz_dbc | largest devices behind the low-frequency nodes other than vtune |
| bandN_vtune_device_PATH_1mhz_dbc | largest devices behind vtune |
| bandN_gamma_rms_NODE, bandN_gamma_dc_NODE | ISF of each kick node, normalised to q_max |
| bandN_isf_gap_NODE_cycles, bandN_isf_gain_error_NODE, bandN_isf_check_scatter_NODE, bandN_isf_residual_NODE | largest uncovered part of the cycle, the check kicks' gain against the fit less one, their rms scatter about the scaled fit as a share of the rms sensitivity, and the fit's rms residual (normalised to q_max) |
| bandN_settle_cycles | settling length before the first kick, in nominal cycles |
| bandN_kick_swing_v, bandN_kick_swing_change_percent | smaller swing of the two kicked runs across the kicks (V, half the differential peak-to-peak) and its larger change |
| cpu_minutes | ngspice CPU time of the corner |

The spectra of every group from 10 kHz to 20 MHz are written to pnoise_spectrum.csv in the run folder. `python3 benches/pnoise.py --plot CSV... --run RUN` draws the worst corner and band of the given tables into doc/plots/phase_noise.png, with RUN in its title. The committed plot is drawn from the tables at tt, ss and ff of the CI run of 6c3cfbf and shows ss, band 0.

## Results

All runs below are on ip/qvco.sp with md5 sum f3b5df58 (tail bias filtered through xrtf and xctf). Only ss2 ran to its end. The 40 minute time-out of the bench definition stopped ss4 in band 7's device noise and tt4 in band 7's second transient, and their band 0 figures were read from the decks that had finished, by the same analysis code, without new simulation. ff was not run.

| run | testbench | corner | band | pn, vtune apart | vtune filter | largest groups |
|---|---|---|---|---|---|---|
| build/work/pnoise_ss2 | probes 8 cycles apart, I core's nodes alone in the fit | ss | 0 | -105.5 | -106.9 | bank ends -106.9, varactor bias -113.3 |
| build/work/pnoise_ss2 | as above | ss | 7 | -115.1 | -108.4 | pairs -122.5, coupling -122.5, varactor bias -121.8 |
| build/work/pnoise_ss4 | final | ss | 0 | -106.8 | -106.1 | bank ends -108.3, varactor bias -114.6 |
| build/work/pnoise_tt4 | final | tt | 0 | -113.3 | -108.5 | bank ends -118.4, varactor bias -118.7, pairs -122.6 |

Figures are in dBc/Hz at 1 MHz. These runs predate the measured period and the checks of the kicks. The row was missed at ss on this design, and the runs toward it, the cause and the fix are in the note Phase noise row at ss. Runs of the present testbench are in the note Phase noise kick placement, Runs. doc/plots/phase_noise.png showed tt4's band 0 by group until it was redrawn from a later run (see above).

ss2 took 24.3 CPU minutes of ngspice for the corner, on a shared host where it took 42 minutes of wall time. The final testbench runs 254 cycles a transient against 226 in ss2, so about 27 CPU minutes are expected. The bench definition needs 90 minutes, not 40, to finish on such a host.

## Model interface

The model bench imports `vco_phase_noise(corner, band, vtune=None, folder=None, with_vtune=False)` from benches/pnoise.py, which runs the same decks with the same checks, so a refused fit fails the model bench too. It returns the offsets (Hz) and a dictionary of dBc/Hz arrays by group. corner is a `lib.spice.Corner` whose netlist holds every cell of this testbench. vtune None leaves the filter in cal at vmid, and a value holds the filter's cal input at that level. The groups add up to pn_1mhz_dbc's sum. The vtune group is left out unless with_vtune is set, because a loop model that adds the filter's own noise would count it twice.

## Accuracy

The sensitivities of the low-frequency nodes depend on how the fit counts the responses that a probe drives through the oscillation, such as the shift of the varactor wells' mean when the tail current moves the swing. The testbench counts them with the probed family, and counting them with the nodes that they move instead changes the tail gate's K by a factor of about four and the bank ends' by about 60% (note Phase noise low-frequency sensitivities, Probe runs at ss). The standard errors cover the misfit of the chosen model but not that choice. Until commit e07c36a the probes were steps that stayed on and fast charges, fitted with one set of K, and the bank ends came out with both signs (1.6, -5.6 and 18.5 MHz/V at tt in build/work/pnoise_tt4, and -60.8, 36.2 and 56.9 MHz/V at ss in build/work/pnoise_ss).

## Divider loads

Until commit 2240aae the I divider drove the whole MMD in every deck of this testbench. Only the MMD's clock input, first cell and level shift load the divider, and mmd_dummy holds exactly those, so both copies now drive an mmd_dummy, as in the qvco bench. The MMD's 715 transistors had set the cost of the kicked transients: at tt the first one took 3.0 minutes with mmd_dummy on both copies and 8.2 minutes with the MMD, both started at the same moment on the same host.

| run | divider netlist | loads | pn_1mhz_dbc at tt | band 0 | band 7 | CPU (min) |
|---|---|---|---|---|---|---|
| CI run of b23caa4 | Magic's extraction | MMD on I, mmd_dummy on Q | -113.75 | -113.75 | -115.84 | 57.4 on a loaded host |
| build/work/pn_dummy_tt, commit 2240aae | stripes merged as the schematic's devices | mmd_dummy on both | -113.74 | -113.74 | -115.83 | 13.6 |

The paired run with the MMD on the merged netlist (a scratch copy of the commit before) was stopped in band 0 when the CI run began, so the 0.01 dB above holds both changes together.
