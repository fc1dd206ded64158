* obl_biquad: two-integrator gm-c loop with split injection, trimmed capacitors

.subckt obl_biquad xp xn yp yn trim0 trim1 trim2 nb_gm nb_cm vcm vdd vss

* gm_f, y to x, negative feedback, three units
xgf1 yn yp xp xn cmcx nbtx vdd vss obl_gm ldeg=51.7u nt=10 wf=12u
xgf2 yn yp xp xn cmcx nbtx vdd vss obl_gm ldeg=51.7u nt=10 wf=12u
xgf3 yn yp xp xn cmcx nbtx vdd vss obl_gm ldeg=51.7u nt=10 wf=12u

* gm_2, x to y, two units
xg2a xp xn yp yn cmcy nbty vdd vss obl_gm ldeg=45.5u lload=1u wf=3.75u
xg2b xp xn yp yn cmcy nbty vdd vss obl_gm ldeg=45.5u lload=1u wf=3.75u

* gm_q, y to y, damping, one unit
xgq yn yp yp yn cmcy nbty vdd vss obl_gm ldeg=60u lload=1u nt=14

* common-mode loops, one per node pair
* The x loop's wider inner halves settle x about 20 mV above vcm, where
* gm_f's device on the high side of y and the mirror's cascode on xn keep
* their vds. gm_2's narrow pair leaves its own drain on the low side of y
* enough vds for that. The wider inner halves also raise the fast path's
* gm, so the x loop's sense pairs take 3.1 kohm a side to keep its margin.
xcmx xp xn vcm cmcx nbtx nb_gm vdd vss obl_cmfb wsense=24u wref=34u ldeg=12u
xcmy yp yn vcm cmcy nbty nb_cm vdd vss obl_cmfb wsense=24u wref=24u lload=1u

* integrating capacitors
xcapx xp xn trim0 trim1 trim2 vdd vss obl_trimcap cunit=3.2p cfixed=0.92p w2=3.5
xcapy yp yn trim0 trim1 trim2 vdd vss obl_trimcap cunit=0.443p cfixed=0.193p w2=3.5

* wire loads
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwyp yp vss cparasitic c=20f
xwyn yn vss cparasitic c=20f
xwcx cmcx vss cparasitic c=20f
xwcy cmcy vss cparasitic c=20f

.ends obl_biquad
