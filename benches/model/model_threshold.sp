wradcount model bench: threshold of the Verilog-A channel by bisection on the charge, zero leakage
.param charge=500

@MODEL@
NCH in aout din dout channel

* Newton starts at the rest levels, because from 0 V the creep law is flat and the operating point fails
.nodeset v(in)=@IN_REST@ v(aout)=@AOUT_REST@ v(din)=@DIN_REST@

* The hit at 0.3 us, the same trapezoid as in the transistor runs
IQ in 0 pwl(0 0 0.3u 0 0.3001u {charge*1.602e-19/0.9n} 0.3009u {charge*1.602e-19/0.9n} 0.301u 0)

.control
pre_osdi @OSDI@
set num_threads=1
let low = 100
let high = 3100
let half = @HALF@
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam charge = $&middle
  reset
  tran 0.5n 1.3u 0 2n
  meas tran peak max v(dout) from=0.3u to=1.3u
  if peak > half
    echo "bisect $&middle 1"
    let high = middle
  else
    echo "bisect $&middle 0"
    let low = middle
  end
  let step = step + 1
end
.endc
.end
