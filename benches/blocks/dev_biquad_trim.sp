biquad and buffer, peaking time of a full-scale event at every trim code
.include ../../cells/obl_bias.sp
.include ../../cells/obl_gm.sp
.include ../../cells/obl_cmfb.sp
.include ../../cells/obl_trimcap.sp
.include ../../cells/obl_buffer.sp
.include ../../levels/obl_biquad.sp
.include dev_biquad_fixture.sp

.param code=0 kmir=0.75 ix_off=-69u iy_off=-52u
.param qev=4p tev=1u
bsig sig 0 v = isipm(time, qev, tev)

xbq xp xn yp yn trim0 trim1 trim2 nb_gm nb_cm vcm vdd 0 obl_biquad
xbuf yp yn outp outn nb_buf vdd 0 obl_buffer
clp outp 0 2p
cln outn 0 2p

.control
op
let vsup = v(vdd)
set vsupply = "$&vsup"
set best_code = -1
set best_error = 1e9
foreach c 0 1 2 3 4 5 6 7
  if $c = 0
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=0
  end
  if $c = 1
    alter vt0 dc=$vsupply
  end
  if $c = 2
    alter vt0 dc=0
    alter vt1 dc=$vsupply
  end
  if $c = 3
    alter vt0 dc=$vsupply
  end
  if $c = 4
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=$vsupply
  end
  if $c = 5
    alter vt0 dc=$vsupply
  end
  if $c = 6
    alter vt0 dc=0
    alter vt1 dc=$vsupply
  end
  if $c = 7
    alter vt0 dc=$vsupply
  end
  tran 0.1n 1.25u 0 0.2n
  let vout = v(outp) - v(outn)
  meas tran obase avg vout from=0.8u to=1u
  meas tran opk max vout from=1u to=1.2u
  meas tran trise when vout=opk-1e-5 rise=1 from=1u to=1.2u
  meas tran tfall when vout=opk-1e-5 fall=1 from=1u to=1.2u
  let tp = ((trise + tfall) / 2 - 1u) * 1e9
  let vpk = (opk - obase) * 1e3
  if vpk < 50
    let tp = 0
  end
  echo "tp_code{$c}_ns = $&tp"
  echo "vpk_code{$c}_mv = $&vpk"
  set tp{$c} = "$&tp"
  let err = abs(tp - 20)
  if err < $best_error
    set best_error = "$&err"
    set best_code = $c
    set best_tp = "$&tp"
  end
end
let span_down = ($tp3 - $tp0) / $tp3 * 100
let span_up = ($tp7 - $tp3) / $tp3 * 100
echo "tp_untrimmed_ns = $tp3"
echo "span_down_pct = $&span_down"
echo "span_up_pct = $&span_up"
echo "code = $best_code"
echo "tp_trimmed_ns = $best_tp"
.endc
.end
