# ck90 line with an unstarved last stage

The spacing of `ck90` after `ck0` moves by about 0.043 UI from ss to ff, because the realignment stage's share of the ring's half period changes with the corner (see "ck90 spacing moves with the corner"). The realignment stage's switches are not starved, so they are slow at ss and fast at ff against the UI. An unstarved stage in the `ck90` line moves the same way, so a trial gave the line's last stage plain rails in place of its starved header and footer.

| `ck90` last stage | ss | ff | ss to ff |
|---|---|---|---|
| Starved, 42 fins | 0.475 UI | 0.518 UI | +0.043 |
| Starved, 46 fins | 0.484 UI | 0.527 UI | +0.043 |
| Starved, 34 fins | 0.459 UI | | |
| Starved, 28 fins | 0.449 UI | | |
| Unstarved, 6 fins | 0.399 UI | 0.394 UI | −0.005 |
| Unstarved, 12 fins | 0.392 UI | 0.402 UI | +0.010 |

Every figure is `ck90_spacing_ui` of the `edge` bench (`signoff sim signoff/lane.toml edge`, schematic) on the cells of 9270471 with only the last stage changed. Every run had 0 disagreements.

The unstarved stage removed nearly all of the corner spread, but `ck90` then came 0.1 UI early, about 12.5 ps, at every corner. Making that up needs a delay of a fixed fraction of the UI in the `ck90` line alone, for example a further starved stage or a mix of ph6 and ph7, and that was not tried. The cells keep the starved last stage at 46 fins, which favours ss, where the doubled wire loads leave the least centring margin at the trained trim.
