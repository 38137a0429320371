# Replica ring against code at tt, typed in from doc/ring_sweep_tt.md (schematic, ngspice,
# replica configuration with fixed 10 fF and 4 fF clock loads). The logic bench starts its
# ring models from this curve.
codes = [384, 512, 640, 694, 695, 696, 697, 698, 768, 896, 1023]
frequencies_ghz = [2.5115, 3.1607, 3.7566, 3.9942, 3.9986, 4.0029, 4.0072, 4.0116, 4.3084, 4.8227, 5.3000]
