Design review
=============

This is the project's review table. It follows every finding of the plan's
design review (R1 to R14), the cases of the second review of the plan (S1 to
S6), the findings of the review of this project's own plan changes (F1 to
F12, on doc/plan_changes.rst) and what the first build of mcml_buf_1 found
(B1 to B3). For each it names the test or run that covers it. A finding whose
test belongs to a part that is not built yet stays open, and its row stands in
signoff/pending.

The probes named below are schematic-level ngspice decks in benches/review/,
which you can rerun with ``benches/review/run.sh``. doc/review_cases.rst gives
their numbers in full. "signoff run" means ``signoff run signoff/central.toml``.

Findings of the plan's review
-----------------------------

=====  ========  ===================================================  ================================================  ==========================================================  ========
ID     Severity  Failing case                                         Fix                                               Covered by                                                  Status
=====  ========  ===================================================  ================================================  ==========================================================  ========
R1     serious   A 0.5 um load leaves the bias no VRFP at ss           Load of W = 1.2 um, L = 0.3 um; two-stage bias    mcml_bias VRFP margin row, swing_mv and tail_ua at ss.      open
                                                                       amplifier                                         The buffer's loads are 1.2 um; the sizing probe needs
                                                                                                                         VRFP = 0.201 V at ss for 300 mV (buf_sizing_ss.cir)
R2     serious   mcml_tocmos_1 drives Y to 1 in sleep                  PMOS pull-up on the amplifier output              signoff's logic check on mcml_tocmos_1                      open
R3     serious   Kit buffers on IREF, VRFN or VRFP pass DRC and LVS    dont-touch and a routed-netlist check             the routed-netlist check with a planted buffer               open
R4     serious   The rppd reference moves 11 % from tt to ss           Judge the bias against its own reference          mcml_bias swing error row                                   open
R5     serious   In sleep IREF keeps flowing into VRFN's pull-down     Series switch on IREF, separate pull-down         standby_ratio rows                                          open
R6     serious   The footer degenerates the tail, the diode has none   Footer copy under the diode, tail L of 1 um       tail_ua rows. Probe with the footer copy: 29.64 uA (tt),    open
                                                                                                                         28.46 uA (ss), footer drop 10.9 and 16.2 mV
R7     serious   Three-level stacks steer 77 % at ss                   2 um pairs at every level, study per depth        sizing study's steering table                               open
R8     serious   Matched drains still differ by 4.8 %                  mismatch_pct at equal level; trim capacitor       mismatch_pct rows and the mirror_removed fault. The pair     open
                                                                                                                         and loads are placed (tests/test_place.py) and routed
                                                                                                                         (tests/test_route.py) as mirror images
R9     serious   A 1 um pair gives a gain of 1.36 to 1.41              2 um pair in two fingers                          gain rows. See B1 and B3: the pair is drawn as 1.92 um      open
R10    minor     Booth selector needs three levels, not two            Three levels in the cell table                    superseded by S4, which shows four                          replaced
R11    serious   Swapping the straps in the template rebuilds          Swap one cell's labels and pins, wires kept       [[fault]] bias_labels_swapped, fails = "lvs:mcml_buf_1",   closed
                 consistently                                                                                            caught in signoff run
R12    minor     A woken latch resolves by mismatch                    Verilog holds X until GATE has been 1             signoff's logic check on mcml_dlat_1                        open
R13    serious   CI takes 79 minutes on 2 cores                        Budget and time every stage on 2 cores            .ci/run's stage times under ``taskset -c 0,1``              open
R14    minor     Ripple compared with 5 % and with 4 %                 5 % in the specification only                     the locked ripple rows read 5 % and stretch                 closed
=====  ========  ===================================================  ================================================  ==========================================================  ========

Cases of the second review
--------------------------

Each case was run as the shortest probe that shows it. All six hold. Where the
part is not built, the rule is written into doc/plan_changes.rst and the case
stands in signoff/pending under that part's row.

