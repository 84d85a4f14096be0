* drytrip line bench
.include spice/drytrip.spice
.include bench/harness.sp

vsup vdd 0 1.2
ven en_src 0 1.2
votp otp_src 0 0

.control
save v(ot) v(half)

* rising trip at each supply
alter vsup dc=1.08
alter ven dc=1.08
alter vhalf dc=0.54
dc temp 60 140 0.25
meas dc rise_108 when v(ot)=v(half) rise=1

alter vsup dc=1.2
alter ven dc=1.2
alter vhalf dc=0.6
dc temp 60 140 0.25
meas dc rise_120 when v(ot)=v(half) rise=1

alter vsup dc=1.32
alter ven dc=1.32
alter vhalf dc=0.66
dc temp 60 140 0.25
meas dc rise_132 when v(ot)=v(half) rise=1

let top = max(max(rise_108, rise_120), rise_132)
let bottom = min(min(rise_108, rise_120), rise_132)
let shift = top - bottom
echo "shift_c = $&shift"
.endc
