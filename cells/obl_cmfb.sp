.subckt obl_cmfb outp outn vcm cmc nbt nb vdd vss wsense=24u wref=24u ldeg=8u lload=0.5u

* sense pair on outp
* The outer halves sense the pair's nodes and drain into cs, the inner halves
* sense vcm and drain into the diode on cmc. A narrower inner half (wref below
* wsense) settles the nodes that much below vcm, by the difference of the two
* gate voltages at equal currents.
xsp1 cs outp sa vss sg13_lv_nmos w={wsense} l=1u ng=4 $ wide for a low vgs, which leaves the tail its headroom under the low side of the pair
xsp2 cmc vcm sb vss sg13_lv_nmos w={wref} l=1u ng=4 $ matched to xsp1, or narrower for an offset below vcm
xrpa sa tp vss rppd w=1u l={ldeg} b=0 $ 2.1 kohm, 21 mv of drop, widens the pair's range for the full-scale swing
xrpb sb tp vss rppd w=1u l={ldeg} b=0 $ as xrpa
xtp tp nbt vss vss sg13_lv_nmos w=64u l=2u ng=4 $ 20 ua, four fingers of the tail line

* sense pair on outn
xsn1 cs outn sc vss sg13_lv_nmos w={wsense} l=1u ng=4 $ as xsp1
xsn2 cmc vcm sd vss sg13_lv_nmos w={wref} l=1u ng=4 $ as xsp2
xrna sc tn vss rppd w=1u l={ldeg} b=0 $ as xrpa
xrnb sd tn vss rppd w=1u l={ldeg} b=0 $ as xrpa
xtn tn nbt vss vss sg13_lv_nmos w=64u l=2u ng=4 $ as xtp

* diode mirrored by every load on the pair
xd cmc cmc vdd vdd sg13_lv_pmos w={27.5 * lload} l={lload} ng=2 $ about 20 ua from the inner halves and the slow path's half share, so each load finger carries near 10 ua and cs rests near vcm

* slow path
* The outer halves drain into cs against a source of their sum at balance, so
* cs integrates the common-mode error on ccs. A pair compares cs with vcm and
* steers up to 30 ua of extra current into the diode. The path adds DC gain
* below about 2 mhz and leaves the fast path's crossover and margin alone.
xsrc cs pbt vdd vdd sg13_lv_pmos w=8.5u l=1u ng=2 $ two units of the pbt diode and 6% more, about 21.2 ua, since the tails carry 2 to 7% more than their diode at their larger vds
xccs cs vss cap_cmim w=57u l=57u $ 4.9 pf, the slow path meets the fast one near 2 mhz
xa1 cmc cs sa1 vss sg13_lv_nmos w=16u l=1u ng=4 $ steers its share into the diode, matched to xa2
xa2 vdd vcm sa2 vss sg13_lv_nmos w=16u l=1u ng=4 $ reference side, on vcm, so cs settles near vcm where the outer halves keep their vds
xra sa1 sa2 vss rppd w=1u l=38u b=0 $ 10 kohm between the split tails, range near 150 mv and transconductance near 70 us without a dc drop
xta1 sa1 nbt vss vss sg13_lv_nmos w=48u l=2u ng=3 $ 15 ua, three fingers of the tail line
xta2 sa2 nbt vss vss sg13_lv_nmos w=48u l=2u ng=3 $ as xta1

* tail line of the pair
* The line's 2u/1u fingers run near 0.2 v of vdsat when hot, which the tails
* under the low side of y cannot spare, so the line is copied once more into
* a diode of 16u/2u fingers at 5 ua each.
xbn pbt nb vss vss sg13_lv_nmos w=2u l=1u $ 10 ua by the bias convention
xbp pbt pbt vdd vdd sg13_lv_pmos w=4u l=1u $ pmos diode of the bias convention
xbc nbt pbt vdd vdd sg13_lv_pmos w=4u l=1u $ 10 ua into the tail diode
xbd nbt nbt vss vss sg13_lv_nmos w=32u l=2u ng=2 $ two 16u/2u fingers, the tails' unit, long for output resistance

.ends obl_cmfb
