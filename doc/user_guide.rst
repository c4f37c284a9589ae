fabcml user guide
=================

fabcml cells are MOS current-mode logic gates for the 3.78 um rows of
sg13g2_stdcell. A gate steers a constant tail current into one of two PMOS
loads through NMOS differential pairs, so its supply current hardly moves when
it switches. You place the cells in the same rows as the kit's cells, in any
order and flip, and you feed every cell from one mcml_bias through the VRFN and
VRFP straps.

The row
-------

Every cell carries the kit's rails, taps and well edges, and two bias straps on
Metal2 that run the full width of the cell, so that abutted cells join them.

==========  ===============  =====================================================
Item        Layer            y (um)
==========  ===============  =====================================================
VSS rail    Metal1           -0.22 to 0.22
VRFN strap  Metal2           0.46 to 0.66
NMOS        Activ            0.48 to 1.44 (a finger is at most 0.96 um wide)
NWell       NWell            1.75 to 4.17
PMOS        Activ under pSD  2.58 to 3.30 (a finger is at most 0.72 um wide)
VRFP strap  Metal2           3.12 to 3.32
VDD rail    Metal1           3.56 to 4.00
==========  ===============  =====================================================

An NMOS finger sits at the top of its band, under the gate pads, unless it is
narrower than 0.5 um: then its contact cannot sit below the gate pads, and the
finger sits on the band's floor instead. The straps keep 0.24 um from the rails. Metal2 that a supply via stack leaves
on a rail can be wider than 0.39 um, and then needs that space.

mcml_buf_1
----------

mcml_buf_1 is a buffer: Y follows A and Y_N follows A_N while SLEEP is 0. With
SLEEP at 1 its footer opens, no current flows, and both outputs rise to VDD.

======  =========  ==========================================================
Pin     Direction  Level
======  =========  ==========================================================
A, A_N  input      MCML: VDD for 1, VDD - swing for 0
Y, Y_N  output     MCML
SLEEP   input      CMOS; 1 cuts the tail and parks Y and Y_N at VDD
VRFN    bias       tail gate, from mcml_bias, Metal2 strap and Metal1
VRFP    bias       load gates, from mcml_bias, Metal2 strap and Metal1
VDD     supply     Metal1 rail
VSS     supply     Metal1 rail
======  =========  ==========================================================

=========  ============  ============  =======  ========  =================
Device     Role          W (um)        L (um)   Fingers   Gate
=========  ============  ============  =======  ========  =================
XMLY       load of Y     1.44          0.3      2         VRFP
XMLYN      load of Y_N   1.44          0.3      2         VRFP
XMA        pair          3.84          0.13     4         A
XMAN       pair          3.84          0.13     4         A_N
XMT        tail          1.92          1.3      2         VRFN
XMF        footer        1.92          0.13     2         SLEEP_N
XMSN       sleep NMOS    0.5           0.13     1         SLEEP
XMSP       sleep PMOS    0.7           0.13     1         SLEEP
=========  ============  ============  =======  ========  =================

pSD.j keeps every NMOS gate 0.30 um from the substrate tap's pSD, so a finger
can be no wider than 0.96 um; the pair is four fingers of 0.96 um. The sizes
are the sizing study's (doc/sizing.rst): at a stated swing of 350 mV and
30 uA the schematic gives a gain of 1.669 (tt) and 1.638 (ss), a swing of 300
and 287 mV at the worst stated input levels, and a tail of 29.64 and 28.52 uA
(``make sizing``).

The layout is 11.04 um wide (23 sites) and 3.78 um high, 41.73 um². The kit's
sg13g2_buf_1 is 1.92 um wide, 7.26 um². These figures come from ``make``.

Sign-off's logic check runs the extracted cell on MCML levels. It drives A and
A_N as a complementary pair between VDD - 300 mV and VDD, reads Y and Y_N as 0
at or below VDD - 200 mV and as 1 at or above VDD - 60 mV, and feeds VRFN and
VRFP from an awake mcml_bias with a 10 uA IREF. The ``[[cell]] mcml_buf_1``
entry of signoff/central.toml holds these levels, the legal pairs and the
fixture.

The bench of benches/buf/ measures the cell's specification rows on its
extracted netlist, biased by the extracted mcml_bias with a 10 uA IREF.
``signoff run`` runs it as ``[[bench]] mcml_buf_1``, and ``make buf`` runs it
alone and adds a second figure for each row at tt. The figures below are
those of ``make buf`` and of ``signoff run`` in the CI run of commit c0f79df,
on the same layouts, which agree to the last digit.

