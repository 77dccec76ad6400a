* pd_curve.sp : power-down input current against temperature
.include spice/ldo_core.spice

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Ven   en   0   0
Ren1  en   en_bias 1k
Ren2  en   en_amp  1k
Rl0   en   ilim0   1k
Rl1   en   ilim1   1k
Rl2   en   ilim2   1k

*------------------------------------------------------------------------------
* regulator with the output held at 0 V
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
Vout vout 0 0

.control
save i(vrail)
set wr_singlescale
set wr_vecnames

* option temp overrides the corner's own temperature in every run below
set temperatures = ( -20 -5 10 25 40 55 70 85 )
set currents = ( )
foreach celsius $temperatures
  option temp=$celsius
  tran 10n 5u
  meas tran rail_a avg i(vrail) from=3u to=5u > /dev/null
  let input = -rail_a
  set currents = ( $currents $&input )
end

* table of temperature and input current
setplot new
let temperature = vector($#temperatures)
let input_a = vector($#temperatures)
let k = 0
foreach celsius $temperatures
  let temperature[k] = $celsius
  let k = k + 1
end
let k = 0
foreach value $currents
  let input_a[k] = $value
  let k = k + 1
end
setscale temperature
wrdata pd_temperature.dat input_a

let cold_ua = 1e6*input_a[0]
let hot_ua = 1e6*input_a[length(input_a)-1]
echo "input_cold_ua = $&cold_ua"
echo "input_hot_ua = $&hot_ua"
.endc
.end
