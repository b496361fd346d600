* wesmul top level: driver, tripler and 75 GHz amplifier, each stage on its own bias cell, and
* the lo power detector on rfin
* every stage's q1 emitter return (ve) is tied to gnd here, where its bias cell's q3 returns too

* q3's two resistors of each stage, outside the drawn bias cell
* the base resistor is n times the stage's base choke (driver 32 x 500 ohm, stages 1 and 2 10 and
* 16 x 1k), the emitter resistor sets the stage current and flattens it over temperature
.subckt bias_trim_driver vb base emitter ve gnd
xrbase vb base gnd rppd w=0.5u l=30.8u ; 16k
xremit emitter ve gnd rppd w=9.43u l=1u ; 35 ohm, wide so it keeps the 0.5 um minimum length
.ends bias_trim_driver

.subckt bias_trim_amp1 vb base emitter ve gnd
xrbase vb base gnd rppd w=0.5u l=19.2u ; 10k
xremit emitter ve gnd rppd w=16.5u l=1u ; 20 ohm
.ends bias_trim_amp1

.subckt bias_trim_amp2 vb base emitter ve gnd
xrbase vb base gnd rppd w=0.5u l=30.8u ; 16k
xremit emitter ve gnd rppd w=13.2u l=1u ; 25 ohm
.ends bias_trim_amp2

* bias lines run about 150 um from the bias cells beside the drawn core to the stages
.param cwire_bias = 30f

.subckt wesmul rfin rfout vcc iref_drv iref_amp1 iref_amp2 iref_det vdet vdet_ref gnd
xbias_driver vcc iref_drv vb_driver base_driver emitter_driver gnd gnd bias_cell ; driver q1 base current
xtrim_driver vb_driver base_driver emitter_driver gnd gnd bias_trim_driver ; driver's q3 resistors
xbias_amp1 vcc iref_amp1 vb_amp1 base_amp1 emitter_amp1 gnd gnd bias_cell ; stage 1 q1 base current
xtrim_amp1 vb_amp1 base_amp1 emitter_amp1 gnd gnd bias_trim_amp1 ; stage 1's q3 resistors
xbias_amp2 vcc iref_amp2 vb_amp2 base_amp2 emitter_amp2 gnd gnd bias_cell ; stage 2 q1 base current
xtrim_amp2 vb_amp2 base_amp2 emitter_amp2 gnd gnd bias_trim_amp2 ; stage 2's q3 resistors

cwire_driver vb_driver gnd {cwire_bias} ; estimated wire load
cwire_amp1 vb_amp1 gnd {cwire_bias} ; estimated wire load
cwire_amp2 vb_amp2 gnd {cwire_bias} ; estimated wire load

xdriver rfin drive vcc vb_driver gnd gnd driver ; 25 GHz, 50 ohm out
xtripler drive third gnd tripler ; 75 GHz, 50 ohm out
xamp third rfout vcc vb_amp1 gnd vb_amp2 gnd gnd amp75 ; 50 ohm in and out
xdetector rfin vdet vdet_ref vcc iref_det gnd detector ; lo level, light tap on rfin
.ends wesmul
