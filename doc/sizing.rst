Sizing study
============

This study sets the operating point that every fabcml cell and mcml_bias share:
the unit tail current, the stated swing that the bias holds, and the sizes of
the loads, pairs, tail and footer. It repeats the method of the reference
thesis (High Performance 16 Bit Multiplier Design Using MOS Current Mode
Logic, section 3, MCML gate optimization) for sg13_lv devices at 1.2 V. The
thesis's own figures (1.8 V, 400 mV, a gain of 2) are its method, not targets
here.

Every number below comes from ``make sizing``, which extracts mcml_buf_1 with
``signoff extract``, runs the decks of benches/sizing/ (one ngspice thread a
run, up to the core count at once, each in its own folder under
build/sizing/), and writes the tables to doc/sizing_tables.rst. The tables are
included at the end of this page. A run on two cores takes about 12 minutes
(11 min 40 s under ``taskset -c 6,7``).

Chosen operating point
----------------------

============================  ======================================  ==========================================
Quantity                      Value                                   Starting value in the plan
============================  ======================================  ==========================================
VDD                           1.20 V (tt), 1.08 V at 125 C (ss)       same
Unit tail current I           30 uA                                   30 uA
Stated swing                  350 mV                                  300 mV
Load                          W = 1.44 um in 2 fingers, L = 0.3 um    W = 1.2 um, L = 0.3 um
Pair of a one-level cell      W = 3.84 um in 4 fingers, L = 0.13 um   W = 1.92 um in 2 fingers
Tail                          W = 1.92 um in 2 fingers, L = 1.3 um    same
Footer                        W = 1.92 um in 2 fingers, L = 0.13 um   same
mcml_buf_1                    23 sites, 11.04 x 3.78 um, 41.73 um2    19 sites, 34.47 um2
============================  ======================================  ==========================================

At this point mcml_buf_1 meets every row on the schematic at both corners
(``make sizing``, buffer and cross-check tables):

======  ======  ========  =======  ======  ======
Corner  Gain    Swing mV  Tail uA  VRFP V  VRFN V
======  ======  ========  =======  ======  ======
tt      1.669   300       29.64    0.423   0.608
ss      1.638   287       28.52    0.259   0.702
ff      -       -         -        0.600   0.538
======  ======  ========  =======  ======  ======

The swing is the plan's: the high output minus the low output in the worst
input state, with the inputs at the worst stated levels (high at VDD - 60 mV,
low at VDD - 260 mV). The stated swing of 350 mV is what the bias holds on its
replica, whose pair device has its gate at VDD; a gate driven at the worst
levels steers less and swings 300 mV. The netlist that ``signoff extract``
writes gives the same gain, swing and tail current to four digits at tt and
ss, because these are DC figures and the extraction adds only capacitance (no
resistors) to the schematic's devices (extracted-netlist table).

How a point is biased
---------------------

Every deck biases its cells the same way. VRFN is the gate of a
diode-connected copy of the tail on a copy of the footer, fed with the unit
current, which is what the bias's 1:3 mirror of IREF gives. VRFP comes from an
ideal loop around a replica half gate (one load, one pair device with its gate
at VDD, one tail, one footer) that holds the replica's output at VDD minus the
stated swing; a replica output below that reference lowers VRFP. Inputs sit at
the worst stated levels. The gain is d(Y - Y_N)/d(A - A_N) at the switching
point, with the switching pair at the midpoint of the worst levels
(VDD - 160 mV) and the other inputs at the worst levels in every state where
that input decides the output.

Hard constraints and design parameters
--------------------------------------

The thesis fixes two hard constraints, the gain and the range of VRFN and
VRFP, and then chooses VDD, swing, current and the three device sizes. Here
the gain limit is the specification's 1.5 at both corners, and the VRFP limit
is the plan's: VRFP must stay 100 mV inside the output range of the bias's
two-stage amplifier at tt, ss and ff. VDD is the kit's corner voltage, so the
free parameters are the swing, the current and the sizes.

The hand equations and the simulated numbers at the chosen point, tt
(``make sizing``, cross-check table):

=============================  ======================================  ==================  ===========  =====
Figure                         Hand equation                           Hand                Simulated    Ratio
=============================  ======================================  ==================  ===========  =====
Swing                          dV = I x R, R = VSD/ID of the on load   29.64 uA x 10.51    299.7 mV     0.962
                                                                       kohm = 311.5 mV
Gain                           A = gm / (gds,load + gds,pair)          239.5 uS / (126.6   1.669 (.ac)  1.000
                                                                       + 16.9) uS = 1.669
Steering                       I(on pair) / (I(on) + I(off))           28.90 / 29.64 uA    97.5 %       1.000
Standby                        sum of the off currents of the sleep    26.5 + 30.9 + 14.6  0.072 nA     1.005
                               path: footer, inverter PMOS, loads'     pA
                               gate current
