Changes to the plan
===================

These changes to the plan were made while the first cell was built and while
the cases of the second review were worked through. Each was put to a design
review before it was adopted, and the text below is the version after that
review. doc/design_review.rst lists the review's findings and what became of
them.

Placement
---------

P1. A device of a mirror pair shares diffusion only with its partner, so both
outer ends of a pair stay unshared. With an even finger count per device, the
outer regions are sources and each pair device carries its gate contact over
its outer source region. A contact over the middle drain would block the
drain's way out of the row, and a contact over a shared region cannot keep the
poly space to the neighbour's gate. With an odd finger count the outer regions
of a pair are drains, and the pair is drawn with two fingers more or one
finger less than the netlist asks only after the netlist changes; fabcml
draws exactly the netlist's ng. The cost is one diffusion break beside each
pair. mcml_buf_1 stays 19 sites wide.

P2. The gate contact of any other device sits over an unshared end region,
preferring one on a supply net, or over the first finger of a gate of 0.5 um
or longer, or else over the middle of the device.

P3. A cell's hints may give the order of the devices in each row
(``order = {n = [...], p = [...]}``), each device of the row exactly once. The
placer keeps that order and still chooses flips, shared diffusion and gaps,
minimising width, then breaks, then wire span, and must still prove
optimality. mcml_bias has such an order, because the model of its 44 devices
in free order ends FEASIBLE, not OPTIMAL, within its limit.

P4. An NMOS source or drain on VDD, or a PMOS one on VSS, is drawn as a Metal1
strip across the whole row to that rail. The placer keeps the other row's
blocks 0.27 um from such a strip (half its width, the Metal1 space and 10 nm of
gate pad overhang), and a device with a gate under 0.5 um keeps one unshared
end that is not on that rail, for its gate contact. A MOS gate on VDD or VSS
is refused, because the router does not route the supplies. A gate that sits
at a rail while the cell is awake takes SLEEP_N or SLEEP instead.

P5. The generator draws the kit's rppd resistor from plain rectangles, its
body along x: a PolyRes body under SalBlock, one pSD and EXTBlock rectangle
0.2 um past the body's sides and 0.18 um past its heads, GatPoly heads with one
square contact each at exactly 0.2 um from the SalBlock (Rppd.c), and Metal1
head pads. The block is the body length plus 1.22 um long and takes a
device's place in a row: in the NMOS band with its body on VSS, or in the
PMOS band, inside the row's NWell and pSD, with its body on VDD. It never
shares diffusion. The independent checker has the SalBlock, EXTBlock and rppd
rules.

Routing
-------

R1. The router solves one group of nets at a time, in place of one model for
all nets. A group is a single net, or the two nets of a differential pair,
which are routed together as mirror images about the placement's axis.
Nets that must cross the axis as mirror images (the hold pair of
mcml_dlat_1, the upper pairs of mcml_xor2_1) cannot be mirror images on one
layer; the router gains a crossover on two layers with that cell, and its
symmetry is then judged by mismatch_pct.

R2. Every gap below the spacing rule between two shapes of one net must be
closed, because the kit's DRC measures spacing and notches without regard to
nets. A gap is closed by another used shape of that net that covers it
completely, or, where the two shapes only face each other across a corner,
by a used shape that runs on past one of the two facing corners, which leaves
a plain inside corner. Touching at a rail does not count as closing.

R4. Every group's model ends with a proof. Before any group is solved
exactly, each group gets a seed route, the cheapest tree that joins its
terminals and pin pads on the grid, found by a shortest-path search that
ignores the group's own spacing rules. The seeds are negotiated: in each
round every seed is found again with the elements that other seeds take or
block made dearer, and an element still contested at the end of a round
stays dearer for good. The rounds stop when no element is contested, and
after 30 rounds the build fails. The groups are then solved in order (the
cell's route_order hint first, then mirror pairs, then nets that reach a
strap, then the rest, shortest first), each by CP-SAT at least wire length
inside a corridor of one grid step around its seed, without the elements that
the seeds of the groups still to come need. Every model must end OPTIMAL
within its deterministic limit; a model that stops at its limit, or is
infeasible, fails the build with the cell, the group and the status. A
corridor is a restriction of the grid, so a route is the shortest inside it,
not on the whole grid. Each solve is logged with its status, wall time and
deterministic time. Routing models have one worker and a fixed seed, like
placement. This replaces the plan's acceptance of a feasible route and its
mention of z3, and the grid is the one fabcml builds from the strip and pad
columns, the offered tracks and the rows listed in fabcml/build.py, not one on
the kit's pitches. A test gives a group a limit that no solve can meet and
expects the build to fail, and benches/route/bench.py times the router of
each cell on one core.

