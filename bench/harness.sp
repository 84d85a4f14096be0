* drytrip bench harness

* macro supply through its own ammeter
vmacro vdd vddm 0
xdut vddm 0 en_pin otp_pin ot valid drytrip

* drivers, each fed through a source resistance
ren en_src en_in 1k
xen en_pin en_in vdd 0 sg13g2_buf_2
rotp otp_src otp_in 1k
xotp otp_pin otp_in vdd 0 sg13g2_buf_1

* next-stage loads
xlot ot_next ot vdd 0 sg13g2_inv_1
xlvalid valid_next valid vdd 0 sg13g2_inv_1
cw_ot ot 0 20f
cw_valid valid 0 20f

* half-supply reference for crossings
vhalf half 0 {vdd/2}
