tian test loop
E1 e 0 0 x {gain}
Ro e y {ro}
Cy y 0 {cy}
Rin x 0 {rin}
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter vi acmag=1
ac dec 20 1k 1g
wrdata tv.dat v(x) v(y)
alter vi acmag=0
alter ii acmag=1
ac dec 20 1k 1g
wrdata ti.dat i(vi)
.endc
.end
