# ngspice log cases

Each `NAME.out` beside a `NAME.cir` is the output of `ngspice -b NAME.cir` (ngspice 45, run in a folder
holding the kit's .spiceinit, with PDK=ihp-sg13g2). The other files are written for the tests:

| File | Contents |
| --- | --- |
| empty.out | nothing |
| garbled_value.out, nan_value.out, extra_token.out, duplicate_name.out | divider.out with one FIG line changed |
| failure_lines.txt | one line per failure wording, copied from the logs of failing decks |