=============================  ======================================  ==================  ===========  =====

The swing's hand figure uses the whole tail current. The on branch carries
only 28.90 uA of it, which gives 303.7 mV across the on load, and the off
load drops 4.0 mV with the 0.74 uA that leaks through the off device, so the
difference of the two outputs is 299.7 mV, the simulated swing. The gain's
hand figure is built from the operating point of the same run, so it checks
the .ac analysis and the DC sweep against the small-signal model, not the
models against each other. The steering check is the branch currents summed
against the tail, as the issue asks; it cannot fail while Kirchhoff's law
holds, and it is the swing check above that shows the 2.5 % lost to the off
branch. The effective overdrive I/gm is 124 mV; a gain of 1.5 with r of
7.0 kohm and 30 uA asks for no more than 138 mV. Halving the pair to 1.92 um raises the overdrive and gives
1.451 (tt) and 1.406 (ss) at 350 mV, under the limit (buffer table at 30 uA,
present load). The gain grows with width more slowly than the square root
that the square law predicts (1.382 to 1.670 for twice the width at 300 mV,
against 1.41 times), because at this overdrive the pair is in moderate
inversion, where gm grows more slowly with width than the square law says.

The tail current follows the diode (``make sizing``, buffer and footer
tables): at 30 uA into the diode copy, the tail
carries 29.64 uA (tt) and 28.52 uA (ss). The shortfall of 0.4 uA (tt) and
1.5 uA (ss) is the tail's output resistance, since the diode's drain sits at
VRFN (0.608 and 0.702 V) and the tail's at 0.54 V (tt) and 0.43 V (ss).

Buffer against pair width, swing and current
--------------------------------------------

The buffer tables run every pair width from 1.92 to 5.76 um, stated swings of
250 to 400 mV, tail currents of 25, 30 and 35 uA, and four loads, at tt and ss
(``make sizing``, buffer tables). The width in sites comes from the placer run
on each variant.

- At 25 uA every point misses the tail row (23.4 to 24.9 uA), and at 35 uA
  every pair of 3.84 um or more reads 34.50 to 34.70 uA at tt, just over
  34.5 uA. The unit current stays at 30 uA.
- At 30 uA, 55 of the 80 points meet gain, swing and tail at both corners. The
  narrowest are 19 sites (a 1.92 um pair with a 1.44/0.5 um load at 350 or
  400 mV), but their VRFP at ss is 0.13 to 0.15 V, against an amplifier whose
  range starts at 0.153 V, so the bias could not reach it.
- A longer load raises the gain and lowers VRFP; a wider one does the
  opposite. The 1.44/0.3 um load moves VRFP at ss from 0.211 V to 0.259 V at
  the chosen pair and swing, which is the margin the bias needs.
- Of the points that also keep 100 mV of VRFP margin, the narrowest are a
  2.88 um pair at 350 or 400 mV (21 sites) and a 3.84 um pair at 350 or
  400 mV (23 sites). The 2.88 um pair at 350 mV with the 1.44/0.3 um load
  reaches a gain of only 1.511 at ss, under 1 % over the limit, before any
  wiring or mismatch. The 3.84 um pair at 350 mV is chosen for its margin,
  1.638 at ss, at the cost of two sites; 350 mV is the least swing that meets
  gain and VRFP margin at that width, which is the thesis's rule of the least
  swing that meets the hard constraints, and it is what the two-level cells
  need (next section).

Stack depth
-----------

The stack tables run each gate at its worst stated input levels in every input
state, the latch in both hold states, at stated swings of 300 and 350 mV, with
pair widths of 1.92 to 7.68 um chosen per level (``make sizing``, stack
tables). Every gate has the chosen load, 1.44/0.3 um, and is biased from a
replica with the chosen pair, 3.84 um, which is the replica that mcml_bias
will hold. The sites come from the placer run on each study circuit, which has
no sleep inverter; the library cell adds about two sites for it (21 against 23
sites for the buffer at 3.84 um).

=====  ====  ===================  =====  ===========  ====  ========  ========  =========================================
Depth  Gate  Narrowest pairs um   Sites  Steering ss  Gain  Swing mV  Headroom  Verdict
             at 350 mV                   worst state  min   min       at ss
