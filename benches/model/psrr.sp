* psrr.sp : supply rejection in the psrr bench's frame
@INCLUDES@

@FRAME@

.control
@LOAD_MODEL@
set wr_singlescale
set wr_vecnames
save v(@VIN@) v(@VOUT@)
op
ac dec 10 1k 100meg
wrdata psrr.dat v(@VIN@) v(@VOUT@)
.endc
.end
