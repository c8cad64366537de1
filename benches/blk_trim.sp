Kelvane block bench: S21 at 2.44 GHz at each gain code against 20 log((50-k)/50) (GT-2, GT-5)
*
* The whole LNA in the bench fixture, the bank trimmed at gain code 0 as the
* fixture does. Each of the 32 codes is set on T4..T0 and S21 read at 2.44 GHz;
* its step from code 0 is set against the ideal current split, 20 log((50-k)/50).
* A dump line whose bypass is missing follows X and leaves the deep codes short
* of the split; the deepest code should be within 0.5 dB of 20 log(19/50).
* Prints the fixture's codes first.
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

.control
* made in the constants' plot, so that each AC run's plot assigns to them
let s = 0
let ideal = 0
let step = 0
let s0 = 0
let err = 0
let errmax = 0
let k = 0
while k < 32
  let t4 = floor(k/16)
  let t3 = floor((k - 16*t4)/8)
  let t2 = floor((k - 16*t4 - 8*t3)/4)
  let t1 = floor((k - 16*t4 - 8*t3 - 4*t2)/2)
  let t0 = k - 16*t4 - 8*t3 - 4*t2 - 2*t1
  alter et0 gain = $&t0
  alter et1 gain = $&t1
  alter et2 gain = $&t2
  alter et3 gain = $&t3
  alter et4 gain = $&t4
  ac lin 1 2.44e9 2.44e9
  let s = db(2*v(port2))
  setplot const
  if k = 0
    let s0 = s
  end
  let ideal = 20*log10((50 - k)/50)
  let step = s - s0
  let err = step - ideal
  if abs(err) > abs(errmax)
    let errmax = err
  end
  echo step k = $&k s21_db = $&s step_db = $&step ideal_db = $&ideal error_db = $&err
  let k = k + 1
end
echo deepest_error_db = $&err
echo worst_error_db = $&errmax
if abs(err) > 0.5
  echo the deepest code is more than 0.5 dB from 20 log(19/50)
else
  echo the deepest code is within 0.5 dB of 20 log(19/50)
end
.endc
.end
