# Vote offsets of the model's lane at tt. Generated, do not edit: rerun
#   python3 benches/phase_offsets.py --corner tt --folder build/phase_offsets/tt
# Run: block measurements on the schematic in ngspice at tt (cells of commit c610831,
# no offset seeds), the code from the logic's bring-up on the model's ring curve, and the
# lane's two bursts through model/link.py predict_lane. Each offset is the crossing of the
# sampler offset after a bit minus that bit's sampling edge plus the ck90 spacing, in ps, at
# the mid trim, and nan where the bits are equal.
# The spacing is 0.5013 UI, from the block measurements' clock-path run.
# The trim table is the block measurements' (codes 0, 16 and 31 on transistors and the parabola
# through them), in ps against code 16.
# Counted boundaries: 39, balance at trim 16.43 on that table.
#
corner = "tt"
code = 462
ui_ps = 125
spacing_ps = 62.661
sampler_offset_mv = 0.098
trim_delays_ps = [-14.5038, -13.7215, -12.9227, -12.1073, -11.2754, -10.4269, -9.5618, -8.6802, -7.7820, -6.8672, -5.9359, -4.9880, -4.0235, -3.0425, -2.0449, -1.0307, 0.0000, 1.0473, 2.1111, 3.1916, 4.2885, 5.4021, 6.5322, 7.6789, 8.8421, 10.0219, 11.2183, 12.4312, 13.6607, 14.9068, 16.1694, 17.4486]

[[burst]]
bits = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0, 1]
offsets_ps = [-4.593, 6.434, -1.119, 5.961, -0.432, 5.356, 0.069, nan, nan, nan, nan, nan, nan, 2.761, -3.554, nan, nan, nan, nan, 2.840, nan, -6.260, nan, nan, nan, -1.695, -2.499, 5.157, -0.069, nan, nan, 2.298, nan, nan, nan, -5.464, nan, -1.239, 0.601, nan, nan, 0.890, -2.129, 4.315, nan, -1.878, nan, -3.147, nan, nan, -2.596, -0.768, 1.716, 3.308, 1.856, nan, 0.789, nan, nan, nan, nan, -2.038, 0.348, nan]
runs = [1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 4, 5, 6, 7, 1, 1, 2, 3, 4, 5, 1, 2, 1, 2, 3, 4, 1, 1, 1, 1, 2, 3, 1, 2, 3, 4, 1, 2, 1, 1, 2, 3, 1, 1, 1, 2, 1, 2, 1, 2, 3, 1, 1, 1, 1, 1, 2, 1, 2, 3, 4, 5, 1, 1]

[[burst]]
bits = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1]
offsets_ps = [-4.138, 6.056, -0.802, 5.712, -0.250, 5.231, 0.142, nan, nan, nan, nan, 2.515, nan, nan, -5.816, nan, nan, -2.653, -2.304, nan, 1.796, -0.486, nan, 1.890, nan, -3.380, 0.161, nan, -1.682, -0.542, 1.304, 3.512, nan, -0.901, -0.996, nan, nan, nan, -0.803, 0.329, nan, -0.221, nan, nan, -4.612, nan, -3.920, -0.833, 1.601, nan, 0.641, 0.725, 3.655, nan, nan, -1.282, -1.047, nan, nan, -0.923, nan, -4.439, nan, nan]
runs = [1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 4, 5, 1, 2, 3, 1, 2, 3, 1, 1, 2, 1, 1, 2, 1, 2, 1, 1, 2, 1, 1, 1, 1, 2, 1, 1, 2, 3, 4, 1, 1, 2, 1, 2, 3, 1, 2, 1, 1, 1, 2, 1, 1, 1, 2, 3, 1, 1, 2, 3, 1, 2, 1, 2]
