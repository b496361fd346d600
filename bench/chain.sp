wesmul chain, 0 dBm at fin from 50 ohm into 50 ohm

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

* trapezoid with edges of 1/(3 fin) and 50 % duty, so no third harmonic; 0.601 V gives 0 dBm available
* it is a clipped triangle in a b-source because pulse's breakpoints stalled ngspice near 1 ns, and it
* reaches full amplitude over the first 1 ns, so the window still starts four thermal constants later
.param amp = 0.601
vparam_fin param_fin 0 {fin}
vparam_vdd param_vdd 0 {vdd}
bsrc src 0 v = {amp}*min(1, time*1e9)*max(-1, min(1, 1.5*(4*abs(time*{fin} - 0.25 - floor(time*{fin} + 0.25)) - 1)))
rsrc src rfin 50
rload rfout 0 50
vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 0 wesmul

* a card, because the reset before each run drops options set in .control; at the default reltol the
* saturating driver cascode's junction current read low, rej_f1 moved 1.2 dB and the step collapsed
* at the window's end at ff_cold, and gear stalled in the first period there
.options reltol=1e-4

.control
set num_threads=1

* quiescent: the same circuit with the source at 0 V
alterparam amp = 0
reset
save v(src) v(rfout) i(vcc) v(param_fin) v(param_vdd) @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie] @q.xdut.xdriver.xq2.qnpn13g2[ib] @q.xdut.xamp.xstage1.xq2.qnpn13g2[ib] @q.xdut.xamp.xstage2.xq2.qnpn13g2[ib] v(xdut.xamp.xstage1.base) v(xdut.xamp.xstage1.casc) v(xdut.xamp.xstage1.coll) v(xdut.xamp.xstage1.emit) v(xdut.xamp.xstage1.mid) v(xdut.xamp.xstage2.base) v(xdut.xamp.xstage2.casc) v(xdut.xamp.xstage2.coll) v(xdut.xamp.xstage2.emit) v(xdut.xamp.xstage2.mid) v(xdut.xdriver.base1) v(xdut.xdriver.base2) v(xdut.xdriver.col) v(xdut.xdriver.emit1) v(xdut.xdriver.mid) v(xdut.xtripler.x)
tran 10p 2n
let fin = v(param_fin)[0]
let vsupply = v(param_vdd)[0]
let emitter_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
meas tran iq_driver_quiescent avg emitter_driver from=1n to=2n
let emitter_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
meas tran iq_amp1_quiescent avg emitter_amp1 from=1n to=2n
let emitter_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
meas tran iq_amp2_quiescent avg emitter_amp2 from=1n to=2n
let base_driver = 1e6*@q.xdut.xdriver.xq2.qnpn13g2[ib]
meas tran ib_q2_driver_quiescent avg base_driver from=1n to=2n
let base_amp1 = 1e6*@q.xdut.xamp.xstage1.xq2.qnpn13g2[ib]
meas tran ib_q2_amp1_quiescent avg base_amp1 from=1n to=2n
let base_amp2 = 1e6*@q.xdut.xamp.xstage2.xq2.qnpn13g2[ib]
meas tran ib_q2_amp2_quiescent avg base_amp2 from=1n to=2n
meas tran cascode_driver_quiescent avg v(xdut.xdriver.base2) from=1n to=2n
meas tran cascode_amp1_quiescent avg v(xdut.xamp.xstage1.casc) from=1n to=2n
meas tran cascode_amp2_quiescent avg v(xdut.xamp.xstage2.casc) from=1n to=2n

