* drytrip line bench
.include spice/drytrip.spice
.include bench/harness.sp

* Add 1 pS from each node to ground, which keeps the dc sweep from stalling at
* the temperature extremes. It leaks 1.3 pA at most, far below any branch current.
.option rshunt=1e12

vsup vdd 0 1.2
ven en_src 0 1.2
votp otp_src 0 0

.control
save v(ot) v(half)

* Solve the first point of each sweep by a 50 us transient with a 10 us supply ramp.
optran 0 0 0 20n 50u 10u

* rising trip at each supply
alter vsup dc=1.08
alter ven dc=1.08
alter vhalf dc=0.54
dc temp 20 140 0.25
meas dc rise_108 when v(ot)=v(half) rise=1

alter vsup dc=1.2
alter ven dc=1.2
alter vhalf dc=0.6
dc temp 20 140 0.25
meas dc rise_120 when v(ot)=v(half) rise=1

alter vsup dc=1.32
alter ven dc=1.32
alter vhalf dc=0.66
dc temp 20 140 0.25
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
