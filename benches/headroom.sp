obelune headroom: vds above vdsat at idle, input stage and every tail, fold and sink
.include channel.inc
.include sipm.sp

vsupply vdd 0 {vdd}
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
op

let sink_vds = @n.xdut.xfront.xrcg.xsink.nsg13_lv_nmos[vds]
let sink_vdss = @n.xdut.xfront.xrcg.xsink.nsg13_lv_nmos[vdss]
let sink_ids = @n.xdut.xfront.xrcg.xsink.nsg13_lv_nmos[ids]
let cg_vds = @n.xdut.xfront.xrcg.xcg.nsg13_lv_nmos[vds]
let cg_vdss = @n.xdut.xfront.xrcg.xcg.nsg13_lv_nmos[vdss]

let sink_margin_mv = (sink_vds - sink_vdss) * 1000
let cg_margin_mv = (cg_vds - cg_vdss) * 1000
let sink_id_ua = sink_ids * 1e6
let vin_mv = v(in) * 1000
let y_baseline_mv = (v(xdut.yp) - v(xdut.yn)) * 1000
let x_baseline_mv = (v(xdut.xp) - v(xdut.xn)) * 1000
let y_cm_mv = (v(xdut.yp) + v(xdut.yn)) * 500
let out_cm_mv = (v(outp) + v(outn)) * 500
let idd_ua = -i(vsupply) * 1e6

* nmos tails, folds and sinks of the channel, by path below xdut
set devices = ( xshaper.xgf1.xt1 xshaper.xgf1.xt2 xshaper.xgf2.xt1 xshaper.xgf2.xt2 xshaper.xgf3.xt1 xshaper.xgf3.xt2 )
set devices = ( $devices xshaper.xg2.xt1 xshaper.xg2.xt2 xshaper.xgq1.xt1 xshaper.xgq1.xt2 xshaper.xgq2.xt1 xshaper.xgq2.xt2 )
set devices = ( $devices xshaper.xcmx.xtp xshaper.xcmx.xtn xshaper.xcmy.xtp xshaper.xcmy.xtn )
set devices = ( $devices xbuffer.xsp xbuffer.xsn )
set devices = ( $devices xmirror.xfxd xmirror.xfxo xmirror.xfyd xmirror.xfyo xmirror.xcxn xmirror.xcyn )

* The sink current is left out of the check on purpose, because its fall is
* what this bench looks for.
let bias_ok = (vin_mv gt 100) and (vin_mv lt 500) and (idd_ua gt 1000) and (idd_ua lt 4000)

* margins go to a file for the post, which picks the least; a channel that
* is off writes none, so the post fails
if bias_ok
  echo "sink_margin_mv = $&sink_margin_mv"
  echo "cg_margin_mv = $&cg_margin_mv"
  echo "device margin_mv" > headroom_margins.txt
  foreach device $devices
    let margin_mv = (@n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss]) * 1000
    echo "$device $&margin_mv" >> headroom_margins.txt
  end
else
  echo "bias off: the channel did not reach its operating point"
  echo "sink_margin_mv = -1000"
  echo "cg_margin_mv = -1000"
end
echo "sink_id_ua = $&sink_id_ua"
echo "vin_mv = $&vin_mv"
echo "y_baseline_mv = $&y_baseline_mv"
echo "x_baseline_mv = $&x_baseline_mv"
echo "y_cm_mv = $&y_cm_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "idd_ua = $&idd_ua"
echo "bias_ok = $&bias_ok"
.endc
.end
