biquad common-mode loops, gain opened at cmc between leaves, trim codes 0 and 7
.include ../../cells/obl_bias.sp
.include ../../cells/obl_gm.sp
.include ../../cells/obl_cmfb.sp
.include ../../cells/obl_trimcap.sp
.include ../../cells/obl_buffer.sp
.include dev_biquad_fixture.sp

.param code=0 kmir=0.75 ix_off=-69u iy_off=-52u
bsig sig 0 v = 0

* biquad from its leaves as in the level deck, with a break in each cmc line
xgf1 yn yp xp xn cmcxb nbtx vdd 0 obl_gm ldeg=44.5u
xgf2 yn yp xp xn cmcxb nbtx vdd 0 obl_gm ldeg=44.5u
xgf3 yn yp xp xn cmcxb nbtx vdd 0 obl_gm ldeg=44.5u
xg2a xp xn yp yn cmcyb nbty vdd 0 obl_gm ldeg=46u lload=1u
xg2b xp xn yp yn cmcyb nbty vdd 0 obl_gm ldeg=46u lload=1u
xgq yn yp yp yn cmcyb nbty vdd 0 obl_gm ldeg=50.5u lload=1u nt=10
xcmx xp xn vcm cmcxa nbtx nb_gm vdd 0 obl_cmfb wsense=24u wref=16u
xcmy yp yn vcm cmcya nbty nb_cm vdd 0 obl_cmfb wsense=24u wref=24u lload=1u
xcapx xp xn trim0 trim1 trim2 vdd 0 obl_trimcap cunit=3.2p cfixed=0.92p w2=3.5
xcapy yp yn trim0 trim1 trim2 vdd 0 obl_trimcap cunit=0.443p cfixed=0.193p w2=3.5
xwxp xp 0 cparasitic c=20f
xwxn xn 0 cparasitic c=20f
xwyp yp 0 cparasitic c=20f
xwyn yn 0 cparasitic c=20f
xwcx cmcxa 0 cparasitic c=20f
xwcy cmcya 0 cparasitic c=20f
xbuf yp yn outp outn nb_buf vdd 0 obl_buffer
clp outp 0 2p
cln outn 0 2p

* loop breaks: series voltage and shunt current injection
vinjx cmcxb cmcxa dc 0 ac 0
iinjx 0 cmcxb dc 0 ac 0
vinjy cmcyb cmcya dc 0 ac 0
iinjy 0 cmcyb dc 0 ac 0

.control
set pm_worst = 180
set bias_ok = 1
op
let vsup = v(vdd)
set vsupply = "$&vsup"
foreach c 0 7
  if $c = 0
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=0
  else
    alter vt0 dc=$vsupply
    alter vt1 dc=$vsupply
    alter vt2 dc=$vsupply
  end
  op
  let ecx = (v(xp) + v(xn)) / 2 - v(vcm)
  let ecy = (v(yp) + v(yn)) / 2 - v(vcm)
  let ecx_mv = ecx * 1e3
  let ecy_mv = ecy * 1e3
  echo "cm_error_x_code{$c}_mv = $&ecx_mv"
  echo "cm_error_y_code{$c}_mv = $&ecy_mv"
  if abs(ecx) > 0.06
    set bias_ok = 0
  end
  if abs(ecy) > 0.06
    set bias_ok = 0
  end
  foreach pair x y
    alter @vinj{$pair}[acmag] = 1
    alter @iinj{$pair}[acmag] = 0
    ac dec 40 1k 10g
    let tv = -v(cmc{$pair}a) / v(cmc{$pair}b)
    set vplot = $curplot
    alter @vinj{$pair}[acmag] = 0
    alter @iinj{$pair}[acmag] = 1
    ac dec 40 1k 10g
    let iab = -i(vinj{$pair})
    let ti = -iab / (1 + iab)
    let tv = {$vplot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loopmag = abs(loop)
    let loopph = 180 / pi * cph(loop)
    let dc_gain = loopmag[0]
    let dc_phase = loopph[0]
    meas ac fu when loopmag=1 fall=1
    meas ac phu find loopph at=fu
    let pm = 180 + phu
    let fu_mhz = fu / 1e6
    echo "cmfb_{$pair}_code{$c}_dc_gain = $&dc_gain"
    echo "cmfb_{$pair}_code{$c}_dc_phase_deg = $&dc_phase"
    echo "cmfb_{$pair}_code{$c}_ugf_mhz = $&fu_mhz"
    echo "pm_cmfb_{$pair}_code{$c}_deg = $&pm"
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
    alter @iinj{$pair}[acmag] = 0
  end
end
if $bias_ok = 0
  set pm_worst = -1
end
echo "pm_cmfb_deg = $pm_worst"
.endc
.end
