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
.include ../design/detector.sp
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

* q4 also feeds its cell's standing load (rppd w=0.5u l=9u from vb to ve, and ve is gnd), which a
* bench cannot name inside the drawn cell, so a copy across the same voltage carries that share
ecopy_driver copy_driver 0 xdut.vb_driver 0 1
xcopy_driver copy_driver 0 0 rppd w=0.5u l=9u
ecopy_amp1 copy_amp1 0 xdut.vb_amp1 0 1
xcopy_amp1 copy_amp1 0 0 rppd w=0.5u l=9u
ecopy_amp2 copy_amp2 0 xdut.vb_amp2 0 1
xcopy_amp2 copy_amp2 0 0 rppd w=0.5u l=9u

* a card, because the reset before each run drops options set in .control; at the default reltol the
* saturating driver cascode's junction current read low, rej_f1 moved 1.2 dB and the step collapsed
* at the window's end at ff_cold, and gear stalled in the first period there
.options reltol=1e-4

.control
set num_threads=1

* each stage's block, and the names that its netlist gives the nets and parts around the cascode core
set blocks = ( xdut.xdriver xdut.xamp.xstage1 xdut.xamp.xstage2 )
set base_nets = ( base1 base base )
set emitter_nets = ( emit1 emit emit )
set cascode_nets = ( base2 casc casc )
set collector_nets = ( col coll coll )
set emitter_inductors = ( xlemit xle xle )
set lower_resistors = ( xrbottom xrbot xrbot )
set collector_feeds = ( xlcol xlc xlc )
set coupling_caps = ( xcout xcs xcout )
set q1_emitters = ( 32 10 16 )
set q2_emitters = ( 40 10 16 )

* quiescent: the same circuit with the source at 0 V
alterparam amp = 0
reset
save v(param_fin) v(param_vdd)
let index = 0
foreach stage driver amp1 amp2
  let index = index + 1
  set block = $blocks[$&index]
  set cascode = $cascode_nets[$&index]
  set degeneration = $emitter_inductors[$&index]
  set lower = $lower_resistors[$&index]
  save v({$block}.{$cascode}) @r.{$block}.{$degeneration}.rseries[i] @r.{$block}.{$degeneration}.rshunt[i]
  save @n.{$block}.xrtop.nr1[ibody] @n.{$block}.{$lower}.nr1[ibody] @r.{$block}.rreturn[i]
end
save v(vdet) v(vdet_ref)
tran 10p 2n
let fin = v(param_fin)[0]
let vsupply = v(param_vdd)[0]

* stage current from both branches of the emitter inductor, and q2's base current as what enters the
* core at casc and cret: the divider's top current less its bottom one, less the bypass return's
let index = 0
foreach stage driver amp1 amp2
  let index = index + 1
  set block = $blocks[$&index]
  set cascode = $cascode_nets[$&index]
  set degeneration = $emitter_inductors[$&index]
  set lower = $lower_resistors[$&index]
  let emitter_ma = 1000*(@r.{$block}.{$degeneration}.rseries[i] + @r.{$block}.{$degeneration}.rshunt[i])
  meas tran iq_{$stage}_quiescent avg emitter_ma from=1n to=2n
  let base_ua = 1e6*(@n.{$block}.{$lower}.nr1[ibody] - @n.{$block}.xrtop.nr1[ibody] - @r.{$block}.rreturn[i])
  meas tran ib_q2_{$stage}_quiescent avg base_ua from=1n to=2n
  meas tran cascode_{$stage}_quiescent avg v({$block}.{$cascode}) from=1n to=2n
end

* detector's zero reading, the lo off
let det_mv = 1000*(v(vdet) - v(vdet_ref))
meas tran det_zero avg det_mv from=1n to=2n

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
let quarter_stop = window + 8*period
let quarter_start = tstop - 8*period
set quarter_stop = $&quarter_stop
set quarter_start = $&quarter_start
set supply_volts = $&vsupply

