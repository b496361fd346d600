wesmul chain, 0 dBm at fin from 50 ohm into 50 ohm

.include ref100u.sp
.include ../design/tripler.sp
.include ../design/wesmul.sp

* trapezoid with edges of 1/(3 fin) has no third harmonic, 0.601 V gives 0 dBm available
.param amp = 0.601
.param edge = {1/(3*fin)}
vsrc src 0 PULSE({-amp} {amp} 0 {edge} {edge} {1/(2*fin) - edge} {1/fin})
rsrc src rfin 50
rload rfout 0 50
vcc vcc 0 {vdd}
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 0 wesmul

.control
set num_threads=1
option method=gear reltol=1e-4
let fin = 25e9
let vsupply = 2.5
PROBES

* quiescent: the same circuit with the source at 0 V
alterparam amp = 0
reset
save SAVES
tran 10p 2n
QUIESCENT

* driven: 6 ns to settle (thermal time constants near 5 ns), then 32 periods
alterparam amp = 0.601
reset
let period = 1/fin
let tstart = 6n
let tstop = tstart + 32*period
let tstep = period/120
let tmax = period/60
save SAVES
tran $&tstep $&tstop $&tstart $&tmax
DRIVEN
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt v(src) v(rfout)
.endc
.end
