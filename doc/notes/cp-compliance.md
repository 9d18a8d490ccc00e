# Pump currents over the compliance range

The pump sources from a thin-oxide PMOS and sinks into a thick-oxide NMOS (sg13_hv_nmos, 2 um long). A replica branch, one eighth of the pump, sits at the output voltage, and a slow amplifier sets the PMOS gate so that the replica source and sink carry the same current. The up current then follows the down current at any output voltage, and the magnitude is set by the sink alone.

## Sink device

The first choice was a thin-oxide NMOS sink. A dc sweep of a 1:10 mirror (1 um diode, 10 um output, 1 uA/um) showed its current rising by 14% at l=4u and by 33% at l=1u when the drain moved from 0.25 V to 0.85 V at tt. A thick-oxide NMOS at l=2u and 1 uA/um changed by 5% over the same sweep at tt and ss, and a thin-oxide PMOS at l=2u by 4% at tt. The sink is therefore a thick-oxide device, and the remaining slope is taken out of the up to down match by the replica loop.

## Headroom at the top of the range

With a 240 um source and 10 um steering switches, the cp bench at ss with icp code 3 (250 uA) gave a 2.7% up to down mismatch at 0.84 V. The switch dropped 100 mV, so the source had less than 0.2 V, and the replica amplifier could not pull the source gate below 0.54 V at that input level. The source was widened to 360 um (0.7 uA/um at 250 uA) and the PMOS switches to 20 um. A dc sweep at ss and code 3 then gave 0.7% at 0.85 V. The thin-oxide NMOS switches were widened from 5 um to 10 um for the same reason at the bottom of the range, which cut their drop at 0.3 V, ss and code 3 from 77 mV to 41 mV.

## Results

cp bench, icp code 2, ioff code 3, output forced from 0.3 V to vdd - 0.3 V.

| corner | Iup at 0.6 V | Idn at 0.6 V | Ioff | worst mismatch | Iup spread | Idn spread | net charge a cycle |
|---|---|---|---|---|---|---|---|
| tt | 202.5 uA | 202.6 uA | 37.6 uA | 0.23% | 2.5% | 2.9% | 1.5 fC |
| ss | 194.2 uA | 194.4 uA | 35.8 uA | 0.17% | 2.4% | 2.7% | 2.9 fC |
| ff | 213.5 uA | 213.5 uA | 39.8 uA | 0.94% | 2.5% | 3.5% | -0.2 fC |

The spread is the range of each current over the compliance range. The net charge is the mean over 20 cycles of 1.17 ns up pulses followed by a 0.45 ns reset overlap into the filter at 0.6 V, where an ideal pump gives zero. 1 fC is 5 ps of static phase offset at 200 uA.