* probes, every one outside the drawn cells
save v(src) v(rfout) i(vcc) v(vcc) v(xdut.xtripler.core) v(xdut.xtripler.core_gnd) v(vdet) v(vdet_ref)
save @r.xdut.xtripler.xlcore.rseries[i] @r.xdut.xtripler.xlcore.rshunt[i]
let index = 0
foreach stage driver amp1 amp2
  let index = index + 1
  set block = $blocks[$&index]
  set base = $base_nets[$&index]
  set emitter = $emitter_nets[$&index]
  set cascode = $cascode_nets[$&index]
  set collector = $collector_nets[$&index]
  set degeneration = $emitter_inductors[$&index]
  set lower = $lower_resistors[$&index]
  set feed = $collector_feeds[$&index]
  set coupling = $coupling_caps[$&index]
  save v({$block}.{$base}) v({$block}.{$emitter}) v({$block}.mid) v({$block}.{$cascode}) v({$block}.{$collector})
  save @r.{$block}.{$degeneration}.rseries[i] @r.{$block}.{$degeneration}.rshunt[i]
  save @n.{$block}.xrtop.nr1[ibody] @n.{$block}.{$lower}.nr1[ibody] @r.{$block}.rreturn[i]
  save @r.{$block}.{$feed}.rseries[i] @r.{$block}.{$feed}.rshunt[i] @r.{$block}.{$coupling}.r1[i]
  save v(iref_{$stage}) v(xdut.vb_{$stage}) v(xdut.base_{$stage}) v(xdut.emitter_{$stage})
  save v(xdut.xbias_{$stage}.x) v(xdut.xbias_{$stage}.mirror) v(xdut.xbias_{$stage}.pbias)
  save @n.xdut.xtrim_{$stage}.xrbase.nr1[ibody] @n.xdut.xtrim_{$stage}.xremit.nr1[ibody] @n.{$block}.xrchoke.nr1[ibody]
  save @c.xdut.cwire_{$stage}[i] @n.xcopy_{$stage}.nr1[ibody] @b.xref_{$stage}.bref[i] @c.xref_{$stage}.cout[i]
end
tran $&tstep $&tstop $&tstart $&tmax

let index = 0
let vcb_peak = 0
foreach stage driver amp1 amp2
  let index = index + 1
  set block = $blocks[$&index]
  set base = $base_nets[$&index]
  set emitter = $emitter_nets[$&index]
  set cascode = $cascode_nets[$&index]
  set collector = $collector_nets[$&index]
  set degeneration = $emitter_inductors[$&index]
  set lower = $lower_resistors[$&index]
  set feed = $collector_feeds[$&index]
  set coupling = $coupling_caps[$&index]

  * stage current, q2's base current and the cascode base, as at rest
  * the bypass return stays in q2's base current, because the cascode base still drifts over the
  * window and the bypass carried up to 4 uA on average there at tt
  let emitter_ma = 1000*(@r.{$block}.{$degeneration}.rseries[i] + @r.{$block}.{$degeneration}.rshunt[i])
  meas tran iq_{$stage}_driven avg emitter_ma from=$window_start to=$window_stop
  let base_current = @n.{$block}.{$lower}.nr1[ibody] - @n.{$block}.xrtop.nr1[ibody] - @r.{$block}.rreturn[i]
  let base_ua = 1e6*base_current
  meas tran ib_q2_{$stage}_driven avg base_ua from=$window_start to=$window_stop
  meas tran cascode_{$stage}_driven avg v({$block}.{$cascode}) from=$window_start to=$window_stop

  * peak junction voltages
  let vce_q1 = v({$block}.mid) - v({$block}.{$emitter})
  let vcb_q1 = v({$block}.mid) - v({$block}.{$base})
  let vce_q2 = v({$block}.{$collector}) - v({$block}.mid)
  let vcb_q2 = v({$block}.{$collector}) - v({$block}.{$cascode})
  foreach device q1 q2
    meas tran vce_{$stage}_{$device}_peak max vce_{$device} from=$window_start to=$window_stop
    meas tran vcb_{$stage}_{$device}_peak max vcb_{$device} from=$window_start to=$window_stop
  end
  let vcb_peak = max(vcb_peak, max(vcb_{$stage}_q1_peak, vcb_{$stage}_q2_peak))

  * peak collector current per emitter, against 3.5 mA
  * q2's collector takes the feed's current less the coupling capacitor's, and q1's collector is q2's
  * emitter, which adds q2's base current; both are terminal currents, junction charge included
  let collector_current = @r.{$block}.{$feed}.rseries[i] + @r.{$block}.{$feed}.rshunt[i] - @r.{$block}.{$coupling}.r1[i]
  let density_q1 = 1000*(collector_current + base_current)/$q1_emitters[$&index]
  let density_q2 = 1000*collector_current/$q2_emitters[$&index]
  foreach device q1 q2
    meas tran ic_{$stage}_{$device}_peak max density_{$device} from=$window_start to=$window_stop
  end

  * bias cell's own hbts: q3 (x, base, emitter), q4 (vcc, x, vb), qf (vcc, iref, mirror),
  * qa (iref, mirror, 0) and qb (pbias, mirror, 0)
  let reference = v(iref_{$stage})
  let vce_q3 = v(xdut.xbias_{$stage}.x) - v(xdut.emitter_{$stage})
  let vcb_q3 = v(xdut.xbias_{$stage}.x) - v(xdut.base_{$stage})
  let vce_q4 = v(vcc) - v(xdut.vb_{$stage})
  let vcb_q4 = v(vcc) - v(xdut.xbias_{$stage}.x)
  let vce_qf = v(vcc) - v(xdut.xbias_{$stage}.mirror)
  let vcb_qf = v(vcc) - reference
  let vce_qa = reference
  let vcb_qa = reference - v(xdut.xbias_{$stage}.mirror)
  let vce_qb = v(xdut.xbias_{$stage}.pbias)
  let vcb_qb = v(xdut.xbias_{$stage}.pbias) - v(xdut.xbias_{$stage}.mirror)
  foreach device q3 q4 qf qa qb
    meas tran vce_bias_{$stage}_{$device}_peak max vce_{$device} from=$window_start to=$window_stop
    meas tran vcb_bias_{$stage}_{$device}_peak max vcb_{$device} from=$window_start to=$window_stop
  end

  * bias cell's currents, from the elements around it
  * q4's is its emitter's, every load of vb with the standing load's copy, and qa's carries qf's base
  * current too, each under 0.1 % high; qf's collector is on vcc and its emitter on an inner net, so
  * no current outside the cell is its own, and it has no figure
  let base_resistor = @n.xdut.xtrim_{$stage}.xrbase.nr1[ibody]
  let density_q3 = 1000*(base_resistor - @n.xdut.xtrim_{$stage}.xremit.nr1[ibody])
  let density_q4 = 500*(@c.xdut.cwire_{$stage}[i] - base_resistor - @n.{$block}.xrchoke.nr1[ibody] - @n.xcopy_{$stage}.nr1[ibody])
  let density_qa = 1000*(@b.xref_{$stage}.bref[i] - @c.xref_{$stage}.cout[i])
  foreach device q3 q4 qa
    meas tran ic_bias_{$stage}_{$device}_peak max density_{$device} from=$window_start to=$window_stop
  end
