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
The diode's gate is VRFN itself. An amplifier (XMA1 to XMA4, a PMOS pair with
a mirror of tail-sized NMOS) compares MIRROR with QTAIL, the tail node of the
reference branch, and drives VRFN. The diode's drain therefore sits at the
voltage of the tail node of a gate whose on input is at VDD, and the 1:3
mirror holds at both corners (9.93 uA in the diode and 29.80 uA in a unit
gate at tt, 9.75 and 29.30 uA at ss). The amplifier's offset moves MIRROR and
not VRFN directly.

MIRROR is a high-impedance current node, and with VRFN that would give the
loop two low poles. XMZ, about 39 kohm (64 kohm at ss) from MIRROR to
QTAIL, makes MIRROR resistive, so that VRFN carries the only low pole and the
loop is compensated by its load. Any residual offset of the amplifier now
moves a current of the offset over 39 kohm, 26 nA for each millivolt or
0.26 % of IREF. These resistances are the 45 and 75 kohm that an earlier run
measured at a width of 0.3 um, scaled to the present 0.35 um. MIRROR sits -0.4, 2.2 and -2.6 mV from QTAIL at tt, ss and ff
in these runs.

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
that the plan and the issue name: an NMOS pair into PMOS diode loads whose
mirrors drive VRFP up through XMB5 and down through XMB6 to XMB8, so that VRFP
can go as low as 0.15 V at ss (design review M8). Two offset pairs (XMBU, XMBD) add little current near
balance and up to half their 30 uA tails for large errors, which shortens the
slews of a start.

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
XMZ     drain resistor to QTAIL           NMOS  0.35    1.5     1        SLEEP_N
XMST    start-up follower from SLEEP_N    NMOS  3.84    0.13    4        MIRROR
XMVN    VBP bias from VRFN                NMOS  0.64    1.3     1        VRFN
XMVS    VBP bias from MIRROR at start-up  NMOS  0.3     1.3     1        MIRROR
XMVP    VBP diode                         PMOS  2.88    0.5     4        VBP
XMAT    VRFN amplifier tail               PMOS  5.76    0.5     8        VBP
XMA1    VRFN amplifier input, MIRROR      PMOS  5.76    0.2     8        MIRROR
XMA2    VRFN amplifier input, QTAIL       PMOS  5.76    0.2     8        QTAIL
XMA3    VRFN amplifier mirror             NMOS  0.64    1.3     1        NDIODE
XMA4    VRFN amplifier mirror, output     NMOS  0.64    1.3     1        NDIODE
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
XMB5    VRFP pull-up                      PMOS  1.44    0.5     2        PA
XMB6    mirror to PC                      PMOS  1.44    0.5     2        PB
XMB7    PC diode                          NMOS  9.6     1       10       PC
XMB8    VRFP pull-down                    NMOS  9.6     1       10       PC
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

The cell has 43 MOS devices and one resistor, with 189 um2 of gate. Every
NMOS finger is at most 0.96 um and every PMOS finger at most 0.72 um wide. Its
fingers side by side, at their gate length plus 0.48 um each, take about
160 um of the NMOS band and 130 um of the PMOS band, so the cell will be
roughly 160 um long in one row (about 330 sites), and the two capacitors take
half of that. This is an estimate from the netlist, not a placement. At tt the
cell draws 234 uA from VDD, IREF included.

Benches
-------

You run every bench with::

    python benches/bias/run.py

The script writes 36 ngspice decks into build/bias/, one folder each, runs
them five at a time with one thread each, and writes the tables to
build/bias/results.rst. On five cores the run takes about 40 s. It exits with
1 if a row misses or if any deck fails, misses a figure or cannot be judged.

Each deck holds the cell, an IREF source, one mcml_buf_1 and the load. IREF
comes from a PMOS mirror (2.88/2 um) whose output runs from the bias's own
VDD, so that the standby figure counts it. The unit gate is the library's
mcml_buf_1 on its own supply with its inputs at the worst stated levels (high
at VDD - 60 mV, low at VDD - 260 mV); its swing and supply current are the
figures that the settling row judges. The other 199 unit gates of a 200-gate
load are one mcml_buf_1 with every width and finger count multiplied by 199.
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
settling                      the slowest of three starts: all nodes at 0 V with the supplies
                              rising in 1 ns, VRFP held at VDD and let go, and a wake-up of the
                              bias and every gate by a 50 ps SLEEP edge; the last time the unit
                              gate's swing or supply current leaves 1 % of its final value
