wesmul thermal noise of the kit's resistors against 4kTR

* a template: wesmul/phase_noise.py fills in the placeholders and runs the result in its own folder
.include @HEADER@

* kit resistors, each with a plain resistor of its nominal value beside it
isource_rppd 0 node_rppd dc 0 ac 1
xrppd node_rppd 0 0 rppd w=1u l=1.65u
isource_plain_rppd 0 node_plain_rppd dc 0 ac 1
rplain_rppd node_plain_rppd 0 500
isource_rsil 0 node_rsil dc 0 ac 1
xrsil node_rsil 0 0 rsil w=1u l=10u
isource_plain_rsil 0 node_plain_rsil dc 0 ac 1
rplain_rsil node_plain_rsil 0 77

.control
option sparse

* resistance at the driver's carrier
ac lin 1 @DRIVER_CARRIER@ @DRIVER_CARRIER@
let rppd_ohm = real(v(node_rppd))
let plain_rppd_ohm = real(v(node_plain_rppd))
let rsil_ohm = real(v(node_rsil))
let plain_rsil_ohm = real(v(node_plain_rsil))
print rppd_ohm plain_rppd_ohm rsil_ohm plain_rsil_ohm
destroy all

* open-circuit noise of each resistor at the same frequency
foreach part rppd plain_rppd rsil plain_rsil
  noise v(node_$part) isource_$part lin 2 @DRIVER_CARRIER@ @CHECK_STOP@
  setplot previous
  let density = onoise_spectrum^2
  let {$part}_v2_hz = density[0]
  print {$part}_v2_hz
  destroy all
end
.endc
.end
