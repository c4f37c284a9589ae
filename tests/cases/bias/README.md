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
| failed.out | start.out whose swing never enters its band: the measure fails, as ngspice 45 reports it on stdout and stderr |

The sign-off bench's netlists stand where sign-off's `$SIGNOFF_NETLIST` would be:

| File | Netlist |
| --- | --- |
| schematic.spice | the mcml_bias and mcml_buf_1 schematics as `signoff sim --schematic` hands them to the bench; the tests match the other netlists against this copy, so that they do not follow later changes of the schematic |
| extracted.spice | mcml_bias of schematic.spice rewritten in the form that sign-off's extraction gives mcml_buf_1, a stand-in until mcml_bias is drawn: every finger a device of its own (X0 to X130), every other finger with drain and source exchanged, inner nets in lower case, five wiring capacitors; and mcml_buf_1 as `signoff extract` gave it from its layout |
