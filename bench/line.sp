* drytrip line bench
.include spice/drytrip.spice
.include bench/harness.sp

* The cold operating point fails with ngspice's first direct Newton step, so the sweep starts
* from gmin stepping, and 1 pS to ground at each node keeps the dc sweep from stalling.
.option noopiter rshunt=1e12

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

let top = dc1.rise_108
let bottom = dc1.rise_108
if dc2.rise_120 > top
  let top = dc2.rise_120
end
if dc3.rise_132 > top
  let top = dc3.rise_132
end
if dc2.rise_120 < bottom
  let bottom = dc2.rise_120
end
if dc3.rise_132 < bottom
  let bottom = dc3.rise_132
end
let shift = top - bottom
echo "shift_c = $&shift"
.endc
