* drytrip wake bench
.include spice/drytrip.spice
.include bench/harness.sp

* supply up with EN low, one wake, then power-down again
vsup vdd 0 pwl(0 0 2u {vdd})
ven en_src 0 pwl(0 0 20u 0 20.02u {vdd} 60u {vdd} 60.02u 0)
votp otp_src 0 0

.control
save v(en_pin) v(valid) v(ot) i(vmacro) v(xdut.xcore.b) v(xdut.xcore.q2)
tran 10n 100u
let irt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)

* hand the waveforms to the post script
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en_pin) v(valid) v(ot) i(vmacro) irt1
echo "t_en = 20e-6" > wake.windows
echo "on_from = 50e-6" >> wake.windows
echo "on_to = 60e-6" >> wake.windows
echo "pd_from = 80e-6" >> wake.windows
echo "pd_to = 100e-6" >> wake.windows
.endc
