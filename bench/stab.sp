wesmul amplifier stability between 50 ohm ports, the driver with and without the detect path

.include ref100u.sp
.include ../design/bias_cell.sp
.include ../design/cascode_driver.sp
.include ../design/cascode_amp1.sp
.include ../design/cascode_amp2.sp
.include ../design/driver.sp
.include ../design/amp75.sp
.include ../design/detector.sp
.include ../design/wesmul.sp

* 1 driver with the detect path on its input, 2 amp75, 3 amp75 up to the interstage, 4 amp75 from
* the interstage, 5 driver without the path
.param dut = 1

vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xbias_driver vcc iref_drv vb_driver base_driver emitter_driver 0 0 bias_cell
xtrim_driver vb_driver base_driver emitter_driver 0 0 bias_trim_driver
xbias_amp1 vcc iref_amp1 vb_amp1 base_amp1 emitter_amp1 0 0 bias_cell
xtrim_amp1 vb_amp1 base_amp1 emitter_amp1 0 0 bias_trim_amp1
xbias_amp2 vcc iref_amp2 vb_amp2 base_amp2 emitter_amp2 0 0 bias_cell
xtrim_amp2 vb_amp2 base_amp2 emitter_amp2 0 0 bias_trim_amp2
cwire_driver vb_driver 0 {cwire_bias}
cwire_amp1 vb_amp1 0 {cwire_bias}
cwire_amp2 vb_amp2 0 {cwire_bias}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

.if (dut == 1)
xdriver port1 port2 vcc vb_driver 0 0 driver
xref_det vcc iref_det ref100u
xdetector port1 vdet vdet_ref vcc iref_det 0 detector
* the transceiver's adc input on each detector output
radc_det vdet 0 100k
cadc_det vdet 0 2p
radc_ref vdet_ref 0 100k
cadc_ref vdet_ref 0 2p
.elseif (dut == 2)
xamp port1 port2 vcc vb_amp1 0 vb_amp2 0 0 amp75
.elseif (dut == 3)
xstage1 port1 port2 vcc vb_amp1 0 0 amp75_stage1
.elseif (dut == 4)
xstage2 port1 port2 vcc vb_amp2 0 0 amp75_stage2
.else
xdriver port1 port2 vcc vb_driver 0 0 driver
.endif

.control
set num_threads=1
let Rbase = 50
foreach part 1 2 3 4 5
  alterparam dut = $part
  reset
  sp lin 150 1e9 150e9
  let Rbase = 50
  if $part = 1
    wrs2p driver.s2p
  end
  if $part = 2
    wrs2p amp75.s2p
  end
  if $part = 3
    wrs2p amp75_stage1.s2p
  end
  if $part = 4
    wrs2p amp75_stage2.s2p
  end
  if $part = 5
    wrs2p driver_alone.s2p
  end
end
.endc
.end
