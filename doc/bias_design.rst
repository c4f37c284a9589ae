mcml_bias design
================

mcml_bias drives the two bias nets of every MCML cell. VRFN sets each tail to
three times IREF, and VRFP sets the loads so that a replica half gate swings
exactly 3 IREF times an rppd resistor. Both loops are compensated inside the
cell and hold for anything from one to 200 unit tails on VRFN and VRFP. With
SLEEP at 1 the cell opens its IREF switch and pulls VRFN and VRFP to VSS. The
schematic is cells/mcml_bias/mcml_bias.spice.

=====  =========  ============================================================
Pin    Direction  Use
=====  =========  ============================================================
IREF   input      10 uA into the cell from a current source on VDD
SLEEP  input      CMOS; 1 opens the IREF switch and pulls VRFN and VRFP to VSS
VRFN   bias       gate of every tail
VRFP   bias       gate of every load
VDD    supply     Metal1 rail
VSS    supply     Metal1 rail
=====  =========  ============================================================

The VRFN loop
-------------

IREF passes a PMOS switch into MIRROR, the drain of a diode of the tail's
length (0.64 um, a third of the tail) over a third-size copy of the footer.
The diode's gate is VRFN itself. An amplifier (XMA1 to XMA4, a PMOS pair over
an NMOS mirror of the tail's length) compares MIRROR with QTAIL, the tail node
of the reference branch, and drives VRFN. The diode's drain therefore sits at
the voltage of the tail node of a gate whose on input is at VDD, and the 1:3
mirror holds at both corners (9.89 uA in the diode and 29.69 uA in a unit
gate at tt, 9.70 and 29.15 uA at ss). The amplifier's offset moves MIRROR and
not VRFN directly.

MIRROR is a high-impedance current node, and with VRFN that would give the
loop two low poles. XMZ, about 34 kohm (56 kohm at ss) from MIRROR to
QTAIL, makes MIRROR resistive, so that VRFN carries the only low pole and the
loop is compensated by its load. Any residual offset of the amplifier now
moves a current of the offset over 34 kohm, 29 nA for each millivolt or
0.29 % of IREF. These resistances are XMZ's small-signal resistance at the
operating point, from the model's output conductance. MIRROR sits 0.9, 4.3
and -1.5 mV from QTAIL at tt, ss and ff, most of it the systematic offset of
the amplifier's mirror, which is wider than the diode.

