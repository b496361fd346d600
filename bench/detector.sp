wesmul lo detector, stepped 25 GHz drive from 50 ohm into the driver and the tripler

.include ref100u.sp
.include ../design/bias_cell.sp
.include ../design/cascode_driver.sp
.include ../design/driver.sp
.include ../design/tripler_core.sp
.include ../design/tripler.sp
.include ../design/detector.sp
.include ../design/wesmul.sp

* run 1 holds the lo off for the zero reading, then steps from -12 to +8 dBm in 2 dB steps, and run 2
* steps from -10 to 0 dBm for the settling time; no run has a falling step, because the output's
* resistive pull-down would take ten times longer to settle it
.param run = 1
.param step_scale = 1
.param amp = 0.601
.param period = {1/fin}
.param t_off = {10.25*period}
.param t_level = {floor(100*step_scale + 0.5)*period}
.param t_before = {floor(48*step_scale + 0.5)*period}
.param t_after = {floor(64*step_scale + 0.5)*period}
.param a_m12 = {amp*pow(10, -12/20)}
.param a_m10 = {amp*pow(10, -10/20)}
.param a_m8 = {amp*pow(10, -8/20)}
.param a_m6 = {amp*pow(10, -6/20)}
.param a_m4 = {amp*pow(10, -4/20)}
.param a_m2 = {amp*pow(10, -2/20)}
.param a_0 = {amp}
.param a_p2 = {amp*pow(10, 2/20)}
.param a_p4 = {amp*pow(10, 4/20)}
.param a_p6 = {amp*pow(10, 6/20)}
.param a_p8 = {amp*pow(10, 8/20)}
.csparam fin = {fin}
.csparam period = {period}
.csparam t_off = {t_off}
.csparam t_level = {t_level}
.csparam t_before = {t_before}
.csparam t_after = {t_after}

* envelopes in b-sources, each step ramped over one period, because a pwl source's breakpoints
* collapsed the time step at the step edges
.if (run == 1)
benv env 0 v = pwl(time, 0, 0, {t_off}, 0, {t_off + period}, {a_m12},
+ {t_off + t_level}, {a_m12}, {t_off + t_level + period}, {a_m10},
+ {t_off + 2*t_level}, {a_m10}, {t_off + 2*t_level + period}, {a_m8},
+ {t_off + 3*t_level}, {a_m8}, {t_off + 3*t_level + period}, {a_m6},
+ {t_off + 4*t_level}, {a_m6}, {t_off + 4*t_level + period}, {a_m4},
+ {t_off + 5*t_level}, {a_m4}, {t_off + 5*t_level + period}, {a_m2},
+ {t_off + 6*t_level}, {a_m2}, {t_off + 6*t_level + period}, {a_0},
+ {t_off + 7*t_level}, {a_0}, {t_off + 7*t_level + period}, {a_p2},
+ {t_off + 8*t_level}, {a_p2}, {t_off + 8*t_level + period}, {a_p4},
+ {t_off + 9*t_level}, {a_p4}, {t_off + 9*t_level + period}, {a_p6},
+ {t_off + 10*t_level}, {a_p6}, {t_off + 10*t_level + period}, {a_p8},
+ {t_off + 12*t_level}, {a_p8})
.else
benv env 0 v = pwl(time, 0, 0, {t_off}, 0, {t_off + period}, {a_m10},
+ {t_off + t_before}, {a_m10}, {t_off + t_before + period}, {a_0},
+ {t_off + 2*t_before + t_after}, {a_0})
.endif

* chain.sp's trapezoid, edges of 1/(3 fin), under the envelope
bsrc src 0 v = v(env)*max(-1, min(1, 1.5*(4*abs(time*{fin} - 0.25 - floor(time*{fin} + 0.25)) - 1)))
rsrc src rfin 50

* driver on its bias cell, into the tripler and 50 ohm
* the tripler's port stands in for amp75's first stage, which moved no reading by more than 0.02 dB at
* tt and took a third of the run's time
vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xbias_driver vcc iref_drv vb_driver base_driver emitter_driver 0 0 bias_cell
xtrim_driver vb_driver base_driver emitter_driver 0 0 bias_trim_driver
cwire_driver vb_driver 0 {cwire_bias}
xdriver rfin drive vcc vb_driver 0 0 driver
xtripler drive third 0 tripler
rload third 0 50

