wesmul bias-loop phase margins, Tian probe at each q3 base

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

* the chain as in wesmul, with each bias loop opened between q3's base resistor and the cell's pin base
rsrc rfin 0 50
rload rfout 0 50
vcc vcc 0 {vdd}

xref_driver vcc iref_drv ref100u
xbias_driver vcc iref_drv vb_driver base_driver emitter_driver 0 0 bias_cell
xtrim_driver vb_driver feed_driver emitter_driver 0 0 bias_trim_driver
vprobe_driver base_driver feed_driver dc 0 ac 0
iprobe_driver 0 feed_driver dc 0 ac 0

xref_amp1 vcc iref_amp1 ref100u
xbias_amp1 vcc iref_amp1 vb_amp1 base_amp1 emitter_amp1 0 0 bias_cell
xtrim_amp1 vb_amp1 feed_amp1 emitter_amp1 0 0 bias_trim_amp1
vprobe_amp1 base_amp1 feed_amp1 dc 0 ac 0
iprobe_amp1 0 feed_amp1 dc 0 ac 0

xref_amp2 vcc iref_amp2 ref100u
xbias_amp2 vcc iref_amp2 vb_amp2 base_amp2 emitter_amp2 0 0 bias_cell
xtrim_amp2 vb_amp2 feed_amp2 emitter_amp2 0 0 bias_trim_amp2
vprobe_amp2 base_amp2 feed_amp2 dc 0 ac 0
iprobe_amp2 0 feed_amp2 dc 0 ac 0

* estimated bias-line loads, as in wesmul
cwire_driver vb_driver 0 {cwire_bias}
cwire_amp1 vb_amp1 0 {cwire_bias}
cwire_amp2 vb_amp2 0 {cwire_bias}

xdriver rfin drive vcc vb_driver 0 0 driver
xtripler drive third 0 tripler
xamp third rfout vcc vb_amp1 0 vb_amp2 0 0 amp75

.control
set num_threads=1
let least = 360
foreach loop driver amp1 amp2
  * voltage injection
  alter vprobe_$loop ac = 1
  alter iprobe_$loop ac = 0
  ac dec 40 1e6 200e9
  let tv = -v(feed_$loop)/v(base_$loop)
  set injection = $curplot

  * current injection
  alter vprobe_$loop ac = 0
  alter iprobe_$loop ac = 1
  ac dec 40 1e6 200e9
  let forward = -i(vprobe_$loop)
  let ti = (1 - forward)/forward

  * return ratio from both injections (Tian)
  let tv = {$injection}.tv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  wrdata loop_{$loop}.txt loopgain
  meas ac ugf_$loop when gain_db=0 fall=1
  meas ac phase_$loop find phase_deg at=ugf_$loop
  let margin = 180 + phase_$loop
  let dc_gain = gain_db[0]
  let dc_phase = phase_deg[0]
  let ugf_mhz = ugf_$loop/1e6
  echo "pm_{$loop}_deg = $&margin"
  echo "ugf_{$loop}_mhz = $&ugf_mhz"
  echo "dc_gain_{$loop}_db = $&dc_gain"
  echo "dc_phase_{$loop}_deg = $&dc_phase"
  if margin < least
    let least = margin
  end
  alter iprobe_$loop ac = 0
end
echo "pm_deg = $&least"
.endc
.end
