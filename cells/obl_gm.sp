* obl_gm: degenerated nmos pair with pmos loads, one unit of about 50 us

.subckt obl_gm inp inn outp outn cmc nb_gm vdd vss

* input pair, drains crossed so that inp raises the current into outp
xm1 outn inp sp vss sg13_lv_nmos w=10u l=0.5u ng=2 $ near weak inversion, high gm r for linearity
xm2 outp inn sn vss sg13_lv_nmos w=10u l=0.5u ng=2 $ matched to xm1

* degeneration
xrdeg sp sn vss rppd w=1u l=60u b=0 $ about 16 kohm, g near 1/(r + 2/gm)

* tail sinks
xt1 sp nb_gm vss vss sg13_lv_nmos w=6u l=1u ng=3 $ 30 ua by the bias convention
xt2 sn nb_gm vss vss sg13_lv_nmos w=6u l=1u ng=3 $ 30 ua by the bias convention

* loads from the common-mode loop
xl1 outp cmc vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ three fingers of the cmfb diode, short for a fast cmc node
xl2 outn cmc vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ three fingers of the cmfb diode, short for a fast cmc node

.ends obl_gm
