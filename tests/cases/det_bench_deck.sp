wesmul detector bench, a short stand-in for the include handling

.include ref100u.sp
.include ../design/bias_cell.sp
.INCLUDE ../design/driver.sp
.include ../design/detector.sp
.lib /pdk/models/cornerHBT.lib hbt_typ

.param amp = 0.601
.param fin = 25e9
vcc vcc 0 {vdd}
bsrc src 0 v = {amp}*sin(6.283185307*{fin}*time)
rsrc src rfin 50
xdet rfin vdet vdet_ref vcc iref_det 0 detector

.control
set num_threads=1
tran 1p 1n
.endc
.end
