obelune linearity: seven SiPM events from 0.25 to 4 pC in one transient
.include channel.inc
.include sipm.sp

.param n1 = {sipm_nf(0.25p)}
.param n2 = {sipm_nf(0.5p)}
.param n3 = {sipm_nf(1p)}
.param n4 = {sipm_nf(1.5p)}
.param n5 = {sipm_nf(2p)}
.param n6 = {sipm_nf(3p)}
.param n7 = {sipm_nf(4p)}

vsupply vdd 0 {vdd}
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 trim2 0 1k

vcathode cathode 0 {sipm_vbd + sipm_vov + 0.3}
xe1 anode cathode t1 sipm_fired nf={n1}
xe2 anode cathode t2 sipm_fired nf={n2}
xe3 anode cathode t3 sipm_fired nf={n3}
xe4 anode cathode t4 sipm_fired nf={n4}
xe5 anode cathode t5 sipm_fired nf={n5}
xe6 anode cathode t6 sipm_fired nf={n6}
xe7 anode cathode t7 sipm_fired nf={n7}
xrest anode cathode sipm_rest nrest={sipm_n - n1 - n2 - n3 - n4 - n5 - n6 - n7}
vt1 t1 0 pwl(0 0 200n 0 200.1n 1 201.5n 1 201.6n 0)
vt2 t2 0 pwl(0 0 700n 0 700.1n 1 701.5n 1 701.6n 0)
vt3 t3 0 pwl(0 0 1200n 0 1200.1n 1 1201.5n 1 1201.6n 0)
vt4 t4 0 pwl(0 0 1700n 0 1700.1n 1 1701.5n 1 1701.6n 0)
vt5 t5 0 pwl(0 0 2200n 0 2200.1n 1 2201.5n 1 2201.6n 0)
vt6 t6 0 pwl(0 0 2700n 0 2700.1n 1 2701.5n 1 2701.6n 0)
vt7 t7 0 pwl(0 0 3200n 0 3200.1n 1 3201.5n 1 3201.6n 0)
vpin anode in 0

xdut in outp outn trim0 trim1 trim2 vdd 0 obl_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(in)
tran 0.2n 3.6u 0 1n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vout
let vin_mv = v(in)[0] * 1000
echo "vin_mv = $&vin_mv"
.endc
.end
