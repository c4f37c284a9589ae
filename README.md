# fabcml

fabcml generates MOS current-mode logic (MCML) standard cells for the IHP SG13G2 PDK. Each cell fits the 3.78 um rows of sg13g2_stdcell, abuts the kit's cells in any order and flip, and is placed and routed by OpenROAD next to them.

An MCML gate steers a constant tail current into one of two PMOS loads through a network of NMOS differential pairs, so its supply current hardly moves when it switches. Every input and output is a differential pair (A and A_N, Y and Y_N). Every cell also has a SLEEP input that cuts its tail current, and two bias pins, VRFN and VRFP, that the replica bias cell mcml_bias drives.

You describe a cell by its transistor netlist in cells/. fabcml places the transistors with a CP-SAT model, routes them on the Metal1 and Metal2 grid (and Metal3 where a cell's hints ask for it), and draws the layout with klayout.db. It draws MOS transistors and the kit's rppd resistor. An independent checker then rebuilds every width, spacing and enclosure from the kit's rule table and fails the build on any violation. The LEF, Verilog and Liberty views are written from the checked layout.

## Requirements

You need the following on the machine:

- PDK_ROOT set to the folder that holds ihp-sg13g2
- python3 (3.11) with its venv module
- GNU make and patch (the sign-off plants its faults with patch)
- ngspice, magic, netgen and klayout on PATH, which `signoff` uses
- openroad on PATH and FLOW_HOME set to OpenROAD-flow-scripts' flow folder, for the pin access check
- `signoff` on PATH

`signoff` is the project's sign-off command. It is an external tool and is not part of this repository.

## Building and testing

On a fresh machine you need exactly two commands:

```sh
make
make test
```

`make` creates the Python environment in .venv, builds every cell and its views into build/, and checks every schematic for floating gates. The cells are built in parallel when you give make a job count with -j. `make test` runs pytest, then OpenROAD's pin access on every cell's LEF, then the resistor body check, and then `signoff run` on every group.

| Target | Action |
| --- | --- |
| all | default target, builds every cell into build/gds/ and build/lef/, runs the floating-gate check on cells/*/*.spice, characterises the cells with arcs into build/lib/ and writes build/verilog/ |
| venv | creates .venv and installs the packages that pyproject.toml lists |
| libs | extracts the characterised cells and mcml_bias with `signoff extract` and writes build/lib/fabcml_tt.lib and fabcml_ss.lib |
| verilog | writes build/verilog/CELL.v, the cell's function with the tt library's path delays |
| pytest | runs the tests in tests/ |
| pinaccess | places every built LEF in a small block next to kit cells and runs OpenROAD's pin_access under the tech LEF's tracks and under the platform's tracks, both at once; any signal pin without an access point (DRT-0073) fails |
| bodycheck | extracts every cell whose schematic holds a kit resistor with `signoff extract` and compares each resistor's ends, size and body with the schematic, because sign-off's LVS does not compare resistor bodies |
| signoff | runs `signoff run` on each group, one target per group (signoff-central) |
| test | all, then pytest, then pinaccess, then bodycheck, then signoff |
| sizing | reruns the sizing study's benches and writes doc/sizing_tables.rst (not part of test) |
| bias | runs mcml_bias's benches on its schematic (benches/bias/) with their second figures and writes build/bias/results.rst (not part of test; sign-off runs the same rows on the extracted cell through its own bench) |
| buf | extracts mcml_buf_1 and mcml_bias and runs the buffer's benches (benches/buf/) with their second figures at tt (not part of test; sign-off runs the same rows through its own bench) |
| bench-route | times the router of each cell on one core (not part of test) |
| clean | removes build/ |

Every build of a cell runs the independent checker, so a failing rule stops `make` with the cell's name. fabcml itself is not installed into .venv, so every command runs the fabcml/ of the folder it is started in. The environment in .venv is rebuilt when its python no longer starts, for example after you copy the project to another machine.

## Sign-off

Only the last line of `signoff run` decides the result. SIGNOFF PASS means the group is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending, which holds the rows of the specification that are not met yet. A non-zero exit of `signoff` fails `make test`.

The configuration of each group is signoff/GROUP.toml. Today the only group is central.

## Repository

| Folder | Contents |
| --- | --- |
| fabcml/ | the Python package (rule table, placer, router, checker, drawing and views) |
| cells/ | one folder per cell with its SPICE schematic (CELL.spice) and Verilog function (CELL.v) |
| lef/ | committed LEF views, equal to the ones that `make` rebuilds |
| lib/ | committed Liberty files of the tt and ss corners, equal to the ones that `make` rebuilds |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest files, with inputs in tests/cases/, files from elsewhere in tests/fixtures/ and planted faults in tests/faults/ |
| doc/ | the user guide, the review table (design_review.rst), the plan changes and the review probes |
| benches/ | SPICE decks and bench scripts |

## Packages

Every Python package comes from PyPI under its own name. pyproject.toml lists the packages that fabcml imports today, and `make` installs only those into .venv. klayout and ortools are pinned to one release each, because the committed LEF must equal the rebuilt one and a solver release may pick a different one of several equally short routes.

| Package | Used for |
| --- | --- |
| klayout | layout database, GDS output and the independent checker |
| ortools | CP-SAT placement and routing |
| pytest | the tests |

The plan also names z3-solver, numpy, scipy, liberty-parser and jinja2. PyPI serves all five, but nothing in fabcml imports them yet, so they join pyproject.toml with the part that first imports them (Liberty and characterisation). You can see which version was installed with `.venv/bin/pip show NAME`.

## Cells

| Cell | Function | Width (um) | Height (um) | Area (um²) |
| --- | --- | --- | --- | --- |
| mcml_buf_1 | Y = A, Y_N = !A | 11.04 | 3.78 | 41.73 |
| mcml_bias | replica bias: drives VRFN and VRFP from IREF | 189.12 | 3.78 | 714.87 |

mcml_bias has no logic. Its benches (benches/bias/, doc/bias_design.rst) stand in for the logic check, and it has no Liberty view yet. Its build takes about 7 to 8 minutes on one core, most of it in the router. In CI under `taskset -c 0,1` the build stage, which also characterises mcml_buf_1, took 525 to 927 s in the CI runs of commits c0f79df to afcd5b8; the plan's budgets of 4 minutes for cells and views and 15 minutes for characterisation are compared in doc/user_guide.rst, Liberty and Verilog.

For comparison, the kit's sg13g2_buf_1 is 1.92 um wide (7.26 um²), so mcml_buf_1 takes 5.75 times its area. The MCML cell holds eight transistors, two of them long loads and one a 1.3 um tail, and its own sleep inverter and footer. Its input pair is 3.84 um wide in four fingers, the width that the sizing study (doc/sizing.rst) needs for a gain of 1.5. The figures come from `make` (build/lef/mcml_buf_1.lef).
