* drytrip supply ramp with EN high
.include spice/drytrip.spice
.include bench/harness.sp

* EN follows the supply from the start, so only the ramp wakes the macro
vsup vdd 0 pwl(0 0 100u {vdd})
ven en_src 0 pwl(0 0 100u {vdd} 160u {vdd} 160.02u 0)
votp otp_src 0 0

.control
save v(en_pin) v(valid) v(ot) i(vmacro) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 20n 200u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)

* hand the waveforms to the wake post script
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en_pin) v(valid) v(ot) i(vmacro) irt1
echo "t_en = 0" > wake.windows
echo "on_from = 140e-6" >> wake.windows
echo "on_to = 160e-6" >> wake.windows
echo "pd_from = 180e-6" >> wake.windows
echo "pd_to = 200e-6" >> wake.windows
.endc