====  =====================================================  ====================================================  ===============================  ==================
ID    Case                                                   Probe and result                                      Rule                             Status
====  =====================================================  ====================================================  ===============================  ==================
S1    A kit buffer on an MCML net reads both levels as 1     case1_kitbuf: sg13g2_buf_1 gives 1.20 V out for       B1: MCML nets dont-touch,        not built
                                                             0.90 V in at tt (threshold 0.607 V)                   routed-netlist check             (fabcml:block:central)
S2    IREF alone cannot settle VRFN of 200 tails in 200 ns   case2_startup: 351 ns (tt) and 471 ns (ss) to 1 %     C3: amplifier in the mirror      not built
                                                             with 200 tails, 2.2 ns with one                       loop, loads of 1 and 200 tails   (central:spec:mcml_bias.*)
S3    swing_mv ignores the high output's droop               case3_and3_ss: a three-level AND passes at 202 mV,    C1: high minus low at the        not built
                                                             a copy driven by it is left 5 mV apart                worst stated input levels        (central:spec:mcml_buf_1.*)
S4    The Booth selector needs four levels as one gate       booth_levels.py: no tree of depth 3 of 6,739,218      V2: three stages with a tail     not built
                                                             realises it; depth 4 does                             each                             (fabcml:cell:mcml_boothsel_1)
S5    standby_ratio passes a footer that never opens         case5_standby_tt: a stuck footer gives 52,167 with    C2: bias awake, own SLEEP only,  not built
                                                             the bias asleep and 1 with it awake                   own VDD pin                      (central:spec:mcml_buf_1.*)
S6    An awake cell behind a sleeping one is undefined       case6_equal_inputs_tt: mcml_buf_1 with A = A_N = VDD  V1: X per state; sleep by the    fixed for
                                                             sits at 1.100 V on both outputs                       fan-in cone                      mcml_buf_1; tocmos
                                                                                                                                                    not built
====  =====================================================  ====================================================  ===============================  ==================

mcml_buf_1's Verilog model (cells/mcml_buf_1/mcml_buf_1.v) drives X on both
outputs while it is awake and A equals A_N. The rule for mcml_tocmos_1 waits
for that cell.

Review of the plan changes
--------------------------

doc/plan_changes.rst was put to a design review that saw only the plan, the
changes and the two issues. It worked cases through the changes and found the
faults below. The text of doc/plan_changes.rst is the version after this
review.

====  ======  ========  ===========================================================  ==========================================================
ID    Change  Severity  Failing case                                                 What became of it
====  ======  ========  ===========================================================  ==========================================================
F1    R1      serious   Nets that must cross the axis (dlat hold pair, xor2) cannot  Open. Written into R1: a two-layer crossover comes with
                        be mirror images on one layer                                mcml_dlat_1 (fabcml:cell:mcml_dlat_1)
F2    C1      serious   A copy of the same cell does not bound a chain: 201 mV       C1 now drives the inputs at the worst stated levels
                        passes, a chain settles at 193 mV
F3    V1      serious   An awake buffer between a sleeping one and tocmos leaves     V1 now asks every cell to sleep with its fan-in cone and
                        tocmos balanced; a sleeping bias floats tocmos                its bias, checked in the routed block
F4    C3      serious   A VRFN buffer adds its offset to every tail                  C3 now puts the amplifier inside the mirror loop, with its
                                                                                     own phase margin and sleep state
F5    T1      serious   Wide Metal2 of a supply via stack on a rail needs 0.24 um    Fixed: straps at 0.46 to 0.66 and 3.12 to 3.32 um
                        to a strap, T1 gave 0.21                                     (tests/test_template.py, test_strap_clearance)
F6    B1      serious   The SLEEP buffer tree shares nets with every MCML cell       B1 now exempts SLEEP, the converters' CMOS pins and the
                                                                                     supplies, and bounds each MCML net's load
