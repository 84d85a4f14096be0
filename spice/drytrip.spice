* drytrip macro
* Hand-written. The leaf cells come from their xschem netlists.

.subckt drytrip VDD VSS EN OT_PREV OT VALID

* enable and hysteresis logic
xbuf VDD VSS EN OT_PREV OT VALID en enb hys en_buf

* detector core
xcore VDD VSS en enb hys sns ival core

* valid comparator and settling delay
xcmp VDD VSS en enb ival dly valid_cmp

* output buffers
xvst VDD VSS dly en VALID schmitt
xost VDD VSS sns VALID OT schmitt

* estimated wire loads
cw_en en VSS 15f
cw_enb enb VSS 15f
cw_hys hys VSS 10f
cw_dly dly VSS 5f
.ends drytrip
