.subckt obl_gm inp inn outp outn cmc nbt vdd vss ldeg=70u lload=0.5u nt=6 wf=15u

* input pair, drains crossed so that inp raises the current into outp
xm1 outn inp sp vss sg13_lv_nmos w={nt * wf} l=0.5u ng={nt * 3} $ 15u a tail finger for weak inversion and a low vgs, which leaves the tail its headroom under the low side of y. gm_f takes 12u and gm_2 3.75u, since their devices whose gate sits above their drain need a higher vgs to stay above vdsat
xm2 outp inn sn vss sg13_lv_nmos w={nt * wf} l=0.5u ng={nt * 3} $ matched to xm1

* degeneration
xrdeg sp sn vss rppd w=1u l={ldeg} b=0 $ 260 ohm per um, g near 1/(r + 2/gm)

* tail sinks on the pair's own low-density line
xt1 sp nbt vss vss sg13_lv_nmos w={nt * 16u} l=2u ng={nt} $ 5 ua per 16u/2u finger keeps vdsat near 0.14 v, 2 um for matching with the line
xt2 sn nbt vss vss sg13_lv_nmos w={nt * 16u} l=2u ng={nt} $ as xt1

* loads from the common-mode loop
xl1 outp cmc vdd vdd sg13_lv_pmos w={nt * 4 * lload} l={lload} ng={nt / 2} $ fingers of the cmfb diode at 10 ua each, so the loads carry the tails; w/l of 8 a finger keeps cmc high enough for the cmfb's inner halves at 1.08 v
xl2 outn cmc vdd vdd sg13_lv_pmos w={nt * 4 * lload} l={lload} ng={nt / 2} $ as xl1

.ends obl_gm
