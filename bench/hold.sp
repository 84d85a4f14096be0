* drytrip OT_PREV hold bench
.include spice/drytrip.spice
.include bench/harness.sp

* EN rises at 2 us; OT_PREV rises at tp (after the run's end when held from the start)
.param tp=100u
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.02u {vdd})
votp otp_src 0 pwl(0 0 {tp} 0 {tp+20n} {vdd})

.control
* find VALID with OT_PREV high from the start, inside the hysteresis
alterparam tp=0
reset
save v(valid) v(ot) v(half)
tran 10n 30u
meas tran valid_at when v(valid)=v(half) rise=last
let read_at = valid_at + 1e-6
meas tran ot_held find v(ot) at=$&read_at
let valid_us = (valid_at - 2e-6) * 1e6
echo "valid_us = $&valid_us" > hold.txt
echo "held_ot = $&ot_held" >> hold.txt
* keep VALID's time in a string variable, which destroy leaves
set base = "$&valid_at"

* raise OT_PREV a little before VALID, nearer each time
foreach lead 4 3 2 1.5 1 0.5
  let edge = $base - $lead*1e-6
  alterparam tp=$&edge
  reset
  save v(valid) v(ot) v(half)
  tran 10n 30u
  meas tran valid_at when v(valid)=v(half) rise=last
  let read_at = valid_at + 1e-6
  meas tran ot_read find v(ot) at=$&read_at
  echo "lead_$lead = $&ot_read" >> hold.txt
  destroy all
end
.endc
.end
