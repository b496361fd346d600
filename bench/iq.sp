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
.include ../design/detector.sp
.include ../design/wesmul.sp

vparam_vdd param_vdd 0 {vdd}
rsrc rfin 0 50
rload rfout 0 50
vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xref_det vcc iref_det ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 iref_det vdet vdet_ref 0 wesmul

* the transceiver's adc input on each detector output
radc_det vdet 0 100k
cadc_det vdet 0 2p
radc_ref vdet_ref 0 100k
cadc_ref vdet_ref 0 2p

* a card, because the reset before the reference run drops options set in .control
.options method=gear reltol=1e-4

.control
set num_threads=1

* each stage's current is its emitter inductor's, both branches, outside the drawn core
set stages = ( driver amp1 amp2 )
set inductors = ( xdut.xdriver.xlemit xdut.xamp.xstage1.xle xdut.xamp.xstage2.xle )

* at the corner's own temperature and supply
save v(param_vdd) v(iref_drv) v(iref_amp1) v(iref_amp2)
foreach inductor $inductors
  save @r.{$inductor}.rseries[i] @r.{$inductor}.rshunt[i]
end
tran 20p 10n
let supply = v(param_vdd)[0]
let index = 0
foreach stage $stages
  let index = index + 1
  set inductor = $inductors[$&index]
  let emitter_ma = 1000*(@r.{$inductor}.rseries[i] + @r.{$inductor}.rshunt[i])
  meas tran iq_{$stage}_run avg emitter_ma from=5n to=10n
end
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
foreach inductor $inductors
  save @r.{$inductor}.rseries[i] @r.{$inductor}.rshunt[i]
end
tran 20p 10n
let index = 0
foreach stage $stages
  let index = index + 1
  set inductor = $inductors[$&index]
  let emitter_ma = 1000*(@r.{$inductor}.rseries[i] + @r.{$inductor}.rshunt[i])
  meas tran iq_{$stage}_ref avg emitter_ma from=5n to=10n
end

foreach stage $stages
  let value = tran1.iq_{$stage}_run
  echo "iq_{$stage}_ma = $&value"
end
foreach stage $stages
  let value = iq_{$stage}_ref
  echo "iq_{$stage}_ref_ma = $&value"
end
foreach stage $stages
  let value = 100*abs(tran1.iq_{$stage}_run/iq_{$stage}_ref - 1)
  echo "drift_{$stage}_pct = $&value"
end
let headroom_volts = tran1.headroom
echo "headroom_v = $&headroom_volts"
.endc
.end
