biquad and buffer, one full-scale sensor-shaped event
.include ../../cells/obl_bias.sp
.include ../../cells/obl_gm.sp
.include ../../cells/obl_cmfb.sp
.include ../../cells/obl_trimcap.sp
.include ../../cells/obl_buffer.sp
.include ../../levels/obl_biquad.sp
.include dev_biquad_fixture.sp

.param code=3 kmir=0.75 ix_off=-69u iy_off=-52u
.param qev=4p tev=1u
bsig sig 0 v = isipm(time, qev, tev)

* device under test
xbq xp xn yp yn trim0 trim1 trim2 nb_gm nb_cm vcm vdd 0 obl_biquad
xbuf yp yn outp outn nb_buf vdd 0 obl_buffer
clp outp 0 2p
cln outn 0 2p

.control
tran 0.1n 1.25u 0 0.2n
let vy = v(yp) - v(yn)
let vx = v(xp) - v(xn)
let vout = v(outp) - v(outn)
let vycm = (v(yp) + v(yn)) / 2
let vxcm = (v(xp) + v(xn)) / 2
meas tran ybase avg vy from=0.8u to=1u
meas tran xbase avg vx from=0.8u to=1u
meas tran obase avg vout from=0.8u to=1u
meas tran ycm avg vycm from=0.8u to=1u
meas tran xcm avg vxcm from=0.8u to=1u
meas tran vcmref avg v(vcm) from=0.8u to=1u
meas tran idd avg i(vdd) from=0.8u to=1u
meas tran ypk max vy from=1u to=1.2u
meas tran opk max vout from=1u to=1.2u
meas tran xmax max vx from=1u to=1.2u
meas tran xmin min vx from=1u to=1.2u
meas tran ypmax max v(yp) from=1u to=1.2u
meas tran ypmin min v(yp) from=0.8u to=1u
meas tran trise when vy=ypk-1e-5 rise=1 from=1u to=1.2u
meas tran tfall when vy=ypk-1e-5 fall=1 from=1u to=1.2u
let tpk = (trise + tfall) / 2
let tp_ns = (tpk - 1u) * 1e9
let vy_swing_mv = (ypk - ybase) * 1e3
let vpk_mv = (opk - obase) * 1e3
let follower_gain = (opk - obase) / (ypk - ybase)
let baseline_y_mv = ybase * 1e3
let baseline_x_mv = xbase * 1e3
let x_swing_hi_mv = (xmax - xbase) * 1e3
let x_swing_lo_mv = (xmin - xbase) * 1e3
let y_side_swing_mv = (ypmax - ypmin) * 1e3
let ycm_mv = ycm * 1e3
let xcm_mv = xcm * 1e3
let vcm_mv = vcmref * 1e3
let idd_ua = -idd * 1e6
* a pulse of the wrong sign fails the figure
if vy_swing_mv < 50
  let vpk_mv = -1
  let tp_ns = -1
end
echo "tp_ns = $&tp_ns"
echo "vy_swing_mv = $&vy_swing_mv"
echo "vpk_mv = $&vpk_mv"
echo "follower_gain = $&follower_gain"
echo "baseline_y_mv = $&baseline_y_mv"
echo "baseline_x_mv = $&baseline_x_mv"
echo "x_swing_hi_mv = $&x_swing_hi_mv"
echo "x_swing_lo_mv = $&x_swing_lo_mv"
echo "y_side_swing_mv = $&y_side_swing_mv"
echo "ycm_mv = $&ycm_mv"
echo "xcm_mv = $&xcm_mv"
echo "vcm_mv = $&vcm_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
