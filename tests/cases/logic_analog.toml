# design values of the analog blocks at tt, 27 C and 1.2 V
# the tuning rows are straight lines at 290 MHz/V through the qvco bench's window ends (band 0 top, band 7 bottom),
# and the model bench replaces every value here with its own measurement at the corner

corner = "tt"
temperature = 27.0

[reference]
f_ref = 160e6
ref_duty = 0.5

[supply]
vdd = 1.2
vmid = 0.6

[filter]
r1 = 3670.0
c1 = 123e-12
c2 = 6.40e-12
r3 = 8790.0
c3 = 1.87e-12
c_varactor = 0.67e-12
cal_resistance = 500.0
keeper_conductance = 1e-5
c1_leakage = 1.25e-9

[comparators]
vt_low_trip = 0.35
vt_high_headroom = 0.35

[pump]
icp_codes = [100e-6, 150e-6, 200e-6, 250e-6]
ioff_fractions = [0.0, 0.0625, 0.125, 0.1875]
pump_levels = [0.35, 0.6, 0.85]
pump_up = [200e-6, 200e-6, 200e-6]
pump_down = [200e-6, 200e-6, 200e-6]
pump_offset = [37.5e-6, 37.5e-6, 37.5e-6]

[pfd]
pfd_reset = 0.443e-9
win_up_lead = 2.58e-9
win_dn_lead = 0.34e-9

[mmd]
mmd_delay = 43.2e-12
release_latency = 3

[tuning]
tuning_vtune = [0.35, 0.475, 0.6, 0.725, 0.85]
tuning_hz = [
  [5.4152e9, 5.4515e9, 5.4877e9, 5.5240e9, 5.5602e9],
  [5.3526e9, 5.3889e9, 5.4251e9, 5.4614e9, 5.4976e9],
  [5.2900e9, 5.3263e9, 5.3625e9, 5.3988e9, 5.4350e9],
  [5.2274e9, 5.2637e9, 5.2999e9, 5.3362e9, 5.3724e9],
  [5.1648e9, 5.2011e9, 5.2373e9, 5.2736e9, 5.3098e9],
  [5.1022e9, 5.1385e9, 5.1747e9, 5.2110e9, 5.2472e9],
  [5.0396e9, 5.0759e9, 5.1121e9, 5.1484e9, 5.1846e9],
  [4.9770e9, 5.0133e9, 5.0495e9, 5.0858e9, 5.1220e9],
]
