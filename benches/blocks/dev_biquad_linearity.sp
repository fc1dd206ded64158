biquad and buffer, seven events from 0.25 to 4 pC for linearity
.include ../../cells/obl_bias.sp
.include ../../cells/obl_gm.sp
.include ../../cells/obl_cmfb.sp
.include ../../cells/obl_trimcap.sp
.include ../../cells/obl_buffer.sp
.include ../../levels/obl_biquad.sp
.include dev_biquad_fixture.sp

.param code=3 kmir=0.75 ix_off=-69u iy_off=-52u
bsig sig 0 v = isipm(time, 0.25p, 1.0u) + isipm(time, 0.5p, 1.4u) + isipm(time, 1p, 1.8u) + isipm(time, 2p, 2.2u) + isipm(time, 3p, 2.6u) + isipm(time, 3.5p, 3.0u) + isipm(time, 4p, 3.4u)

xbq xp xn yp yn trim0 trim1 trim2 nb_gm nb_cm vcm vdd 0 obl_biquad
xbuf yp yn outp outn nb_buf vdd 0 obl_buffer
clp outp 0 2p
cln outn 0 2p

.control
tran 0.1n 3.8u 0 0.2n
let vout = v(outp) - v(outn)
let vy = v(yp) - v(yn)
compose charge values 0.25 0.5 1 2 3 3.5 4
let peak = vector(7)
let peaky = vector(7)
meas tran base0 avg vout from=0.95u to=1.0u
meas tran top0 max vout from=1.0u to=1.15u
meas tran basey0 avg vy from=0.95u to=1.0u
meas tran topy0 max vy from=1.0u to=1.15u
let peak[0] = top0 - base0
let peaky[0] = topy0 - basey0
meas tran base1 avg vout from=1.35u to=1.4u
meas tran top1 max vout from=1.4u to=1.55u
meas tran basey1 avg vy from=1.35u to=1.4u
meas tran topy1 max vy from=1.4u to=1.55u
let peak[1] = top1 - base1
let peaky[1] = topy1 - basey1
meas tran base2 avg vout from=1.75u to=1.8u
meas tran top2 max vout from=1.8u to=1.95u
meas tran basey2 avg vy from=1.75u to=1.8u
meas tran topy2 max vy from=1.8u to=1.95u
let peak[2] = top2 - base2
let peaky[2] = topy2 - basey2
meas tran base3 avg vout from=2.15u to=2.2u
meas tran top3 max vout from=2.2u to=2.35u
meas tran basey3 avg vy from=2.15u to=2.2u
meas tran topy3 max vy from=2.2u to=2.35u
let peak[3] = top3 - base3
let peaky[3] = topy3 - basey3
meas tran base4 avg vout from=2.55u to=2.6u
meas tran top4 max vout from=2.6u to=2.75u
meas tran basey4 avg vy from=2.55u to=2.6u
meas tran topy4 max vy from=2.6u to=2.75u
let peak[4] = top4 - base4
let peaky[4] = topy4 - basey4
meas tran base5 avg vout from=2.95u to=3.0u
meas tran top5 max vout from=3.0u to=3.15u
meas tran basey5 avg vy from=2.95u to=3.0u
meas tran topy5 max vy from=3.0u to=3.15u
let peak[5] = top5 - base5
let peaky[5] = topy5 - basey5
meas tran base6 avg vout from=3.35u to=3.4u
meas tran top6 max vout from=3.4u to=3.55u
meas tran basey6 avg vy from=3.35u to=3.4u
meas tran topy6 max vy from=3.4u to=3.55u
let peak[6] = top6 - base6
let peaky[6] = topy6 - basey6

* least-squares line through every point
let qm = mean(charge)
let pm = mean(peak)
let slope = mean((charge - qm) * (peak - pm)) / mean((charge - qm) * (charge - qm))
let offset = pm - slope * qm
let fit_fs = offset + slope * 4
let inl = vecmax(abs(peak - offset - slope * charge)) / fit_fs * 100
let pmy = mean(peaky)
let slopey = mean((charge - qm) * (peaky - pmy)) / mean((charge - qm) * (charge - qm))
let offsety = pmy - slopey * qm
let inly = vecmax(abs(peaky - offsety - slopey * charge)) / (offsety + slopey * 4) * 100
let vfs_mv = peak[6] * 1e3
let gain_mv_pc = slope * 1e3
let bias_y_mv = base0 * 1e3
foreach i 0 1 2 3 4 5 6
  let pk_mv = peak[$i] * 1e3
  echo "vpk_event{$i}_mv = $&pk_mv"
end
echo "baseline_out_mv = $&bias_y_mv"
echo "inl_pct = $&inl"
echo "inl_y_pct = $&inly"
echo "vfs_mv = $&vfs_mv"
echo "gain_mv_pc = $&gain_mv_pc"
.endc
.end
