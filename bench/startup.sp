wesmul bias start-up after a 1 us supply ramp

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

* 10 ns flat at 0 V, then a 1 us ramp to the corner's supply
vcc vcc 0 PWL(0 0 10n 0 1.01u {vdd})
rsrc rfin 0 50
rload rfout 0 50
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

.control
set num_threads=1
option method=gear reltol=1e-4

* each stage's current is its emitter inductor's, both branches, outside the drawn core
set stages = ( driver amp1 amp2 )
set inductors = ( xdut.xdriver.xlemit xdut.xamp.xstage1.xle xdut.xamp.xstage2.xle )
foreach inductor $inductors
  save @r.{$inductor}.rseries[i] @r.{$inductor}.rshunt[i]
end
tran 1n 3u 0 1n

let index = 0
foreach stage $stages
  let index = index + 1
  set inductor = $inductors[$&index]
  let emitter_{$stage} = 1000*(@r.{$inductor}.rseries[i] + @r.{$inductor}.rshunt[i])
end
wrdata startup.txt emitter_driver emitter_amp1 emitter_amp2
let worst = 0
foreach stage $stages
  meas tran early_$stage find emitter_$stage at=2u
  meas tran final_$stage avg emitter_$stage from=2.9u to=3u
  let error = 100*abs(early_$stage/final_$stage - 1)
  echo "settle_{$stage}_pct = $&error"
  if error > worst
    let worst = error
  end
end
echo "settle_pct = $&worst"
.endc
.end
