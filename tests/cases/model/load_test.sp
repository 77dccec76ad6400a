* minimum load test
.include {card}
Vin vin 0 1.8
Vref ref 0 0.6
Iload vout 0 {iload}
Cload vout 0 50p
Ndut vin 0 vout vout ref ldo_fit
.control
pre_osdi {osdi}
op
print v(vout) i(vin)
.endc
.end
