obelune power: idle supply power once settled after power-up
.include channel.inc
.include sipm.sp

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 trim2 0 1k

vcathode cathode 0 {sipm_vbd + sipm_vov + 0.3}
xrest anode cathode sipm_rest nrest={sipm_n}
vpin anode in 0

xdut in outp outn trim0 trim1 trim2 vdd 0 obl_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
save i(vsupply) v(vdd) v(in) v(outp) v(outn)
tran 5n 15u 0 20n
let vout = v(outp) - v(outn)

* The supply current settles within 12 us of the ramp at every corner; the
* two windows show what is left of the drift.
meas tran isupply avg i(vsupply) from=14u to=15u
meas tran isupply_early avg i(vsupply) from=13u to=14u
meas tran vsup avg v(vdd) from=14u to=15u
meas tran vin_idle avg v(in) from=14u to=15u
meas tran vout_early avg vout from=13u to=14u
meas tran vout_late avg vout from=14u to=15u
let p_mw = -isupply * vsup * 1000
let idd_ua = -isupply * 1e6
let idd_drift_ua_us = (isupply_early - isupply) * 1e6
let vout_drift_mv_us = (vout_late - vout_early) * 1000
let vin_mv = vin_idle * 1000
echo "idd_ua = $&idd_ua"
echo "idd_drift_ua_us = $&idd_drift_ua_us"
echo "vout_drift_mv_us = $&vout_drift_mv_us"
echo "vin_mv = $&vin_mv"

* A channel that is off or still settling draws a current that says nothing
* about its power, so it prints a power that fails.
let bias_ok = (vin_mv gt 150) and (vin_mv lt 450) and (idd_ua gt 1000) and (abs(vout_drift_mv_us) lt 1) and (abs(idd_drift_ua_us) lt 5)
echo "bias_ok = $&bias_ok"
if bias_ok
  echo "p_mw = $&p_mw"
else
  echo "bias off or unsettled: the channel did not reach its operating point"
  echo "p_mw = 1000"
end
.endc
.end
