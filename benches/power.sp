obelune power: idle supply power after power-up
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
save i(vsupply) v(vdd) v(in)
tran 1n 6u 0 5n
meas tran isupply avg i(vsupply) from=5u to=6u
meas tran vsup avg v(vdd) from=5u to=6u
let p_mw = -isupply * vsup * 1000
let idd_ua = -isupply * 1e6
echo "idd_ua = $&idd_ua"
echo "p_mw = $&p_mw"
.endc
.end
