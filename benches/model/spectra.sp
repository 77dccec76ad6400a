* spectra.sp : the fitted model under supply ripple, in the psrr bench's frame
.include "@HEADER@"
.include "@CARD@"

@FRAME@

* ripple in series with the rail
Bripple ripple 0 V = @RIPPLE@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
save v(@VIN@) v(@VOUT@)
@ANALYSIS@
.endc
.end
