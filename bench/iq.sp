wesmul quiescent current drift and bias headroom

.include ref100u.sp
.include ../design/bias_cell.sp
.include ../design/cascode_driver.sp
.include ../design/cascode_amp1.sp
.include ../design/cascode_amp2.sp
.include ../design/driver.sp
.include ../design/tripler_core.sp
.include ../design/amp75.sp
.include ../design/tripler.sp
.include ../design/wesmul.sp

vparam_vdd param_vdd 0 {vdd}
rsrc rfin 0 50
rload rfout 0 50
vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 0 wesmul

* a card, because the reset before the reference run drops options set in .control
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(param_vdd) v(iref_drv) v(iref_amp1) v(iref_amp2) @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]

* at the corner's own temperature and supply
tran 20p 10n
let supply = v(param_vdd)[0]
let emitter_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
meas tran iq_driver_run avg emitter_driver from=5n to=10n
let emitter_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
meas tran iq_amp1_run avg emitter_amp1 from=5n to=10n
let emitter_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
meas tran iq_amp2_run avg emitter_amp2 from=5n to=10n
let highest = vecmax(v(iref_drv))
if vecmax(v(iref_amp1)) > highest
  let highest = vecmax(v(iref_amp1))
end
if vecmax(v(iref_amp2)) > highest
  let highest = vecmax(v(iref_amp2))
end
let headroom = supply - highest

* reference point of the same process: 27 C, 2.5 V
alterparam vdd = 2.5
reset
option temp=27
save v(param_vdd) v(iref_drv) v(iref_amp1) v(iref_amp2) @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
tran 20p 10n
let emitter_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
meas tran iq_driver_ref avg emitter_driver from=5n to=10n
let emitter_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
meas tran iq_amp1_ref avg emitter_amp1 from=5n to=10n
let emitter_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
meas tran iq_amp2_ref avg emitter_amp2 from=5n to=10n

let drift_driver = 100*abs(tran1.iq_driver_run/iq_driver_ref - 1)
let drift_amp1 = 100*abs(tran1.iq_amp1_run/iq_amp1_ref - 1)
let drift_amp2 = 100*abs(tran1.iq_amp2_run/iq_amp2_ref - 1)
let iq_driver = tran1.iq_driver_run
let iq_amp1 = tran1.iq_amp1_run
let iq_amp2 = tran1.iq_amp2_run
let headroom_volts = tran1.headroom
echo "iq_driver_ma = $&iq_driver"
echo "iq_amp1_ma = $&iq_amp1"
echo "iq_amp2_ma = $&iq_amp2"
echo "iq_driver_ref_ma = $&iq_driver_ref"
echo "iq_amp1_ref_ma = $&iq_amp1_ref"
echo "iq_amp2_ref_ma = $&iq_amp2_ref"
echo "drift_driver_pct = $&drift_driver"
echo "drift_amp1_pct = $&drift_amp1"
echo "drift_amp2_pct = $&drift_amp2"
echo "headroom_v = $&headroom_volts"
.endc
.end
