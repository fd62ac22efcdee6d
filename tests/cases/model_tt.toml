# Typical corner on N = 17.25. Values under a comment that names a recorded run
# are read from that run. The channel, supply and loop values are design values.

[channel]
reference_mhz = 250.0
n_int = 17
frac = 16384
vdd = 0.7

# ring bench at tt, runs/blocks-tt/ring.txt (f_bB_vV)
[ring]
degree = 2
vctrl_v = [0.20, 0.30, 0.35, 0.40, 0.50]
band_ghz = [
    [2.82643, 3.11424, 3.27836, 3.45558, 3.82337],
    [3.31056, 3.63642, 3.81771, 4.01076, 4.40159],
    [3.74796, 4.10054, 4.29267, 4.49473, 4.89188],
    [4.14268, 4.51245, 4.70964, 4.91364, 5.30348],
    [4.49835, 4.87573, 5.07292, 5.27379, 5.64679],
    [4.81718, 5.19447, 5.38768, 5.58145, 5.93221],
    [5.10209, 5.47306, 5.65900, 5.84393, 6.17013],
    [5.35566, 5.71574, 5.89358, 6.06752, 6.36990],
]

# pump bench at tt, code 32 at 0.35 V, runs/blocks-tt/cp.txt
[pump]
code = 32
up_ua = 130.1
down_ua = 129.962

# pump offset bench at tt, code 14, runs/cp-offset-tt.txt
[pump.charge]
code = 14
error_ps = [-300, -250, -200, -150, -100, -50, 0, 50, 100, 150, 200, 250, 300]
charge_fc = [-17.3193, -14.4604, -11.591, -8.7221, -5.86237, -2.98884, -0.00544898,
             3.05792, 5.94292, 8.81634, 11.6711, 14.5287, 17.4004]

# lpf bench at tt, runs/blocks-tt/lpf.txt, r_ohm split in halves, switch is r_gear_ohm less one half
[filter]
r1_ohm = 749.875
r2_ohm = 749.875
c1_pf = 99.9725
c2_pf = 5.0123
switch_ohm = 18.46
res_scale = 1.0
cap_scale = 1.0

# hold bench at tt, runs/blocks-tt/hold.txt, 0.38 mV of droop in 100 us on 105 pF
[hold]
leakage_na = 0.401

# loop delay of the phase-margin budget, not a measured value
[loop]
delay_ns = 0.3
step_ps = 10.0
step_cycles = 40

# a divider whose first period after a release is the modulus presented then
[divider]
moduli = [14, 15, 16, 17, 18]
first_cycles = [14.0, 15.0, 16.0, 17.0, 18.0]
