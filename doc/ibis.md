# IBIS receiver model

The lane's differential input is described for board and module simulation by `views/majolica_lock_rx.ibs`. Each pad (`padp`, `padn`) uses the receiver model `majolica_rx`, which holds the pad's die capacitance, its clamp tables and the IBIS-AMI link to the equalizer and clock recovery. The on-die termination is a Series model, `majolica_term`, placed between the two pads. Every number in the file comes from transistor sweeps of the schematic in ngspice at tt, ss and ff. No figure comes from an extracted layout.

The file is written by `views/ibis_gen.py` from the runs of `benches/ibis.py`. You regenerate it, and its record `views/majolica_lock_rx.toml`, with `make ibis`. The whole run takes about 4 CPU seconds.

## Contents

| Keyword | Content |
|---|---|
| `[Component] majolica_lock_rx` | Bare die. R_pkg, L_pkg and C_pkg are 0 |
| `[Pin]` | `padp` and `padn` on `majolica_rx`, `vdd` (POWER) and `vss` (GND) |
| `[Diff Pin]` | `padp` with `padn` as its inverting pin, vdiff 16 mV, no delay |
| `[Series Pin Mapping]` | `majolica_term` from `padp` to `padn` |
| `[Model] majolica_rx` | Input, C_comp, Vinl and Vinh, `[Temperature Range]`, `[Voltage Range]`, `[GND Clamp]`, `[POWER Clamp]`, `[Algorithmic Model]` |
| `[Model] majolica_term` | Series, `[R Series]` |

The `[Algorithmic Model]` names `majolica_lock_rx_x86_64.so` and `majolica_lock_rx.ami` without a folder, so both files must be placed beside the `.ibs`. They are built by `make ami` and are not committed.

## Corners and columns

The typ column holds tt, the min column ss (105 °C, 0.665 V) and the max column ff (0 °C, 0.735 V), because min and max hold the weak and strong conditions of a CMOS buffer. C_comp is the exception, and its min and max hold the smallest and largest of the three corners (IBIS Quality Specification Version 3.0, section 5.1.1). Note that `[R Series]` follows the general rule, so its min column (115 ohm at ss) is larger than its max column (85 ohm at ff).

## How the figures are taken

The bench places the pad and ESD load, the centre-tapped termination and both CTLE stages as in the lane, at boost code 0 (the 8 dB host channel's). The stages are biased from the bias block with 320 µA of reference current, stage 1 drives stage 2, and stage 2 drives both samplers (one evaluating, one in reset) and the cml2cmos. The pads sit at the lane's common mode of vdd − 0.25 V.

C_comp is the susceptance of each pad over 2πf at 4 GHz, the Nyquist frequency of 8 Gb/s NRZ, with the two pads driven in antiphase. In that mode the centre tap is a virtual ground, so the termination adds only a real part. C_comp therefore holds the 200 fF of pad and ESD capacitance (scaled by the corner) and the CTLE's input, Miller part included. From 100 MHz to 4 GHz it stays within 1.8% of the 4 GHz value.

The clamp tables come from one DC sweep of both pads together, from −0.75 V to 1.5 V in 10 mV steps. Both pads are at the same voltage, so no current crosses the termination and each pad's current is its own. The `[GND Clamp]` holds pad voltages from −0.75 V to 0.75 V. The `[POWER Clamp]` holds vdd − pad voltage from −0.75 V to 0 V, less the GND clamp at the same pad voltage, because a simulator adds the two clamps and extends the GND clamp along the line through its last two rows. With rows every 25 mV, the GND clamp covers −vdd to vdd and the POWER clamp −vdd to 0 of the highest supply, the ranges that sections 5.3.4 and 5.3.5 of the same specification ask for at least.

The termination comes from a DC sweep of `padp` over ±0.25 V about `padn`, which is held at the common mode. The resistance is the slope of a straight-line fit.

## Results

All figures are from `make ibis` on the two-stage front end of d8b6662, with stage 2's middle resistor shorted at code 0 (schematic in ngspice, ASAP7 predictive PDK). The run took 4.1 CPU seconds. With the single stage that came before, C_comp was 208.2, 238.1 and 177.7 fF, so stage 2 behind stage 1 moved it by less than 0.1 fF.

| Figure | tt | ss | ff |
|---|---|---|---|
| C_comp at 4 GHz, each pad | 208.2 fF | 238.2 fF | 177.7 fF |
| C_comp from 100 MHz to 4 GHz | 204.6 to 208.2 fF | 234.7 to 238.2 fF | 174.8 to 177.7 fF |
| Differential resistance, DC | 100.0 ohm | 115.0 ohm | 85.0 ohm |
| Largest departure from the straight line, share of the current span | 9e-10 | 1.4e-9 | 6e-10 |
| Real part of each pad's impedance at 4 GHz, differential drive | 50.2 ohm | 57.7 ohm | 42.6 ohm |
| Common-mode impedance of both pads, 100 MHz | 662 ohm | 576 ohm | 778 ohm |
| Common-mode impedance of both pads, 4 GHz | 26.0 ohm | 26.9 ohm | 26.0 ohm |
| Differential gain of both CTLE stages at 100 MHz, code 0 | 0.879 | 0.938 | 0.827 |
| Largest pad current, pad from 0 V to vdd | 36 pA | 52 pA | 36 pA |
| Largest pad current, pad from −vdd to 2·vdd | 1.27 nA | 1.42 nA | 1.58 nA |

No ESD diodes are drawn, so the clamp tables hold nothing but the gate leakage of the CTLE input pair. The currents are true results of the device models, and they stay far below the 1 µA of leakage that section 5.3.10 of the same specification allows in the operating range.

## Thresholds

The samplers decide on the sign of the CTLE output, so the receiver's threshold is 0 V differential plus the sampler's offset. The worst sampler offset over 16 mismatch seeds at tt, ss and ff is 12.9 mV at the sampler inputs (`ring_mismatch` bench at ff in the CI run of b500243, schematic). Referred to the pads by the lowest gain of the two CTLE stages at 100 MHz (0.827 at ff), it becomes 15.6 mV, which is rounded up to a vdiff of 16 mV. Vinl and Vinh are 0.442 V and 0.458 V, the typical pad common mode of 0.45 V less and plus half of vdiff. A simulator that honours `[Diff Pin]` uses vdiff in their place.

## Loading the model

You can read the file with pyibis-ami's IBIS parser:

```python
from pyibisami.ibis.file import IBISModel

view = IBISModel("views/majolica_lock_rx.ibs")
receiver = view.get_model("majolica_rx")
print(receiver.ccomp, view.dll_path, view.ami_path)
```

The parser (pyibis-ami 10.1.0) needs neither the `.so` nor the `.ami` to read the file. It does need `[Manufacturer]` and `[Package]` in the component and a `[Voltage Range]` in the Series model, which is why `majolica_term` carries one. It skips `[Diff Pin]`, `[Series Pin Mapping]` and `[R Series]`, so the receiver impedance that it derives from the clamps is about 2 Mohm. You must set the 100 ohm differential termination yourself in a flow built on that parser. `tests/test_ibis.py` reads these three keywords itself.

## Limitations

The centre tap's common-mode path is not in the view. It is 25 ohm in series with the 2 pF tap capacitor, so the common-mode impedance falls from 662 ohm at 100 MHz to 26 ohm at 4 GHz (tt). In the view the common mode sees C_comp alone, so a simulation with this file finds a higher common-mode impedance than the die has. At 4 GHz and tt the two pads' C_comp alone give 96 ohm against the die's 26 ohm.

The die has no package or bump model, and the clamp tables will change once ESD diodes are drawn.