MIRROR carries the loop's second pole, so the devices on it are small: XMZ
is 0.3/1.05 um and XMVS 0.3/1.3 um. With 200 unit tails the loop must also
recover from large errors. When VRFP comes down from VDD, the tails' drains
rise out of triode and their gate-drain capacitance lifts VRFN by about
90 mV. XMA1 then sinks the error current into the mirror, and the mirror's
width (0.915 um against the diode's 0.64 um) keeps NDIODE low enough to leave
XMA1 out of triode. XMAT mirrors the VBP diode 8:3, which sets the current
that the amplifier can pull VRFN up with on a wake-up.

Two devices serve the start. XMST, a follower from SLEEP_N with its gate on
MIRROR, charges VRFN while MIRROR is high and is off once MIRROR is down at the
tail-node level. Its drain is SLEEP_N rather than VDD, because an NMOS drain
on VDD would need Metal1 across the row; SLEEP_N sits at VDD while the cell is
awake, and its start-up current drops SLEEP_N by up to 77 mV (tt) and 122 mV
(ss) while it flows (design review N5). XMVS adds to the amplifier's bias current while MIRROR is
high.

The VRFP loop
-------------

The replica half gate is one load, one pair device held on by SLEEP_N, one
tail and one footer, all at the cell's sizes. The reference branch is the
same stack with the rppd resistor (0.5 x 22.7 um, 11.66 kohm at tt) in place
of the load, so that REF sits at VDD minus the unit current times R. The
amplifier compares ROUT with REF and drives VRFP; a replica output below REF
lowers VRFP.

The load sits near saturation at this operating point, so 1 mV on VRFP moves
ROUT by about 7 mV. XMRS, a PMOS whose gate sits on the replica's footer node a few tens of
millivolts above VSS, about 25 kohm from ROUT to REF, brings the gain that
the amplifier sees down to about 2 and leaves room for the amplifier's own
gain. The amplifier is a single-stage mirror OTA, not the two-stage amplifier
that the plan names: an NMOS pair into PMOS diode loads whose mirrors drive
VRFP up through XMB5 and down through XMB6 to XMB8, so that VRFP can go as low
as 0.15 V at ss (design review M8). Each side reaches VRFP at twice its input
branch's current, which doubles the current that slews 200 unit loads. The
pull-down side runs through PC at half the current, in a diode (XMB7) a
quarter the size of XMB8. Its pole then lies below the loop's crossover with
one unit gate (152 MHz at ss), where the pull-up side alone carries the
loop, and the phase margin there is 69 degrees on the schematic. Two offset
pairs (XMBU, XMBD) add little current near balance and up to half their
30 uA tails for large errors, which shortens the slews of a start.

Compensation and sleep
----------------------

Each net has a MOS capacitor: XMCN (0.86 pF at tt) from VRFN to VSS, and XMCP
(0.76 pF) from VRFP to SLEEP_N. With one unit tail these set the lowest load,
and with 200 unit tails the nets' own load dominates: the model gives 3.9 pF
of tail gates on VRFN and 1.4 pF of load gates on VRFP at tt, before the
loads' Miller effect. XMCP returns to SLEEP_N
rather than to VDD, because the rising SLEEP_N of a wake-up then lifts VRFP
most of the way to its operating point while the loops start; in operation
SLEEP_N sits at VDD.

The capacitors are thin-oxide MOS devices rather than the kit's MIM. A MOS
capacitor gives 11.8 fF/um2 in the row's active area, while cap_cmim gives
1.5 fF/um2 on Metal5 and TopMetal1, where the block routes and where the
1.6 pF would take about 1070 um2 against the cell's own area of about
600 um2. Both stay inverted at every corner, XMCN between 0.83 and 0.89 pF
and XMCP between 0.72 and 0.79 pF.

SLEEP turns the cell off in four places: XMSW opens IREF, XMPM pulls MIRROR
down, and XMPN and XMPP pull VRFN and VRFP to VSS. The footer copies and XMZ
take SLEEP_N from the cell's own sleep inverter.

Devices
-------

======  ================================  ====  ======  ======  =======  =======
Device  Role                              Type  W (um)  L (um)  Fingers  Gate
======  ================================  ====  ======  ======  =======  =======
XMSN    sleep inverter                    NMOS  0.5     0.13    1        SLEEP
XMSP    sleep inverter                    PMOS  0.7     0.13    1        SLEEP
XMSW    IREF switch                       PMOS  1.44    0.13    2        SLEEP
XMD     diode, tail's length              NMOS  0.64    1.3     1        VRFN
XMDF    footer copy under the diode       NMOS  0.64    0.13    1        SLEEP_N
XMZ     drain resistor to QTAIL           NMOS  0.3     1.05    1        SLEEP_N
XMST    start-up follower from SLEEP_N    NMOS  3.84    0.13    4        MIRROR
XMVN    VBP bias from VRFN                NMOS  0.64    1.3     1        VRFN
XMVS    VBP bias from MIRROR at start-up  NMOS  0.3     1.3     1        MIRROR
XMVP    VBP diode                         PMOS  2.16    0.5     3        VBP
XMAT    VRFN amplifier tail               PMOS  5.76    0.5     8        VBP
XMA1    VRFN amplifier input, MIRROR      PMOS  5.76    0.2     8        MIRROR
XMA2    VRFN amplifier input, QTAIL       PMOS  5.76    0.2     8        QTAIL
XMA3    VRFN amplifier mirror             NMOS  0.915   1.3     1        NDIODE
XMA4    VRFN amplifier mirror, output     NMOS  0.915   1.3     1        NDIODE
XMRL    replica load                      PMOS  1.44    0.3     2        VRFP
XMRA    replica pair device, held on      NMOS  3.84    0.13    4        SLEEP_N
XMRT    replica tail                      NMOS  1.92    1.3     2        VRFN
XMRF    replica footer                    NMOS  1.92    0.13    2        SLEEP_N
XRREF   reference resistor                rppd  0.5     22.7    -        -
XMQA    reference pair copy               NMOS  3.84    0.13    4        SLEEP_N
XMQT    reference tail                    NMOS  1.92    1.3     2        VRFN
XMQF    reference footer                  NMOS  1.92    0.13    2        SLEEP_N
XMRS    ROUT to REF resistor              PMOS  0.72    0.8     1        RFOOT
XMBT    VRFP amplifier tail               NMOS  0.96    1.3     1        VRFN
XMB1    VRFP amplifier input, ROUT        NMOS  1.92    0.5     2        ROUT
XMB2    VRFP amplifier input, REF         NMOS  1.92    0.5     2        REF
XMB3    diode load                        PMOS  1.44    0.5     2        PA
XMB4    diode load                        PMOS  1.44    0.5     2        PB
XMB5    VRFP pull-up                      PMOS  2.88    0.5     4        PA
XMB6    mirror to PC                      PMOS  0.72    0.5     1        PB
XMB7    PC diode                          NMOS  4.8     1       5        PC
XMB8    VRFP pull-down                    NMOS  19.2    1       20       PC
XMBUT   up booster tail                   NMOS  1.92    1.3     2        VRFN
XMBU1   up booster, ROUT                  NMOS  0.3     0.25    1        ROUT
XMBU2   up booster, REF, into VDD         NMOS  3.84    0.25    4        REF
XMBDT   down booster tail                 NMOS  1.92    1.3     2        VRFN
XMBD1   down booster, REF                 NMOS  0.3     0.25    1        REF
XMBD2   down booster, ROUT, into VDD      NMOS  3.84    0.25    4        ROUT
XMCN    VRFN capacitor                    NMOS  7.68    9.5     8        VRFN
XMCP    VRFP capacitor                    PMOS  7.2     9       10       VRFP
XMPN    VRFN pull-down                    NMOS  0.3     0.13    1        SLEEP
XMPM    MIRROR pull-down                  NMOS  0.3     0.13    1        SLEEP
XMPP    VRFP pull-down                    NMOS  0.3     0.13    1        SLEEP
======  ================================  ====  ======  ======  =======  =======

The cell has 43 MOS devices and one resistor, with 195 um2 of gate. Every
NMOS finger is at most 0.96 um and every PMOS finger at most 0.72 um wide. At
tt the cell draws 212.3 uA from VDD, IREF (9.92 uA) included. The
operating-point deck of ``make bias`` reads 242.3 uA on its VDD, which also
feeds the 30 uA of the deck's copy of the reference resistor.

Benches
-------

You run every bench with::

    python benches/bias/run.py

The script writes 52 ngspice decks into build/bias/, one folder each, runs
as many at a time as there are usable cores with one thread each, and writes
the tables to build/bias/results.rst. Three at a time the run takes about
50 s. It exits with 1 if a row misses or if any deck fails, misses a figure
or cannot be judged.

Each deck holds the cell, an IREF source, one mcml_buf_1 and the load. IREF
comes from a PMOS mirror (2.88/2 um) whose output runs from the bias's own
VDD, so that the standby figure counts it. The unit gate is the library's
mcml_buf_1 on its own supply; its swing and supply current are the figures
that the settling row judges. The other 199 unit gates of a 200-gate load
are one instance of mcml_buf_1 with m=199, which the models take as 199
separate cells: on the extracted cells a deck with 199 separate instances
settles in 158.823 ns where m=199 gives 158.825 ns (ss, VRFP released). The
unit gate and the load share their inputs. Every start runs with them at the
worst stated levels (high at VDD - 60 mV, low at VDD - 260 mV) and at the
levels that a driving gate gives (VDD and VDD - 300 mV); the other decks use
the worst stated levels.
The corners are tt (mos_tt, res_typ, 1.20 V, 25 C), ss (mos_ss, res_wcs,
1.08 V, 125 C) and, for the VRFP range, ff (mos_ff, res_bcs, 1.32 V, -40 C).
The cell has no MIM, so the capacitor corner does not enter.

============================  ==================================================================
Figure                        Bench
============================  ==================================================================
swing error                   operating point; VDD minus ROUT against 3 IREF (the current at the
                              IREF pin) times a copy of the rppd resistor at 30 uA
VRFP margin                   a copy of the VRFP amplifier's devices, its inputs swept open loop
                              around REF; the range is where the gain is at least half its peak
phase margin                  each loop cut where its amplifier drives VRFN or VRFP, Middlebrook's
                              double injection (a 0 V source and a 0 A source, so the operating
                              point stays the closed loop's); the lesser of the two loops
settling                      the slowest of three starts, each at both input levels: all nodes
                              at 0 V with the supplies rising in 1 ns, VRFP held at VDD and let
                              go, and a wake-up of the bias and every gate by a 50 ps SLEEP edge;
                              the last time the unit gate's swing or supply current leaves 1 %
                              of its final value, which an operating point at the same input
                              levels confirms
wake swing                    180 awake unit gates and 20 that wake by a 50 ps SLEEP edge; the
                              least swing of the awake unit gate
standby ratio                 the unit gate's supply current awake over the bias's VDD current
                              asleep, IREF source included
============================  ==================================================================

Results
-------

Every row passes at tt and ss with one and with 200 unit gates, both on the
schematic and on the drawn cell's extracted netlist.

On the schematic (``python benches/bias/run.py``, that is ``make bias``, 52
decks in 50 s with three ngspice runs at a time):

=============  ======  ==========  ===========  ============  ============================
Row            Corner  Unit gates  Value        Limit         Worst case
=============  ======  ==========  ===========  ============  ============================
swing error    tt      1, 200      -2.15 %      within 5 %
swing error    ss      1, 200      +0.90 %      within 5 %
VRFP margin    tt      1, 200      292 mV       100 mV        above the low end
VRFP margin    ss      1, 200      111 mV       100 mV        above the low end
VRFP margin    ff      1, 200      481 mV       100 mV        below the high end
phase margin   tt      1           68.2 deg     60 deg        VRFN loop
phase margin   tt      200         84.7 deg     60 deg        VRFP loop
phase margin   ss      1           68.7 deg     60 deg        VRFN loop
phase margin   ss      200         83.1 deg     60 deg        VRFP loop
settling       tt      1           25.4 ns      200 ns        start from 0 V, driven levels
settling       tt      200         103.4 ns     200 ns        wake-up, driven levels
settling       ss      1           40.1 ns      200 ns        start from 0 V, driven levels
settling       ss      200         138.3 ns     200 ns        VRFP let go, driven levels
wake swing     tt      200         218.7 mV     200 mV
wake swing     ss      200         244.9 mV     200 mV
standby ratio  tt      1           11857        1000          2.50 nA asleep
=============  ======  ==========  ===========  ============  ============================

At the operating point VRFN is 0.608, 0.709 and 0.533 V and VRFP 0.419, 0.260
and 0.593 V at tt, ss and ff. The regulated swing is 339.6 mV against
347.1 mV of reference at tt and 386.6 against 383.2 mV at ss. A unit gate at
the worst stated levels swings 286 mV and draws 29.69 uA at tt, and 306 mV and
29.15 uA at ss; at the driven levels it swings 325 and 378 mV. The VRFP
amplifier's range is 0.127 to 0.940 V at tt, 0.149 to 0.802 V at ss and 0.112
to 1.075 V at ff. With one unit gate the VRFP loop's phase margin is 85.1
degrees at tt and 69.2 at ss, and its unity-gain frequency 125 and 152 MHz;
with 200 unit gates it is 21 to 22 MHz. Most of the swing error at tt is the
VRFP amplifier's input error: ROUT sits 6.2 mV above REF there and 1.8 mV
below it at ss.

With 200 unit gates the slowest start at ss is VRFP let go from VDD. The
tails' drains lift VRFN as VRFP comes down, and the unit gate's tail current
is the last into its band (138.3 ns) while the VRFN loop takes the kick back.
At tt the slowest is the wake-up, where the swing is last (103.4 ns) while
the VRFP amplifier slews VRFP up from VSS. At the driven levels the gate
swings more, and its swing settles later than at the worst stated levels in
every start.

Sign-off runs the same figures through its own bench, ``[[bench]] mcml_bias``
in signoff/central.toml, which writes its decks from the netlist that
``signoff`` gives (benches/bias/signoff_bench.py). That netlist is the drawn
bias as extracted, with mcml_buf_1 extracted as the unit gate. The rows of
``signoff run signoff/central.toml`` in the CI run of commit c0f79df
(build/signoff/central/spec/values.csv):

=============  ==========  ===========  ===========  ============
Row            Unit gates  tt           ss           Limit
=============  ==========  ===========  ===========  ============
swing error    1, 200      2.15 %       0.90 %       at most 5 %
VRFP margin    1, 200      292.4 mV     110.9 mV     100 mV
phase margin   1           64.14 deg    64.04 deg    60 deg
phase margin   200         82.94 deg    80.43 deg    60 deg
settling       1           28.61 ns     44.83 ns     200 ns
settling       200         112.61 ns    158.83 ns    200 ns
wake swing     200         217.17 mV    244.06 mV    200 mV
standby ratio  1           11913        -            1000
=============  ==========  ===========  ===========  ============

The extraction costs the VRFN loop about 4 degrees at one unit gate, and the
VRFP loop about 4 degrees at ss (65.0 against 69.2). The extracted netlists
make the settling with 200 gates about 9 ns (tt) and 20 ns (ss) slower than in
``make bias``, which uses both schematics.

Second figures
--------------

========================  ==================  ======================  ===============================================
Figure                    Point               Bench                   Second figure
========================  ==================  ======================  ===============================================
phase margin, VRFN loop   tt, 1 unit gate     68.2 deg (loop gain)    72.8 deg from a 0.31 % overshoot of a 1 % IREF
                                                                      step, as for a two-pole loop
phase margin, VRFP loop   tt, 1 unit gate     85.1 deg (loop gain)    no overshoot of a 2 mV reference step, which a
                                                                      two-pole loop shows from 76 deg up
settling, VRFN loop       tt, 200 unit gates  73.6 ns (small step)    80.0 ns = ln(100)/(2 pi x 9.2 MHz)
settling, VRFP loop       tt, 200 unit gates  33.8 ns (small step)    35.2 ns = ln(100)/(2 pi x 20.8 MHz)
regulated swing           tt                  339.6 mV                347.1 mV = 3 x 9.920 uA x 11.663 kohm, from
                                                                      260 ohm/sq, 22.7/0.512 squares, 2 x 70 ohm heads
regulated swing           ss                  386.6 mV                383.6 mV = 3 x 9.774 uA x 13.083 kohm, from
                                                                      286 ohm/sq and +2.0 % at 125 C
standby current           tt, asleep          2.504 nA                2.427 nA, the sum of the off currents into VDD;
                                                                      the boosters' wide halves give 0.82 nA and the
                                                                      VRFN amplifier's tail 0.61 nA
========================  ==================  ======================  ===============================================

With one unit gate the VRFP loop's small step settles in 10.0 ns against a
one-pole estimate of 5.9 ns. There the pull-down side's pole at PC lies
below the crossover, so the loop is not one-pole and the estimate does not
apply at that point.

What is thin and what is not covered
------------------------------------

No row misses, but three have little room on the extracted cell:

- The VRFP margin at ss is 111 mV. VRFP is 0.260 V there, and the
  amplifier's range ends at 0.149 V, where its pull-down XMB8 (19.2/1 um)
  leaves saturation.
- The phase margin with one unit gate is 64.0 degrees in the VRFN loop and
  65.0 in the VRFP loop at ss. The VRFN loop's margin rises with XMCN and
  falls with the capacitance on MIRROR and with XMZ's resistance. The VRFP
  loop's falls as the pole at PC moves up toward the crossover.
- The awake gate keeps 217 mV at tt while 20 gates wake. These figures do
  not need the slower footer drive that the plan's Replica bias section
  allows.

Settling with 200 unit gates takes 158.83 ns at ss on the extracted cell,
41 ns under the limit.

The runs use no mismatch. A random offset of the VRFN amplifier moves the
tail current by 0.29 % of IREF for each millivolt, and one of the VRFP
amplifier moves the swing by 1.2 to 1.5 mV for each millivolt (its own error
plus XMRS's load on REF). At ff, which no swing row covers, the regulated
swing is 289.5 mV against 311.6 mV of reference (-7.1 %). VRFP is 0.593 V
there, far from the amplifier's balance point, and with a peak gain of 26 its
input sits 13.5 mV off.

Layout
------

The cell is 189.12 um long (394 sites), 714.9 um2, about 98 times the area of
sg13g2_buf_1. The NMOS row sets the length, and the two MOS capacitors take
79 um (XMCN) and 94 um (XMCP) of it. cells/mcml_bias/hints.toml gives the
floorplan:

==========  ==================================================================
Hint        Value
==========  ==================================================================
order       the devices of each row, each loop's devices side by side
gap         1.17 um between unshared blocks, which leaves columns for Metal2
top_layer   Metal3, on the rows from 0.70 to 3.08 um
combs       Metal2 combs on NAMP and SLEEP_N (2.75 um), PC, VRFP, QTAIL and
            RTAIL (1.015 um)
route       a limit of 5 deterministic seconds a model and 15 negotiation
            rounds
==========  ==================================================================

The rppd resistor sits in the PMOS band with its body on VDD. The router
lifts five times before every group routes. QTAIL, REF and PB, which run
across the reference branch and the VRFP amplifier, find no route beside the
metal already routed and lift the groups in their way, which then route again
after them. Nine groups find no route, or no proof, in the first corridor
and are joined in stages in a corridor of three steps (plan change R8). In
the CI runs of commits c0f79df to afcd5b8 under ``taskset -c 0,1`` the route
took 405 to 692 s.

``signoff run`` passes the cell in drc, abutment, lvs (44 devices and 6 ports
match), pex (201.4 fF of wiring), lef and original. Sign-off's LVS does not
compare resistor bodies, and on a scratch cell it passed an rppd whose body
differed between schematic and layout, while netgen run directly with the
kit's setup failed it. ``make bodycheck``, which ``make test`` runs before
the sign-off, therefore compares every kit resistor's ends, size and body in
``signoff extract``'s netlist with the schematic (fabcml/bodycheck.py). For
mcml_bias it finds XRREF between REF and VDD with its body on VDD.
