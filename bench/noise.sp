wesmul noise of the driver and amp75 at their operating points

* a template: wesmul/phase_noise.py fills in the placeholders and runs the result in its own folder
.include @NETLIST@
.include @ROOT@/bench/ref100u.sp
.include @ROOT@/design/driver.sp
.include @ROOT@/design/amp75.sp
.include @ROOT@/design/tripler.sp
.include @ROOT@/design/detector.sp
.include @ROOT@/design/wesmul.sp

* the header last, because the last .param wins and driver.sp and amp75.sp set lbase_scale too
.include @HEADER@

vcc vcc 0 {vdd}

* driver from 50 ohm, with the detect path on its input, into the tripler and its 50 ohm load
* the loads are noiseless so that each block's density holds its own noise and its source's alone
vsource_driver source_driver 0 dc 0 ac 1
rsource_driver source_driver rfin_driver 50
xref_driver vcc iref_drv ref100u
xbias_driver vcc iref_drv vb_driver base_driver emitter_driver 0 0 bias_cell
xtrim_driver vb_driver base_driver emitter_driver 0 0 bias_trim_driver
cwire_driver vb_driver 0 {cwire_bias}
xdriver rfin_driver drive vcc vb_driver 0 0 driver
* the detect path's tap is part of the driver's input match
xref_det vcc iref_det ref100u
xdetector rfin_driver vdet vdet_ref vcc iref_det 0 detector
radc_det vdet 0 100k noisy=0
cadc_det vdet 0 2p
radc_ref vdet_ref 0 100k noisy=0
cadc_ref vdet_ref 0 2p
vprobe_driver drive tripler_in dc 0
xtripler tripler_in third 0 tripler
rload_driver third 0 50 noisy=0

* amp75 from 50 ohm into 50 ohm
vsource_amp source_amp 0 dc 0 ac 1
rsource_amp source_amp rfin_amp 50
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xbias_amp1 vcc iref_amp1 vb_amp1 base_amp1 emitter_amp1 0 0 bias_cell
xtrim_amp1 vb_amp1 base_amp1 emitter_amp1 0 0 bias_trim_amp1
xbias_amp2 vcc iref_amp2 vb_amp2 base_amp2 emitter_amp2 0 0 bias_cell
xtrim_amp2 vb_amp2 base_amp2 emitter_amp2 0 0 bias_trim_amp2
cwire_amp1 vb_amp1 0 {cwire_bias}
cwire_amp2 vb_amp2 0 {cwire_bias}
xamp rfin_amp rfout vcc vb_amp1 0 vb_amp2 0 0 amp75
vprobe_amp rfout load_amp dc 0
rload_amp load_amp 0 50 noisy=0

.control
* sparse on purpose: ngspice's klu solver gives no noise output
option sparse
set wr_singlescale
set wr_vecnames

* quiescent stage currents, from both branches of each emitter inductor, which a resistor gives
* in an operating point but not after an .ac
op
let iq_driver_a = @r.xdriver.xlemit.rseries[i] + @r.xdriver.xlemit.rshunt[i]
let iq_amp1_a = @r.xamp.xstage1.xle.rseries[i] + @r.xamp.xstage1.xle.rshunt[i]
let iq_amp2_a = @r.xamp.xstage2.xle.rseries[i] + @r.xamp.xstage2.xle.rshunt[i]
print iq_driver_a iq_amp1_a iq_amp2_a
destroy all

* conductance of each block's load at its carrier (fin and 3 fin)
ac lin 3 @DRIVER_CARRIER@ @AMP_CARRIER@
let driver_carrier_hz = real(frequency[0])
let amp75_carrier_hz = real(frequency[2])
let conductance = real(i(vprobe_driver)/v(drive))
let driver_load_s = conductance[0]
let conductance = real(i(vprobe_amp)/v(rfout))
let amp75_load_s = conductance[2]
print driver_carrier_hz amp75_carrier_hz driver_load_s amp75_load_s
destroy all

* output noise around each carrier, 100 kHz steps
noise v(drive) vsource_driver lin @POINTS@ @DRIVER_START@ @DRIVER_STOP@
setplot previous
wrdata noise_driver.txt onoise_spectrum
destroy all
noise v(rfout) vsource_amp lin @POINTS@ @AMP_START@ @AMP_STOP@
setplot previous
wrdata noise_amp75.txt onoise_spectrum
destroy all
.endc
.end
