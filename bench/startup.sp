* PTAT generator start-up

.include spice/core.spice

.param tramp=100u tedge=30u

* case 1: slow supply ramp with EN high all along
vdd_ramp vdd_r 0 pwl 0 0 {tramp} {vdd}
xinv_r1 enb_r vdd_r vdd_r 0 sg13g2_inv_1
xinv_r2 en_r enb_r vdd_r 0 sg13g2_inv_1
xtie_r hys_r vdd_r 0 sg13g2_tiehi
xcore_r vdd_r 0 en_r enb_r hys_r sns_r ival_r vbp_r vbp_r core
xload_r sns_load_r sns_r vdd_r 0 sg13g2_inv_1
vival_r ival_r ival_sense_r 0
xrival_r ival_sense_r 0 0 rppd w=0.5e-6 l=480e-6 m=1 b=0

* case 2: supply up with EN low, then an EN edge
vdd_edge vdd_e 0 pwl 0 0 10u {vdd}
ven_e en_src_e 0 pwl 0 0 {tedge} 0 {tedge+20n} {vdd}
ren_e en_src_e en_in_e 1k
xinv_e1 enb_e en_in_e vdd_e 0 sg13g2_inv_1
xinv_e2 en_e enb_e vdd_e 0 sg13g2_inv_1
xtie_e hys_e vdd_e 0 sg13g2_tiehi
xcore_e vdd_e 0 en_e enb_e hys_e sns_e ival_e vbp_e vbp_e core
xload_e sns_load_e sns_e vdd_e 0 sg13g2_inv_1
vival_e ival_e ival_sense_e 0
xrival_e ival_sense_e 0 0 rppd w=0.5e-6 l=480e-6 m=1 b=0

* The 250 kohm rppd on ival stands in for the valid comparator input. The
* current through it is the I/2 copy, so twice that current is the PTAT current.

* thermal voltage at the run temperature, read only by the measurements
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1meg

.save v(xcore_r.b) v(xcore_r.q2) v(xcore_e.b) v(xcore_e.q2) v(vt)
+ i(vival_r) i(vival_e) v(en_e) v(vdd_r)

.control
echo startup: transient, supply ramp and EN edge
tran 20n 130u

let ln8 = ln(8)
let rt1_ramp_v = v(xcore_r.b) - v(xcore_r.q2)
let rt1_edge_v = v(xcore_e.b) - v(xcore_e.q2)
meas tran vt_end find v(vt) at=125u
meas tran rt1_ramp find rt1_ramp_v at=125u
meas tran rt1_edge find rt1_edge_v at=125u
meas tran half_ramp find i(vival_r) at=125u
meas tran half_edge find i(vival_e) at=125u

* share of VT ln 8 and settled current of each case
let ramp_pct = 100*rt1_ramp/(vt_end*ln8)
let edge_pct = 100*rt1_edge/(vt_end*ln8)
let ramp_ua = 2e6*half_ramp
let edge_ua = 2e6*half_edge

* keep the case farther from 100 %
if abs(ramp_pct - 100) > abs(edge_pct - 100)
  let ptat_pct = ramp_pct
else
  let ptat_pct = edge_pct
end
let vt_mv = 1e3*vt_end
print vt_mv
print ramp_pct
print edge_pct
print ramp_ua
print edge_ua
print ptat_pct
.endc

.end