F7    R3      minor     tocmos has no Metal1 on VRFP; Metal2 of a signal over its    R3 now exempts a strap-only bias port. Pin access is
                        own pin blocks access                                        closed by R5 and ``make pinaccess`` (see H1 to H14)
F8    C3      minor     "200 cells" is no unit of load                               C3 now counts unit tails
F9    V1      minor     X on any equal pair is too pessimistic                       V1 now follows X state by state
F10   C2      minor     A shared VDD puts the bias current into the ratio            C2 now measures at the cell's own VDD pin
F11   P1      minor     P1 assumed an even finger count                              P1 now states the parity
F12   R2      minor     A rail does not fill a notch between two verticals           Already so: a gap counts as bridged only when one shape
                                                                                     covers it whole (tests/test_route.py, notch case)
====  ======  ========  ===========================================================  ==========================================================

Findings of the first build
---------------------------

====  ========  ================================================================  ==============================================================
ID    Severity  Finding                                                           What was done
====  ========  ================================================================  ==============================================================
B1    serious   The kit's DRC refused NMOS fingers of 1 um: pSD.j keeps every     The NMOS band is 0.48 to 1.44 um. The pair, tail and footer
                NFET gate 0.30 um from pSD, so the band is 0.96 um, not the        are drawn as 1.92 um in two fingers of 0.96 um. The sleep
                plan's 1.04 um. pSD.i did the same to a 0.8 um sleep PMOS          PMOS is 0.7 um. draw.device_band refuses a wider finger
B2    serious   fabcml's checker passed the cell that the kit's DRC refused       The checker gained pSD.i, pSD.j and NW.f, each with a case
                                                                                  at the limit and one 5 nm past it (tests/test_check.py)
B3    serious   The sizing probe gives a gain of 1.39 (tt) and 1.34 (ss) with     Open for the sizing study: the gain rows stand in
                the drawn 1.92 um pair (1.40 and 1.36 at 2 um), under the 1.5     signoff/pending (central:spec:mcml_buf_1.*)
                limit. A 4 um pair gives 1.69 and 1.64
====  ========  ================================================================  ==============================================================

Review of the router change
---------------------------

The router change (R1, R2, R4 and R5 of doc/plan_changes.rst) was put to a
fresh reviewer that saw only the plan, the change and the issue that asked for
it. It worked cases by reasoning and arithmetic, and read the kit's tech LEF,
the platform's make_tracks.tcl and OpenROAD's pin access source. It found the
faults below. Where the status says covered, the named test or check was run
on mcml_buf_1 at 23 sites and passed.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What became of it
====  ========  ==============================================================  ==============================================================
H1    serious   OpenROAD also wants a clean 0.6 um Metal2 stub from the via in  Open in the router, which reserves only the pad's box. Every
                one direction; a pad hemmed by straps and wires on all four     built LEF goes through ``make pinaccess``, which fails on any
                sides meets R5 and still has no access                          DRT-0073; mcml_buf_1 passes under both track sets
H2    serious   An earlier group may seal a later group's pad track             Covered: an earlier group's corridor leaves out every element
                                                                                that a later seed's elements exclude, pads' keep-outs
                                                                                included. Corridors are not widened on failure, because the
                                                                                issue asks an infeasible model to fail the build
H3    serious   A pair's two seeds could differ and leave no mirror route       Already so: a pair is seeded as one search over mirror-
                                                                                compatible elements. Its cost now sums both sides
H4    serious   The mirror of a track is a track only if the axis is on a       Not a fault as built: pads sit only on true tracks. The
                multiple of 0.24 um                                             mirrored columns carry the partner's stub, never a pad
H5    serious   The 19-site buffer has no routing with every pin padded         Covered by the sizing study's redraw: the placer's least
                                                                                width for the new pair is 23 sites and routes. A cell whose
                                                                                least width does not route fails its build; a hint for
                                                                                spare sites is open
