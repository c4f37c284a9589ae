mcml_buf_1 datasheet
====================

mcml_buf_1 is a differential MCML buffer: Y follows A and Y_N follows A_N.
A 30 uA tail, set by VRFN, steers into one of two PMOS loads set by VRFP, so
the outputs swing about 300 mV below VDD and the supply current hardly moves
when the cell switches. With SLEEP at 1 the tail is cut and both outputs rise
to VDD.

Pins
----

======  =========  ==========================================================
Pin     Direction  Use
======  =========  ==========================================================
A       input      true input, MCML level (VDD - 300 mV to VDD)
A_N     input      complement of A
SLEEP   input      CMOS; 1 cuts the tail and parks Y and Y_N at VDD
Y       output     true output, MCML level
Y_N     output     complement of Y
VRFN    bias       tail gate, from mcml_bias, Metal2 strap
VRFP    bias       load gates, from mcml_bias, Metal2 strap
VDD     supply     Metal1 rail
VSS     supply     Metal1 rail
======  =========  ==========================================================

Function
--------

=====  ====  =====  ====  ====
SLEEP  A     A_N    Y     Y_N
=====  ====  =====  ====  ====
0      1     0      1     0
0      0     1      0     1
0      1     1      X     X
0      0     0      X     X
1      any   any    1     1
=====  ====  =====  ====  ====

Equal inputs leave the pair balanced, so the Verilog model gives X. A cell
must sleep whenever the cell that drives it sleeps, because a sleeping cell
parks both of its outputs at VDD.

Figures at tt
-------------

The comparison is with the kit's sg13g2_buf_1 at 1.2 V and 25 C, at an input
slew of 50 ps and a load of 5 fF on each output. The supply ripple is read
instead on the third cell of a chain of four, each output with 5 fF, driven
by a 1 GHz square wave, and it grows at lower toggle rates and with faster
input edges.

======================================  ===============  ===============
Figure                                  mcml_buf_1       sg13g2_buf_1
======================================  ===============  ===============
area                                    41.73 um2        7.26 um2
delay, rise / fall                      65.0 / 96.0 ps   74.9 / 75.9 ps
output slew, rise / fall                104.3 / 327.2    -
                                        ps
supply current, awake                   29.69 uA         -
standby current, SLEEP at 1             0.071 nA         0.092 nA
power                                   35.6 uW at any   18.5 fJ a cycle
                                        toggle rate
toggle rate at 90 % of the swing        1.007 GHz        -
supply current, peak to peak over mean  18.3 % in the    -
                                        chain at 1 GHz
======================================  ===============  ===============

The MCML cell draws its tail whatever it does, 1.2 V times 29.69 uA. The kit
buffer draws 5.67 fJ on a rising and 5.59 fJ on a falling output from its
Liberty's internal power tables, and 7.2 fJ to charge 5 fF to 1.2 V, so
18.5 fJ a cycle. Above 1.93 GHz of output cycles the kit buffer would draw
more than the MCML cell. That is above the MCML cell's own toggle rate of
1.007 GHz, so within its working range mcml_buf_1 draws more power than
sg13g2_buf_1. What the MCML cell buys is a supply current that moves by
18 % of its mean in that chain, against the kit buffer's current pulses,
which is what a substrate shared with an ADC needs. Each cell on a bias also
carries its share of mcml_bias's own 212.3 uA at tt (1.1 uA at 200 unit
gates).

Where the figures come from
---------------------------

===========================  ==================================================================
Figure                       Run
===========================  ==================================================================
area                         ``make`` (build/lef/mcml_buf_1.lef) and the kit's LEF
mcml_buf_1 delay, slew       lib/fabcml_tt.lib from ``make libs``, the tables at 50 ps and 5 fF
sg13g2_buf_1 delay, energy   the kit's sg13g2_stdcell_typ_1p20V_25C.lib, interpolated to
                             50 ps and 5 fF
current, toggle, ripple      ``make buf`` and ``[[bench]] mcml_buf_1`` of ``signoff run``
sg13g2_buf_1 standby         the kit's Liberty, cell_leakage_power 110.3 pW over 1.2 V
===========================  ==================================================================
