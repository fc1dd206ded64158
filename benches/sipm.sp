* SiPM equivalent circuit with Nf fired pixels (bench fixture, not IP)
*
* The sensor is split into groups of pixels so that one transient can fire
* several events of different charge: each sipm_fired group fires when its
* trig node rises above 0.5 V, and sipm_rest holds the pixels that never fire
* in the run together with the grid, pad and trace capacitance Cs.
* The group sizes of one bench must add up to the array's n = 3600.
* Set noisy=0 to silence Rq and Rd in .noise. cd and cq default to the stated
* sensor, and a bench may give others that keep cd + cq.

.param sipm_n = 3600
.param sipm_cd = 25f
.param sipm_cq = 0.1f
.param sipm_cs = 10p
.param sipm_rq = 1.79meg
.param sipm_rd = 10k
.param sipm_vbd = 25
.param sipm_vov = 3.0

* pixels that fire for a charge q: nf = q / (vov * (cd + cq))
.func sipm_nf(q) {q / (sipm_vov * (sipm_cd + sipm_cq))}

* fired pixels: diode capacitance with the avalanche branch, then the quench
.subckt sipm_fired anode cathode trig nf=53.1 noisy=1 cd={sipm_cd} cq={sipm_cq}
cdiode cathode vd {nf * cd}
savl cathode avl trig 0 sipm_switch
rd avl vbd {sipm_rd / nf} noisy={noisy}
vbd vbd vd {sipm_vbd}
rq vd anode {sipm_rq / nf} noisy={noisy}
cq vd anode {nf * cq}
.model sipm_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends sipm_fired

* pixels that stay unfired, and Cs
.subckt sipm_rest anode cathode nrest=3546.9 noisy=1 cd={sipm_cd} cq={sipm_cq}
cdiode cathode vd {nrest * cd}
rq vd anode {sipm_rq / nrest} noisy={noisy}
cq vd anode {nrest * cq}
cs cathode anode {sipm_cs}
.ends sipm_rest