H6    serious   Pairs that cross the axis short on it and have no model         Open with mcml_dlat_1 and mcml_xor2_1 (F1)
H7    serious   The change leaves out the missing-OpenROAD failure, the         Written into R4 and R5; tests/test_pinaccess.py,
                benchmark, the planted cases and one worker with a fixed seed   benches/route/bench.py, tests/test_route.py (sealed pin,
                                                                                time-out) and tests/test_build.py (limit reached)
H8    minor     One placement covers 1 of 56 platform track offsets             Partly: the check places 7 x offsets in 4 orientations; only
                                                                                one of the 8 row phases of the 0.48 um Metal1 grid is tried
H9    minor     A pad on x = 0 or x = W crosses the cell edge                   Already so: tracks from 0.48 um to W - 0.48 um are offered
H10   minor     A float check rejects row 1.015 um next to the strap            Already so: all geometry is in integer nanometres
H11   minor     R2 on cut layers; a closer past one corner leaves a new gap     Already so: R2 applies to Metal1 and Metal2 only (vias keep
                                                                                their own space), and the closer's own gap to the far shape
                                                                                is a pair of its own that must be closed
H12   minor     Equal routes and deterministic time may change with OR-Tools    klayout and ortools are pinned in pyproject.toml; each solve's
                                                                                deterministic time is logged
H13   minor     The block's Via1 on a neighbouring pad is not modelled          Already so: each pad's keep-out is the future Via1 and its
                                                                                Metal2, and keep-outs of two pads may not meet, which rules
                                                                                out neighbouring tracks in one row and stacked pads
H14   minor     The plan's Routing section keeps the old grid, z3 and the       R4 now states that it replaces those sentences
                acceptance of feasible routes
====  ========  ==============================================================  ==============================================================

Review of the parts built next
------------------------------

The plan's own review of the sizing study, the bias and characterisation found
five faults by schematic probes. The table gives what covers each now.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What covers it
====  ========  ==============================================================  ==============================================================
G1    serious   A two-level AND with 1.92 um pairs swings 151 mV (tt) and 130   The sizing study's stack tables (``make sizing``) run every
                mV (ss) at the worst stated levels                              gate at those levels, the latch's hold states included. At the
                                                                                350 mV stated swing and2 needs 5.76/2.88 um pairs for 205 mV
                                                                                at ss; at 300 mV the latch loses its hold state at ss. The
                                                                                swing rows of mcml_and2_1 and mcml_dlat_1 stay open until the
                                                                                cells exist (central:spec:mcml_and2_1.*, mcml_dlat_1.*)
G2    serious   mcml_tocmos_1 with a plain mirror load lets its tail fall to    Open: mcml_tocmos_1's tail_ua row, the least over input
                22.2 uA at ss                                                   states, when the cell is built
G3    serious   Waking 50 of 200 tails drops an awake buffer's swing to 143 mV  Open: the locked row mcml_bias.wake_swing. The sizing study's
                                                                                footer table gives the charge one waking cell takes from VRFN
                                                                                (5.78 fC with the footer, 9.52 fC with a switched tail gate)
                                                                                and shows that a weak sleep inverter lowers its peak from
                                                                                234 to 26 uA
G4    minor     VRFN 1 % low moves the swing from 296 to 272 mV                 The locked settle row judges a unit gate's swing and tail
                                                                                current; open with mcml_bias's benches
G5    minor     A toggle rate depends on what counts as a toggle                The locked toggle_ghz rows define it at 90 % of the swing and
                                                                                5 fF; open with characterisation
====  ========  ==============================================================  ==============================================================

Review of the sizing study
--------------------------

doc/sizing.rst was put to a fresh reviewer that saw only the plan, the study
with its tables and the issue that asked for it. It reran parts of the study
in its own ngspice decks, matched the chosen buffer to four digits, and found
the faults below. The study's tables were then run again (``make sizing``) and
doc/sizing.rst was rewritten where the table says so.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What became of it
====  ========  ==============================================================  ==============================================================
K1    serious   The two-level picks fail at the chosen load: and2 5.76/2.88     Fixed: the stack tables now run at the chosen load. and2
                swings 193 mV at ss, mux2 3.84/3.84 has a gain of 1.41, maj3    needs 5.76/3.84 um, mux2 3.84/5.76 um, the latch 2.88/1.92
                drops to about 1.41                                             um, and maj3 joins xor3 and mux4 as a two-stage cell