end

let supply_ma = -1000*i(vcc)
meas tran supply_driven avg supply_ma from=$window_start to=$window_stop
let pdc = $supply_volts*supply_driven

* detector's reading at 0 dbm, and its drift from the window's first quarter to its last
let det_mv = 1000*(v(vdet) - v(vdet_ref))
meas tran det_read avg det_mv from=$window_start to=$window_stop
meas tran det_read_first avg det_mv from=$window_start to=$quarter_stop
meas tran det_read_last avg det_mv from=$quarter_start to=$window_stop
let det_drift = det_read_last - det_read_first

* tripler diodes, across the drawn core: each is a collector-base junction with base and emitter tied,
* diode one's collector on core_gnd and diode two's on core
let diode_voltage = v(xdut.xtripler.core) - v(xdut.xtripler.core_gnd)
let diode_magnitude = abs(diode_voltage)
meas tran vce_tripler_peak max diode_magnitude from=$window_start to=$window_stop
let reverse_diode1 = -diode_voltage
meas tran vcb_reverse_diode1_peak max reverse_diode1 from=$window_start to=$window_stop
meas tran vcb_reverse_diode2_peak max diode_voltage from=$window_start to=$window_stop

* each diode's current is the core's current through the x tree while that diode conducts, junction
* and wiring charge included, over its 8 emitters
let core_current = @r.xdut.xtripler.xlcore.rseries[i] + @r.xdut.xtripler.xlcore.rshunt[i]
let density_diode1 = 1000*core_current/8
let density_diode2 = -1000*core_current/8
foreach device diode1 diode2
  meas tran ic_{$device}_peak max density_{$device} from=$window_start to=$window_stop
end

* figures
foreach stage driver amp1 amp2
  let value = tran1.iq_{$stage}_quiescent
  echo "iq_{$stage}_quiescent_ma = $&value"
  let value = iq_{$stage}_driven
  echo "iq_{$stage}_driven_ma = $&value"
  let value = tran1.ib_q2_{$stage}_quiescent
  echo "ib_q2_{$stage}_quiescent_ua = $&value"
  let value = ib_q2_{$stage}_driven
  echo "ib_q2_{$stage}_driven_ua = $&value"
end

* each cascode base's move from no drive to full drive, against the divider's 30 mV
foreach stage driver amp1 amp2
  let value = 1000*abs(cascode_{$stage}_driven - tran1.cascode_{$stage}_quiescent)
  echo "q2_base_shift_{$stage}_mv = $&value"
end

foreach stage driver amp1 amp2
  foreach device q1 q2
    let value = vce_{$stage}_{$device}_peak
    echo "vce_{$stage}_{$device}_peak_v = $&value"
    let value = vcb_{$stage}_{$device}_peak
    echo "vcb_{$stage}_{$device}_peak_v = $&value"
  end
end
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
  foreach device q3 q4 qa
    let value = ic_bias_{$stage}_{$device}_peak
    echo "ic_bias_{$stage}_{$device}_peak_ma_per_emitter = $&value"
  end
end
echo "supply_driven_ma = $&supply_driven"
echo "pdc_mw = $&pdc"
let value = tran1.det_zero
echo "det_zero_mv = $&value"
echo "det_read_mv = $&det_read"
echo "det_read_drift_mv = $&det_drift"
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt v(src) v(rfout)
.endc
.end
