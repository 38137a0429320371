# cml2cmos tail of 32 fins on 8-fin loads

A 32-fin tail (twice the vbn master) was tried to cut the cml2cmos delay when the DAC current was still taken as 60 to 200 uA. At tt the delay fell only from 23 ps to 22 ps, but at ss, with 200 uA of DAC current and the CTLE output common mode at 0.43 V, the tail current of about 400 uA pulled the 8-fin PMOS diode nodes down until the input pair left saturation. The scratch transient showed 42 ps of delay and 45.6 ps of single-ended crossing spread.

The cause was the load size, not the tail ratio. With the real DAC current of about 12 uA the tail is now 256 fins (about 200 uA) on 24-fin loads, as described in the note on the 16-fin tail.
