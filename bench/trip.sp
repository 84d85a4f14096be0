* drytrip trip bench
.include spice/drytrip.spice
.include bench/harness.sp

* Add 1 pS from each node to ground, which keeps the dc sweep from stalling at
* the temperature extremes. It leaks 1.3 pA at most, far below any branch current.
.option rshunt=1e12

vsup vdd 0 {vdd}
ven en_src 0 {vdd}
votp otp_src 0 0

.control
save v(ot) v(half) v(valid)

* Solve the cold first point by a 50 us transient with a 10 us supply ramp,
* because gmin and source stepping stall there.
optran 0 0 0 20n 50u 10u

* sweep up from the cold state through the rising trip
dc temp -40 140 0.25
meas dc rise_c when v(ot)=v(half) rise=1
meas dc valid_min min v(valid)

* sweep down from the hot state through the falling trip
* The hot first point converges with ngspice's default ladder, and not with the ramp.
optran 1 1 1 100n 10u 0
dc temp 140 -40 -0.25
meas dc fall_c when v(ot)=v(half) fall=1

let hysteresis = dc1.rise_c - dc2.fall_c
echo "hysteresis_c = $&hysteresis"
.endc
