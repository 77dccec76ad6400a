* iq_curve.sp : ground current against load and temperature
.include spice/ldo_core.spice
.param iload=0

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Ven   en   0   {vdd}
Ren1  en   en_bias 1k
Ren2  en   en_amp  1k
Rl0   en   ilim0   1k
Rl1   en   ilim1   1k
Rl2   en   ilim2   1k

*------------------------------------------------------------------------------
* regulator and load
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Iload vout 0 0

* Each point is a transient of its own, averaged at the VIN pin once the
* reservoir has settled, as in the iq bench.
.control
save i(vrail)
set wr_singlescale
set wr_vecnames
set loads = ( 0 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6 )
set temperatures = ( -20 27 85 )
set table = ( )
foreach celsius $temperatures
  option temp=$celsius
  foreach amperes $loads
    alter iload dc=$amperes
    tran 10n 10u
    meas tran rail_a avg i(vrail) from=6u to=10u > /dev/null
    let ground = -rail_a - $amperes
    set table = ( $table $&ground )
  end
end

* table of load against ground current, one column a temperature
setplot new
let load_a = vector($#loads)
let ground_cold_a = vector($#loads)
let ground_room_a = vector($#loads)
let ground_hot_a = vector($#loads)
let k = 0
foreach amperes $loads
  let load_a[k] = $amperes
  let k = k + 1
end
let k = 0
foreach value $table
  let column = floor(k/$#loads)
  let row = k - column*$#loads
  if column = 0
    let ground_cold_a[row] = $value
  end
  if column = 1
    let ground_room_a[row] = $value
  end
  if column = 2
    let ground_hot_a[row] = $value
  end
  let k = k + 1
end
setscale load_a
wrdata iq_load.dat ground_cold_a ground_room_a ground_hot_a

let hot_no_load_ua = 1e6*ground_hot_a[0]
let hot_full_ua = 1e6*ground_hot_a[length(load_a)-1]
echo "ground_hot_no_load_ua = $&hot_no_load_ua"
echo "ground_hot_full_ua = $&hot_full_ua"
.endc
.end
