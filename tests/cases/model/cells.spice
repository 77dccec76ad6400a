.subckt ldo_ota VIN VSS INM OUT
.ends
.subckt ldo_buffer VIN IN GATE
.ends
