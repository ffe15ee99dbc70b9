# Quieter rail source, second cut

Commit 99a983c, reverted in 73d0aac.

The first cut with its precharge diode and sink at ten times the floor diode's current.

| Figure | Result | Run |
|---|---|---|
| start-up, slow | 5.995 µs against 5 µs (the ring at 95 MHz after rst) | `startup`, `signoff sim` outside CI |
| loop at typ | locked at 0.073 %, but C1 from 0.51 to 0.38 V over 7.3 µs | `loop`, the same |
| lock time at typ | 4.69 µs against the model's 2.12 µs | the same |

The floor's gate sat 3 to 13 mV off its settled value at rst's fall (operating points with rst high and low at slow, slow_cold and fast): the floor gates' leakage, 1.6 to 5.3 nA on 1291 µm², dropped 4.7 to 16 mV across the 3 MΩ filter, and the precharge diode, scaled by width rather than copied, differed from the floor diode by 2.5 mV. The loop so ran on another ring than the one that its band search and model measured, one whose floor then settles with the filter's time constant of about a quarter of a millisecond.
