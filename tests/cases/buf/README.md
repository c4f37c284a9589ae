# mcml_buf_1 bench cases

Each `NAME.out` holds what ngspice 45 printed for one deck of `benches/buf/signoff_bench.py` at tt, on the extracted
netlists of a scratch `signoff run`: its standard output, then its standard error, as `fabcml.ngspice` reads them. The tests change single
values of these logs to reach each limit.

| File | Deck |
| --- | --- |
| dc.out | sweep from state 0 to state 1 at the worst stated levels, each load on its own supply |
| standby.out | the gate asleep with its bias awake, in three input states, and the off currents of its sleep path |
| capacitance.out | each output's capacitance with both outputs held low, then high, in both input states |
| toggle.out | static swing, then the output's peaks under square waves from 0.25 to 16 GHz |
| ripple.out | supply current of the third of four gates in a chain driven at 1 GHz |
| delay.out | A to Y rise and fall delay with a 50 ps ramp (20 to 80 %) on the pair and 5 fF on each output, after Y's static levels, from a `make buf` run of the delay deck at tt in a scratch copy |
| check.out | the second figures' deck of `benches/buf/run.py`: gm and output conductances at the switching point, IREF, the pair's currents in state 1 and a load copy's current at a 300 mV drop |
| garbled.out | dc.out with the value of low_v_1 garbled |
| missing.out | dc.out without low_v_1 |
| failed.out | dc.out's deck swept over state 1 alone, so that every state 0 measure and the crossing fail, as ngspice reports them on both streams |

The netlists stand where sign-off's `$SIGNOFF_NETLIST` would be:

| File | Netlist |
| --- | --- |
| cells.spice | mcml_buf_1 and mcml_bias written from their schematics in the shape of the extracted netlists that `signoff run` gives the bench: every finger a device of its own, inner nets in lower case, diffusion areas and a few wiring capacitances |
| schematic.spice | the mcml_buf_1 schematic; the tests match the devices of cells.spice against this copy, so that they do not follow later changes of the schematic |
