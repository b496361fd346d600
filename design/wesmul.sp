* wesmul top level: driver, tripler and 75 GHz amplifier, each stage on its own bias cell
* every stage's q1 emitter return (ve) is tied to gnd here, where its bias cell's q3 returns too

.param rbase_driver = 16k
.param remit_driver = 35
.param rbase_amp1 = 10k
.param remit_amp1 = 20
.param rbase_amp2 = 16k
.param remit_amp2 = 25

.subckt wesmul rfin rfout vcc iref_drv iref_amp1 iref_amp2 gnd
xbias_driver vcc iref_drv vb_driver gnd gnd bias_cell rbase={rbase_driver} remit={remit_driver} ; driver q1 base current
xbias_amp1 vcc iref_amp1 vb_amp1 gnd gnd bias_cell rbase={rbase_amp1} remit={remit_amp1} ; stage 1 q1 base current
xbias_amp2 vcc iref_amp2 vb_amp2 gnd gnd bias_cell rbase={rbase_amp2} remit={remit_amp2} ; stage 2 q1 base current

xdriver rfin drive vcc vb_driver gnd gnd driver ; 25 GHz, 50 ohm out
xtripler drive third gnd tripler ; 75 GHz, 50 ohm out
xamp third rfout vcc vb_amp1 gnd vb_amp2 gnd gnd amp75 ; 50 ohm in and out
.ends wesmul
