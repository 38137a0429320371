# CTLE impulse of 1 ns missed the tail of a slow-zero stage

The CTLE impulse is derived from a pad step up and back, with the step down 1.3 ns after the step up and an impulse of 1 ns. The two-stage CTLE is expected to have one stage with its zero near 0.3 to 0.6 GHz, so the windows were checked on a copy of the stand-in cells whose second stage has its degeneration capacitor raised from 20 fF to 884 fF (zero at 0.3 GHz) and to 442 fF (0.6 GHz), at boost code 1 (schematic, ngspice, runs in `/work/runs/ami/slow_zero`).

At tt both copies passed, but at ss the 0.3 GHz copy failed `check_impulse`. The derived step response moved by 7.1% of the DC gain over the last fifth of the impulse, against the 1% limit. The output itself was 2.3% above its final value 0.7 ns after the step and 0.4% above it after 1 ns. The part of the response beyond 1 ns has no tap to go into, so the fit pushed it into the last taps.

The impulse now runs for 2 ns, and each step has 2.3 ns to settle (step up at 0.3 ns, step down at 2.6 ns, stop at 4.9 ns). The 0.3 GHz copy then passes at tt, ss and ff (tail 0.022% at ss) and the 0.6 GHz copy at ss (tail 0.004%). With the stand-in cells at boost code 1 the DC gain is unchanged to six digits (0.628489 at tt, 0.713476 at ss), and the impulse's peak falls by 1.3% at tt and 0.6% at ss because the fit is regularised over the longer record.

A harsher stage was also tried at ss: 150 ohm of degeneration with the zero at 0.3 GHz, which puts its pole near 0.6 GHz. Its output was still 0.7% above its final value 2 ns after the step and 0.2% above it after 2.5 ns, so a stage that lightly degenerated would need an impulse of about 3 ns. The windows were not lengthened that far, because the check above passes with margin at 2 ns and a longer record costs run time at every boost code. If the real stage is of that kind, `check_impulse` refuses its impulse with the tail figure (9.5% for this copy at ss with the present windows), and `IMPULSE_LENGTH` and the step times must grow.
