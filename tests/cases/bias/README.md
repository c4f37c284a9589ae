# mcml_bias bench cases

Each `NAME.out` holds the FIG lines of one deck of `python benches/bias/run.py` (ngspice 45), between the
log lines that ngspice prints around them. The tests change single values of these logs to reach each limit.

| File | Deck |
| --- | --- |
| dc.out | operating point, tt, one unit gate |
| range.out | open-loop sweep of the VRFP amplifier, tt |
| loop_vrfn.out, loop_vrfp.out | loop gain of each loop, tt, one unit gate |
| start.out | wake-up start, tt, 200 unit gates |
| wake.out | group wake-up, tt |
| standby.out | bias asleep, tt |
| garbled.out | dc.out with the replica output's value garbled |
| missing.out | dc.out without the replica output |
