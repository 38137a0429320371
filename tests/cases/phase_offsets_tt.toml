# Vote offsets of the model's lane at tt. Generated, do not edit: rerun
#   python3 benches/phase_offsets.py --corner tt --folder build/phase_offsets/tt
# Run: block measurements on the schematic in ngspice at tt (cells of commit fa3003a,
# no offset seeds), the code from the logic's bring-up on the model's ring curve, and the
# lane's two bursts through model/link.py predict_lane. Each offset is the crossing of the
# sampler offset after a bit minus that bit's sampling edge plus the ck90 spacing, in ps, at
# the mid trim, and nan where the bits are equal.
# The spacing is 0.5 UI, the planned value, because the edge bench does not yet
# measure it on transistors.
# Counted boundaries: 39, balance at trim 19.46 on 0.6 ps a code.
#
corner = "tt"
code = 460
ui_ps = 125
spacing_ps = 62.500
sampler_offset_mv = 0.098

[[burst]]
bits = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0, 1]
offsets_ps = [-3.118, 8.648, 0.132, 8.176, 0.819, 7.570, 1.320, nan, nan, nan, nan, nan, nan, 4.804, -2.080, nan, nan, nan, nan, 4.940, nan, -4.765, nan, nan, nan, 0.162, -0.936, 7.371, 1.182, nan, nan, 4.455, nan, nan, nan, -3.802, nan, 0.377, 2.391, nan, nan, 3.047, -0.381, 6.529, nan, -0.655, nan, -1.232, nan, nan, -0.864, 1.697, 2.968, 5.522, 3.107, nan, 2.974, nan, nan, nan, nan, -0.363, 2.521, nan]
runs = [1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 4, 5, 6, 7, 1, 1, 2, 3, 4, 5, 1, 2, 1, 2, 3, 4, 1, 1, 1, 1, 2, 3, 1, 2, 3, 4, 1, 2, 1, 1, 2, 3, 1, 1, 1, 2, 1, 2, 1, 2, 3, 1, 1, 1, 1, 1, 2, 1, 2, 3, 4, 5, 1, 1]

[[burst]]
bits = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1]
offsets_ps = [-2.664, 8.270, 0.449, 7.926, 1.001, 7.445, 1.393, nan, nan, nan, nan, 4.615, nan, nan, -4.350, nan, nan, -0.246, -0.557, nan, 3.982, 1.304, nan, 4.075, nan, -1.619, 2.105, nan, -0.459, 1.401, 2.555, 5.726, nan, 0.321, 0.948, nan, nan, nan, 0.363, 1.974, nan, 1.001, nan, nan, -2.725, nan, -2.201, 1.111, 2.852, nan, 2.827, 2.515, 5.869, nan, nan, -0.088, 1.418, nan, nan, 0.272, nan, -2.003, nan, nan]
runs = [1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 4, 5, 1, 2, 3, 1, 2, 3, 1, 1, 2, 1, 1, 2, 1, 2, 1, 1, 2, 1, 1, 1, 1, 2, 1, 1, 2, 3, 4, 1, 1, 2, 1, 2, 3, 1, 2, 1, 1, 1, 2, 1, 1, 1, 2, 3, 1, 1, 2, 3, 1, 2, 1, 2]