wake swing                    180 awake unit gates and 20 that wake by a 50 ps SLEEP edge; the
                              least swing of the awake unit gate
standby ratio                 the unit gate's supply current awake over the bias's VDD current
                              asleep, IREF source included
============================  ==================================================================

Results
-------

Every row passes at tt and ss with one and with 200 unit gates, both on the
schematic and on the drawn cell's extracted netlist.

On the schematic (``python benches/bias/run.py``, that is ``make bias``, 36
decks in 65 s with two ngspice runs at a time):

=============  ======  ==========  ===========  ============  ===================
Row            Corner  Unit gates  Value        Limit         Worst case
=============  ======  ==========  ===========  ============  ===================
swing error    tt      1, 200      -1.62 %      within 5 %
swing error    ss      1, 200      +1.56 %      within 5 %
VRFP margin    tt      1, 200      292 mV       100 mV        above the low end
VRFP margin    ss      1, 200      110 mV       100 mV        above the low end
VRFP margin    ff      1, 200      480 mV       100 mV        below the high end
phase margin   tt      1           66.6 deg     60 deg        VRFN loop
phase margin   tt      200         85.9 deg     60 deg        VRFN loop
phase margin   ss      1           67.8 deg     60 deg        VRFN loop
phase margin   ss      200         86.4 deg     60 deg        VRFN loop
settling       tt      1           33.2 ns      200 ns        start from 0 V
settling       tt      200         175.4 ns     200 ns        wake-up
settling       ss      1           40.3 ns      200 ns        start from 0 V
settling       ss      200         173.4 ns     200 ns        VRFP let go from VDD
wake swing     tt      200         220.1 mV     200 mV
wake swing     ss      200         246.1 mV     200 mV
standby ratio  tt      1           13023        1000          2.29 nA asleep
=============  ======  ==========  ===========  ============  ===================

At the operating point VRFN is 0.609, 0.710 and 0.534 V and VRFP 0.419, 0.259
and 0.593 V at tt, ss and ff. The regulated swing is 341.5 mV against
347.1 mV of reference at tt and 389.2 against 383.2 mV at ss. A unit gate at
the worst stated levels swings 287 mV and draws 29.80 uA at tt, and 307 mV and
29.29 uA at ss. The VRFP amplifier's range is 0.127 to 0.940 V at tt, 0.150 to
0.803 V at ss and 0.112 to 1.075 V at ff. The VRFP loop's phase margin is at
least 89.1 degrees in every case; its unity-gain frequency is 11 to 12 MHz with
200 unit gates and 63 to 83 MHz with one. Most of the swing error at tt is the
VRFP amplifier's input error: ROUT sits 6.1 mV above REF there and 1.9 mV below
it at ss.

Sign-off runs the same figures through its own bench, ``[[bench]] mcml_bias``
in signoff/central.toml, which writes its decks from the netlist that
``signoff`` gives (benches/bias/signoff_bench.py). That netlist is the drawn
bias as extracted, with mcml_buf_1 extracted as the unit gate. The rows of
``signoff run signoff/central.toml`` in CI (build/signoff/central/spec/values.csv):

=============  ==========  ===========  ===========  ============
Row            Unit gates  tt           ss           Limit
=============  ==========  ===========  ===========  ============
swing error    1, 200      1.62 %       1.56 %       at most 5 %
VRFP margin    1, 200      291.7 mV     109.8 mV     100 mV
phase margin   1           62.83 deg    63.58 deg    60 deg
phase margin   200         85.19 deg    85.73 deg    60 deg
settling       1           34.12 ns     42.41 ns     200 ns
settling       200         184.42 ns    195.55 ns    200 ns
wake swing     200         218.98 mV    245.68 mV    200 mV
standby ratio  1           13083        -            1000
=============  ==========  ===========  ===========  ============

The extraction costs the VRFN loop about 4 degrees at one unit gate. Before
this layout XMZ was 0.3 um wide, and the extracted cell then gave 57.47
degrees at tt and 58.66 at ss. The extracted netlists make the settling with
200 gates 9 ns (tt) and 22 ns (ss) slower than in ``make bias``, which uses
both schematics.

Second figures
--------------

