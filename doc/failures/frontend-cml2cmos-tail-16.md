# cml2cmos tail of 16 fins on the real DAC current

The 16-fin tail was sized for a DAC current of 60 to 200 uA, but the DAC carries only 11.3 to 13.5 uA at the 4 GHz codes (631 at ss, 695 at tt, 756 at ff). A 1:1 tail then gives the converter about 12 uA, far too little to slew its mirror nodes in a quarter UI.

Raising only the tail to 256 fins failed in the operating point of the scratch bench at tt (code 695, 0.6 V and 0.4 V on the inputs): the 8-fin PMOS diode loads needed 0.56 V of source-gate voltage for the whole 220 uA, so the on side fell to 0.14 V, below the pair's linear limit. The loads and PMOS mirrors were widened to 24 fins and the NMOS mirrors to 16 fins, which holds the on side at 0.28 V at tt and 0.24 V at ss and gives 13.4 ps of delay at tt.
