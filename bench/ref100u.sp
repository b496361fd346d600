* bench model of the transceiver's bandgap reference output
* flat in temperature, 100 uA from 0.2 V across it down, falling smoothly to zero at 0 V

.subckt ref100u vcc out
bref vcc out i = 100u*tanh(max(v(vcc,out),0)/0.04)
cout out 0 50f
.ends ref100u
