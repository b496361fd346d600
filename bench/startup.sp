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
.include ../design/wesmul.sp

* 10 ns flat at 0 V, then a 1 us ramp to the corner's supply
vcc vcc 0 PWL(0 0 10n 0 1.01u {vdd})
rsrc rfin 0 50
rload rfout 0 50
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 0 wesmul

.control
set num_threads=1
option method=gear reltol=1e-4
save @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
tran 1n 3u 0 1n
let emitter_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
let emitter_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
let emitter_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
wrdata startup.txt emitter_driver emitter_amp1 emitter_amp2
let worst = 0
foreach stage driver amp1 amp2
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
