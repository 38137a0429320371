# Realignment window that ended between the two clocks' crossings

The first crossed-corner pass at ss_rc_low reported a count difference between `ck0` and `ck180` in burst 2 of `benches/realign.py` although both clocks ran correctly. The bench counted each clock's crossings inside a fixed window after the burst, and the window's end fell between a `ck0` crossing and the `ck180` crossing 4 ps after it, so one clock was counted once more than the other.

Fix: the window now runs between midpoints of `ck0` crossings (`quiet_window` in `benches/realign.py`), where neither clock crosses, so both clocks are counted over the same ring periods. `tests/test_realign_window.py` places a window end between the two crossings and checks that the counts agree.
