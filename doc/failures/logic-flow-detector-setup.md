# Burst detector misses the fastest word clock with regular-threshold cells

The first flow run used regular-threshold (RVT) cells alone, 45% core utilisation and a placement density of 0.60, with `wck` and `rep_div` timed at 1200 ps. After global routing the flow's own report gave a worst setup slack of −440 ps over the slow and fast corners with the 5% derate. All 31 failing endpoints were in the burst detector (`detector.last_run` and `detector.word`), which reaches them through the preamble search, the alignment shifter and the run-length count in one `wck` cycle. Timing repair during clock-tree synthesis stalled at −395 ps. The run was stopped in detailed routing because the setup miss was already plain.

The fix lets the flow use low-threshold (LVT) cells beside the RVT ones (`ASAP7_USE_VT = RVT LVT` in `flow/config.mk`), so synthesis and timing repair can place them on the long paths. The RTL and the 1200 ps period were left as they are. With LVT allowed and the core at 55%, the worst setup slack after detailed placement was −54 ps with ideal clocks. The results of that run are in the flow document.
