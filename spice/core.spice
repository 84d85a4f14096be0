* drytrip core
* Hand-written. opamp, ptat and sense come from their xschem netlists.

.subckt core VDD VSS en enb hys sns ival vbp_amp vbp

* PTAT loop
xamp VDD VSS en enb b a itail vbp_amp opamp
xgen VDD VSS en enb vbp a b itail base sns ival q2 ptat

* sense stage
xsen VDD VSS en enb hys base sns sense
.ends core