R6. A cell's hints may raise the router's top layer to Metal3, with Via2
between Metal2 and Metal3, on the same grid. Only mcml_bias does so: with
Metal1 and Metal2 alone its 30 nets do not fit, because the gate pads block
most Metal1 rows of the channel and Metal2 carries two rows there and one in
each band. Metal3 and Via2 use only the rows from 0.70 to 3.08 um, clear of
the power grid's via stacks on the rails. A Via1 and a Via2 stay as far apart
as two Via1, so that the Metal2 between them keeps its least area. The drawn
Metal3 is LEF OBS, and an access pad keeps Via2 and Metal3 away as well as
Via1 and Metal2, so that the block router can leave a pin on Metal3. The
checker has the Via2 and Metal3 rules.

R7. A strap net (VRFN, VRFP) is routed as one group for each cluster of its
terminals (terminals more than 2 um apart start a new cluster), each joined
to the strap alone. A cell's hints may join the strips of a net in named
devices by a Metal2 comb on one routing row, which the router then takes as
one terminal. When the negotiation of R4 still leaves elements contested
after the cell's rounds (route_rounds, 30 unless a hint says otherwise), the
build goes on instead of failing. Before each solve, a group whose seed meets
metal that earlier groups have routed is seeded again around it, with the
elements that later seeds hold made dearer. A group that finds no route
beside the later seeds, after a negotiation that converged or not, is solved
in its corridor without regard to them. A group that still finds no route,
or whose model ends without a proof, lifts
the routed groups that its seed on the bare grid meets, is routed, and the
lifted groups are routed again after it, in the order in which they were
routed, at most 20 times in a cell. Where that seed meets no routed group,
the group is solved in a corridor of three steps around it. Every
kept solve ends OPTIMAL. When every group routes at its first try, none of
this happens, so mcml_buf_1 is routed as before.

R8. A one-net group that finds no route in its first corridor is joined a
terminal at a time. Each stage is a CP-SAT model, solved to OPTIMAL, that
joins the terminal nearest to the metal routed so far for that net, and that
metal takes part as one terminal. The stages start at the net's first
terminal in the drawing's order, the distance is the Manhattan distance from
the routed nodes to a terminal's box, and a tie goes to the earlier terminal.
A pin's pad joins in the last stage. A strap is a terminal like any other.
The metal of earlier stages, and every terminal still to come, is fixed metal
of the net's own, so a stage keeps every rule to it and closes the gaps of R2
as it does to a strip. A staged route is the shortest for each stage, not for
the net. Where a stage finds no route, the net is solved again as one model
in the same corridor, because an early stage can take the only way of a later
one. In corridors of three steps, one model of mcml_bias's ROUT (seven
terminals) ended UNKNOWN after 20 deterministic seconds, while each of its six
stages ends OPTIMAL within about one. A first attempt stays one model:
joining every net of seven terminals or more in stages from the start was
tried on mcml_bias, and its REF, which one model routes at once, then found
no route.

The second attempt of R7, which let a group use what the later seeds hold,
now takes a corridor of three steps, and every element that a later seed
takes or blocks costs 4000 nm of wire more instead of nothing. A one-net group
is joined in stages there, and a mirror pair stays one model. A group goes on
to that attempt when its first ends infeasible or, for a one-net group,
without a proof. A group that still finds no route is seeded on the bare grid
with every element that routed metal blocks costing 4000 nm more, so that the
seed lifts as few routed groups as it can. A seed that meets no routed group
is first solved in a corridor of three steps around itself. Where that fails,
the seed at plain costs decides what is lifted, and where that seed meets no
routed group either, the group is solved in a corridor of three steps around
it. A lift that comes back to a routing it has already been in fails the
build at once. Every kept solve still ends OPTIMAL. Every group of mcml_buf_1
routes at its first try, so mcml_buf_1 is routed as before.

