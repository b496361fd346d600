* lumped inductor, Q of 20 at 25 GHz and 12 at 75 GHz for any l
* 1/Q = (0.625 GHz)/f + f/(1 THz)

.subckt ind_q p n l=100p
lseries p mid {l} ; the inductance itself
rseries mid n {6.283185307*0.625e9*l} ; conductor loss, Q = f/0.625 GHz
rshunt p n {6.283185307*1e12*l} ; substrate loss, Q = 1 THz/f
.ends ind_q
