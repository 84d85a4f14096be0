* drytrip macro
* Hand-written. The leaf cells come from their xschem netlists.

.subckt drytrip VDD VSS EN OT_PREV OT VALID

* enable and hysteresis logic
* SPICE names ignore case, so the buffered enable is en_int to keep it apart from EN.
xbuf VDD VSS EN OT_PREV OT VALID en_int enb_int hys en_buf

* detector core
xcore VDD VSS en_int enb_int hys sns ival core

* valid comparator and settling delay
xcmp VDD VSS en_int enb_int ival dly valid_cmp

* output buffers
xvst VDD VSS dly en_int VALID schmitt
xost VDD VSS sns VALID OT schmitt

* estimated wire loads
cw_en en_int VSS 15f
cw_enb enb_int VSS 15f
cw_hys hys VSS 10f
cw_dly dly VSS 5f
.ends drytrip