* driven: the window starts after four thermal time constants (5.2 ns each), then 32 periods
alterparam amp = 0.601
reset
let period = 1/fin
let tstart = 22n
* the run ends in the middle of the trapezoid's flat top, because ending on an edge, where the diodes
* switch, collapsed the last time step
let tstop = tstart + 32.25*period
let tstep = period/120
let tmax = period/60
let window = tstop - 32*period
set window_start = $&window
set window_stop = $&tstop
set supply_volts = $&vsupply
save v(src) v(rfout) i(vcc) v(param_fin) v(param_vdd) @q.xdut.xdriver.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ie] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ie] @q.xdut.xdriver.xq2.qnpn13g2[ib] @q.xdut.xamp.xstage1.xq2.qnpn13g2[ib] @q.xdut.xamp.xstage2.xq2.qnpn13g2[ib] @q.xdut.xdriver.xq1.qnpn13g2[ic] @q.xdut.xdriver.xq2.qnpn13g2[ic] @q.xdut.xamp.xstage1.xq1.qnpn13g2[ic] @q.xdut.xamp.xstage1.xq2.qnpn13g2[ic] @q.xdut.xamp.xstage2.xq1.qnpn13g2[ic] @q.xdut.xamp.xstage2.xq2.qnpn13g2[ic] @r.xdut.xtripler.xlcore.rseries[i] @r.xdut.xtripler.xlcore.rshunt[i] v(xdut.xamp.xstage1.base) v(xdut.xamp.xstage1.casc) v(xdut.xamp.xstage1.coll) v(xdut.xamp.xstage1.emit) v(xdut.xamp.xstage1.mid) v(xdut.xamp.xstage2.base) v(xdut.xamp.xstage2.casc) v(xdut.xamp.xstage2.coll) v(xdut.xamp.xstage2.emit) v(xdut.xamp.xstage2.mid) v(xdut.xdriver.base1) v(xdut.xdriver.base2) v(xdut.xdriver.col) v(xdut.xdriver.emit1) v(xdut.xdriver.mid) v(xdut.xtripler.core) v(xdut.xtripler.core_gnd) v(vcc) v(iref_drv) v(iref_amp1) v(iref_amp2) v(xdut.vb_driver) v(xdut.base_driver) v(xdut.emitter_driver) v(xdut.xbias_driver.x) v(xdut.xbias_driver.mirror) v(xdut.xbias_driver.pbias) @q.xdut.xbias_driver.xq3.qnpn13g2[ic] @q.xdut.xbias_driver.xq4.qnpn13g2[ic] @q.xdut.xbias_driver.xqf.qnpn13g2[ic] @q.xdut.xbias_driver.xqa.qnpn13g2[ic] v(xdut.vb_amp1) v(xdut.base_amp1) v(xdut.emitter_amp1) v(xdut.xbias_amp1.x) v(xdut.xbias_amp1.mirror) v(xdut.xbias_amp1.pbias) @q.xdut.xbias_amp1.xq3.qnpn13g2[ic] @q.xdut.xbias_amp1.xq4.qnpn13g2[ic] @q.xdut.xbias_amp1.xqf.qnpn13g2[ic] @q.xdut.xbias_amp1.xqa.qnpn13g2[ic] v(xdut.vb_amp2) v(xdut.base_amp2) v(xdut.emitter_amp2) v(xdut.xbias_amp2.x) v(xdut.xbias_amp2.mirror) v(xdut.xbias_amp2.pbias) @q.xdut.xbias_amp2.xq3.qnpn13g2[ic] @q.xdut.xbias_amp2.xq4.qnpn13g2[ic] @q.xdut.xbias_amp2.xqf.qnpn13g2[ic] @q.xdut.xbias_amp2.xqa.qnpn13g2[ic]
tran $&tstep $&tstop $&tstart $&tmax
let emitter_driver = -1000*@q.xdut.xdriver.xq1.qnpn13g2[ie]
meas tran iq_driver_driven avg emitter_driver from=$window_start to=$window_stop
let emitter_amp1 = -1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ie]
meas tran iq_amp1_driven avg emitter_amp1 from=$window_start to=$window_stop
let emitter_amp2 = -1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ie]
meas tran iq_amp2_driven avg emitter_amp2 from=$window_start to=$window_stop
let base_driver = 1e6*@q.xdut.xdriver.xq2.qnpn13g2[ib]
meas tran ib_q2_driver_driven avg base_driver from=$window_start to=$window_stop
let base_amp1 = 1e6*@q.xdut.xamp.xstage1.xq2.qnpn13g2[ib]
meas tran ib_q2_amp1_driven avg base_amp1 from=$window_start to=$window_stop
let base_amp2 = 1e6*@q.xdut.xamp.xstage2.xq2.qnpn13g2[ib]
meas tran ib_q2_amp2_driven avg base_amp2 from=$window_start to=$window_stop
meas tran cascode_driver_driven avg v(xdut.xdriver.base2) from=$window_start to=$window_stop
meas tran cascode_amp1_driven avg v(xdut.xamp.xstage1.casc) from=$window_start to=$window_stop
meas tran cascode_amp2_driven avg v(xdut.xamp.xstage2.casc) from=$window_start to=$window_stop
let supply_ma = -1000*i(vcc)
meas tran supply_driven avg supply_ma from=$window_start to=$window_stop
let pdc = $supply_volts*supply_driven

