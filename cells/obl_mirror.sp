* obl_mirror: level-shifted pmos input, differential copies, nmos fold, dc cancellation

.subckt obl_mirror drain xp xn yp yn nb_mir pb_mir vdd vss

* input diode, gate shifted down by the follower so the cg device keeps its vds
xpin1 drain gm pdeg1 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpin2 drain gm pdeg2 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpin3 drain gm pdeg3 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpin4 drain gm pdeg4 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrin1 vdd pdeg1 vss rppd w=2u l=2u b=0
xrin2 vdd pdeg2 vss rppd w=2u l=2u b=0
xrin3 vdd pdeg3 vss rppd w=2u l=2u b=0
xrin4 vdd pdeg4 vss rppd w=2u l=2u b=0

* level shift
xsf vdd drain gm vss sg13_lv_nmos w=40u l=2u ng=4
xcb drain gm cap_cmim w=20u l=20u
xsfsink gm nbf vss vss sg13_lv_nmos w=8u l=1u ng=4

* copies of k(ib - i), three units of four
xpa1 xn gm ddeg_a1 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpa2 xn gm ddeg_a2 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpa3 xn gm ddeg_a3 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xra1 vdd ddeg_a1 vss rppd w=2u l=2u b=0
xra2 vdd ddeg_a2 vss rppd w=2u l=2u b=0
xra3 vdd ddeg_a3 vss rppd w=2u l=2u b=0

xpb1 fx gm ddeg_b1 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpb2 fx gm ddeg_b2 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpb3 fx gm ddeg_b3 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrb1 vdd ddeg_b1 vss rppd w=2u l=2u b=0
xrb2 vdd ddeg_b2 vss rppd w=2u l=2u b=0
xrb3 vdd ddeg_b3 vss rppd w=2u l=2u b=0

xpc1 yn gm ddeg_c1 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpc2 yn gm ddeg_c2 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpc3 yn gm ddeg_c3 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrc1 vdd ddeg_c1 vss rppd w=2u l=2u b=0
xrc2 vdd ddeg_c2 vss rppd w=2u l=2u b=0
xrc3 vdd ddeg_c3 vss rppd w=2u l=2u b=0

xpd1 fy gm ddeg_d1 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpd2 fy gm ddeg_d2 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xpd3 fy gm ddeg_d3 vdd sg13_lv_pmos w=10u l=0.5u ng=2
xrd1 vdd ddeg_d1 vss rppd w=2u l=2u b=0
xrd2 vdd ddeg_d2 vss rppd w=2u l=2u b=0
xrd3 vdd ddeg_d3 vss rppd w=2u l=2u b=0

* nmos fold, sinks k(ib - i) from the p sides
xfxd fx fx vss vss sg13_lv_nmos w=36u l=1u ng=4
xfxo xp fx vss vss sg13_lv_nmos w=36u l=1u ng=4
xfyd fy fy vss vss sg13_lv_nmos w=36u l=1u ng=4
xfyo yp fy vss vss sg13_lv_nmos w=36u l=1u ng=4

* dc cancellation: k ib from the same bias convention as the input sink
xcxn xn nbf vss vss sg13_lv_nmos w=38u l=1u ng=19
xcyn yn nbf vss vss sg13_lv_nmos w=38u l=1u ng=19
xcxp xp pbf vdd vdd sg13_lv_pmos w=76u l=1u ng=19
xcyp yp pbf vdd vdd sg13_lv_pmos w=76u l=1u ng=19

* bias line filters, below 1 mhz
xrfn1 nb_mir nbm vss rppd w=0.5u l=96u b=0
xrfn2 nbm nbf vss rppd w=0.5u l=96u b=0
xcfn nbf vss cap_cmim w=40u l=40u
xrfp1 pb_mir pbm vss rppd w=0.5u l=96u b=0
xrfp2 pbm pbf vss rppd w=0.5u l=96u b=0
xcfp vdd pbf cap_cmim w=40u l=40u

.ends obl_mirror
