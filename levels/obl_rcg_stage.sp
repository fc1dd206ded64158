* obl_rcg_stage: regulated common-gate input stage

.subckt obl_rcg_stage in drain nb_in nb_amp pb_amp vdd vss
xrcg in gate drain nb_in vss obl_rcg
xregamp in gate nb_amp pb_amp vdd vss obl_regamp

* wire loads
xwin in vss cparasitic c=100f
xwgate gate vss cparasitic c=40f
.ends obl_rcg_stage
