# Cell build cases

Small cells and subckts written for tests/test_build.py. Each test copies a probe cell into a fresh
cells folder and writes its own hints.toml beside it.

| File | Contents |
| --- | --- |
| elements.spice | one subckt per device_specs case: two good rppd bodies, rppd bodies with a missing, text or extra parameter, a wrong body or node count, another model, a plain resistor, and a gate on VDD or VSS |
| probe_rppd/ | an inverter into an rppd in each band, for the order, top_layer and route_rounds hints and the views |
| probe_crowded/ | a long NMOS gate whose pad centre lies 70 nm from a PMOS strip, which leaves the pad no column but its own |
| probe_comb/ | a 4-finger NMOS over a 4-finger NMOS tail, whose drains the comb hint joins at y = 1.015 um |
| probe_narrow/ | an inverter with a 0.48 um NMOS finger, which sits on the NMOS band's floor |