* peak junction voltages of every hbt
let vce_driver_q1 = v(xdut.xdriver.mid) - v(xdut.xdriver.emit1)
let vcb_driver_q1 = v(xdut.xdriver.mid) - v(xdut.xdriver.base1)
meas tran vce_driver_q1_peak max vce_driver_q1 from=$window_start to=$window_stop
meas tran vcb_driver_q1_peak max vcb_driver_q1 from=$window_start to=$window_stop
let vce_driver_q2 = v(xdut.xdriver.col) - v(xdut.xdriver.mid)
let vcb_driver_q2 = v(xdut.xdriver.col) - v(xdut.xdriver.base2)
meas tran vce_driver_q2_peak max vce_driver_q2 from=$window_start to=$window_stop
meas tran vcb_driver_q2_peak max vcb_driver_q2 from=$window_start to=$window_stop
let vce_amp1_q1 = v(xdut.xamp.xstage1.mid) - v(xdut.xamp.xstage1.emit)
let vcb_amp1_q1 = v(xdut.xamp.xstage1.mid) - v(xdut.xamp.xstage1.base)
meas tran vce_amp1_q1_peak max vce_amp1_q1 from=$window_start to=$window_stop
meas tran vcb_amp1_q1_peak max vcb_amp1_q1 from=$window_start to=$window_stop
let vce_amp1_q2 = v(xdut.xamp.xstage1.coll) - v(xdut.xamp.xstage1.mid)
let vcb_amp1_q2 = v(xdut.xamp.xstage1.coll) - v(xdut.xamp.xstage1.casc)
meas tran vce_amp1_q2_peak max vce_amp1_q2 from=$window_start to=$window_stop
meas tran vcb_amp1_q2_peak max vcb_amp1_q2 from=$window_start to=$window_stop
let vce_amp2_q1 = v(xdut.xamp.xstage2.mid) - v(xdut.xamp.xstage2.emit)
let vcb_amp2_q1 = v(xdut.xamp.xstage2.mid) - v(xdut.xamp.xstage2.base)
meas tran vce_amp2_q1_peak max vce_amp2_q1 from=$window_start to=$window_stop
meas tran vcb_amp2_q1_peak max vcb_amp2_q1 from=$window_start to=$window_stop
let vce_amp2_q2 = v(xdut.xamp.xstage2.coll) - v(xdut.xamp.xstage2.mid)
let vcb_amp2_q2 = v(xdut.xamp.xstage2.coll) - v(xdut.xamp.xstage2.casc)
meas tran vce_amp2_q2_peak max vce_amp2_q2 from=$window_start to=$window_stop
meas tran vcb_amp2_q2_peak max vcb_amp2_q2 from=$window_start to=$window_stop
let vcb_peak = max(vcb_driver_q1_peak, vcb_driver_q2_peak)
let vcb_peak = max(vcb_peak, max(vcb_amp1_q1_peak, vcb_amp1_q2_peak))
let vcb_peak = max(vcb_peak, max(vcb_amp2_q1_peak, vcb_amp2_q2_peak))

