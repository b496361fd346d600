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
.include ../design/wesmul.sp

rsrc rfin 0 50
rload rfout 0 50
vcc vcc 0 {vdd}
vparam_vdd param_vdd 0 {vdd}
xref_driver vcc iref_driver ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xdut rfin rfout vcc iref_driver iref_amp1 iref_amp2 0 wesmul

* the same chain on resistor-fed mirrors
rsrc_mirror rfin_mirror 0 50
rload_mirror rfout_mirror 0 50
xmirror_driver vcc vb_driver 0 0 bias_mirror
xmirror_amp1 vcc vb_amp1 0 0 bias_mirror
xmirror_amp2 vcc vb_amp2 0 0 bias_mirror
xdriver rfin_mirror drive vcc vb_driver 0 0 driver
xtripler drive third 0 tripler
xamp third rfout_mirror vcc vb_amp1 0 vb_amp2 0 0 amp75

.control
set num_threads=1
option method=gear reltol=1e-4
save @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie] @q.xdriver.xq1.qnpn13g2[ie] @q.xamp.xstage1.xq1.qnpn13g2[ie] @q.xamp.xstage2.xq1.qnpn13g2[ie] v(vcc) v(param_vdd) v(iref_driver) v(xdut.vb_driver) v(xdut.base_driver) v(xdut.emitter_driver) v(xdut.xbias_driver.x) v(xdut.xbias_driver.mirror) v(xdut.xbias_driver.pbias) @q.xdut.xbias_driver.xq3.qnpn13g2[ic] @q.xdut.xbias_driver.xq4.qnpn13g2[ic] @q.xdut.xbias_driver.xqa.qnpn13g2[ic] @q.xdut.xbias_driver.xqf.qnpn13g2[ic] v(iref_amp1) v(xdut.vb_amp1) v(xdut.base_amp1) v(xdut.emitter_amp1) v(xdut.xbias_amp1.x) v(xdut.xbias_amp1.mirror) v(xdut.xbias_amp1.pbias) @q.xdut.xbias_amp1.xq3.qnpn13g2[ic] @q.xdut.xbias_amp1.xq4.qnpn13g2[ic] @q.xdut.xbias_amp1.xqa.qnpn13g2[ic] @q.xdut.xbias_amp1.xqf.qnpn13g2[ic] v(iref_amp2) v(xdut.vb_amp2) v(xdut.base_amp2) v(xdut.emitter_amp2) v(xdut.xbias_amp2.x) v(xdut.xbias_amp2.mirror) v(xdut.xbias_amp2.pbias) @q.xdut.xbias_amp2.xq3.qnpn13g2[ic] @q.xdut.xbias_amp2.xq4.qnpn13g2[ic] @q.xdut.xbias_amp2.xqa.qnpn13g2[ic] @q.xdut.xbias_amp2.xqf.qnpn13g2[ic]
foreach temperature -40 -15 0 27 50 75 100 125
  option temp=$temperature
  tran 20p 10n
  let cell_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
  let cell_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
  let cell_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
  let mirror_driver = -1000*@q.xdriver.xq1.qnpn13g2[ie]
  let mirror_amp1 = -1000*@q.xamp.xstage1.xq1.qnpn13g2[ie]
  let mirror_amp2 = -1000*@q.xamp.xstage2.xq1.qnpn13g2[ie]
  let supply = v(param_vdd)[0]
  echo "temp_c = $temperature"
  echo "vdd_v = $&supply"
  foreach column cell_driver cell_amp1 cell_amp2 mirror_driver mirror_amp1 mirror_amp2
    meas tran iq_{$column} avg $column from=5n to=10n
    let value = iq_{$column}
    echo "iq_{$column}_ma = $&value"
  end

  * bias-cell junctions at rest, compensated chain
  foreach stage driver amp1 amp2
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
    let ic_qa = 1000*@q.xdut.xbias_{$stage}.xqa.qnpn13g2[ic]
    let ic_qf = 1000*@q.xdut.xbias_{$stage}.xqf.qnpn13g2[ic]
    let ic_q3 = 1000*@q.xdut.xbias_{$stage}.xq3.qnpn13g2[ic]
    let ic_q4 = 500*@q.xdut.xbias_{$stage}.xq4.qnpn13g2[ic]
    foreach device qa qf qb q3 q4
      meas tran vce_bias_{$stage}_{$device} max vce_{$device} from=5n to=10n
      meas tran vcb_bias_{$stage}_{$device} max vcb_{$device} from=5n to=10n
      let value = vce_bias_{$stage}_{$device}
      echo "vce_bias_{$stage}_{$device}_quiescent_v = $&value"
      let value = vcb_bias_{$stage}_{$device}
      echo "vcb_bias_{$stage}_{$device}_quiescent_v = $&value"
    end
    foreach device qa qf q3 q4
      meas tran ic_bias_{$stage}_{$device} max ic_{$device} from=5n to=10n
      let value = ic_bias_{$stage}_{$device}
      echo "ic_bias_{$stage}_{$device}_quiescent_ma_per_emitter = $&value"
    end
  end
  destroy all
end
.endc
.end