K2    serious   The stack decks bias every gate from a replica with a 1.92 um   Fixed: the replica has the chosen pair and load, as
                pair, which moves the ss swing by 4 to 11 mV                    mcml_bias will; doc/sizing.rst says so
K3    serious   A _2 cell that keeps the _1 pair has a gain of 1.367 (tt) and   doc/sizing.rst now doubles the pair of a _2 cell (7.68 um
                1.322 (ss)                                                      for mcml_buf_2); the cell is not built yet
K4    serious   The latch's hold failures at 300 mV look like the bench's,      Checked with a transient run (``make sizing``, latch hold
                not the circuit's                                               table): D turns 5 ns after GATE has closed. The chosen
                                                                                2.88/1.92 um latch holds at 350 mV (202 mV at ss); with a
                                                                                1.92 um upper pair at 300 mV it flips at ss in time too, so
                                                                                the finding does not hold
K5    serious   Three-level placements end FEASIBLE or UNKNOWN, which fails     Open: the three-level cells go to two-stage variants, whose
                their builds; no single three-level gate meets its rows         sizes, widths, tail_ua and standby come with those cells
K6    minor     The buffer tables count the sleep inverter and the stack        doc/sizing.rst states the two sites and adds them in its area
                tables do not (23 against 21 sites at 3.84 um)                  table
K7    minor     No area comparison with the kit                                 Added: "Area against the kit" in doc/sizing.rst
K8    minor     The 3.84 um pair doubles the input capacitance; a chain slows   Stated in doc/sizing.rst; delay, toggle rate and
                from 93 to 124 ps a stage (a review probe, not kept in the      max_capacitance at these sizes belong to characterisation
                repository, so no make target reruns it)
K9    minor     The gain is taken at the input midpoint, not where Y = Y_N;     Stated in doc/sizing.rst (up to 0.03 lower); characterisation
                in two-level cells the difference is up to 0.03                 takes the gain where Y = Y_N
K10   minor     Steering rises as VDD falls, because the tail starves           doc/sizing.rst explains the headroom column and counts the
                                                                                tail's VDD in it
K11   minor     The swing's hand figure used the tail current, not the on       Fixed in the text: 303.7 - 4.0 = 299.7 mV. The steering
                branch's, and two hand figures cannot disagree                  check is the issue's branch-current sum, and the text says
                                                                                what it can and cannot catch; the circular square-law row is
                                                                                gone
K12   minor     A 21-site point (2.88 um, 350 mV, 1.44/0.3 um) was left out,    The text now gives it and the real reason for 3.84 um, the
                and the reason given for four fingers did not hold              gain margin at ss (1.638 against 1.511)
K13   minor     55 of 80 points at 30 uA, not 57 of 120; the extracted table    Count fixed; the extracted table is in sizing_tables.rst after
                was missing; the plan's ripple (6.5 uA, 22 %) and the G1        the rerun. The plan's ripple and G1 figures came from other
                figures were not reconciled                                     probes (other sizes and drives) and are not reconciled here;
                                                                                open
K14   minor     The list of what moves leaves out the logic levels, the slow    Added to "What moves in the plan"
                sleep inverter's area, VRFP's load and mcml_bias's standby
====  ========  ==============================================================  ==============================================================

Review of the mcml_bias schematic
---------------------------------

The bias schematic (benches/bias/mcml_bias.spice) was put to a fresh reviewer
that saw only the plan, the schematic and the issue, before any drawing. It
worked start-up, both loops at 1 and 200 unit tails, sleep and wake-up in its
own ngspice decks and matched the project's bench figures within a few
percent (phase margin 64.1 against 63.5 degrees, wake-up of 200 tails 183
against 175.7 ns at tt). It found no state the cell sticks in and no loop of
the wrong sense. Every finding is open until the cell is redesigned and drawn.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What becomes of it
====  ========  ==============================================================  ==============================================================
M1    serious   The loads run at the edge of saturation (replica Vsd 0.340 V    Open. The swing error row is judged at the replica's node;
                against Vdsat 0.337 V at tt), so a unit gate at the worst       a gate at the worst stated inputs swings 286 mV (tt) against
                stated inputs swings 17 % (tt) and 21 % (ss) under the          the 347 mV reference. The replica must copy a gate at those
                reference                                                       inputs, and the loads must sit in triode
M2    serious   With one unit gate the wake-up overshoots: VRFP reaches 0.692   Open. The 200-tail wake-up meets 200 ns only through XMCP's
                V against 0.419 V at tt and the tail 36.9 uA, over 34.5 uA      return to SLEEP_N; a stronger VRFP pull-up is to let XMCP
                                                                                return to VDD
M3    minor     The reference is 350 mV (tt) and 392 mV (ss), not the plan's    The 350 mV stated swing is the sizing study's choice
                300 mV; at ss a 5 % error would pass 400 mV                     (doc/sizing.rst). The swing_mv rows are judged at gate
                                                                                outputs, which swing 306 mV at ss; open until the bias is
                                                                                judged on gates
M4    minor     The amplifiers' tails are in triode (XMAT Vsd 0.125 V against   Open: bias them from their own low-overdrive mirror
                Vdsat 0.225 V at tt)