* tripler diodes, across the drawn core: each is a collector-base junction with base and emitter tied,
* diode one's collector on core_gnd and diode two's on core
let diode_voltage = v(xdut.xtripler.core) - v(xdut.xtripler.core_gnd)
let diode_magnitude = abs(diode_voltage)
meas tran vce_tripler_peak max diode_magnitude from=$window_start to=$window_stop
let reverse_diode1 = -diode_voltage
meas tran vcb_reverse_diode1_peak max reverse_diode1 from=$window_start to=$window_stop
meas tran vcb_reverse_diode2_peak max diode_voltage from=$window_start to=$window_stop

* peak collector current per emitter, against 3.5 mA
* the extracted core has no device names, so each diode's current is the core's current through the
* x tree while that diode conducts, junction and wiring charge included, over its 8 emitters
let density_driver_q1 = 1000*@q.xdut.xdriver.xq1.qnpn13g2[ic]/32
let density_driver_q2 = 1000*@q.xdut.xdriver.xq2.qnpn13g2[ic]/40
let density_amp1_q1 = 1000*@q.xdut.xamp.xstage1.xq1.qnpn13g2[ic]/10
let density_amp1_q2 = 1000*@q.xdut.xamp.xstage1.xq2.qnpn13g2[ic]/10
let density_amp2_q1 = 1000*@q.xdut.xamp.xstage2.xq1.qnpn13g2[ic]/16
let density_amp2_q2 = 1000*@q.xdut.xamp.xstage2.xq2.qnpn13g2[ic]/16
let core_current = @r.xdut.xtripler.xlcore.rseries[i] + @r.xdut.xtripler.xlcore.rshunt[i]
let density_diode1 = 1000*core_current/8
let density_diode2 = -1000*core_current/8
foreach device driver_q1 driver_q2 amp1_q1 amp1_q2 amp2_q1 amp2_q2 diode1 diode2
  meas tran ic_{$device}_peak max density_$device from=$window_start to=$window_stop
end

* bias cells' own hbts, from nodes outside the drawn devices, since qb's instances are renumbered
* q3 (x, base, emitter), q4 (vcc, x, vb), qf (vcc, iref, mirror), qa (iref, mirror, 0), qb (pbias, mirror, 0)
let reference_driver = v(iref_drv)
let reference_amp1 = v(iref_amp1)
let reference_amp2 = v(iref_amp2)
foreach stage driver amp1 amp2
  let vce_q3 = v(xdut.xbias_{$stage}.x) - v(xdut.emitter_{$stage})
  let vcb_q3 = v(xdut.xbias_{$stage}.x) - v(xdut.base_{$stage})
  let vce_q4 = v(vcc) - v(xdut.vb_{$stage})
  let vcb_q4 = v(vcc) - v(xdut.xbias_{$stage}.x)
  let vce_qf = v(vcc) - v(xdut.xbias_{$stage}.mirror)
  let vcb_qf = v(vcc) - reference_{$stage}
  let vce_qa = reference_{$stage}
  let vcb_qa = reference_{$stage} - v(xdut.xbias_{$stage}.mirror)
  let vce_qb = v(xdut.xbias_{$stage}.pbias)
  let vcb_qb = v(xdut.xbias_{$stage}.pbias) - v(xdut.xbias_{$stage}.mirror)
  foreach device q3 q4 qf qa qb
    meas tran vce_bias_{$stage}_{$device}_peak max vce_{$device} from=$window_start to=$window_stop
    meas tran vcb_bias_{$stage}_{$device}_peak max vcb_{$device} from=$window_start to=$window_stop
  end
  let density_q3 = 1000*@q.xdut.xbias_{$stage}.xq3.qnpn13g2[ic]
  let density_q4 = 1000*@q.xdut.xbias_{$stage}.xq4.qnpn13g2[ic]/2
  let density_qf = 1000*@q.xdut.xbias_{$stage}.xqf.qnpn13g2[ic]
  let density_qa = 1000*@q.xdut.xbias_{$stage}.xqa.qnpn13g2[ic]
  foreach device q3 q4 qf qa
    meas tran ic_bias_{$stage}_{$device}_peak max density_{$device} from=$window_start to=$window_stop
  end
