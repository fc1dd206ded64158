obelune sensor record: current of one SiPM event into an input held at a fixed voltage
.include setup.inc

.param nfs = {sipm_nf(charge)}
.param tevent = 10n
.param vin_settled = 0.3

* sensor, cathode vbd + vov above the held input
vcathode cathode 0 {sipm_vbd + sipm_vov + vin_settled}
xfs anode cathode trig sipm_fired nf={nfs}
xrest anode cathode sipm_rest nrest={sipm_n - nfs}
vtrig trig 0 pwl(0 0 {tevent} 0 {tevent + 0.1n} 1 {tevent + 1.5n} 1 {tevent + 1.6n} 0)
vhold anode 0 {vin_settled}

.control
set wr_singlescale
set wr_vecnames
save i(vhold)
tran 0.01n 810n 0 0.05n
let isc = i(vhold)
wrdata current.txt isc
.endc
.end
