obelune model record: a train of SiPM events into the settled channel model
* The events are the held-input current of one event, shifted and summed in
* train.inc, driven into the pin beside the unfired array. That current source
* and the array form the sensor's Norton equivalent, which holds while the
* sensor stays linear, so the train may fire more pixels than the array has.
.include setup.inc
.include train.inc

.param vin_settled = 0.3

vsupply vdd 0 {vdd}
vdrive0 drive0 0 {vdd * bit0}
vdrive1 drive1 0 {vdd * bit1}
vdrive2 drive2 0 {vdd * bit2}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k

* sensor, every pixel unfired, with the events' current beside it
vcathode cathode 0 {sipm_vbd + sipm_vov + vin_settled}
xarray anode cathode sipm_rest nrest={sipm_n}
vpin anode in 0

.include dut.inc
cloadp outp 0 2p
cloadn outn 0 2p

.csparam train_stop = {train_stop}
.csparam train_step = {train_step}
.csparam train_max_step = {train_max_step}

.control
set wr_singlescale
set wr_vecnames
op
let vin_op = v(in)
alterparam vin_settled = $&vin_op
reset
save v(outp) v(outn) i(vpin)
tran $&train_step $&train_stop 0 $&train_max_step
let vout = v(outp) - v(outn)
let iin = i(vpin)
wrdata train.txt vout iin
.endc
.end
