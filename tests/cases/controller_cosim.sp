Yerlo controller co-simulated from bench sources
.include $ROOT/circuits/controller.spice

* 1 MHz pump clock at 1.5 V behind its own driver impedance
vclk clksrc 0 pulse(0 1.5 250n 20n 20n 480n 1u)
rclk clksrc clk 1k
cclk clk 0 10f

vrst rst_n 0 pwl(0 0 5u 0 5.02u 1.5)
vrun run 0 pwl(0 1.5 160u 1.5 160.02u 0)
vlo1 lo1 0 pwl(0 0 60u 0 60.02u 1.5 90u 1.5 90.02u 0)
vlo2 lo2 0 pwl(0 0 30u 0 30.02u 1.5 130u 1.5 130.02u 0)
vfen force_en 0 pwl(0 0 100u 0 100.02u 1.5)
vfm0 force_mode0 0 0
vfm1 force_mode1 0 1.5

xcontrol clk rst_n run lo1 lo2 force_en force_mode0 force_mode1
+ split0 split1 split2 split3 sel0 sel1 sel2 0 controller

* swdrv inputs
csplit0 split0 0 5f
csplit1 split1 0 5f
csplit2 split2 0 5f
csplit3 split3 0 5f
csel0 sel0 0 5f
csel1 sel1 0 5f
csel2 sel2 0 5f

.tran 10n 170u

.control
set num_threads=1
run
let code = (v(split0) + 2*v(split1) + 4*v(split2) + 8*v(split3) + 16*v(sel0) + 32*v(sel1) + 64*v(sel2)) / 1.8
* expected {sel, split} codes: 2S on the 4S path 77, 2S 29, 3S 42, 4S 68
let failures = 0
foreach point 4u 26u 55u 85u 115u 125u 150u 165u
  meas tran got find code at=$point
  echo state at $point: $&got
end
meas tran c1 find code at=4u
meas tran c2 find code at=26u
meas tran c3 find code at=55u
meas tran c4 find code at=85u
meas tran c5 find code at=115u
meas tran c6 find code at=150u
meas tran c7 find code at=165u
if abs(c1 - 77) > 0.1
  let failures = failures + 1
end
if abs(c2 - 29) > 0.1
  let failures = failures + 1
end
if abs(c3 - 42) > 0.1
  let failures = failures + 1
end
if abs(c4 - 68) > 0.1
  let failures = failures + 1
end
if abs(c5 - 42) > 0.1
  let failures = failures + 1
end
if abs(c6 - 29) > 0.1
  let failures = failures + 1
end
if abs(c7 - 77) > 0.1
  let failures = failures + 1
end

* make-before-break: two paths on for one clock at each change, never none
let paths = (v(sel0) + v(sel1) + v(sel2)) / 1.8
meas tran most_paths max paths from=6u to=159u
meas tran fewest_paths min paths from=6u to=159u
if abs(most_paths - 2) > 0.05
  let failures = failures + 1
end
if fewest_paths < 0.95
  let failures = failures + 1
end
print failures
.endc
.end
