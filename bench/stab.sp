wesmul amplifier stability, each amplifier alone between 50 ohm ports

.include ref100u.sp
.include ../design/bias_cell.sp
.include ../design/cascode_driver.sp
.include ../design/cascode_amp1.sp
.include ../design/cascode_amp2.sp
.include ../design/driver.sp
.include ../design/amp75.sp
.include ../design/wesmul.sp

* 1 driver, 2 amp75, 3 amp75 up to the interstage, 4 amp75 from the interstage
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
.elseif (dut == 2)
xamp port1 port2 vcc vb_amp1 0 vb_amp2 0 0 amp75
.elseif (dut == 3)
xstage1 port1 port2 vcc vb_amp1 0 0 amp75_stage1
.else
xstage2 port1 port2 vcc vb_amp2 0 0 amp75_stage2
.endif

.control
set num_threads=1
let Rbase = 50
foreach part 1 2 3 4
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
end
.endc
.end
