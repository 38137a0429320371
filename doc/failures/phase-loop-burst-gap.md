# Phase cases merged bursts at a 10 ns period

The first `burst_while_training` case sent the model's bursts every 10 ns, the period of the logic bench's other burst trains. Each burst starts after 0 to 15 idle bits, and 64 bits of burst leave 16 bits of a 10 ns period, so two bursts could be a single idle bit apart. The detector then saw no end run between them, merged them, and the PRBS checker counted 1463 errors in 210 bursts (`python3 benches/logic.py --only burst_while_training`, RTL in Icarus).

The phase cases now send a burst every 12 ns, which keeps at least 16 idle bits between bursts, and the case reads 0 errors in 317 bursts. The other burst trains only need data in count windows and do not check the PRBS.
