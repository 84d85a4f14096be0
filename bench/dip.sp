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
save v(vdd) v(valid) v(half) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 130u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)

* settled current before the first dip
meas tran settled avg irt1 from=40u to=50u
let error_pct = abs(irt1 / settled - 1) * 100

* VALID high against half the supply at each instant
let valid_high = v(valid) gt (v(vdd) / 2)
let late = (error_pct gt 1) and valid_high

* time VALID stays high with I more than 1% off, and the error at VALID's return
echo dip: 0.9 V at 50 us
meas tran dip09_error_pct max error_pct from=50u to=90u
meas tran dip09_late_ns integ late from=50u to=90u
meas tran dip09_return when v(valid)=v(half) rise=1 from=50u
meas tran dip09_return_pct max error_pct from=$&dip09_return to=$&dip09_return+1u
echo dip: 0.7 V at 90 us
meas tran dip07_error_pct max error_pct from=90u to=130u
meas tran dip07_late_ns integ late from=90u to=130u
meas tran dip07_return when v(valid)=v(half) rise=1 from=90u
meas tran dip07_return_pct max error_pct from=$&dip07_return to=$&dip07_return+1u
let dip09_late_ns = dip09_late_ns * 1e9
let dip07_late_ns = dip07_late_ns * 1e9
let dip09_return_us = (dip09_return - 50u) * 1e6
let dip07_return_us = (dip07_return - 90u) * 1e6
print dip09_error_pct dip09_late_ns dip09_return_us dip09_return_pct
print dip07_error_pct dip07_late_ns dip07_return_us dip07_return_pct
.endc