======================  ==========  ==========  ==================  =====================
Row                     tt          ss          Limit               Verdict
======================  ==========  ==========  ==================  =====================
swing                   286.1 mV    305.6 mV    200 to 400 mV       pass
gain                    1.643       1.682       at least 1.5        pass
tail                    29.69 uA    29.15 uA    25.5 to 34.5 uA     pass
standby ratio           416,900     -           at least 1000       pass (tt only)
mismatch                8.85 %      10.91 %     at most 5 %         miss
ripple, chain at 1 GHz  18.33 %     16.65 %     5 %, reported       over
steering                97.57 %     95.58 %     90 %, reported      met
toggle rate             1.007 GHz   0.753 GHz   5 GHz, reported     under
Liberty error           0.81 %      0.92 %      at most 5 %         pass
======================  ==========  ==========  ==================  =====================

The swing, gain, tail and steering rows use the worst stated input levels
(VDD - 60 mV and VDD - 260 mV). Standby, mismatch, toggle rate and ripple
drive the inputs at VDD and VDD - 300 mV, and the toggle rate and ripple load
each output with 5 fF. The ripple is read on the third cell of a chain of
four, driven by a 1 GHz square wave, and it grows at lower toggle rates and
with faster input edges. The mismatch row misses because of the input state,
not the layout: with both outputs held at one level, the output whose pair
device is on reads about 0.44 fF more (5.05 against 4.60 fF at tt, both low),
while Y in one state and Y_N in the other agree within 0.01 %.

===============  ===========  ==================================================================  =====
Figure (tt)      Bench        Second figure                                                       Ratio
===============  ===========  ==================================================================  =====
swing            286.1 mV     304.5 mV = 29.69 uA x 10.26 kohm, a load copy's chord at 300 mV     0.940
gain             1.643        239.7 uS / (129.0 + 16.9) uS, gm over the output conductances       1.000
tail             29.69 uA     29.76 uA = 3 x IREF (9.920 uA)                                      0.998
standby ratio    416,900      418,700 from 0.0709 nA, the sum of the sleep path's off currents    1.004
mismatch         5.49 and     7.77 fF on each output, summed from the extracted netlist           0.742
                 5.76 fF
ripple           18.33 %      18.33 %, peak to peak and mean read from the run's supply current   1.000
steering         97.57 %      97.57 % from the pair currents, 28.97 and 0.721 uA                  1.000
toggle rate      1.007 GHz    1.619 GHz from tau = 10.26 kohm x (5.23 + 5) fF                     0.622
delay            80.05 ps     90.79 ps = 0.69 x 10.26 kohm x (7.77 + 5) fF                        0.882
===============  ===========  ==================================================================  =====

The mismatch and toggle second figures bound the bench's from above: the
netlist sum counts every capacitance at its full value, the load's channel
included, and one output time constant leaves out the rest of the path. Their
ratios are therefore judged between 0.5 and 1. The delay's one-pole estimate
errs both ways and is judged between 0.5 and 1.5, the others between 0.8 and
1.25. The bench's delay is the mean of the rise and fall from A to Y at
50 ps and 5 fF, and the Liberty error compares each with lib/fabcml_CORNER.lib
(64.92 / 95.18 ps against 64.96 / 95.96 ps at tt).

mcml_bias
---------

mcml_bias drives VRFN and VRFP for every cell on its straps. VRFN sets each
unit tail to three times IREF, and VRFP sets the loads so that a replica half
gate swings three times IREF times its rppd resistor, 350 mV at tt with a
10 uA IREF. doc/bias_design.rst describes the circuit and its benches. The
layout is 189.12 um long (394 sites) and 3.78 um high, 714.87 um², and abuts
kit cells and MCML cells like any row cell. Sign-off judges its rows on its
extracted netlist, and each passes at tt and ss.

======  =========  ==============================================================
Pin     Direction  Use
======  =========  ==============================================================
IREF    input      10 uA into the cell, from a current source on VDD; Metal1 pad
SLEEP   input      CMOS; 1 opens the IREF switch and pulls VRFN and VRFP to VSS;
                   Metal1 pad
VRFN    bias       gate of every tail, Metal2 strap
VRFP    bias       gate of every load, Metal2 strap
VDD     supply     Metal1 rail
VSS     supply     Metal1 rail
======  =========  ==============================================================

One mcml_bias holds from one to 200 unit tails. The cells on one bias may
sleep and wake in groups, but no more than 20 unit tails may wake together:
the wake-swing row is measured with 20 of 200 unit tails waking while the
other 180 work, and an awake gate then keeps at least 200 mV of swing. Give
each group of more than 20 unit tails its own SLEEP net, and wake the groups
one after the other.

Liberty and Verilog
-------------------

``make`` characterises every cell with timing arcs (today mcml_buf_1) at tt and
ss and writes lib/fabcml_tt.lib and lib/fabcml_ss.lib into build/lib; the
committed copies in lib/ must equal the rebuilt ones. The characteriser
(fabcml/characterise.py) simulates the netlist that ``signoff extract``
writes, with the extracted mcml_bias on VRFN and VRFP and a 10 uA IREF, in one
ngspice run for each corner that holds every point of the 5 by 5 tables
(slews 20 to 400 ps, loads 1 to 20 fF). Every edge starts from the settled
state, as sign-off's own decks do.