end

* figures
let value = tran1.iq_driver_quiescent
echo "iq_driver_quiescent_ma = $&value"
echo "iq_driver_driven_ma = $&iq_driver_driven"
let value = tran1.iq_amp1_quiescent
echo "iq_amp1_quiescent_ma = $&value"
echo "iq_amp1_driven_ma = $&iq_amp1_driven"
let value = tran1.iq_amp2_quiescent
echo "iq_amp2_quiescent_ma = $&value"
echo "iq_amp2_driven_ma = $&iq_amp2_driven"
let value = tran1.ib_q2_driver_quiescent
echo "ib_q2_driver_quiescent_ua = $&value"
echo "ib_q2_driver_driven_ua = $&ib_q2_driver_driven"
let value = tran1.ib_q2_amp1_quiescent
echo "ib_q2_amp1_quiescent_ua = $&value"
echo "ib_q2_amp1_driven_ua = $&ib_q2_amp1_driven"
let value = tran1.ib_q2_amp2_quiescent
echo "ib_q2_amp2_quiescent_ua = $&value"
echo "ib_q2_amp2_driven_ua = $&ib_q2_amp2_driven"
* each cascode base's move from no drive to full drive, against the divider's 30 mV
foreach stage driver amp1 amp2
  let value = 1000*abs(cascode_{$stage}_driven - tran1.cascode_{$stage}_quiescent)
  echo "q2_base_shift_{$stage}_mv = $&value"
end
echo "vce_driver_q1_peak_v = $&vce_driver_q1_peak"
echo "vcb_driver_q1_peak_v = $&vcb_driver_q1_peak"
echo "vce_driver_q2_peak_v = $&vce_driver_q2_peak"
echo "vcb_driver_q2_peak_v = $&vcb_driver_q2_peak"
echo "vce_amp1_q1_peak_v = $&vce_amp1_q1_peak"
echo "vcb_amp1_q1_peak_v = $&vcb_amp1_q1_peak"
echo "vce_amp1_q2_peak_v = $&vce_amp1_q2_peak"
echo "vcb_amp1_q2_peak_v = $&vcb_amp1_q2_peak"
echo "vce_amp2_q1_peak_v = $&vce_amp2_q1_peak"
echo "vcb_amp2_q1_peak_v = $&vcb_amp2_q1_peak"
echo "vce_amp2_q2_peak_v = $&vce_amp2_q2_peak"
echo "vcb_amp2_q2_peak_v = $&vcb_amp2_q2_peak"
echo "vcb_peak_v = $&vcb_peak"
echo "vce_tripler_peak_v = $&vce_tripler_peak"
echo "vcb_reverse_diode1_peak_v = $&vcb_reverse_diode1_peak"
echo "vcb_reverse_diode2_peak_v = $&vcb_reverse_diode2_peak"
foreach device driver_q1 driver_q2 amp1_q1 amp1_q2 amp2_q1 amp2_q2 diode1 diode2
  let value = ic_{$device}_peak
  echo "ic_{$device}_peak_ma_per_emitter = $&value"
end
foreach stage driver amp1 amp2
  foreach device q3 q4 qf qa qb
    let value = vce_bias_{$stage}_{$device}_peak
    echo "vce_bias_{$stage}_{$device}_peak_v = $&value"
    let value = vcb_bias_{$stage}_{$device}_peak
    echo "vcb_bias_{$stage}_{$device}_peak_v = $&value"
  end
  foreach device q3 q4 qf qa
    let value = ic_bias_{$stage}_{$device}_peak
    echo "ic_bias_{$stage}_{$device}_peak_ma_per_emitter = $&value"
  end
end
echo "supply_driven_ma = $&supply_driven"
echo "pdc_mw = $&pdc"
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt v(src) v(rfout)
.endc
.end
