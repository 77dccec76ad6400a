* loop.sp : loop gain in the loop bench's frame, Tian's method
@INCLUDES@

@FRAME@

.control
@LOAD_MODEL@
set wr_singlescale
set wr_vecnames
save v(@X@) v(@Y@) i(@VI@)
op
alter @VI@ acmag=1
alter @II@ acmag=0
ac dec 20 1k 1g
wrdata loop_tv.dat v(@X@) v(@Y@)
alter @VI@ acmag=0
alter @II@ acmag=1
ac dec 20 1k 1g
wrdata loop_ti.dat i(@VI@)
.endc
.end
