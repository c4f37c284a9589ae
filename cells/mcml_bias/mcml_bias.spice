* mcml_bias schematic

* VRFN sets each tail to 3 IREF; VRFP holds a replica half gate at VDD minus 3 IREF times the rppd resistor.
.subckt mcml_bias IREF SLEEP VRFN VRFP VDD VSS

* sleep inverter
XMSN SLEEP_N SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP SLEEP_N SLEEP VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1

* IREF switch, diode of the tail's length, footer copy
XMSW MIRROR SLEEP IREF VDD sg13_lv_pmos w=1.44u l=0.13u ng=2
XMD MIRROR VRFN DFOOT VSS sg13_lv_nmos w=0.64u l=1.3u ng=1
XMDF DFOOT SLEEP_N VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* diode drain to the reference's tail node
* About 34 kohm (56 kohm at ss) makes the diode's drain a resistive node, so that VRFN alone holds the
* loop's dominant pole. An amplifier offset therefore moves the diode current by the offset over it.
* MIRROR holds the loop's second pole, so XMZ is kept small, which puts less of its gate capacitance on
* MIRROR.
XMZ MIRROR SLEEP_N QTAIL VSS sg13_lv_nmos w=0.3u l=1.05u ng=1

* start-up follower, off once MIRROR is down at the tail-node level
* Its drain is SLEEP_N, which is VDD while awake, so that no NMOS strip crosses the row to the VDD rail.
XMST SLEEP_N MIRROR VRFN VSS sg13_lv_nmos w=3.84u l=0.13u ng=4

* VRFN amplifier bias
* XMVS adds current while MIRROR is high, which speeds the amplifier through a start. XMAT mirrors the
* VBP diode 8:3.
XMVN VBP VRFN VSS VSS sg13_lv_nmos w=0.64u l=1.3u ng=1
XMVS VBP MIRROR VSS VSS sg13_lv_nmos w=0.3u l=1.3u ng=1
XMVP VBP VBP VDD VDD sg13_lv_pmos w=2.16u l=0.5u ng=3

* VRFN amplifier, MIRROR against QTAIL
* The mirror is wider than the diode, so that NDIODE sits low enough to leave XMA1 out of triode when the
* tails' drains kick VRFN up.
XMAT NAMP VBP VDD VDD sg13_lv_pmos w=5.76u l=0.5u ng=8
XMA1 NDIODE MIRROR NAMP VDD sg13_lv_pmos w=5.76u l=0.2u ng=8
XMA2 VRFN QTAIL NAMP VDD sg13_lv_pmos w=5.76u l=0.2u ng=8
XMA3 NDIODE NDIODE VSS VSS sg13_lv_nmos w=0.915u l=1.3u ng=1
XMA4 VRFN NDIODE VSS VSS sg13_lv_nmos w=0.915u l=1.3u ng=1

* replica half gate, its pair device held on by SLEEP_N
XMRL ROUT VRFP VDD VDD sg13_lv_pmos w=1.44u l=0.3u ng=2
XMRA ROUT SLEEP_N RTAIL VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
XMRT RTAIL VRFN RFOOT VSS sg13_lv_nmos w=1.92u l=1.3u ng=2
XMRF RFOOT SLEEP_N VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2

* reference: rppd in the well, over a copy of the replica's pair, tail and footer
* Gates that sit at a rail while awake take SLEEP_N, or RFOOT a few tens of mV above VSS, which avoids
* Metal1 across the row.
XRREF VDD REF VDD rppd w=0.5u l=22.7u
XMQA REF SLEEP_N QTAIL VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
XMQT QTAIL VRFN QFOOT VSS sg13_lv_nmos w=1.92u l=1.3u ng=2
XMQF QFOOT SLEEP_N VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2

* replica output to reference
* The replica's load sits near saturation and turns 1 mV on VRFP into about 7 mV on ROUT. About 25 kohm
* (54 kohm at ss) between ROUT and REF takes that gain down to about 2, which leaves room for the
* amplifier's own gain.
XMRS ROUT RFOOT REF VDD sg13_lv_pmos w=0.72u l=0.8u ng=1

* VRFP amplifier input pair
XMBT PTAIL VRFN VSS VSS sg13_lv_nmos w=0.96u l=1.3u ng=1
XMB1 PA ROUT PTAIL VSS sg13_lv_nmos w=1.92u l=0.5u ng=2
XMB2 PB REF PTAIL VSS sg13_lv_nmos w=1.92u l=0.5u ng=2

* diode loads and output mirrors
* Both sides drive VRFP 1:2. The pull-down side runs through PC at half the current in a quarter-size diode,
* whose pole then takes that side out of the loop above the one-gate crossover.
XMB3 PA PA VDD VDD sg13_lv_pmos w=1.44u l=0.5u ng=2
XMB4 PB PB VDD VDD sg13_lv_pmos w=1.44u l=0.5u ng=2
XMB5 VRFP PA VDD VDD sg13_lv_pmos w=2.88u l=0.5u ng=4
XMB6 PC PB VDD VDD sg13_lv_pmos w=0.72u l=0.5u ng=1
XMB7 PC PC VSS VSS sg13_lv_nmos w=4.8u l=1u ng=5
XMB8 VRFP PC VSS VSS sg13_lv_nmos w=19.2u l=1u ng=20

* slew boosters
* Each is a pair of 1:13 widths whose wide half dumps into VDD. Near balance it passes about 5 % of its
* 30 uA tail to the amplifier, and a quarter to a half once ROUT and REF are 0.3 V apart.
XMBUT SU VRFN VSS VSS sg13_lv_nmos w=1.92u l=1.3u ng=2
XMBU1 PA ROUT SU VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XMBU2 VDD REF SU VSS sg13_lv_nmos w=3.84u l=0.25u ng=4
XMBDT SD VRFN VSS VSS sg13_lv_nmos w=1.92u l=1.3u ng=2
XMBD1 PB REF SD VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XMBD2 VDD ROUT SD VSS sg13_lv_nmos w=3.84u l=0.25u ng=4

* compensation
* XMCP returns to SLEEP_N rather than VDD, so that the rising SLEEP_N of a wake-up lifts VRFP toward its
* operating point while the loops start.
XMCN VSS VRFN VSS VSS sg13_lv_nmos w=7.68u l=9.5u ng=8
XMCP SLEEP_N VRFP SLEEP_N VDD sg13_lv_pmos w=7.2u l=9u ng=10

* sleep pull-downs
XMPN VRFN SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPM MIRROR SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPP VRFP SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends mcml_bias
