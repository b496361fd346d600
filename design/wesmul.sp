* wesmul top level: driver, tripler and 75 GHz amplifier, each stage on its own bias cell
* every stage's q1 emitter return (ve) is tied to gnd here, where its bias cell's q3 returns too

* rbase is n times the stage's base choke: driver 32 x 500 ohm, stage 1 10 x 1k, stage 2 16 x 1k
* remit sets each stage's current and flattens it over temperature (doc/failures.md)
.param rbase_driver = 16k
.param remit_driver = 35
.param rbase_amp1 = 10k
.param remit_amp1 = 20
.param rbase_amp2 = 16k
.param remit_amp2 = 25

* bias lines run about 150 um from the bias cells beside the drawn core to the stages
.param cwire_bias = 30f

.subckt wesmul rfin rfout vcc iref_drv iref_amp1 iref_amp2 gnd
xbias_driver vcc iref_drv vb_driver gnd gnd bias_cell rbase={rbase_driver} remit={remit_driver} ; driver q1 base current
xbias_amp1 vcc iref_amp1 vb_amp1 gnd gnd bias_cell rbase={rbase_amp1} remit={remit_amp1} ; stage 1 q1 base current
xbias_amp2 vcc iref_amp2 vb_amp2 gnd gnd bias_cell rbase={rbase_amp2} remit={remit_amp2} ; stage 2 q1 base current

cwire_driver vb_driver gnd {cwire_bias} ; estimated wire load
cwire_amp1 vb_amp1 gnd {cwire_bias} ; estimated wire load
cwire_amp2 vb_amp2 gnd {cwire_bias} ; estimated wire load

xdriver rfin drive vcc vb_driver gnd gnd driver ; 25 GHz, 50 ohm out
xtripler drive third gnd tripler ; 75 GHz, 50 ohm out
xamp third rfout vcc vb_amp1 gnd vb_amp2 gnd gnd amp75 ; 50 ohm in and out
.ends wesmul