The thresholds are percent of each pin's own range, which is how sign-off
reads them for a cell with stated levels:

============  ===========================  ==========================
Threshold     Percent                      Volts at tt
============  ===========================  ==========================
delay         50 % of the pin's range      A at VDD - 150 mV, SLEEP at
                                           0.6 V, Y midway between its
                                           levels
slew          20 % and 80 % of the range   A from VDD - 240 mV to
                                           VDD - 60 mV
============  ===========================  ==========================

Each output's range is its static low and high level at that corner, which
the library states in a comment beside each cell (Y from 0.8714 to 1.1997 V at
tt). Over a chain of mcml_buf_1, OpenSTA with these libraries reads the path
far slower than the cells run, so the whole-path row fails
(central:spec:mcml_buf_1.paths in signoff/pending).

build/verilog/CELL.v is the cell's Verilog function with a specify block whose
path delays are the tt library's at 50 ps and 5 fF (fabcml/verilog.py).

The same cells took different times in four CI runs under ``taskset -c 0,1``
(commits c0f79df, b4f1ca9, 3ccb2a3 and afcd5b8):

============================================  =========  =========
Stage                                         Least      Most
============================================  =========  =========
two corner runs of mcml_buf_1, side by side   116 s      229.7 s
the bias's router                             405 s      692 s
whole build stage                             525 s      927 s
============================================  =========  =========

All four built the LEF and Liberty files that are committed, which sign-off's
rebuilt group compares, so the spread is the host's, not the work's.
Thirteen cells would take about 25 to 50 minutes against the plan's 15 for
characterisation, and the bias alone breaks the plan's 4 minutes for cells
and views. Each corner run now holds 150 transients, one for each of six
edges at each of the 25 points, because every edge starts from the settled
state. To meet the budget, the five loads of a slew will share one transient
as five copies of the cell, which leaves 30 transients a corner.

Pin access
----------

Every signal pin (A, A_N, Y, Y_N and SLEEP) carries a Metal1 pad of 0.29 um on
a Metal2 track of the kit's tech LEF (x a multiple of 0.48 um from the cell's
origin) with no Metal2 or Via1 of the cell near it, so that the block router
can drop a Via1 there. The build log names each pad's place. ``make
pinaccess`` places the LEF of every built cell in a small block between kit
cells, at seven x offsets and in four orientations, and runs OpenROAD's
pin_access under the tech LEF's tracks and under the ihp-sg13g2 platform's own
tracks; any signal pin without an access point fails it. VRFN and VRFP are
reached through their straps and are left unconnected in that block, because
the check does not judge them and their access points cost OpenROAD about a
minute for each placement of mcml_bias. The routed block is where their
access is judged.

Describing a cell
-----------------

A cell is a folder in cells/ with its SPICE schematic, its Verilog function
and an optional hints.toml. The schematic holds sg13_lv_nmos and
sg13_lv_pmos devices with their fingers as ng, and rppd resistors, whose body
terminal (the third node) must be VSS for a body in the NMOS band or VDD for
one in the PMOS band, inside the well. A gate may not sit on VDD or VSS,
because the router does not route the supplies: a gate that sits at a rail
while the cell is awake takes SLEEP_N or SLEEP. An NMOS source or drain on
VDD, or a PMOS one on VSS, is drawn as a Metal1 strip across the row, and the
placer keeps the other row's devices 0.27 um clear of it.

============  ==================================================================================================
Hint          Use
============  ==================================================================================================
pairs         device pairs drawn as mirror images about one axis
order         the devices of each row, left to right (``n = [...]``, ``p = [...]``)
gap           the least space between unshared blocks, nm (default 210)
top_layer     the router's top layer, Metal2 (default) or Metal3
combs         Metal2 combs that join a net's strips in named devices, on y = 1.015 (NMOS) or 2.75 um (PMOS)
route_order   nets routed first, in this order
route_rounds  negotiation rounds before the routing is repaired in turn (default 30)
place_limit   the placer's deterministic time limit (default 20)
route_limit   each routing model's deterministic time limit (default 5)
============  ==================================================================================================

A cell's Metal3 is LEF OBS, so use it only where Metal1 and Metal2 cannot
carry the nets; today that is mcml_bias alone.

Sleep
-----

A sleeping cell parks both of its outputs at VDD, so an awake cell behind it
sees equal inputs and its outputs are undefined: mcml_buf_1 then sits at about
VDD - 100 mV on both outputs (case6_equal_inputs_tt.cir), between the stated
levels. The Verilog model gives X on both outputs in that state. You must
sleep a cell whenever its bias sleeps or any cell in its MCML fan-in cone
sleeps. In particular, mcml_tocmos_1 must sleep whenever its driver does,
because a balanced converter leaves its CMOS output between the rails.