========================  ==================  ======================  ===============================================
Figure                    Point               Bench                   Second figure
========================  ==================  ======================  ===============================================
phase margin, VRFN loop   tt, 1 unit gate     66.6 deg (loop gain)    70.5 deg from a 1.20 % overshoot of a 1 % IREF
                                                                      step, as for a two-pole loop
phase margin, VRFP loop   tt, 1 unit gate     101.9 deg (loop gain)   no overshoot of a 2 mV reference step, which a
                                                                      two-pole loop shows from 76 deg up
settling, VRFN loop       tt, 200 unit gates  70.9 ns (small step)    78.3 ns = ln(100)/(2 pi x 9.4 MHz)
settling, VRFP loop       tt, 200 unit gates  64.8 ns (small step)    66.2 ns = ln(100)/(2 pi x 11.1 MHz)
regulated swing           tt                  341.5 mV                347.1 mV = 3 x 9.920 uA x 11.663 kohm, from
                                                                      260 ohm/sq, 22.7/0.512 squares, 2 x 70 ohm heads
regulated swing           ss                  389.2 mV                383.7 mV = 3 x 9.775 uA x 13.083 kohm, from
                                                                      286 ohm/sq and +2.0 % at 125 C
standby current           tt, asleep          2.288 nA                2.213 nA, the sum of the off currents into VDD;
                                                                      the boosters' wide halves give 0.82 nA and the
                                                                      VRFN amplifier's tail 0.46 nA
========================  ==================  ======================  ===============================================

With one unit gate the VRFP loop's small step settles in 19.2 ns against a
one-pole estimate of 11.7 ns. Its phase margin there is over 90 degrees, which
a one-pole loop cannot have, so the estimate does not apply at that point.

What is thin and what is not covered
------------------------------------

No row misses, but four have little room on the extracted cell:

- The VRFP margin at ss is 110 mV. VRFP is 0.259 V there, and the
  amplifier's range ends at 0.150 V, where its pull-down XMB8 (9.6/1 um)
  leaves saturation.
- The VRFN loop's phase margin with one unit gate is 62.83 degrees at tt. It
  rises with XMCN and falls with XMZ's resistance. A wider XMZ buys phase
  margin at the cost of settling with 200 gates, because the loop's
  unity-gain frequency there scales with XMZ's resistance: at 0.4 um the
  schematic gives 70.3 degrees but 184.5 ns at ss, at 0.5 um 206.9 ns.
- Settling with 200 unit gates takes 195.55 ns at ss on the extracted cell,
  4.45 ns under the limit.
- The awake gate keeps 219 mV at tt while 20 gates wake. These figures do
  not need the slower footer drive that the plan's Replica bias section
  allows.

The runs use no mismatch. A
random offset of the VRFN amplifier moves the tail current by 0.26 % of IREF
for each millivolt, and one of the VRFP amplifier moves the swing by 1.2 to
1.5 mV for each millivolt (its own error plus XMRS's load on REF). At ff,
which no swing row covers, the regulated swing is 290 mV against 312 mV of
reference (-6.8 %): VRFP is 0.593 V there, far from the amplifier's balance
point, and with a peak gain of 26 its input sits 13.5 mV off.

Layout
------

The cell is 182.88 um long (381 sites), 691.3 um2, about 95 times the area of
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

The rppd resistor sits in the PMOS band with its body on VDD. Every group
routes without a lift. IREF, MIRROR, ROUT and SLEEP_N find no route, or no
proof, in the first corridor and are joined in stages in a corridor of three
steps (plan change R8). A limit of 20 deterministic seconds gives the same
GDS byte for byte and takes longer, because SLEEP_N's first model then runs
to that limit. With a gap of 0.69 um the build failed: ROUT and VRFP#3, the
replica load's gate pad under its own ROUT strip, lifted each other until the
cap of 20 lifts.

``signoff run`` passes the cell in drc, abutment, lvs (44 devices and 6 ports
match), pex (194.1 fF of wiring), lef and original. Sign-off's LVS does not
compare resistor bodies, and on a scratch cell it passed an rppd whose body
differed between schematic and layout, while netgen run directly with the
kit's setup failed it. ``make bodycheck``, which ``make test`` runs before
the sign-off, therefore compares every kit resistor's ends, size and body in
``signoff extract``'s netlist with the schematic (fabcml/bodycheck.py). For
mcml_bias it finds XRREF between REF and VDD with its body on VDD.
