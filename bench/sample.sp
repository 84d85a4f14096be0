* drytrip sample bench
.include spice/drytrip.spice
.include bench/harness.sp

* EN rises at 2 us; with quick=1 it also drops for 100 ns at 20 us
.param otp_level=0 quick=0
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.02u {vdd} 20u {vdd} 20.02u {vdd*(1-quick)} 20.1u {vdd*(1-quick)} 20.12u {vdd})
votp otp_src 0 {vdd*otp_level}

.control
set wr_singlescale
set wr_vecnames

* wake 1: 98 C, OT_PREV low, OT must read low
alterparam otp_level=0
alterparam quick=0
reset
option temp=98
save v(en_pin) v(valid) v(ot) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 30u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)
wrdata sample1.txt v(en_pin) v(valid) v(ot) irt1
echo "t_en = 2e-6" > sample1.windows
echo "t_end = 30e-6" >> sample1.windows
echo "expect = 0" >> sample1.windows

* wake 2: 122 C, OT_PREV low, OT must read high
alterparam otp_level=0
alterparam quick=0
reset
option temp=122
save v(en_pin) v(valid) v(ot) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 30u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)
wrdata sample2.txt v(en_pin) v(valid) v(ot) irt1
echo "t_en = 2e-6" > sample2.windows
echo "t_end = 30e-6" >> sample2.windows
echo "expect = 1" >> sample2.windows

* wake 3: 106 C, OT_PREV high, OT must read high
alterparam otp_level=1
alterparam quick=0
reset
option temp=106
save v(en_pin) v(valid) v(ot) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 30u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)
wrdata sample3.txt v(en_pin) v(valid) v(ot) irt1
echo "t_en = 2e-6" > sample3.windows
echo "t_end = 30e-6" >> sample3.windows
echo "expect = 1" >> sample3.windows

* wake 4: 74 C, OT_PREV high, OT must read low
alterparam otp_level=1
alterparam quick=0
reset
option temp=74
save v(en_pin) v(valid) v(ot) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 30u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)
wrdata sample4.txt v(en_pin) v(valid) v(ot) irt1
echo "t_en = 2e-6" > sample4.windows
echo "t_end = 30e-6" >> sample4.windows
echo "expect = 0" >> sample4.windows

* wake 5: 122 C, OT_PREV high, a second enable 100 ns after the first ends, OT must read high
alterparam otp_level=1
alterparam quick=1
reset
option temp=122
save v(en_pin) v(valid) v(ot) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 48u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)
wrdata sample5.txt v(en_pin) v(valid) v(ot) irt1
echo "t_en = 20.1e-6" > sample5.windows
echo "t_end = 48e-6" >> sample5.windows
echo "expect = 1" >> sample5.windows
.endc
