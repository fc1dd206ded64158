obelune linearity: seven SiPM events from 0.25 to 4 pC in one transient, at the code the trim search chooses
.include channel.inc
.include sipm.sp

.param n1 = {sipm_nf(0.25p)}
.param n2 = {sipm_nf(0.5p)}
.param n3 = {sipm_nf(1p)}
.param n4 = {sipm_nf(1.5p)}
.param n5 = {sipm_nf(2p)}
.param n6 = {sipm_nf(3p)}
.param n7 = {sipm_nf(4p)}
.param bit0 = 1
.param bit1 = 1
.param bit2 = 0
.param vin_settled = 0.3
.param tsearch = 200n
.param tfirst = 200n

vsupply vdd 0 {vdd}
vdrive0 drive0 0 {vdd * bit0}
vdrive1 drive1 0 {vdd * bit1}
vdrive2 drive2 0 {vdd * bit2}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k

* sensor, cathode vbd + vov above the settled input
vcathode cathode 0 {sipm_vbd + sipm_vov + vin_settled}
xe1 anode cathode t1 sipm_fired nf={n1}
xe2 anode cathode t2 sipm_fired nf={n2}
xe3 anode cathode t3 sipm_fired nf={n3}
xe4 anode cathode t4 sipm_fired nf={n4}
xe5 anode cathode t5 sipm_fired nf={n5}
xe6 anode cathode t6 sipm_fired nf={n6}
xe7 anode cathode t7 sipm_fired nf={n7}
xsearch anode cathode ts sipm_fired nf={n7}
xrest anode cathode sipm_rest nrest={sipm_n - n1 - n2 - n3 - n4 - n5 - n6 - 2 * n7}
vts ts 0 pwl(0 0 {tsearch} 0 {tsearch + 0.1n} 1 {tsearch + 1.5n} 1 {tsearch + 1.6n} 0)
vt1 t1 0 pwl(0 0 {tfirst} 0 {tfirst + 0.1n} 1 {tfirst + 1.5n} 1 {tfirst + 1.6n} 0)
vt2 t2 0 pwl(0 0 {tfirst + 500n} 0 {tfirst + 500.1n} 1 {tfirst + 501.5n} 1 {tfirst + 501.6n} 0)
vt3 t3 0 pwl(0 0 {tfirst + 1000n} 0 {tfirst + 1000.1n} 1 {tfirst + 1001.5n} 1 {tfirst + 1001.6n} 0)
vt4 t4 0 pwl(0 0 {tfirst + 1500n} 0 {tfirst + 1500.1n} 1 {tfirst + 1501.5n} 1 {tfirst + 1501.6n} 0)
vt5 t5 0 pwl(0 0 {tfirst + 2000n} 0 {tfirst + 2000.1n} 1 {tfirst + 2001.5n} 1 {tfirst + 2001.6n} 0)
vt6 t6 0 pwl(0 0 {tfirst + 2500n} 0 {tfirst + 2500.1n} 1 {tfirst + 2501.5n} 1 {tfirst + 2501.6n} 0)
vt7 t7 0 pwl(0 0 {tfirst + 3000n} 0 {tfirst + 3000.1n} 1 {tfirst + 3001.5n} 1 {tfirst + 3001.6n} 0)
vpin anode in 0

* time-step pacers, as in the trim bench for the search and as in the event
* bench for the seven events
vpace pace 0 pwl(0 0 1n 1 2n 0) r=0 td={tsearch - 10n}
rpace pace 0 1k
vpace7 pace7 0 pwl(0 0 2n 1 4n 0) r=0 td={tfirst - 10n}
rpace7 pace7 0 1k

xdut in outp outn trim0 trim1 trim2 vdd 0 obl_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames

op
let vin_op = v(in)
alterparam vin_settled = $&vin_op

* trim search: a full-scale event at each code, the code nearest 20 ns wins
* and a tie goes to the lower code. The transient and the peak's parabola
* through the largest sample and its neighbours are the trim bench's and its
* post's, so both choose the same code. The seven events wait until after.
alterparam tsearch = 200n
alterparam tfirst = 10u
set best_code = -1
set best_error = 1e9
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  save v(outp) v(outn) v(in) i(vsupply)
  tran 0.2n 320n 0 20n
  let vout = v(outp) - v(outn)
  meas tran tpeak max_at vout from=200n to=320n
  let k = 0
  while time[k] lt tpeak
    let k = k + 1
  end
  let shift = 0
  if (k gt 0) and (k lt length(time) - 1)
    let before = time[k - 1] - time[k]
    let after = time[k + 1] - time[k]
    let rise = (vout[k] - vout[k - 1]) / (0 - before)
    let fall = (vout[k + 1] - vout[k]) / after
    let curve = (fall - rise) / (after - before)
    if curve lt 0
      let shift = -(rise - curve * before) / (2 * curve)
      if (shift lt before) or (shift gt after)
        let shift = 0
      end
    end
  end
  let tp_ns = (time[k] + shift - 200n) * 1e9
  echo "tp_search_code{$code}_ns = $&tp_ns"
  let vin_mv = v(in)[0] * 1000
  let idd_ua = -i(vsupply)[0] * 1e6
  let code_ok = (vin_mv gt 150) and (vin_mv lt 450) and (idd_ua gt 1000) and (idd_ua lt 6000)
  let tp_error = abs(tp_ns - 20)
  if code_ok and (tp_error lt $best_error)
    set best_code = $code
    set best_error = "$&tp_error"
  end
  if code_ok eq 0
    echo "bias off at code $code: the channel did not reach its operating point"
  end
  destroy all
end
echo "code = $best_code"

* the seven events at the chosen code, search event moved past the run
if $best_code ge 0
  let b0 = $best_code % 2
  let b1 = floor($best_code / 2) % 2
  let b2 = floor($best_code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam tsearch = 10u
  alterparam tfirst = 200n
  reset
  save v(outp) v(outn) v(in) i(vsupply)
  tran 0.2n 3.6u 0 20n
  let vout = v(outp) - v(outn)
  let vin_mv = v(in)[0] * 1000
  let idd_ua = -i(vsupply)[0] * 1e6
  echo "vin_mv = $&vin_mv"
  echo "idd_ua = $&idd_ua"
  if (vin_mv gt 150) and (vin_mv lt 450) and (idd_ua gt 1000) and (idd_ua lt 6000)
    wrdata linearity.txt vout
  else
    echo "bias off: the channel did not reach its operating point"
  end
end
.endc
.end
