wesmul quiescent current against temperature, compensated cell and the usual mirror

.include ref100u.sp
.include ../design/bias_mirror.sp
.include ../design/bias_cell.sp
.include ../design/driver.sp
.include ../design/tripler_core.sp
.include ../design/amp75.sp
.include ../design/tripler.sp
.include ../design/wesmul.sp

rsrc rfin 0 50
rload rfout 0 50
vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 0 wesmul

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
save @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie] @q.xdriver.xq1.qnpn13g2[ie] @q.xamp.xstage1.xq1.qnpn13g2[ie] @q.xamp.xstage2.xq1.qnpn13g2[ie]
foreach temperature -40 -15 0 27 50 75 100 125
  option temp=$temperature
  tran 20p 10n
  let cell_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
  let cell_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
  let cell_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
  let mirror_driver = -1000*@q.xdriver.xq1.qnpn13g2[ie]
  let mirror_amp1 = -1000*@q.xamp.xstage1.xq1.qnpn13g2[ie]
  let mirror_amp2 = -1000*@q.xamp.xstage2.xq1.qnpn13g2[ie]
  echo "temp_c = $temperature"
  foreach column cell_driver cell_amp1 cell_amp2 mirror_driver mirror_amp1 mirror_amp2
    meas tran iq_{$column} avg $column from=5n to=10n
    let value = iq_{$column}
    echo "iq_{$column}_ma = $&value"
  end
  destroy all
end
.endc
.end
