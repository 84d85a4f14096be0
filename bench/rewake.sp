* drytrip rewake bench
.include spice/drytrip.spice
.include bench/harness.sp

* a first reading long enough for VALID, EN low for 100 ns, then a second reading
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.02u {vdd} 24u {vdd} 24.02u 0 24.1u 0 24.12u {vdd})
votp otp_src 0 {vdd}

.control
save v(en_pin) v(valid) v(ot)
tran 3n 50u

* hand the waveforms to the post script
set wr_singlescale
set wr_vecnames
wrdata rewake.txt v(en_pin) v(valid) v(ot)
echo "t_first = 2e-6" > rewake.windows
echo "t_second = 24.05e-6" >> rewake.windows
echo "t_end = 50e-6" >> rewake.windows
echo "expect = 1" >> rewake.windows
.endc
