[IBIS Ver]     7.0
[File Name]    majolica_lock_rx.ibs
[File Rev]     0.1
[Source]       Transistor sweeps of the schematic in ngspice on the ASAP7
               predictive PDK (benches/ibis.py, make ibis), at tt, ss and ff.
               No figure comes from an extracted layout.
[Notes]        Written by views/ibis_gen.py from the runs of benches/ibis.py.
               Do not edit; run make ibis.

               C_comp is the susceptance of each pad over 2 pi f at
               4 GHz, the Nyquist frequency, with the pads driven
               differentially at their common mode. It holds the pad and
               ESD capacitance and the CTLE input. Over
               100 MHz to 4 GHz it lies within 1.8% of that value.

               The on-die termination is 2 x 50 ohm to a centre tap that
               is decoupled to ground and has no DC path. Its differential
               part is the Series model majolica_term between the pads.
               The centre tap's common-mode path (25 ohm and the tap
               capacitor) is not modelled, so the common mode of this model
               sees C_comp alone.

               No ESD diodes are drawn, so the clamp tables hold the CTLE
               input's gate leakage alone, at most 1.6 nA over the sweep.
               The die has no package model: R_pkg, L_pkg and C_pkg are 0.

| Columns: typ is tt, min is ss (slow, hot, low supply), max is ff
| (fast, cold, high supply). C_comp's min and max are its smallest
| and largest values over the three corners.
|
| Corner  vdd     temp   C_comp     R diff
| tt      0.7     25     208.21 fF  100.00 ohm
| ss      0.665   105    238.17 fF  115.00 ohm
| ff      0.735   0      177.65 fF  85.00 ohm
|
[Component]    majolica_lock_rx
[Manufacturer] majolica-lock
[Package]
| variable  typ   min   max
R_pkg       0     0     0
L_pkg       0nH   0nH   0nH
C_pkg       0pF   0pF   0pF
|
[Pin]  signal_name  model_name
padp   padp         majolica_rx
padn   padn         majolica_rx
vdd    vdd          POWER
vss    vss          GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
padp        padn     16mV   0ns         NA          NA
|
[Series Pin Mapping]  pin_2  model_name
padp                  padn   majolica_term
|
[Model]        majolica_rx
Model_type     Input
Polarity       Non-Inverting
Vinl = 0.442V
Vinh = 0.458V
| variable     typ          min          max
C_comp         208.214fF    177.653fF    238.171fF
|
[Temperature Range]  25           105          0
[Voltage Range]      0.7V         0.665V       0.735V
|
[GND Clamp]
| voltage  I(typ)       I(min)       I(max)
-0.75    -1.6973e-09  -2.3589e-09  -1.7775e-09
-0.725   -1.4674e-09  -2.0442e-09  -1.5332e-09
-0.7     -1.2695e-09  -1.7727e-09  -1.3233e-09
-0.675   -1.1010e-09  -1.5409e-09  -1.1450e-09
-0.65    -9.5556e-10  -1.3403e-09  -9.9147e-10
-0.625   -8.3125e-10  -1.1685e-09  -8.6057e-10
-0.6     -7.2358e-10  -1.0194e-09  -7.4744e-10
-0.575   -6.3024e-10  -8.9124e-10  -6.4958e-10
-0.55    -5.5020e-10  -7.7842e-10  -5.6589e-10
-0.525   -4.8137e-10  -6.8240e-10  -4.9407e-10
-0.5     -4.2139e-10  -5.9855e-10  -4.3163e-10
-0.475   -3.6964e-10  -5.2602e-10  -3.7788e-10
-0.45    -3.2440e-10  -4.6250e-10  -3.3101e-10
-0.425   -2.8525e-10  -4.0740e-10  -2.9053e-10
-0.4     -2.5094e-10  -3.5899e-10  -2.5513e-10
-0.375   -2.2115e-10  -3.1687e-10  -2.2446e-10
-0.35    -1.9496e-10  -2.7977e-10  -1.9756e-10
-0.325   -1.7216e-10  -2.4739e-10  -1.7419e-10
-0.3     -1.5206e-10  -2.1879e-10  -1.5363e-10
-0.275   -1.3450e-10  -1.9376e-10  -1.3572e-10
-0.25    -1.1899e-10  -1.7160e-10  -1.1991e-10
-0.225   -1.0540e-10  -1.5214e-10  -1.0611e-10
-0.2     -9.3363e-11  -1.3488e-10  -9.3895e-11
-0.175   -8.2793e-11  -1.1968e-10  -8.3196e-11
-0.15    -7.3408e-11  -1.0617e-10  -7.3712e-11
-0.125   -6.5148e-11  -9.4249e-11  -6.5382e-11
-0.1     -5.7799e-11  -8.3625e-11  -5.7984e-11
-0.075   -5.1318e-11  -7.4237e-11  -5.1471e-11
-0.05    -4.5543e-11  -6.5929e-11  -4.5677e-11
-0.025   -4.0443e-11  -5.8494e-11  -4.0569e-11
0        -3.5935e-11  -5.1832e-11  -3.6019e-11
0.025    -3.1904e-11  -4.5896e-11  -3.2037e-11
0.05     -2.8295e-11  -4.0522e-11  -2.8442e-11
0.075    -2.5070e-11  -3.5630e-11  -2.5241e-11
0.1      -2.2119e-11  -3.1057e-11  -2.2325e-11
0.125    -1.9352e-11  -2.6709e-11  -1.9598e-11
0.15     -1.6645e-11  -2.2515e-11  -1.6923e-11
0.175    -1.3959e-11  -1.8527e-11  -1.4249e-11
0.2      -1.1355e-11  -1.4819e-11  -1.1655e-11
0.225    -8.9215e-12  -1.1474e-11  -9.2733e-12
0.25     -6.6891e-12  -8.3932e-12  -7.1508e-12
0.275    -4.8001e-12  -5.6751e-12  -5.4095e-12
0.3      -3.2497e-12  -3.3607e-12  -4.0251e-12
0.325    -2.0359e-12  -1.4644e-12  -2.9697e-12
0.35     -1.0842e-12  8.3552e-14   -2.1313e-12
0.375    -3.4155e-13  1.3160e-12   -1.4911e-12
0.4      2.3064e-13   2.2941e-12   -9.6215e-13
0.425    6.8409e-13   3.0416e-12   -5.1898e-13
0.45     1.0571e-12   3.6309e-12   -1.3633e-13
0.475    1.3623e-12   4.0895e-12   1.9232e-13
0.5      1.6157e-12   4.4597e-12   4.7774e-13
0.525    1.8200e-12   4.7689e-12   7.2093e-13
0.55     1.9841e-12   5.0641e-12   9.2798e-13
0.575    2.1094e-12   5.4179e-12   1.0980e-12
0.6      2.2061e-12   5.9327e-12   1.2354e-12
0.625    2.2871e-12   6.8759e-12   1.3391e-12
0.65     2.3845e-12   8.7876e-12   1.4141e-12
0.675    2.5741e-12   1.1406e-11   1.4640e-12
0.7      3.1190e-12   1.4717e-11   1.5046e-12
0.725    4.1859e-12   1.8849e-11   1.5732e-12
0.75     5.6137e-12   2.3814e-11   1.7604e-12
|
[POWER Clamp]
| voltage  I(typ)       I(min)       I(max)
-0.75    8.4459e-10   1.7753e-09   5.8234e-10
-0.725   7.2064e-10   1.5097e-09   4.9901e-10
-0.7     6.1396e-10   1.2839e-09   4.2800e-10
-0.675   5.2221e-10   1.0896e-09   3.6668e-10
-0.65    4.4415e-10   9.2427e-10   3.1434e-10
-0.625   3.7767e-10   7.8187e-10   2.6907e-10
-0.6     3.2033e-10   6.6070e-10   2.3036e-10
-0.575   2.7147e-10   5.5517e-10   1.9684e-10
-0.55    2.2931e-10   4.6653e-10   1.6815e-10
-0.525   1.9338e-10   3.9022e-10   1.4327e-10
-0.5     1.6239e-10   3.2538e-10   1.2196e-10
-0.475   1.3600e-10   2.6966e-10   1.0348e-10
-0.45    1.1326e-10   2.2244e-10   8.7636e-11
-0.425   9.3943e-11   1.8199e-10   7.3894e-11
-0.4     7.7338e-11   1.4786e-10   6.2121e-11
-0.375   6.3277e-11   1.1879e-10   5.1918e-11
-0.35    5.1245e-11   9.4440e-11   4.3188e-11
-0.325   4.1117e-11   7.3876e-11   3.5637e-11
-0.3     3.2514e-11   5.6865e-11   2.9197e-11
-0.275   2.5345e-11   4.2703e-11   2.3648e-11
-0.25    1.9327e-11   3.1223e-11   1.8943e-11
-0.225   1.4396e-11   2.1900e-11   1.4916e-11
-0.2     1.0342e-11   1.4615e-11   1.1536e-11
-0.175   7.1191e-12   8.9747e-12   8.6796e-12
-0.15    4.5708e-12   4.8966e-12   6.3248e-12
-0.125   2.6674e-12   2.0859e-12   4.3807e-12
-0.1     1.2926e-12   4.8784e-13   2.8346e-12
-0.075   4.3104e-13   -1.1700e-13  1.6211e-12
-0.05    0.0000e+00   -9.3113e-14  7.4014e-13
-0.025   0.0000e+00   -9.6456e-14  1.3461e-13
0        0.0000e+00   -7.7724e-14  -2.3423e-14
|
[Algorithmic Model]
Executable Linux_gcc_64  majolica_lock_rx_x86_64.so  majolica_lock_rx.ami
[End Algorithmic Model]
|
[Model]        majolica_term
Model_type     Series
[Voltage Range]      0.7V         0.665V       0.735V
[R Series]           100          115          85
|
[End]
