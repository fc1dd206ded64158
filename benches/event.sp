obelune event: power-up, one full-scale SiPM event, then two 50 ns apart
.include channel.inc
.include sipm.sp

.param qfs = 4p
.param nfs = {sipm_nf(qfs)}
.param tramp = 1u
.param tevent = 6u
.param tpair = 6.6u

* supply ramp through the package
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.5

* trim code 3 from cmos drivers, 1 kohm output impedance
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 trim2 0 1k

* sensor, cathode at vbd + vov above the resting input
vcathode cathode 0 {sipm_vbd + sipm_vov + 0.3}
xfs anode cathode trig1 sipm_fired nf={nfs}
xpair1 anode cathode trig2 sipm_fired nf={nfs}
xpair2 anode cathode trig3 sipm_fired nf={nfs}
xrest anode cathode sipm_rest nrest={sipm_n - 3 * nfs}
vtrig1 trig1 0 pwl(0 0 {tevent} 0 {tevent + 0.1n} 1 {tevent + 1.5n} 1 {tevent + 1.6n} 0)
vtrig2 trig2 0 pwl(0 0 {tpair} 0 {tpair + 0.1n} 1 {tpair + 1.5n} 1 {tpair + 1.6n} 0)
vtrig3 trig3 0 pwl(0 0 {tpair + 50n} 0 {tpair + 50.1n} 1 {tpair + 51.5n} 1 {tpair + 51.6n} 0)
vpin anode in 0

xdut in outp outn trim0 trim1 trim2 vdd 0 obl_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(in) v(outp) v(outn) v(xdut.yp) v(xdut.yn) v(xdut.xp) v(xdut.xn) i(vpin) i(vsupply)
tran 0.2n 7u 0 2n
let vout = v(outp) - v(outn)
let vy = v(xdut.yp) - v(xdut.yn)
let iin = i(vpin)
set wr_singlescale
set wr_vecnames
wrdata event.txt vout vy iin
let vx = v(xdut.xp) - v(xdut.xn)
let ycm = (v(xdut.yp) + v(xdut.yn)) / 2
let outcm = (v(outp) + v(outn)) / 2
meas tran vy_idle avg vy from=5.5u to=5.9u
meas tran vx_idle avg vx from=5.5u to=5.9u
meas tran ycm_idle avg ycm from=5.5u to=5.9u
meas tran outcm_idle avg outcm from=5.5u to=5.9u
let y_baseline_mv = vy_idle * 1000
let x_baseline_mv = vx_idle * 1000
let y_cm_mv = ycm_idle * 1000
echo "y_baseline_mv = $&y_baseline_mv"
echo "x_baseline_mv = $&x_baseline_mv"
echo "y_cm_mv = $&y_cm_mv"
let out_cm_mv = outcm_idle * 1000
echo "out_cm_mv = $&out_cm_mv"
let vin_mv = v(in)[length(v(in)) - 1] * 1000
meas tran isupply avg i(vsupply) from=5u to=5.9u
let idd_ua = -isupply * 1e6
echo "vin_idle_mv = $&vin_mv"
echo "idd_idle_ua = $&idd_ua"
.endc
.end
