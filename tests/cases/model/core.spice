.subckt ldo_core VIN VSS VOUT
Xota VIN VSS FB OUT ldo_ota
Xbuf VIN OUT GATE ldo_buffer
Cw OUT VIN 15f
.ends ldo_core