=====  ====  ===================  =====  ===========  ====  ========  ========  =========================================
2      and2  5.76 / 3.84          41     86.5 %       1.53  201       none      meets, swing 1 mV over the limit at ss
2      mux2  3.84 / 5.76          46     90.1 %       1.51  227       110 mV    meets
2      xor2  5.76 / 3.84          50     91.7 %       1.50  237       110 mV    meets, gain on the limit at ss
2      dlat  2.88 / 1.92          33     88.6 %       1.76  202       none      meets, swing 2 mV over the limit at ss
3      xor3  7.68 / 7.68 / 3.84   99*    87.1 %       1.31  201       none      misses gain at tt and ss
3      maj3  7.68 / 7.68 / 3.84   80*    89.5 %       1.49  217       none      misses gain at ss
3      mux4  7.68 / 7.68 / 3.84   138*   87.1 %       1.30  201       none      misses gain at tt and ss
=====  ====  ===================  =====  ===========  ====  ========  ========  =========================================

Widths marked * are estimates from the devices side by side, because the
placer did not prove a placement of those circuits within its limit, which
would fail their build. The pairs are given upper over lower (top, middle,
bottom for depth 3). The gain and swing are the least over both corners.

- Depth 1 has headroom at ss: the buffer at 3.84 um steers 96.1 % in its worst
  state and keeps its tail at 25.5 uA down to 0.92 V, 160 mV below 1.08 V.
- Depth 2 meets gain, swing and tail at both corners only with wide pairs and
  the 350 mV stated swing, and two of its cells meet them with no margin at ss
  (and2 by 1 mV of swing, xor2 with a gain of exactly 1.50). At 300 mV no
  and2 up to 5.76/5.76 um meets the swing row at ss (192 mV), and xor2 misses
  the gain there (1.45). In the worst state and2 and the latch steer only
  86.5 % and 88.6 % at 1.08 V: the lower pair's drain sits near the upper
  pair's source and its inputs get no level shift, so it switches off centre
  and its off device leaks into the idle branch.
- The headroom column is the higher of two VDDs: the lowest at which every
  state still steers 90 %, and the lowest at which every tail keeps 25.5 uA.
  Steering alone improves as VDD falls, because the starving tail leaves the
  pairs more overdrive, so where steering never reaches 90 % the column says
  none even though the cell meets its rows.
- Depth 3 has no point that meets every row at ss as a single gate. xor3 and
  mux4 reach a gain of only 1.31 and 1.30 at 7.68/7.68/3.84 um and 350 mV,
  maj3 1.49. All three go to the plan's two-stage variant, with a tail per
  stage, and their pending rows carry the miss.
- The latch's hold states come from a DC sweep that writes each state through
  GATE, closes GATE and then turns D against it. A transient run checks them
  (latch hold table): each copy is written for 5 ns, GATE closes, and D turns
  5 ns later. At the chosen 2.88/1.92 um and 350 mV both stored bits hold,
  with 246 mV (tt) and 202 mV (ss) left. With a 1.92 um upper pair at 300 mV
  the latch flips at ss in time as well (-237 and -249 mV), so those flips are
  the circuit's, not the solver's: with GATE closed at the worst levels the
  lower pair still gives the data pair part of the tail, and a narrow hold
  pair loses to it.

The gain of a two-level cell is taken with the switching pair at the
midpoint of the worst levels. Its output crosses Y = Y_N 13 to 58 mV away
from there, where the gain is up to 0.03 lower (design review K9), so the
two-level margins above are smaller than they read; characterisation takes
the gain where Y = Y_N.

Area against the kit
--------------------

========  ================  ======================  ==========  ======
MCML      Sites             Kit cell                Kit sites   Ratio
========  ================  ======================  ==========  ======
buf_1     23 (built)        sg13g2_buf_1            4           5.75
and2_1    43 (41 + 2)       sg13g2_and2_1           5           8.6
mux2_1    48 (46 + 2)       sg13g2_mux2_1           10          4.8
xor2_1    52 (50 + 2)       sg13g2_xor2_1           8           6.5
dlat_1    35 (33 + 2)       sg13g2_dlhq_1           17          2.1
mux4_1    two stages, open  sg13g2_mux4_1           21          -
========  ================  ======================  ==========  ======

The two-level widths are the study circuits' placed widths plus two sites
for the sleep inverter (``make sizing``, placer table); the kit widths are
from its LEF. The plan's figure for the buffer, 4.75 times sg13g2_buf_1 at
19 sites, becomes 5.75 times at 23 sites.

VRFP against the bias amplifier's range
---------------------------------------

The amplifier in these decks is a plain two-stage one: an NMOS input pair with
a mirror load and a common-source output stage, about 10 uA a stage, from
sg13_lv devices. Its output range is taken from its open-loop DC transfer as
the outputs where its gain is at least half its peak: 0.128 to 0.963 V (tt),
0.153 to 0.802 V (ss) and 0.109 to 1.098 V (ff) (``make sizing``, bias range
tables). The chosen point needs VRFP of 0.423 V (tt), 0.259 V (ss) and
0.600 V (ff), so its least margin is 106 mV, at ss, against the low end. That
margin is thin; the 400 mV point has 114 mV, and a larger output sink in the
bias widens the range. mcml_bias must show its own amplifier's range at the
three corners.

