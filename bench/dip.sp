* drytrip supply dips with EN high
.include spice/drytrip.spice
.include bench/harness.sp

* supply up with EN low, one wake, then a dip to 0.9 V and one to 0.7 V
* Each dip holds its low level for 1 us between 50 ns edges.
vsup vdd 0 pwl(0 0 2u {vdd} 50u {vdd} 50.05u 0.9 51.05u 0.9 51.1u {vdd}
+ 90u {vdd} 90.05u 0.7 91.05u 0.7 91.1u {vdd} 130u {vdd})
ven en_src 0 pwl(0 0 10u 0 10.02u {vdd})
votp otp_src 0 0

.control
save v(vdd) v(valid) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 130u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)

* settled current before the first dip
meas tran settled avg irt1 from=40u to=50u
let error_pct = abs(irt1 / settled - 1) * 100

* VALID high against half the supply at each instant
let valid_high = v(valid) gt (v(vdd) / 2)
let late = (error_pct gt 1) and valid_high

* time VALID stays high with I more than 1% off, and time VALID is low
let valid_low = valid_high lt 0.5
echo dip: 0.9 V at 50 us
meas tran dip09_error_pct max error_pct from=50u to=90u
meas tran dip09_late integ late from=50u to=90u
meas tran dip09_low integ valid_low from=50u to=90u
echo dip: 0.7 V at 90 us
meas tran dip07_error_pct max error_pct from=90u to=130u
meas tran dip07_late integ late from=90u to=130u
meas tran dip07_low integ valid_low from=90u to=130u
let dip09_late_ns = dip09_late * 1e9
let dip09_low_us = dip09_low * 1e6
let dip07_late_ns = dip07_late * 1e9
let dip07_low_us = dip07_low * 1e6
print dip09_error_pct dip09_late_ns dip09_low_us
print dip07_error_pct dip07_late_ns dip07_low_us
.endc