M5    minor     XMZ lets an amplifier offset move the tail current: 5 mV        Open: an offset budget, or a DC-blocked path that keeps 60
                moves it 1.2 % (tt)                                             degrees
M6    minor     The VRFN loop has 64.1 / 65.5 degrees at one tail, 4 to 5       Fixed. With XMZ at 0.3/1.05 um and little else on MIRROR the
                degrees over the limit before extraction                        loop has 68.2 / 68.7 degrees on the schematic (make bias) and
                                                                                64.14 / 64.04 on the extracted cell (signoff run), at tt / ss
M7    minor     Entering sleep with 200 tails kicks VRFN to 1.016 V; it takes   Open: wider pull-downs, or a stated minimum sleep time
                25 ns (tt) to fall under 10 mV
M8    minor     The VRFP amplifier is a single-stage mirror OTA, not the two-   doc/bias_design.rst now says so; its range at ss ends at
                stage amplifier the issue names                                 0.149 V, 111 mV under VRFP; a gain stage is open
M9    minor     The cell is about 175 um wide (about 365 sites), most of it     Open: smaller compensation and boosters with less standing
                the two MOS capacitors; the boosters burn about 60 uA           current. The drawn cell is 189.12 um (394 sites), with 1.17 um
                                                                                between unshared blocks for the router
====  ========  ==============================================================  ==============================================================

Review of the layout changes for mcml_bias
------------------------------------------

The changes P3 to P5, R6 and R7 of doc/plan_changes.rst were put to a fresh
reviewer that saw only the plan, the proposed text and the issue. It worked
the cases named below with the kit's rule values, its DRC and LVS decks, the
rppd model and the sg13g2 platform of the OpenROAD flow, and ran two small
ngspice decks. IDs N1 to N9 are its findings F1 to F9, renamed to keep them
apart from the earlier F rows.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What becomes of it
====  ========  ==============================================================  ==============================================================
N1    serious   A signal pin's Metal2 stub cannot leave the row past the        Fixed. An access pad also keeps Via2 and Metal3 of any net
                straps, so the block router needs Metal3 over the pin; Metal3   away, and the LEF's OBS is the drawn Metal3 only. ``make
                OBS over the whole cell, or cell Metal3 over the pad, blocks    pinaccess`` judges every built LEF; mcml_bias has none yet
                it
