wradcount threshold by bisection on the charge, then hits at 1.1 and 1.3 times it, both ranges, 100 pA
.include ../spice/wrc_channel.spice
.param ileak=100p charge=500 near_low=0 near_high=0 rng=0
.include pins.spice
XCH in ibias range en settle dout aout vdd 0 wrc_channel

VEN  en_s 0 {vdd}
REN  en_s en 1k
VRG  rg_s 0 {rng*vdd}
RRG  rg_s range 1k
VST  st_s 0 0
RST  st_s settle 1k

* Each run starts from the operating point, so the hit comes 0.3 us in
IQ in 0 pulse(0 {charge*1.602e-19/1n} 0.3u 0.1n 0.1n 0.9n 1)

* Hits just above this sample's own threshold, after the bisection
IQL in 0 pulse(0 {near_low*1.602e-19/1n} 0.3u 0.1n 0.1n 0.9n 1)
IQH in 0 pulse(0 {near_high*1.602e-19/1n} 2.8u 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
save dbuf

* Low range
let low = 100
let high = 3100
let half = @vdd[dc] / 2
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam charge = $&middle
  reset
  tran 0.5n 0.9u 0 5n
  meas tran peak max v(dbuf) from=0.3u to=0.9u
  if peak > half
    echo "bisect $&middle 1"
    let high = middle
  else
    echo "bisect $&middle 0"
    let low = middle
  end
  let step = step + 1
end

let threshold = (low + high) / 2
let charge_low = 1.1 * threshold
let charge_high = 1.3 * threshold
alterparam charge = 0
alterparam near_low = $&charge_low
alterparam near_high = $&charge_high
reset
set wr_singlescale
set wr_vecnames
save dbuf xch.din
tran 0.5n 5.3u 0 5n
wrdata near.txt dbuf xch.din

* High range, with bounds of its own
* Eight steps leave a bracket of 19 e-, far inside the 10% between the threshold and the first hit above it.
alterparam rng = 1
alterparam near_low = 0
alterparam near_high = 0
let low = 200
let high = 5000
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam charge = $&middle
  reset
  tran 0.5n 0.9u 0 5n
  meas tran peak max v(dbuf) from=0.3u to=0.9u
  if peak > half
    echo "bisect_high $&middle 1"
    let high = middle
  else
    echo "bisect_high $&middle 0"
    let low = middle
  end
  let step = step + 1
end

let threshold = (low + high) / 2
let charge_low = 1.1 * threshold
let charge_high = 1.3 * threshold
alterparam charge = 0
alterparam near_low = $&charge_low
alterparam near_high = $&charge_high
reset
tran 0.5n 5.3u 0 5n
wrdata near_high.txt dbuf xch.din
.endc
.end
