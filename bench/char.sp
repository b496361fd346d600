npn13G2 characterisation against collector current density

* one emitter, emitter fed by a current source and held at AC ground,
* collector kept vce above the emitter, so y-parameters come from two ac runs
.param jc=0.5m
.param vce=1.0

ie e 0 dc 0.5m
cemit e 0 1
vb b 0 dc 0 ac 1
ecol cref 0 e 0 1
vc c cref dc {vce} ac 0
xq c b e 0 npn13G2 Nx=1

.control
set num_threads=1
let vswing = 1.0
compose density values 0.05m 0.1m 0.2m 0.3m 0.4m 0.5m 0.6m 0.8m 1m 1.25m 1.5m 2m
let count = length(density)
let index = 0
while index < count
  let jnow = density[index]
  alter ie dc = $&jnow

  alter vb ac = 1
  alter vc ac = 0
  ac lin 75 1e9 75e9
  let y11 = -i(vb)
  let y21 = -i(vc)
  alter vb ac = 0
  alter vc ac = 1
  ac lin 75 1e9 75e9
  let y12 = -i(vb)
  let y22 = -i(vc)
  let y11 = ac1.y11
  let y21 = ac1.y21

  * fT from h21 at 20 GHz, on its -20 dB/decade slope
  let ft_ghz = 20*mag(y21[19]/y11[19])

  * fmax from Mason's U at 75 GHz
  let ynum = y21[74] - y12[74]
  let uden = 4*(real(y11[74])*real(y22[74]) - real(y12[74])*real(y21[74]))
  let u75 = mag(ynum)^2/uden
  let fmax_ghz = 75*sqrt(u75)

  * maximum available (or stable) gain at 75 GHz
  let prod = y12[74]*y21[74]
  let kfac = (2*real(y11[74])*real(y22[74]) - real(prod))/mag(prod)
  let msg = mag(y21[74]/y12[74])
  if kfac > 1
    let gmax = msg*(kfac - sqrt(kfac^2 - 1))
  else
    let gmax = msg
  end
  let gmax_db = 10*log10(gmax)

  let gm_ms = 1000*real(y21[0])

  * power that reaches a Q = 12 tank from a 1 mA class-A stage of this density
  let cout_ff = 1e15*imag(y22[74])/(2*pi*75e9)
  let emitters = 1e-3/jnow
  let qload = 2*pi*75e9*cout_ff*1e-15*emitters*vswing/1e-3
  let tank = 1 - qload/12
  if tank < 0
    let tank = 0
  end
  let pmw_per_ma = 0.5*vswing*tank

  let jma = jnow*1000
  echo "density_ma = $&jma"
  echo "ft_ghz = $&ft_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "gm_ms = $&gm_ms"
  echo "gmax75_db = $&gmax_db"
  echo "cout_ff = $&cout_ff"
  echo "pout_per_ma_mw = $&pmw_per_ma"
  destroy all
  let index = index + 1
end
.endc
.end
