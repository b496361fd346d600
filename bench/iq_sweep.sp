wesmul quiescent current against temperature, compensated cell and the usual mirror

.include ref100u.sp
.include ../design/bias_mirror.sp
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

rsrc rfin 0 50
rload rfout 0 50
vcc vcc 0 {vdd}
vparam_vdd param_vdd 0 {vdd}
xref_driver vcc iref_driver ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xref_det vcc iref_det ref100u
xdut rfin rfout vcc iref_driver iref_amp1 iref_amp2 iref_det vdet vdet_ref 0 wesmul

* the transceiver's adc input on each detector output
radc_det vdet 0 100k
cadc_det vdet 0 2p
radc_ref vdet_ref 0 100k
cadc_ref vdet_ref 0 2p

* the same chain on resistor-fed mirrors
rsrc_mirror rfin_mirror 0 50
rload_mirror rfout_mirror 0 50
xmirror_driver vcc vb_driver 0 0 bias_mirror
xmirror_amp1 vcc vb_amp1 0 0 bias_mirror
xmirror_amp2 vcc vb_amp2 0 0 bias_mirror
xdriver rfin_mirror drive vcc vb_driver 0 0 driver
xtripler drive third 0 tripler
xamp third rfout_mirror vcc vb_amp1 0 vb_amp2 0 0 amp75

* q4 also feeds its cell's standing load (rppd w=0.5u l=9u from vb to ve, and ve is gnd), which a
* bench cannot name inside the drawn cell, so a copy across the same voltage carries that share
ecopy_driver copy_driver 0 xdut.vb_driver 0 1
xcopy_driver copy_driver 0 0 rppd w=0.5u l=9u
ecopy_amp1 copy_amp1 0 xdut.vb_amp1 0 1
xcopy_amp1 copy_amp1 0 0 rppd w=0.5u l=9u
ecopy_amp2 copy_amp2 0 xdut.vb_amp2 0 1
xcopy_amp2 copy_amp2 0 0 rppd w=0.5u l=9u

.control
set num_threads=1
option method=gear reltol=1e-4

* each stage's block and emitter inductor, in both chains; the inductor's two branches carry the
* stage current outside the drawn core
set stages = ( driver amp1 amp2 )
set blocks = ( xdriver xamp.xstage1 xamp.xstage2 )
set inductors = ( xlemit xle xle )
save v(vcc) v(param_vdd)
let index = 0
foreach stage $stages
  let index = index + 1
  set block = $blocks[$&index]
  set inductor = $inductors[$&index]
  save @r.xdut.{$block}.{$inductor}.rseries[i] @r.xdut.{$block}.{$inductor}.rshunt[i]
  save @r.{$block}.{$inductor}.rseries[i] @r.{$block}.{$inductor}.rshunt[i]
  save v(iref_{$stage}) v(xdut.vb_{$stage}) v(xdut.base_{$stage}) v(xdut.emitter_{$stage})
  save v(xdut.xbias_{$stage}.x) v(xdut.xbias_{$stage}.mirror) v(xdut.xbias_{$stage}.pbias)
  save @n.xdut.xtrim_{$stage}.xrbase.nr1[ibody] @n.xdut.xtrim_{$stage}.xremit.nr1[ibody] @n.xdut.{$block}.xrchoke.nr1[ibody]
  save @c.xdut.cwire_{$stage}[i] @n.xcopy_{$stage}.nr1[ibody] @b.xref_{$stage}.bref[i] @c.xref_{$stage}.cout[i]
end

foreach temperature -40 -15 0 27 50 75 100 125
  option temp=$temperature
  tran 20p 10n
  let supply = v(param_vdd)[0]
  echo "temp_c = $temperature"
  echo "vdd_v = $&supply"
  let index = 0
  foreach stage $stages
    let index = index + 1
    set block = $blocks[$&index]
    set inductor = $inductors[$&index]
    let cell_{$stage} = 1000*(@r.xdut.{$block}.{$inductor}.rseries[i] + @r.xdut.{$block}.{$inductor}.rshunt[i])
    let mirror_{$stage} = 1000*(@r.{$block}.{$inductor}.rseries[i] + @r.{$block}.{$inductor}.rshunt[i])
  end
  foreach column cell_driver cell_amp1 cell_amp2 mirror_driver mirror_amp1 mirror_amp2
    meas tran iq_{$column} avg $column from=5n to=10n
    let value = iq_{$column}
    echo "iq_{$column}_ma = $&value"
  end

  * bias-cell junctions at rest, compensated chain
  let index = 0
  foreach stage $stages
    let index = index + 1
    set block = $blocks[$&index]
    let vce_qa = v(iref_{$stage})
    let vcb_qa = v(iref_{$stage}) - v(xdut.xbias_{$stage}.mirror)
    let vce_qf = v(vcc) - v(xdut.xbias_{$stage}.mirror)
    let vcb_qf = v(vcc) - v(iref_{$stage})
    let vce_qb = v(xdut.xbias_{$stage}.pbias)
    let vcb_qb = v(xdut.xbias_{$stage}.pbias) - v(xdut.xbias_{$stage}.mirror)
    let vce_q3 = v(xdut.xbias_{$stage}.x) - v(xdut.emitter_{$stage})
    let vcb_q3 = v(xdut.xbias_{$stage}.x) - v(xdut.base_{$stage})
    let vce_q4 = v(vcc) - v(xdut.vb_{$stage})
    let vcb_q4 = v(vcc) - v(xdut.xbias_{$stage}.x)
    foreach device qa qf qb q3 q4
      meas tran vce_bias_{$stage}_{$device} max vce_{$device} from=5n to=10n
      meas tran vcb_bias_{$stage}_{$device} max vcb_{$device} from=5n to=10n
      let value = vce_bias_{$stage}_{$device}
      echo "vce_bias_{$stage}_{$device}_quiescent_v = $&value"
      let value = vcb_bias_{$stage}_{$device}
      echo "vcb_bias_{$stage}_{$device}_quiescent_v = $&value"
    end

    * bias cell's currents, from the elements around it as in the chain; qf has no figure, because
    * its collector is on vcc and its emitter on an inner net
    let base_resistor = @n.xdut.xtrim_{$stage}.xrbase.nr1[ibody]
    let ic_q3 = 1000*(base_resistor - @n.xdut.xtrim_{$stage}.xremit.nr1[ibody])
    let ic_q4 = 500*(@c.xdut.cwire_{$stage}[i] - base_resistor - @n.xdut.{$block}.xrchoke.nr1[ibody] - @n.xcopy_{$stage}.nr1[ibody])
    let ic_qa = 1000*(@b.xref_{$stage}.bref[i] - @c.xref_{$stage}.cout[i])
    foreach device qa q3 q4
      meas tran ic_bias_{$stage}_{$device} max ic_{$device} from=5n to=10n
      let value = ic_bias_{$stage}_{$device}
      echo "ic_bias_{$stage}_{$device}_quiescent_ma_per_emitter = $&value"
    end
  end
  destroy all
end
.endc
.end
