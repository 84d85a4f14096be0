* drytrip macro
* Hand-written. The leaf cells come from their xschem netlists.

.subckt drytrip VDD VSS EN OT_PREV OT VALID

* enable and hysteresis logic
* SPICE names ignore case, so the buffered enable is en_int to keep it apart from EN.
xbuf VDD VSS EN OT_PREV OT VALID en_int enb_int hys hold en_buf

* detector core
* The op-amp output and the mirror gate line are one net here, so the loop
* bench can break it between the two ports.
xcore VDD VSS en_int enb_int hys sns ival vbp vbp core

* valid comparator and settling delay
xcmp VDD VSS en_int enb_int ival dly valid_cmp

* output buffers
xvst VDD VSS dly en_int enb_int VALID schmitt
xost VDD VSS sns en_int enb_int hold VALID OT ot_schmitt

* estimated wire loads
cw_en en_int VSS 15f
cw_enb enb_int VSS 15f
cw_hys hys VSS 10f
cw_hold hold VSS 5f
cw_dly dly VSS 5f
cw_sns sns VSS 10f
cw_ival ival VSS 20f
.ends drytrip
