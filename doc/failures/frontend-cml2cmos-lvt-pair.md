# cml2cmos LVT input pair at a higher input common mode

Raising the CTLE output common mode from 0.43 V to 0.45 V at ss (load resistors from 333 ohm to 300 ohm) made the cml2cmos with an LVT input pair slower in the scratch transient: 36 ps against 32 ps, and 11.6 ps of single-ended spread against 7.8 ps. The low LVT gate-source voltage lifts the shared source, so the pair's drain-source voltage under the PMOS diode loads shrinks to about 0.14 V.

An RVT input pair sits about 70 mV lower at the source, which gave 30 ps and 7.3 ps at ss with the same load, and it is the pair that is used.
