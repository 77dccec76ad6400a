* a bench frame with its rail and a control tied to vdd
Vrail rail 0 dc {vdd} ac 1
Rsrc  rail vin {rsource}
Ven   en   0   {vdd}
Vref  vr   0   {vref}
Vbias nb   0   dc {vdd} ac 1
Xdut vin 0 vout vout vr en ldo_core
