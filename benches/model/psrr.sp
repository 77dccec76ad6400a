* psrr.sp : supply rejection in the psrr bench's frame
@INCLUDES@

@FRAME@

.control
@LOAD_MODEL@
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(@VIN@) v(@VOUT@) v(@RAIL@)
@SETUP@
op
let point_vin = v(@VIN@)
let point_vout = v(@VOUT@)
print point_vin point_vout
ac dec 20 1k 100meg
wrdata @OUTPUT@ v(@VIN@) v(@VOUT@)
.endc
.end