N2    serious   A Via1 and a Via2 one row apart leave 0.142 um2 of Metal2,      Fixed. A Via1 and a Via2 are kept as far apart as two Via1
                under the 0.144 um2 least area                                  (0.22 um between the cuts), which leaves at least 0.154 um2
N3    serious   A Metal3 row within 0.24 um of a rail meets the wide Metal3 of  Fixed. Metal3 and Via2 use only the rows from 0.70 to 3.08 um
                the power grid's via stacks on the rails
N4    serious   Refusing a gate on VDD or VSS also refuses the dummies that     Open. No cell drawn so far has such a dummy; the generator
                AND2 needs; a dummy gated by SLEEP pulls Y to 84 mV in sleep    must tie a gate to its own row's rail before mcml_and2_1
N5    minor     XMST's drain on SLEEP_N takes start-up current through the      Accepted. XMST is off once MIRROR is down, so the drop lasts
                sleep inverter: SLEEP_N drops 77 mV (tt) and 122 mV (ss)        through the start only. The three starts of the settling row
                while it conducts                                               include it
N6    minor     Rppd.c is exact, so a check of its minimum alone would pass a   Covered. tests/test_check.py fails Rppd.c at 0.195 and at
                0.25 um contact; EXTB.c written as a plain distance would flag  0.205 um, and EXTB.c is a separation, so an EXTBlock inside
                the resistor inside the row's pSD                               the row's pSD passes the checker and the kit's deck
N7    minor     In the NMOS band the block has 60 nm of slack between the two   Fixed. The drawing refuses a block outside 0.49 to 1.45 um in
                pSD rows, and a body wider than 0.56 um cannot fit              the NMOS band and 2.44 to 3.43 um in the PMOS band
N8    minor     A row order that puts two mirror pairs side by side can never   Open. The placer reports INFEASIBLE without naming the pair.
                be mirrored about one axis                                      No cell gives both an order and pairs
N9    minor     A pair group whose one net meets routed metal is seeded again   Open. mcml_bias has no pairs. A repair seeds a pair's nets
                with a detour that its partner's corridor lacks                 together only through the pair's own seed search
====  ========  ==============================================================  ==============================================================

The Metal2 combs and the rip-up of R7 went to a second fresh reviewer after
the fixes above. It worked the comb geometry on every routing row and the
order of events of a repair. IDs O1 to O7 are its findings F1 to F7.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What becomes of it
====  ========  ==============================================================  ==============================================================
O1    serious   A comb on a strap's row, or two combs of different nets that    Fixed. A comb may sit on y = 1.015 or 2.75 um only, and the
                overlap on one row, shorts two nets; the checker has no nets    build refuses two combs that come within the Metal2 space on
                                                                                one row. The kit's LVS in signoff is still the check of nets
O2    serious   A comb across a strip of another net leaves that strip no       Open. The build then fails with the group's name after its
                Via1 site in its band, so it must leave on Metal1 through the   lifts. In mcml_bias the NDIODE and VRFN strips under the NAMP
                gates' channel                                                  comb leave that way
O3    serious   Three groups whose only joint answer needs a lifted group       Fixed by R8. A lift that comes back to a routing it has been in
                routed before another repeat the same lifts                     fails the build at once with both rip-up numbers, which
                                                                                tests/test_route.py checks. ROUT and VRFP#3 no longer meet:
                                                                                the committed floorplan routes without a lift
O4    minor     The order in which lifted groups are routed again is not        Covered. They are routed again in the order in which they were
                stated                                                          routed, right after the group that lifted them, which
                                                                                tests/test_route.py checks; no set or hash decides an order
O5    minor     A model that ends without a proof is answered by lifting,       Fixed by R8 for one-net groups: such a group goes on to a
                which does not make it smaller; a converged negotiation gets    corridor of three steps, joined in stages. Open for a mirror
                no repair                                                       pair, which still goes on to lifting (Q7)