R5. Every signal pin (every port but VDD, VSS, VRFN and VRFP) gets an access
pad: a Metal1 square of 0.29 um centred on a Metal2 track of the kit's tech
LEF (x a multiple of 0.48 um from the cell origin) and on a routing row. No
Metal2 of any net, and no Via1, comes within the Metal2 space of a Via1 pad
there, so the block router can drop a Via1 on the pad. Pads cost their
distance from the middle of the channel between the device rows. Tracks
within two sites of the pin are offered, together with their mirror images
about the axis, so that a pair can reach its own tracks as mirror images.
The bias pins are reached through their straps. OpenROAD's pin access judges
each cell's LEF in a small placed block, at seven x offsets and in four
orientations, under the tech LEF's tracks and under the platform's own
tracks. The check fails when OpenROAD is missing or its log shows no finished
pin access run, and a copy of the earlier mcml_buf_1 LEF, whose SLEEP pin
lies under Metal2, must fail it.

R3. Every port that has Metal1 is labelled on it in the top cell. VRFN and VRFP
are also labelled on their Metal2 straps, which are their LEF pins with SHAPE
ABUTMENT; a cell whose bias port reaches no device (mcml_tocmos_1 has no VRFP
load) carries the strap alone. The LEF pins of the signal ports are their
Metal1 shapes, and their Metal2, if any, is under OBS.

Row template
------------

T1. The straps sit at y = 0.46 to 0.66 um (VRFN) and 3.12 to 3.32 um (VRFP).
Each is 0.24 um clear of its rail, the kit's Metal2 space next to metal wider
than 0.39 um with a parallel run of 1 um or more. A supply via stack can leave
such Metal2 on a rail under a power stripe.

Cells and views
---------------

V1. While a cell is awake, its Verilog model follows X through each input pair
state by state: where an input pair that matters has equal levels, the output
is X unless both completions of that pair give the same output. A sleeping
driver parks both of its outputs at VDD, so the awake cells behind it are
undefined. A cell must sleep whenever its bias sleeps or any cell of its MCML
fan-in cone, back to the nearest mcml_fromcmos_1, sleeps. The user guide
states this for mcml_tocmos_1, and the routed block is to check it from its
SLEEP nets.

V2. mcml_boothsel_1 is planned as a cell of three stages (two AND2 stages into
an OR2 stage), each with its own tail, and its tail_ua row counts three unit
currents. Y = (A & S1) + (B & S2) needs four levels of pairs as a single gate.

Characterisation
----------------

C1. swing_mv is the high output minus the low output, in the worst input
state, with the inputs driven at the worst levels that the specification
allows at any output (high at VDD - 60 mV, low at VDD - 260 mV). The 200 mV
minimum stays. mcml_fromcmos_1 is driven from a kit cell at CMOS levels.

C2. standby_ratio of every cell but mcml_bias is measured at the cell's own
VDD pin, with the bias awake and VRFN and VRFP at their operating values and
only the cell's own SLEEP asserted. Its parked outputs are judged in the same
state.

C3. The mcml_bias start-up bench loads VRFN and VRFP with one unit tail and
with 200 unit tails (a two-tail or three-tail cell counts two or three), and
includes wake-up from sleep. IREF alone needs about 350 ns (tt) to settle 200
tails, so VRFN is driven by an amplifier inside the mirror loop, which senses
the reference device's drain and drives the gate line shared by the reference
and every tail; an offset then moves only that drain voltage. That loop gets
its own phase-margin figure at both loads, is cut by SLEEP and counts in
standby.

Routed block
------------

B1. Every MCML signal net and every MCML instance is dont-touch in the routed
block. The check of the routed netlist fails if an MCML signal pin (an MCML
input or output pair) shares a net with a kit cell's pin, and if IREF, VRFN or
VRFP reach anything but mcml_bias and MCML cells. SLEEP, mcml_fromcmos_1's
input, mcml_tocmos_1's output and the supplies are exempt. Each MCML net's
load is bounded by its Liberty max_capacitance, because dont-touch stops the
flow from repairing a long one.
