# Replica ring against code at tt. Generated, do not edit: rerun
#   python3 benches/ring_curve.py --corner tt --folder /work/runs/repairs/ring_curve_tt
# Run: schematic in ngspice at tt, cells of commit fbbc302. The replica of
# cells/lane.spice runs in its lane loads (0.15 fF wires) on the bias block and the
# DAC at each code, and its frequency is the mean ck0 period after 0.4 ns of a 2.4 ns run,
# as in the lane bench's ring curve.
# 4 GHz is nearest code 460 (3.9990 GHz) on this curve, with 0.066% to the next code.
codes = [0, 128, 256, 384, 432, 446, 460, 474, 488, 512, 640, 768, 896, 1023]
frequencies_ghz = [2.90719, 3.18654, 3.48490, 3.80210, 3.92600, 3.96229, 3.99902, 4.03596, 4.07332, 4.13701, 4.48862, 4.85453, 5.23168, 5.61098]
