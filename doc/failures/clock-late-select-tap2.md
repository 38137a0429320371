# Late select from tap 2

After the XOR stacks were reordered, the realigned edge inside the 1010 preamble still depended on when `hps_late` rose. `hps_late` and the fall of `hps` both come from tap 3, so after a run the late branch of the realignment stage was only turning on when `hps` released the stage, and inside 1010 it was already fully on.

`hps_late` was taken from taps 2 and 5 instead, so that it rises one chain cell into the hold and is always on at release. The tap-2 buffers replaced the spare cells on tap 2, and every tap buffer got a spare cell so that all four see the same load. Clock-path runs (`clock_path_run` and `delay_table`, schematic):

| Corner, code | Delay mean | Delay spread | Realigned edges inside 1010 after a falling crossing |
|---|---|---|---|
| tt, 669 | 0.486 UI | 0.070 UI | 6 to 8 ps before those after a run |
| ss, 615 | 0.467 UI | 0.065 UI | |
| ff, 698 | 0.502 UI | 0.104 UI | about 10 ps before those after a run |

After a run the falling and rising ring lines now crossed 5 ps apart, and inside 1010 they moved by only 2 to 4 ps. The clock buffer added the rest, as its delay from the ring lines was 5 to 7 ps shorter there. A likely cause, not checked inside the buffer, is that the next hold begins 6 to 19 ps after the realigned edge crosses mid-rail and changes the tail of that edge. The spread of the edges over the pattern was no smaller than with tap 3, at ff or at tt, so the change was reverted. The ff operating point of the replica under reset also failed with this change at codes 1023 and 682.