* detector on its own supply, with its reference, and the adc input on each output
vcc_det vcc_det 0 {vdd}
xref_det vcc_det iref_det ref100u
xdet rfin vdet vdet_ref vcc_det iref_det 0 detector
radc_det vdet 0 100k
cadc_det vdet 0 2p
radc_ref vdet_ref 0 100k
cadc_ref vdet_ref 0 2p

.control
set num_threads=1
set levels = ( m12 m10 m8 m6 m4 m2 0 p2 p4 p6 p8 )

* lo off, then the levels, each read over its last 8 periods
* a largest step of period/40 moved no reading by more than 0.02 dB against period/60, and the
* default reltol none by more than 0.02 dB against 1e-4
let tstep = period/120
let tmax = period/40
let tstop = t_off + 11*t_level
save v(src) v(env) v(vdet) v(vdet_ref) i(vcc_det)
tran $&tstep $&tstop 0 $&tmax
let reading = 1000*(v(vdet) - v(vdet_ref))
let supply_ma = -1000*i(vcc_det)
let omega = 2*pi*fin*time
let in_phase = v(src)*cos(omega)
let quadrature = v(src)*sin(omega)
let window = 8*period

let stop = t_off
let start = stop - window
set window_start = $&start
set window_stop = $&stop
meas tran det_zero avg reading from=$window_start to=$window_stop
meas tran idd_zero avg supply_ma from=$window_start to=$window_stop
echo "det_zero_mv = $&det_zero"
let idd_largest = idd_zero

let index = 0
let step_least = 1e9
foreach level $levels
  let index = index + 1
  let stop = t_off + index*t_level
  let start = stop - window
  set window_start = $&start
  set window_stop = $&stop
  meas tran read_{$level} avg reading from=$window_start to=$window_stop
  meas tran idd_{$level} avg supply_ma from=$window_start to=$window_stop
  meas tran cos_{$level} integ in_phase from=$window_start to=$window_stop
  meas tran sin_{$level} integ quadrature from=$window_start to=$window_stop

  * available power from the open-circuit amplitude at fin
  let open_circuit = 2*sqrt(cos_{$level}^2 + sin_{$level}^2)/window
  let pin = 10*log10(open_circuit^2/(8*50)/1e-3)
  let value = read_{$level}
  echo "det_read_{$level}_mv = $&value"
  echo "det_pin_{$level}_dbm = $&pin"
  * the least step of the range, -10 to +6 dbm; the curve's outer steps only widen the read-back
  if index > 2 and index < 11
    let rise = read_{$level} - previous
    if rise < step_least
      let step_least = rise
    end
  end
  let previous = read_{$level}
  let idd = idd_{$level}
  if idd > idd_largest
    let idd_largest = idd
  end
end
echo "det_step_mv = $&step_least"
set idd_run1 = $&idd_largest

* -10 to 0 dBm, settled where the reading last leaves 10 % of the change around its final value
alterparam run = 2
reset
let tstep = period/120
let tmax = period/40
let tstop = t_off + t_before + t_after
save v(env) v(vdet) v(vdet_ref) i(vcc_det)
tran $&tstep $&tstop 0 $&tmax
let reading = 1000*(v(vdet) - v(vdet_ref))
let supply_ma = -1000*i(vcc_det)
let window = 8*period
let step_time = t_off + t_before
let stop = step_time
let start = stop - window
set window_start = $&start
set window_stop = $&stop
meas tran before avg reading from=$window_start to=$window_stop
let stop = t_off + t_before + t_after
let start = stop - window
set window_start = $&start
set window_stop = $&stop
meas tran after avg reading from=$window_start to=$window_stop
meas tran idd_after avg supply_ma from=$window_start to=$window_stop
let idd_largest = $idd_run1
if idd_after > idd_largest
  let idd_largest = idd_after
end
let band = 0.1*abs(after - before)
let error = abs(reading - after)
set step_start = $&step_time
meas tran leaves when error=$&band cross=last from=$step_start
let settle = 1e9*(leaves - step_time)
echo "det_settle_ns = $&settle"
echo "det_idd_ma = $&idd_largest"

set wr_singlescale
set wr_vecnames
wrdata detector_wave.txt v(vdet) v(vdet_ref) v(env)
.endc
.end
