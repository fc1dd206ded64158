* obl_biquad: two-integrator gm-c loop with split injection, trimmed capacitors

.subckt obl_biquad xp xn yp yn trim0 trim1 trim2 nb_gm nb_cm vcm vdd vss

* gm_f, y to x, negative feedback, three units
xgf1 yn yp xp xn cmcx nbtx vdd vss obl_gm
xgf2 yn yp xp xn cmcx nbtx vdd vss obl_gm
xgf3 yn yp xp xn cmcx nbtx vdd vss obl_gm

* gm_2, x to y, one unit at twice the transconductance
xg2 xp xn yp yn cmcy nbty vdd vss obl_gm ldeg=30u

* gm_q, y to y, damping, two units
xgq1 yn yp yp yn cmcy nbty vdd vss obl_gm
xgq2 yn yp yp yn cmcy nbty vdd vss obl_gm

* common-mode loops, one per node pair
xcmx xp xn vcm cmcx nbtx nb_gm vdd vss obl_cmfb lsense=12u lref=12u
xcmy yp yn vcm cmcy nbty nb_cm vdd vss obl_cmfb lsense=26u lref=4u

* integrating capacitors
xcapx xp xn trim0 trim1 trim2 vdd vss obl_trimcap cunit=2.7p cfixed=0.7p
xcapy yp yn trim0 trim1 trim2 vdd vss obl_trimcap cunit=0.39p cfixed=0.1p

* wire loads
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwyp yp vss cparasitic c=20f
xwyn yn vss cparasitic c=20f
xwcx cmcx vss cparasitic c=20f
xwcy cmcy vss cparasitic c=20f

.ends obl_biquad
