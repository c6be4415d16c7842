# Benches

The specification benches are plain ngspice decks in benches/, one a figure family, which signoff runs on the extracted `gatebias` at every corner. Three are written so far, and they run on the `buffer` schematic, driven by an ideal source in place of the ladder_dac cell, until the block has a schematic of its own.

| Bench | Prints | How |
|---|---|---|
| loop | pm, and a0, ugf and pm at codes 1, 8 and 15 | a 0 V source with an AC stimulus in series between out and inn; the loop gain is -v(out)/v(inn), a0 is read at 10 Hz and pm is 180 degrees plus its phase where it falls through 0 dB |
| offset | vos_abs, and vos at codes 1, 8 and 15 | operating point of the follower with inn tied to out |
| step | t_settle, t_up, t_down and end_error | code 0 until 20 us, 15 until 40 us, then 0, with the rule below |

This page also holds the rules for the step and startup benches that a plain "settled to its own final value" measurement would miss.

## End value against the code

A stuck or latched output settles too. If the reference never leaves its zero-current state, out sits near 0 V and reaches its own final value at once. The latch found in the plan's probe, with out held 0.18 V below vss after a step to code 0, also counts as settled. Both benches therefore compare the end value of out with the code's ideal value, k x vref/16. When the two differ by more than 0.25 LSB, the bench prints no t_settle or t_ready, so that the row fails, and it prints the difference as end_error (in LSB) in every case.

| Figure | Bench | Limit |
|---|---|---|
| step.end_error | step | 0.25 LSB, worse of the 0 to 15 and 15 to 0 steps |
| startup.end_error | startup | 0.25 LSB, worst of the start-up cases below |

## Start-up cases

A fast vdd ramp couples charge into the mirror gates and can start the reference even when the start-up branch is too weak or only works on a supply edge. The startup bench therefore runs three cases at code 8, each timed from its own enabling event.

| Case | Stimulus | Timed from | Figure |
|---|---|---|---|
| fast ramp | vdd ramps from 0 in 1 us, en high | the start of the ramp | t_ready |
| enable | vdd steady, en low for 20 us, then en rises | the en edge | t_ready_en |
| slow ramp | vdd ramps from 0 in 10 ms, en high | the end of the ramp | t_ready_slow |

In the enable case the bench also prints vout_en_low, the largest |v(out)| over the last 5 us before en rises, which must stay within 1 mV of vss. Each time is the instant from which out stays within 0.5 LSB of 8 x vref/16, and every time limit is 20 us.
