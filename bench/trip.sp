* drytrip trip bench
.include spice/drytrip.spice
.include bench/harness.sp

vsup vdd 0 {vdd}
ven en_src 0 {vdd}
votp otp_src 0 0

.control
save v(ot) v(half) v(valid)

* sweep up from the cold state
dc temp -40 140 0.25
meas dc rise_c when v(ot)=v(half) rise=1
meas dc valid_min min v(valid)

* sweep down from the hot state
dc temp 140 -40 -0.25
meas dc fall_c when v(ot)=v(half) fall=1

let hysteresis = rise_c - fall_c
echo "hysteresis_c = $&hysteresis"
.endc
