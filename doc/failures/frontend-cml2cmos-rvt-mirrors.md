# cml2cmos with RVT loads and mirrors

The first cml2cmos used RVT devices for the PMOS diode loads, the PMOS and NMOS mirrors and the output inverters. In the scratch front-end transient (PRBS7 through a lossy line scaled to 8 dB at 4 GHz, 200 uA of DAC current) at ss, the delay was 48 ps and the single-ended crossing spread at `out` was 24.5 ps, with 55 ps rising against 40 ps falling.

The RVT threshold leaves too little overdrive at 0.665 V and 105 C, so the mirror nodes moved slowly and the output inverters saw slow, asymmetric edges. LVT loads, mirrors and inverters brought ss to 32 ps with 7.8 ps of spread, and the later RVT input pair and 6:4 inverters brought it to 24 ps and 7.1 ps.