Footer against a switched tail gate
-----------------------------------

================================================  ==============  ====================
Figure, chosen buffer                             Footer          Switched tail gate
================================================  ==============  ====================
Footer drop, tt / ss                              10.9 / 16.2 mV  none
Swing, tt / ss                                    300 / 287 mV    299 / 287 mV
Gain, tt / ss                                     1.669 / 1.638   1.668 / 1.640
Width                                             23 sites        23 sites
Standby current, tt                               0.072 nA        0.459 nA
Charge from VRFN on wake-up, 50 ps SLEEP edge     5.78 fC         9.52 fC
Tail node in sleep                                0.603 V         0 V
================================================  ==============  ====================

The footer stays (``make sizing``, footer tables). Its 16 mV at ss costs no
measurable swing or gain, the switched gate needs a transmission gate and a
pull-down of the same width in sites, draws 6.4 times the standby current
through its switches, and takes more charge from VRFN on wake-up, because it
charges the tail's whole gate from 0 V. With the footer the charge that a
waking cell takes from VRFN does not depend on the SLEEP edge: a weak
long-channel sleep inverter (0.3/2 um) spreads it out, lowering the peak
current into VRFN from 234 uA to 26 uA, and lengthens the wake-up of the tail
from 0.7 ns to 2.5 ns. This is the slow footer gate that the plan allows for
the group wake-up of mcml_bias (design review G3); the bias's wake_swing
bench decides whether the cells need it.

Standby current
---------------

Every planned cell passes standby_ratio by a wide margin at tt (``make
sizing``, standby table). The buffer's sleep path leaks 0.072 nA against a
29.64 uA tail, a ratio of 409,552. Two-level and three-level cells have the
same single footer and leak the same (ratios 405,925 and 403,964). mcml_buf_2
(doubled footer, 518,657) and mcml_boothsel_1 (three stages, 567,834) keep the
ratio because their tail grows with their footers. The converters are
estimated as the buffer's path plus one minimum inverter (286,852), since
neither is designed yet. A fifth of the buffer's standby (14.6 pA) is the
loads' gate current into VRFP, not leakage of an off device.

Supply ripple
-------------

In a chain of four buffers with 5 fF on each output, driven at 1 GHz, the
supply current of the third stage swings 4.63 uA peak to peak on a mean of
29.58 uA (15.6 %) at the starting sizes and 6.11 uA on 29.82 uA (20.5 %) at
the chosen ones, against the thesis's 5 % for gates (``make sizing``, ripple
table). The outputs' common mode moves by 12 to 18 mV during a transition,
and the 5 fF loads carry about 2.1 uA of common-mode current at both sizes,
so the rise from 4.63 to 6.11 uA does not come from the outputs. It comes
with the pair's doubled width, whose gate capacitance takes charge from the
supply on each input edge; the study has not separated that term. The
specification reports ripple and never gates on it.

What moves in the plan
----------------------

- The stated swing becomes 350 mV, the load 1.44/0.3 um, and the one-level
  pair 3.84 um in four fingers. mcml_buf_1 is redrawn at these sizes and is 23
  sites wide. mcml_bias's replica half gate takes the same load and pair.
- A _2 cell doubles its pair with its tail, footer and loads (7.68 um in eight
  fingers for mcml_buf_2), because a _2 cell with the _1 pair is two _1 cells
  with half-width pairs and has the gain of the 1.92 um row (design review
  K3).
- Two-level cells take the pair widths of the stack table (41 to 50 sites of
  study circuit, 33 for the latch) and are judged at the chosen load. Their
  worst-state steering at ss is under 90 % for and2 and the latch.
- xor3, maj3 and mux4 miss the gain row at ss as single gates at every width
  run; they go to two-stage variants, and their pending rows say so.
- VRFP needs at least 0.26 V at ss; the bias's amplifier must reach 0.16 V or
  lower there to keep 100 mV of margin.
- The 3.84 um pair presents about twice the input capacitance of the 1.92 um
  one, so a gate loads its driver more than the 5 fF of the delay bench; the
  ripple table already shows the swing at 1 GHz falling from 233 to 218 mV.
  Delay and toggle rate at these sizes belong to characterisation.
- A weak, long-channel sleep inverter, if mcml_bias's wake-up bench needs it,
  costs about four sites that the 23-site buffer does not hold.
- Each cell's loads add 20 % more gate area to VRFP (0.864 against 0.72 um2),
  which moves the VRFP loop's dominant pole and its compensation.
- The logic check keeps driving inputs at VDD and VDD - 300 mV, as the
  specification says, which the 350 mV stated swing covers.
- mcml_bias's own standby is not in the standby table; its bench counts IREF.

Tables
------

.. include:: sizing_tables.rst
