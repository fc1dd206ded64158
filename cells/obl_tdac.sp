.subckt obl_tdac vth thr0 thr1 thr2 thr3 thr4 thr5 ten pb_t vdd vss

* replica of vt's idle level
xrep vrs pb_t vdd vdd sg13_lv_pmos w=16u l=4.4u ng=4  $ about the line unit's current at sixteen times its area, matched to obl_tfront's replica
xrepsw vy tenb vrs vdd sg13_lv_pmos w=2u l=0.13u  $ enable, drain side so its resistance does not move the current
xrepoff vrs tenb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ sinks xrep's current while off, so xrep stays in saturation and its gate charge on pb_t does not change at ten's rise
* The units take their current at vy, above the cascode, so their vds stays
* near 0.5 v at every code and vth may fall close to vss.
xcasc vth vss vy vy sg13_lv_pmos w=8u l=0.5u ng=2  $ cascode, gate on vss, own well for a low vsg
xload1 vth vl1 vss rppd w=2u l=44u b=0  $ 23 kohm in four quarters like obl_tfront's replica, vt's load value
xload2 vl1 vl2 vss rppd w=2u l=44u b=0  $ quarter
xload3 vl2 vl3 vss rppd w=2u l=44u b=0  $ quarter
xload4 vl3 vss vss rppd w=2u l=44u b=0  $ quarter
xcth vth vss cap_cmim w=36u l=36u  $ 2 pf, filters the replica and holds off kickback

* enable
xinvp tenb ten vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ inverter
xinvn tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u  $ inverter

* reference of the units, a copy of pb_t into a diode of eight units
* A reference of its own (a base-emitter voltage over rppd) held the step
* over the corners in dc, but started only 11 us after the ramp, wandered by
* some millivolts and stalled the transient at a few na (doc/notes/timing.md).
xref refs pb_t vdd vdd sg13_lv_pmos w=4u l=14.4u  $ eight units' current, about 0.9 ua at tt for a step near 0.27 pixel
xrefsw nref tenb refs vdd sg13_lv_pmos w=1u l=0.13u  $ enable
xrefoff nref tenb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ holds the units off with ten low
xrefdump refs tenb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ sinks xref's current while off, for the same reason as xrepoff
xrefd nref nref rs vss sg13_lv_nmos w=8u l=10u ng=8  $ eight units in one diode
xrefdsw rs vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=8  $ always on, matches the units' switches

* binary units, 1u/10u each, source-switched by the code, sinking at vy
xu0 vy nref s0 vss sg13_lv_nmos w=1u l=10u  $ unit
xs0 s0 thr0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ half a micron of switch a unit
xu1 vy nref s1 vss sg13_lv_nmos w=2u l=10u ng=2  $ two units
xs1 s1 thr1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2  $ switch
xu2 vy nref s2 vss sg13_lv_nmos w=4u l=10u ng=4  $ four units
xs2 s2 thr2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4  $ switch
xu3 vy nref s3 vss sg13_lv_nmos w=8u l=10u ng=8  $ eight units
xs3 s3 thr3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8  $ switch
xu4 vy nref s4 vss sg13_lv_nmos w=16u l=10u ng=16  $ sixteen units
xs4 s4 thr4 vss vss sg13_lv_nmos w=8u l=0.13u ng=16  $ switch
xu5 vy nref s5 vss sg13_lv_nmos w=32u l=10u ng=32  $ thirty-two units
xs5 s5 thr5 vss vss sg13_lv_nmos w=16u l=0.13u ng=32  $ switch

* wire loads
xwref nref vss cparasitic c=10f
xwvy vy vss cparasitic c=10f

.ends obl_tdac
