.subckt obl_trimcap p n trim0 trim1 trim2 vdd vss cunit=0.5p cfixed=0.25p w2=4
.param side = {sqrt(cunit / 1.5e-3)}
.param side2 = {sqrt(cunit * w2 / 4 / 1.5e-3)}
.param fixedside = {sqrt(cfixed / 1.5e-3)}

* fixed part
* With the node's own parasitics it sets code 0 near a third of code 3, for a
* span a little over 35% each way. It also keeps common-mode capacitance on
* the pair for its cmfb at code 0.
xfp p vss cap_cmim w={fixedside} l={fixedside} $ cfixed
xfn n vss cap_cmim w={fixedside} l={fixedside} $ cfixed

* trim0, one unit per side
xc0p p b0p cap_cmim w={side} l={side} $ one unit
xs0p b0p trim0 vss vss sg13_lv_nmos w=5u l=0.13u $ on-resistance keeps the unit's corner above 300 mhz
xc0n n b0n cap_cmim w={side} l={side} $ one unit
xs0n b0n trim0 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p

* trim1, two units per side
xc1p1 p b1p1 cap_cmim w={side} l={side} $ one unit
xs1p1 b1p1 trim1 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc1p2 p b1p2 cap_cmim w={side} l={side} $ one unit
xs1p2 b1p2 trim1 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc1n1 n b1n1 cap_cmim w={side} l={side} $ one unit
xs1n1 b1n1 trim1 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc1n2 n b1n2 cap_cmim w={side} l={side} $ one unit
xs1n2 b1n2 trim1 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p

* trim2, w2 units per side
* A weight below four shortens the step from code 3 to 4, where the trim lands
* at most corners.
xc2p1 p b2p1 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2p1 b2p1 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2p2 p b2p2 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2p2 b2p2 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2p3 p b2p3 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2p3 b2p3 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2p4 p b2p4 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2p4 b2p4 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2n1 n b2n1 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2n1 b2n1 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2n2 n b2n2 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2n2 b2n2 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2n3 n b2n3 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2n3 b2n3 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p
xc2n4 n b2n4 cap_cmim w={side2} l={side2} $ a quarter of the bit's weight
xs2n4 b2n4 trim2 vss vss sg13_lv_nmos w=5u l=0.13u $ as xs0p

.ends obl_trimcap