O6    minor     A comb on rows 1.15, 1.48, 2.45 or 2.70 puts its pad off the    Fixed with O1
                strip or too near a gate pad
O7    minor     A comb over one strip leaves a Metal2 pad under its least area  Covered. A comb needs two strips of its net; the checker's
                                                                                M2.d rule checks the least area
====  ========  ==============================================================  ==============================================================

Review of plan change R8
------------------------

Plan change R8 went to a third fresh reviewer, which saw only the plan, the
router's changes R1 to R8 and the issue. The text it saw also joined every
net of seven terminals or more in stages from the first attempt. That rule
was dropped before the reviewer reported, because on mcml_bias it left REF
without a route where one model routes it at once. The reviewer checked Q1
with a script of its own that enumerates every optimal path of each stage on
a small grid. The other findings are reasoned.

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What becomes of it
====  ========  ==============================================================  ==============================================================
Q1    serious   An early stage bridges on Metal3 with a Via2 next to the only   Fixed. A staged attempt whose stage finds no route is solved
                Via1 site of a terminal still to come, so the later stage       again as one model in the same corridor.
                finds no route where one model of the net has one               tests/test_route.py checks the fallback. Each stage keeps every
                                                                                rule to earlier stages' metal, because that metal is fixed
                                                                                metal of the net's own
Q2    serious   The seed that lifts least can be a way that no attempt tried,   Fixed. A seed that meets no routed group is first solved in a
                so falling back to the plain seed lifts a group that could      corridor of three steps around itself, and only then does the
                have stayed, and two groups then lift each other to the cap     plain seed decide what is lifted. A repeated routing fails at
                                                                                once (O3). tests/test_route.py checks both branches
Q3    serious   If a strap counted as the pin pad that joins last, seven gate   Covered. A strap is a terminal, not a pin pad: the stages start
                pads would have to join each other before the strap             at the cluster's first terminal and join the strap when it is
                                                                                the nearest. Strap nets have no access pad
Q4    minor     The rule does not say how a stage treats terminals still to     Covered. Every terminal is fixed metal of its net in every
                come                                                            stage, so a stage may touch it and must close any gap to it
Q5    minor     No start, measure or tie-break is stated, so ties could make    Covered. Stages start at the net's first terminal in the
                the route vary between runs                                     drawing's order, the measure is the Manhattan distance from
                                                                                the routed nodes to the terminal's box, and a tie goes to the
                                                                                earlier terminal in that order. No set or hash decides
Q6    minor     Staging from the first attempt breaks the mirror symmetry of    Covered. Only one-net groups are staged; a pair stays one model
                a pair on a tie
Q7    minor     A mirror pair whose model ends without a proof skips the        Open. No cell with pairs has met it; mcml_buf_1's pairs route
                second attempt and goes to lifting                              at their first try
Q8    minor     The ROUT evidence compares unnamed corridors, and the penalty   Fixed in the text: both corridors are three steps, the one
                is given in grid steps on an irregular grid                     model ended UNKNOWN, and the penalty is given in nm of wire
====  ========  ==============================================================  ==============================================================

Findings of the benches
-----------------------

====  ========  ==============================================================  ==============================================================
ID    Severity  Failing case                                                    What became of it
====  ========  ==============================================================  ==============================================================
L1    serious   With the load gates as separate cells and both input levels,    Fixed: faster amplifiers in both loops; 112.6 and 158.8 ns
                200 unit gates settled in 204.1 ns (tt) and 212.9 ns (ss)       (signoff run)
L2    minor     The bias's supply current counted the bench's 30 uA resistor    Fixed in the bias design note, datasheet and user guide
                copy; the buffer's ripple named a 50 ps slew, not its 1 GHz
                chain
L3    serious   Over chains of mcml_buf_1, OpenSTA on the libraries reads       Open: a failing row in signoff/pending
                whole paths far slower than ngspice on the extracted cells
====  ========  ==============================================================  ==============================================================
