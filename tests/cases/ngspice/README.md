# ngspice log cases

Each `NAME.log` beside a `NAME.cir` is the output of `ngspice -b NAME.cir` (ngspice 45, run in a folder
holding the kit's .spiceinit, with PDK=ihp-sg13g2). The other files are written for the tests:

| File | Contents |
| --- | --- |
| empty.log | nothing |
| garbled_value.log, nan_value.log, extra_token.log, duplicate_name.log | divider.log with one FIG line changed |
| failure_lines.txt | one line per failure wording, copied from the logs of failing decks |
