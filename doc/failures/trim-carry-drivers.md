# Phase trim steps too large at codes 8 and 16

In the first trim sweep at tt, ss and ff with 0.15 fF (`make trim-sweep`, schematic), every bit of the trim cell had a one-fin driver for its switch lines. The step from code 15 to 16 was 1.37, 1.34 and 1.36 ps against about 1.1 ps for its neighbours, and the step from 7 to 8 was about 0.1 ps too large as well. The units themselves are identical, but an idle unit's switch gates couple its drain to the bit's lines, and a line that sixteen units share on one fin moves with the output far more than the line of bit 0. The idle units of bit 4 then load the output less than those of bits 0 to 3, so turning bit 4 on and bits 0 to 3 off added more than one unit.

Each bit's drivers now have one fin for every unit the bit switches. In a run of codes 5 to 9 and 13 to 17 at tt the steps at 8 and 16 fell to 0.97 and 1.11 ps, in line with their neighbours. The faster lines disturb the trim cell's output more while the code changes (177 mV from its rail against 116 mV), still half the 0.35 V at which the next ring cell switches.
