# drytrip core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
snap internal

# Start-up branch: name, type (pmos, nmos or cmim), w, l and the nets on
# D G S, or on the top and bottom plates of a cmim
set startup {
  MU1 pmos 0.15 20  {pullup1 enb VDD}
  MU2 pmos 0.15 20  {pullup2 enb pullup1}
  MU3 pmos 0.15 20  {pullup3 enb pullup2}
  MU4 pmos 0.15 20  {pullup4 enb pullup3}
  MU5 pmos 0.15 20  {pullup5 enb pullup4}
  MU6 pmos 0.15 20  {start enb pullup5}
  MSP pmos 0.5  20  {sense vbp VDD}
  MFL pmos 0.15 25  {itail enb VDD}
  MSD nmos 1    8   {sense sense VSS}
  MNC nmos 2    8   {start sense VSS}
  MSC nmos 0.3  0.5 {start enb VSS}
  MSB nmos 0.3  2   {VDD start boost}
  MSE nmos 0.3  0.13 {boost en itail}
  MVS nmos 0.3  0.5 {ival start VSS}
  MFA nmos 0.15 2   {VDD start a}
}

set ports {VDD VSS en enb hys sns ival vbp_amp vbp}

# Drawing helpers
proc fmt {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
  paint $layer
}

proc hline {layer x1 x2 y w} {
  rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

proc vline {layer x y1 y2 w} {
  rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

proc cut {n x y} {
  rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cuts from metal lo up to metal hi, with landing pads on the metals between
proc stack {x y lo hi} {
  for {set n $lo} {$n < $hi} {incr n} {
    if {$n > $lo} {
      rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    cut $n $x $y
  }
}

proc place {cell x y {orient 0}} {
  box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
  getcell $cell $orient child 0 0
}

proc tie {x1 y1 x2 y2 {type p}} {
  rect ${type}sd $x1 $y1 $x2 $y2
  rect m1 $x1 $y1 $x2 $y2
  rect ${type}sc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# Widen a small pad outward, away from the device centre, to meet the
# minimum metal areas
proc ear {cx cy px py layers {across 0.0} {reach 0.45}} {
  foreach layer $layers {
    set a [expr {$across > 0 ? $across : ($layer eq "m1" ? 0.21 : 0.28)}]
    if {abs($px - $cx) > abs($py - $cy)} {
      set d [expr {$px > $cx ? $reach : -$reach}]
      rect $layer $px [expr {$py - $a / 2.0}] [expr {$px + $d}] [expr {$py + $a / 2.0}]
    } else {
      set d [expr {$py > $cy ? $reach : -$reach}]
      rect $layer [expr {$px - $a / 2.0}] $py [expr {$px + $a / 2.0}] [expr {$py + $d}]
    }
  }
}

proc xform {orient x y} {
  switch $orient {
    0   { list $x $y }
    90  { list $y [expr {-$x}] }
    180 { list [expr {-$x}] [expr {-$y}] }
    270 { list [expr {-$y}] $x }
  }
}

# Magic's own resistor layout has no EXTBlock (111/0), and rhigh has no nSD
# (7/0). Those boxes are written to a small GDS file and read back as a
# read-only cell, which Magic copies unchanged into the output.
proc gds_record {f type {data ""}} {
  puts -nonewline $f [binary format SH4 [expr {[string length $data] + 4}] $type]
  puts -nonewline $f $data
}

proc gds_string {s} {
  if {[string length $s] % 2} { append s \0 }
  return $s
}

proc write_markers {file boxes} {
  set f [open $file wb]
  set date [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
  gds_record $f 0002 [binary format S 600]
  gds_record $f 0102 $date
  gds_record $f 0206 [gds_string markers]
  gds_record $f 0305 [binary format H16H16 3e4189374bc6a7f0 3944b82fa09b5a54]
  gds_record $f 0502 $date
  gds_record $f 0606 [gds_string core_markers]
  foreach b $boxes {
    lassign $b layer type x1 y1 x2 y2
    lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000)}}] a b c d
    gds_record $f 0800
    gds_record $f 0D02 [binary format S $layer]
    gds_record $f 0E02 [binary format S $type]
    gds_record $f 1003 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]
    gds_record $f 1100
  }
  gds_record $f 0700
  gds_record $f 0400
  close $f
}

# Device masters
puts "core: device masters"
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set masters [dict create]

# The generator's gate via on short or narrow devices breaks M1.b, so those
# get their gate via here instead
proc small {w l} { expr {$l < 1 || $w < 0.3} }

proc master {type w l} {
  global masters
  set key "$type $w $l"
  if {[dict exists $masters $key]} { return [dict get $masters $key] }
  switch $type {
    pmos - nmos {
      set options {}
      if {[small $w $l]} { lappend options viagate 0 }
      if {$w < 0.3} { lappend options polycov 50 }
      set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 {*}$options]
    }
    rppd - rhigh { set cell [magic::gencell_makecell sg13g2::$type w $w l $l bar 0 guard 0] }
    cmim { set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l] }
  }
  load $cell
  select top cell
  lassign [box values] x1 y1 x2 y2
  set info [dict create cell $cell hx [expr {max(-$x1, $x2)}] hy [expr {max(-$y1, $y2)}]]
  if {$type in {pmos nmos}} {
    foreach t {D G S} {
      findlabel $t
      dict set info $t [lrange [box values] 0 1]
    }
  }
  dict set masters $key $info
  load core
  return $info
}

proc half_height {type w l orient} {
  set m [master $type $w $l]
  if {$orient in {90 270}} { return [dict get $m hx] }
  return [dict get $m hy]
}

# MOS rows, built as data first so that the tracks are known before drawing.
# Each device: row x type w l orient nets gate dummy
set devices {}
set straps {}

proc add {row x type w l orient nets {gate route} {dummy 0} {side 1}} {
  global devices
  lappend devices [dict create row $row x $x type $type w $w l $l orient $orient \
    nets $nets gate $gate dummy $dummy side $side]
}

# PMOS mirror array: dummies at the ends, the tail and valid copies outside,
# then M1, M2 and Ms as ABC CBA ABC CBA
set mirror {VDD itail ival VDD a b base base b a a b base base b a sns ival itail VDD}
set x 1.0
for {set i 0} {$i < 20} {incr i} {
  set net [lindex $mirror $i]
  set dummy [expr {$i == 0 || $i == 19}]
  add P [expr {$x + $i * 1.5}] pmos 0.5 20 270 [list $net vbp VDD] strap $dummy
}
lappend straps [list P vbp [expr {$x + 1.5 - 0.615}] [expr {$x + 18 * 1.5 + 0.615}] [expr {$x + 9.5 * 1.5}]]
set pend [expr {$x + 19 * 1.5 + 2.5}]

# Op-amp PMOS: M6 pairs around the M3/M4 mirror load
set x [expr {$pend + 2.65}]
foreach {d g} {vbp_amp first vbp_amp first mirror mirror first mirror vbp_amp first vbp_amp first} {
  add P $x pmos 10 4 0 [list $d $g VDD]
  set x [expr {$x + 5.6}]
}
set pend [expr {$x - 5.6 + 2.65 + 2.0}]

# Power-down clamps on the PMOS side
set x [expr {$pend + 1.0}]
foreach {w d} {0.3 mirror 0.3 first 0.5 vbp 0.5 sns} {
  add P $x pmos $w 0.5 0 [list $d en VDD]
  set x [expr {$x + 2.0}]
}
set pend [expr {$x - 1.0}]

# Op-amp input pair as ABBA with dummies
set x 2.34
foreach {d g s dummy} {VSS VSS VSS 1 mirror a tail 0 first b tail 0 first b tail 0 mirror a tail 0 VSS VSS VSS 1} {
  add N $x nmos 6 4 0 [list $d $g $s] route $dummy
  set x [expr {$x + 5.2}]
}
set nend [expr {$x - 5.2 + 2.34 + 2.0}]

# Op-amp bias column: M7, tail and diode units around the centre
set x [expr {$nend + 0.87}]
set bias {VSS vbp_amp vbp_amp tail itail itail tail vbp_amp vbp_amp VSS}
for {set i 0} {$i < 10} {incr i} {
  set dummy [expr {$i == 0 || $i == 9}]
  set source [expr {$dummy ? "VSS" : ([lindex $bias $i] eq "itail" ? "footd" : "foot")}]

  # Sources run up to the feet beside the drains, so they step away from the
  # itail strap at the centre
  set side [expr {$i < 5 ? -1 : 1}]
  add N [expr {$x + $i * 2.0}] nmos 1 8 90 [list [lindex $bias $i] itail $source] strap $dummy $side
}
lappend straps [list N itail [expr {$x + 2.0 - 0.865}] [expr {$x + 16.0 + 0.865}] [expr {$x + 9.0}]]
set nend [expr {$x + 18.0 + 0.87 + 2.0}]

# Clamps and the hysteresis switch on the NMOS side
set x [expr {$nend + 1.0}]
foreach {w d g} {0.3 itail enb 0.5 base enb 3 mid hys 3 mid hys} {
  add N $x nmos $w 0.5 0 [list $d $g VSS]
  set x [expr {$x + 2.0}]
}

# Foot switches of the op-amp bias legs
foreach {w d} {0.9 foot 0.3 footd} {
  add N $x nmos $w 0.13 0 [list $d en VSS]
  set x [expr {$x + 2.0}]
}
set nend [expr {$x - 1.0}]

# Start-up area at the right end of both rows
set sx [expr {max($pend, $nend) + 3.0}]
set cursor [dict create P $sx N $sx]
set startcaps {}
foreach {name type w l nets} $startup {
  if {$type eq "cmim"} {
    lappend startcaps [list $w $l {*}$nets]
    continue
  }
  set row [expr {$type eq "pmos" ? "P" : "N"}]
  set orient [expr {$l >= 8 ? ($row eq "P" ? 270 : 90) : 0}]
  set m [master $type $w $l]
  set half [expr {$orient == 0 ? [dict get $m hx] : [dict get $m hy]}]
  set x [expr {[dict get $cursor $row] + $half + 0.6}]
  add $row $x $type $w $l $orient $nets
  dict set cursor $row [expr {$x + $half + 0.9}]
}
set mosend [expr {max([dict get $cursor P], [dict get $cursor N])}]

# Band nets
set rail [dict create P VDD N VSS]
set band [dict create A {sns base q2 a b} B {mid} CN {} CP {}]
proc band_add {name net} {
  global band
  if {$net ni [dict get $band $name]} { dict lappend band $name $net }
}
foreach d $devices {
  if {[dict get $d dummy]} continue
  set row [dict get $d row]
  lassign [dict get $d nets] nd ng ns
  set terms [list $nd $ns]
  if {[dict get $d gate] eq "route"} { lappend terms $ng }
  foreach net $terms {
    if {$net ne [dict get $rail $row]} { band_add C$row $net }
  }
}
foreach s $straps { band_add C[lindex $s 0] [lindex $s 1] }
band_add CN a
foreach c $startcaps { foreach net [lrange $c 2 3] { band_add CN $net } }
band_add CP first
band_add CP vbp_amp
# Logic nets and the base of Qs move while the loop runs (hys toggles at
# VALID), so they take the first tracks, apart from the bias and loop nets.
# Their coupling to itail, first and b disturbed I by 4% at the VALID edge.
set switching {en enb hys sns base}
proc quiet_order {nets} {
  global switching
  set loud {}
  set quiet {}
  foreach net [lsort $nets] {
    if {$net in $switching} { lappend loud $net } else { lappend quiet $net }
  }
  return [list $loud $quiet]
}
foreach name {CN CP} {
  dict set band $name [concat {*}[quiet_order [dict get $band $name]]]
}

# Nets in more than one band, and the ports, run in the spine
set spine {}
foreach net [lsort -unique [concat {*}[dict values $band]]] {
  set count 0
  dict for {name nets} $band { if {$net in $nets} { incr count } }
  if {$count > 1 || ($net in $ports && $net ne "VSS")} { lappend spine $net }
}
foreach net $ports {
  if {$net ni $spine && $net ni {VSS VDD}} { lappend spine $net }
}

# Put VDD between the logic and the quiet nets of the spine as a shield
lassign [quiet_order [lsearch -all -inline -not -exact $spine VDD]] loud quiet
set spine [concat $loud VDD $quiet]
set spinex [dict create]
set i 0
foreach net $spine {
  dict set spinex $net [expr {2.5 + $i * 0.8}]
  incr i
}
set xr [expr {2.5 + [llength $spine] * 0.8 + 2.0}]

# Track use is collected while drawing, and the tracks are drawn last
set tracky [dict create]
set used [dict create]
proc use {name net x} {
  global used
  dict lappend used "$name $net" $x
}
proc ty {name net} {
  global tracky
  dict get $tracky "$name $net"
}

load core
select top cell

# NPN array: 12 x 12 units in nine groups of 4 x 4 with Q1 in the centre, a
# ring of dummies, and a substrate tie in every gap between groups
puts "core: npn array"
set gap 2.0
set gaps {0 1 5 9 13 14}
proc gaps_upto {i {strict 0}} {
  global gaps
  set n 0
  foreach b $gaps { if {$b < $i || (!$strict && $b == $i)} { incr n } }
  return $n
}
set ax $xr
set ay 1.0
set array_w [expr {14 * 6.7 + 6 * $gap}]
set array_h [expr {14 * 7.11 + 6 * $gap}]
proc ucx {i} { global ax gap; expr {$ax + 6.7 * $i + $gap * [gaps_upto $i] + 3.35} }
proc ucy {j} { global ay gap; expr {$ay + 7.11 * $j + $gap * [gaps_upto $j] + 3.33} }
proc gapx {b} { global ax gap; expr {$ax + 6.7 * $b + $gap * [gaps_upto $b 1] + $gap / 2.0} }
proc gapy {b} { global ay gap; expr {$ay + 7.11 * $b + $gap * [gaps_upto $b 1] + $gap / 2.0} }

foreach b $gaps {
  tie [expr {[gapx $b] - 0.4}] 0.5 [expr {[gapx $b] + 0.4}] [expr {[gapy 14] + 0.4}]
  tie [expr {[gapx 0] - 0.4}] [expr {[gapy $b] - 0.4}] [expr {[gapx 14] + 0.4}] [expr {[gapy $b] + 0.4}]
}

# Unit wiring: C joined to B on the right, C on Metal2 to the column track
proc npn_unit {cx cy kind} {
  place npn13G2 $cx $cy
  if {$kind ne "qs"} {
    rect m1 [expr {$cx + 0.655}] [expr {$cy - 1.26}] [expr {$cx + 0.975}] [expr {$cy + 1.25}]
  }
  cut 1 $cx [expr {$cy + 1.135}]
  switch $kind {
    dummy {
      rect m2 [expr {$cx - 0.6}] [expr {$cy + 0.5}] [expr {$cx + 0.6}] [expr {$cy + 1.25}]
    }
    left {
      rect m2 [expr {$cx - 2.15}] [expr {$cy + 1.02}] [expr {$cx + 0.6}] [expr {$cy + 1.25}]
      cut 2 [expr {$cx - 2.0}] [expr {$cy + 1.135}]
    }
    right {
      rect m2 [expr {$cx - 0.6}] [expr {$cy + 1.02}] [expr {$cx + 2.15}] [expr {$cy + 1.25}]
      cut 2 [expr {$cx + 2.0}] [expr {$cy + 1.135}]
    }
    qs {
      rect m2 [expr {$cx - 2.15}] [expr {$cy + 1.02}] [expr {$cx + 0.6}] [expr {$cy + 1.25}]
      cut 2 [expr {$cx - 2.0}] [expr {$cy + 1.135}]
      cut 1 $cx [expr {$cy - 1.14}]
      rect m2 [expr {$cx - 0.6}] [expr {$cy - 1.25}] [expr {$cx + 2.15}] [expr {$cy - 1.03}]
      cut 2 [expr {$cx + 2.0}] [expr {$cy - 1.14}]
    }
  }
}

for {set j 0} {$j < 14} {incr j} {
  set cy [ucy $j]
  for {set i 0} {$i < 14} {incr i} {
    if {$i in {0 13} || $j in {0 13}} {
      set kind dummy
    } elseif {$i in {5 6 7 8} && $j in {5 6 7 8}} {
      set kind left
    } else {
      set kind right
    }
    npn_unit [ucx $i] $cy $kind
  }
  hline m2 [expr {[gapx 0] - 0.3}] [expr {[gapx 14] + 0.3}] $cy 1.0
  foreach b $gaps { cut 1 [gapx $b] $cy }
}

# Qs column beside the array, at its mid height
set qx [expr {$ax + $array_w + 1.0}]
set qy [expr {$ay + ($array_h - 6 * 7.11 - 2 * $gap) / 2.0}]
set qcx [expr {$qx + $gap + 3.35}]
set qtie [list [expr {$qx + 1.0}] [expr {$qx + $gap + 6.7 + 1.0}]]
foreach x $qtie {
  tie [expr {$x - 0.4}] 0.5 [expr {$x + 0.4}] [expr {$qy + 6 * 7.11 + 2 * $gap - 0.6}]
}
foreach y [list [expr {$qy + 1.0}] [expr {$qy + $gap + 6 * 7.11 + 1.0}]] {
  tie [expr {[lindex $qtie 0] - 0.4}] [expr {$y - 0.4}] [expr {[lindex $qtie 1] + 0.4}] [expr {$y + 0.4}]
}
set qcy {}
for {set k 0} {$k < 6} {incr k} {
  set cy [expr {$qy + $gap + 7.11 * $k + 3.33}]
  lappend qcy $cy
  npn_unit $qcx $cy [expr {$k in {0 5} ? "dummy" : "qs"}]
  hline m2 [expr {[lindex $qtie 0] - 0.3}] [expr {[lindex $qtie 1] + 0.3}] $cy 1.0
  foreach x $qtie { cut 1 $x $cy }
}

# Band A: collector tracks of the array and of Qs
set array_top [expr {max($ay + $array_h, $qy + 6 * 7.11 + 2 * $gap)}]
# The sense nets move when the hysteresis switch toggles, so three empty
# tracks keep them off the ends of R_T1 (b, q2) and the op-amp input (a).
set y [expr {$array_top + 1.2}]
foreach net [dict get $band A] {
  dict set tracky "A $net" $y
  set y [expr {$y + ($net eq "base" ? 2.8 : 0.7)}]
}
for {set i 1} {$i <= 12} {incr i} {
  set x [expr {[ucx $i] + 2.0}]
  vline m3 $x [expr {[ucy 1] + 0.95}] [expr {[ty A q2] + 0.15}] 0.3
  cut 3 $x [ty A q2]
  use A q2 $x
}
foreach i {5 6 7 8} {
  set x [expr {[ucx $i] - 2.0}]
  vline m3 $x [expr {[ucy 5] + 0.95}] [expr {[ty A a] + 0.15}] 0.3
  cut 3 $x [ty A a]
  use A a $x
}
set x [expr {$qcx - 2.0}]
vline m3 $x [expr {[lindex $qcy 1] + 0.95}] [expr {[ty A sns] + 0.15}] 0.3
cut 3 $x [ty A sns]
use A sns $x
set x [expr {$qcx + 2.0}]
vline m3 $x [expr {[lindex $qcy 1] - 1.29}] [expr {[ty A base] + 0.15}] 0.3
cut 3 $x [ty A base]
use A base $x

# Resistor row: 80 rppd units and an end dummy each side. R_T1 takes every
# eighth slot, R_T2H and R_T2L fill the rest in order.
puts "core: resistor row"
set rx [expr {$xr + 1.0}]
set ry [expr {[ty A b] + 4.0 + 10.24}]
set yt [expr {$ry + 10.24}]
set yb [expr {$ry - 10.24}]
set rtrack [dict create top [list [expr {$yt + 1.0}] [expr {$yt + 1.8}]] bottom [list [expr {$yb - 1.0}] [expr {$yb - 1.8}]]]
set rrail [dict create top [expr {$yt + 2.8}] bottom [expr {$yb - 2.8}]]
dict set tracky "B mid" [expr {$yt + 4.0}]
set rppd [dict get [master rppd 0.5 20] cell]
proc slotx {s} { global rx; expr {$rx + $s * 1.4} }
proc pady {side} { global yt yb; expr {$side eq "top" ? $yt : $yb} }

set marks {}
for {set s 0} {$s < 82} {incr s} {
  place $rppd [slotx $s] $ry
  lappend marks [list 111 0 [expr {[slotx $s] - 0.43}] [expr {$ry - 10.61}] [expr {[slotx $s] + 0.43}] [expr {$ry + 10.61}]]
}
set rt1 {}
for {set k 0} {$k < 10} {incr k} { lappend rt1 [expr {4 + 8 * $k}] }
set rt2 {}
for {set s 1} {$s <= 80} {incr s} { if {$s ni $rt1} { lappend rt2 $s } }

proc pad_to {s side y} {
  vline m2 [slotx $s] [pady $side] $y 0.2
}

# Series link on one side: a strap between neighbours, else a Metal3 track
proc rlink {s1 s2 side which} {
  global rtrack
  set y [pady $side]
  if {abs($s2 - $s1) == 1} {
    hline m2 [slotx $s1] [slotx $s2] $y 0.3
    return
  }
  set t [lindex [dict get $rtrack $side] $which]
  set dir [expr {$side eq "top" ? 1 : -1}]
  foreach s [list $s1 $s2] {
    pad_to $s $side [expr {$t + 0.15 * $dir}]
    cut 2 [slotx $s] $t
  }
  hline m3 [expr {[slotx $s1] - 0.15}] [expr {[slotx $s2] + 0.15}] $t 0.3
}

for {set k 0} {$k < 9} {incr k} {
  rlink [lindex $rt1 $k] [lindex $rt1 [expr {$k + 1}]] [expr {$k % 2 ? "bottom" : "top"}] 1
}
for {set j 0} {$j < 69} {incr j} {
  rlink [lindex $rt2 $j] [lindex $rt2 [expr {$j + 1}]] [expr {$j % 2 ? "bottom" : "top"}] 0
}

proc rpad_to_band {s net} {
  set x [slotx $s]
  set y [ty A $net]
  pad_to $s bottom [expr {$y - 0.15}]
  stack $x $y 2 4
  use A $net $x
}
rpad_to_band [lindex $rt1 0] b
rpad_to_band [lindex $rt1 9] q2
rpad_to_band [lindex $rt2 0] base

# R_T2H ends at mid, on the top side
set x [slotx [lindex $rt2 60]]
pad_to [lindex $rt2 60] top [expr {[ty B mid] + 0.15}]
stack $x [ty B mid] 2 4
use B mid $x

# VSS ends: R_T2L and both dummies
foreach {s side} [list [lindex $rt2 69] bottom 0 top 0 bottom 81 top 81 bottom] {
  set y [dict get $rrail $side]
  pad_to $s $side [expr {$y + ($side eq "top" ? 0.15 : -0.15)}]
  cut 1 [slotx $s] [dict get $rrail $side]
}
foreach side {top bottom} {
  set y [dict get $rrail $side]
  tie 0.5 [expr {$y - 0.4}] [expr {[slotx 81] + 2.0}] [expr {$y + 0.4}]
}
set rend [expr {[slotx 81] + 2.0}]

# MOS rows
puts "core: MOS rows"
set hn 0.0
set hp 0.0
foreach d $devices {
  set h [half_height [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d orient]]
  if {[dict get $d row] eq "N"} { set hn [expr {max($hn, $h)}] } else { set hp [expr {max($hp, $h)}] }
}
set ynrail [expr {[ty B mid] + 1.5}]
set yn [expr {$ynrail + 1.2 + $hn}]
set y [expr {$yn + $hn + 1.0}]
foreach name {CN CP} {
  foreach net [dict get $band $name] {
    dict set tracky "$name $net" $y
    set y [expr {$y + 0.7}]

    # Leave two empty tracks after the last logic net
    set rest [lrange [dict get $band $name] [expr {[lsearch -exact [dict get $band $name] $net] + 1}] end]
    if {$net in $switching && [llength $rest] && [lindex $rest 0] ni $switching} {
      set y [expr {$y + 1.4}]
    }
  }
  set y [expr {$y + 0.3}]
}
set yprail0 [expr {$y + 0.9}]
set yp [expr {$yprail0 + 1.2 + $hp}]
set yprail1 [expr {$yp + $hp + 1.2}]
set rowy [dict create N $yn P $yp]
set railmetal [dict create N $ynrail P $yprail1]

# Terminal to its track, or to the row's own supply rail
proc terminal {row cx cy tx ty net others {jog 0.0} {side 1}} {
  global rail railmetal
  set toward_band [expr {$row eq "P" ? -1 : 1}]
  if {$net eq [dict get $rail $row]} {
    set dir [expr {-$toward_band}]
    set target [dict get $railmetal $row]
  } else {
    set dir $toward_band
    set target [ty C$row $net]
  }
  foreach {ox oy onet} $others {
    if {$jog == 0.0 && $onet ne $net && abs($ox - $tx) < 0.45 && ($oy - $ty) * $dir > 0} {
      set jog [expr {0.7 * $side}]
    }
  }
  if {$jog != 0.0} {
    set side [expr {$ty > $cy + 0.5 ? 0.02 : ($ty < $cy - 0.5 ? -0.02 : 0.0)}]
    set s [expr {$jog > 0 ? 0.15 : -0.15}]
    hline m2 [expr {$tx - $s}] [expr {$tx + $jog + $s}] [expr {$ty + $side}] 0.2
    set tx [expr {$tx + $jog}]
    set ty [expr {$ty + $side}]
  }
  cut 2 $tx $ty
  if {$net eq [dict get $rail $row]} {
    vline m3 $tx [expr {$ty - 0.15 * $dir}] $target 0.2
  } else {
    vline m3 $tx [expr {$ty - 0.15 * $dir}] [expr {$target + 0.15 * $dir}] 0.2
    cut 3 $tx $target
    use C$row $net $tx
  }
}

foreach d $devices {
  dict with d {
    set m [master $type $w $l]
    set cx [expr {$xr + $x}]
    set cy [dict get $rowy $row]
    place [dict get $m cell] $cx $cy $orient
    lassign $nets nd ng ns
    set pts {}
    foreach t {D S} net [list $nd $ns] {
      lassign [xform $orient {*}[dict get $m $t]] px py
      lappend pts [expr {$cx + $px}] [expr {$cy + $py}] $net
    }
    if {$dummy} {
      lassign [xform $orient [expr {$l / 2.0 + 0.29}] [expr {$w / 2.0 + 0.365}]] hx hy
      rect m2 [expr {$cx - abs($hx)}] [expr {$cy - abs($hy)}] [expr {$cx + abs($hx)}] [expr {$cy + abs($hy)}]
      lassign [lrange $pts 3 5] px py
      terminal $row $cx $cy $px $py $ns {}
      continue
    }
    if {$w < 1.0} {
      foreach {px py net} $pts { ear $cx $cy $px $py {m1 m2} }
    }
    foreach {px py net} $pts {
      terminal $row $cx $cy $px $py $net $pts 0.0 $side
    }
    set little [small $w $l]
    lassign [dict get $m G] gx gy
    if {$orient == 0} {
      set reach [expr {max(abs($gy) - 0.05, max($w / 2.0 - 0.03, 0.145) + 0.22) + 0.15}]
      if {$little} {
        foreach sign {1 -1} {
          ear $cx $cy $cx [expr {$cy + $sign * $gy}] m1 0.26 [expr {$reach + 0.15 - abs($gy)}]
        }
      }
      set outward [expr {$row eq "P" ? -1 : 1}]
      set gx [expr {$cx + $gx}]
      set gy [expr {$cy + $outward * abs($gy)}]
      set jog 0.0
      if {$little && $gate eq "route"} {
        set gy [expr {$cy + $outward * $reach}]
        cut 1 $gx $gy
        ear $cx $cy $gx [expr {$gy - 0.15 * $outward}] m2 0.3 0.7
        set gy [expr {$gy + 0.4 * $outward}]
        foreach {px py net} $pts {
          if {abs($px - $gx) < 0.41} { set jog 0.7 }
        }
      }
      if {$gate eq "route"} { terminal $row $cx $cy $gx $gy $ng {} $jog }
    } elseif {$gate eq "route"} {
      set gx [expr {$cx - abs($gy)}]
      if {$little} {
        ear $cx $cy $gx $cy m1 0.26
        set gx [expr {$gx - 0.1}]
        cut 1 $gx $cy
      }
      set jog [expr {abs($gx - $cx) < 0.45 ? -0.5 : 0.0}]
      terminal $row $cx $cy $gx $cy $ng $pts $jog
    }
  }
}

foreach s $straps {
  lassign $s row net x1 x2 xd
  set cy [dict get $rowy $row]
  hline m2 [expr {$xr + $x1}] [expr {$xr + $x2}] $cy 0.3
  terminal $row 0 $cy [expr {$xr + $xd}] $cy $net {}
}

# Supply rails with their ties, and the N-well of the PMOS row
set xend [expr {$xr + $mosend}]
tie 0.5 [expr {$ynrail - 0.4}] [expr {$xend + 1.0}] [expr {$ynrail + 0.4}]
hline m3 [expr {$xr - 1.0}] [expr {$xend + 1.0}] $ynrail 0.6
rect nwell [expr {$xr - 2.4}] [expr {$yprail0 - 1.0}] [expr {$xend + 2.4}] [expr {$yprail1 + 1.0}]
tie [expr {$xr - 1.8}] [expr {$yprail0 - 0.4}] [expr {$xend + 1.8}] [expr {$yprail0 + 0.4}] n
tie [expr {$xr - 1.8}] [expr {$yprail1 - 0.4}] [expr {$xend + 1.8}] [expr {$yprail1 + 0.4}] n
tie [expr {$xr - 1.4}] [expr {$yprail0 - 0.4}] [expr {$xr - 0.6}] [expr {$yprail1 + 0.4}] n
tie [expr {$xend + 0.6}] [expr {$yprail0 - 0.4}] [expr {$xend + 1.4}] [expr {$yprail1 + 0.4}] n
hline m3 [expr {[dict get $spinex VDD] - 0.3}] [expr {$xend + 1.0}] $yprail1 0.6
for {set x [expr {$xr - 0.5}]} {$x < $xend} {set x [expr {$x + 4.0}]} {
  stack $x $ynrail 1 3
  stack $x $yprail1 1 3
}
stack [dict get $spinex VDD] $yprail1 3 5
dict lappend used "spine VDD" $yprail1
if {"VSS" in [dict get $band CN]} {
  set x [expr {$xend + 0.5}]
  vline m3 $x $ynrail [expr {[ty CN VSS] + 0.15}] 0.2
  cut 3 $x [ty CN VSS]
  use CN VSS $x
}

# Capacitors and the Miller zero resistor, right of everything else
puts "core: capacitors"
set capx [expr {max($xend, $rend, $qx + 2 * $gap + 6.7) + 3.0}]
set rzx [expr {$capx + 1.0}]
set ccx [expr {$capx + 21.6}]
set ycc [expr {[ty CP [lindex [dict get $band CP] end]] + 1.6 + 15.6}]
set ycn0 [ty CN [lindex [dict get $band CN] 0]]
set yca [expr {$ycn0 - 1.6 - 10.6}]
set cax [expr {$capx + 16.6}]
place [dict get [master cmim 30 30] cell] $ccx $ycc
place [dict get [master cmim 20 20] cell] $cax $yca
set rhigh [dict get [master rhigh 0.5 40] cell]
place $rhigh $rzx [expr {$ycc - 20.24}]
lappend marks [list 111 0 [expr {$rzx - 0.43}] [expr {$ycc - 40.85}] [expr {$rzx + 0.43}] [expr {$ycc + 0.37}]]
lappend marks [list 7 0 [expr {$rzx - 0.43}] [expr {$ycc - 40.85}] [expr {$rzx + 0.43}] [expr {$ycc + 0.37}]]

# Top plate to an island of Metal5 beside the plate
proc top_plate {xi yi xplate} {
  rect m5 [expr {$xi - 1.0}] [expr {$yi - 1.0}] [expr {$xi + 1.0}] [expr {$yi + 1.0}]
  rect m6 [expr {$xi - 1.0}] [expr {$yi - 1.0}] [expr {$xplate + 1.0}] [expr {$yi + 1.0}]
  rect via5 [expr {$xi - 0.5}] [expr {$yi - 0.5}] [expr {$xi + 0.5}] [expr {$yi + 0.5}]
}

# Miller: RZ top to the top plate of CC
set xi [expr {$capx + 3.0}]
hline m2 $rzx [expr {$xi + 0.15}] $ycc 0.3
stack $xi $ycc 2 5
top_plate $xi $ycc [expr {$ccx - 14.8}]

# first: RZ bottom to its track
set yrz [expr {$ycc - 40.48}]
hline m2 $rzx [expr {$rzx + 1.15}] $yrz 0.3
vline m2 [expr {$rzx + 1.0}] $yrz [expr {[ty CP first] + 0.15}] 0.2
stack [expr {$rzx + 1.0}] [ty CP first] 2 4
use CP first [expr {$rzx + 1.0}]

# vbp_amp: bottom plate of CC down to its track
set xt [expr {$ccx - 12.0}]
vline m5 $xt [expr {[ty CP vbp_amp] - 0.15}] [expr {$ycc - 15.0}] 1.0
cut 4 $xt [ty CP vbp_amp]
use CP vbp_amp $xt

# a: top plate of CA up to its track
top_plate $xi $yca [expr {$cax - 9.8}]
vline m5 $xi $yca [expr {[ty CN a] + 0.15}] 0.6
cut 4 $xi [ty CN a]
use CN a $xi

# Start-up capacitors right of CA, each with its own island
set right [expr {$ccx + 15.6}]
set x [expr {$cax + 10.6 + 1.0}]
foreach c $startcaps {
  lassign $c w l top bottom
  set hw [expr {$w / 2.0 + 0.6}]
  set hl [expr {$l / 2.0 + 0.6}]
  set xi [expr {$x + 1.0}]
  set xc [expr {$xi + 3.0 + $hw}]
  set yc [expr {$ycn0 - 1.6 - $hl}]
  place [dict get [master cmim $w $l] cell] $xc $yc
  top_plate $xi $yc [expr {$xc - $w / 2.0 + 0.2}]
  vline m5 $xi $yc [expr {[ty CN $top] + 0.15}] 0.6
  cut 4 $xi [ty CN $top]
  use CN $top $xi
  set xb [expr {$xc + $hw - 0.8}]
  vline m5 $xb [expr {$yc + $hl - 0.5}] [expr {[ty CN $bottom] + 0.15}] 0.6
  cut 4 $xb [ty CN $bottom]
  use CN $bottom $xb
  set x [expr {$xc + $hw + 1.0}]
  set right [expr {max($right, $x)}]
}

# Tracks, spine and the ring
puts "core: tracks and spine"
dict for {key xs} $used {
  lassign $key name net
  if {$name eq "spine"} continue
  set y [ty $name $net]
  if {$net in $spine} {
    lappend xs [dict get $spinex $net]
    cut 4 [dict get $spinex $net] $y
    dict lappend used "spine $net" $y
  }
  hline m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y 0.3
}
set ytop [expr {max($yprail1 + 2.0, $ycc + 15.6 + 1.0)}]
foreach net $spine {
  set ys [dict get $used "spine $net"]
  set y2 [expr {$net in $ports ? $ytop : [tcl::mathfunc::max {*}$ys] + 0.15}]
  vline m5 [dict get $spinex $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] $y2 0.3
}

set width [expr {$right + 3.0}]
set height [expr {$ytop + 2.0}]
foreach {x1 y1 x2 y2} [list 0 0 $width 1.0 0 [expr {$height - 1.0}] $width $height \
    0 0 1.0 $height [expr {$width - 1.0}] 0 $width $height] {
  tie $x1 $y1 $x2 $y2
}

# CA bottom plate to the ring
hline m5 $cax [expr {$width - 0.3}] $yca 1.0
stack [expr {$width - 0.5}] $yca 1 5

# Ports
set i 0
foreach net $ports {
  switch $net {
    VDD { pin VDD m3 [expr {$xr}] [expr {$yprail1 - 0.3}] [expr {$xr + 2.0}] [expr {$yprail1 + 0.3}] }
    VSS { pin VSS m1 2.0 0.13 6.0 0.87 }
    default {
      set x [dict get $spinex $net]
      pin $net m5 [expr {$x - 0.15}] [expr {$ytop - 1.0}] [expr {$x + 0.15}] $ytop
    }
  }
}

# Resistor markers
puts "core: markers and GDS"
set markfile [file join $out core_markers.gds]
write_markers $markfile $marks
gds read $markfile
load core
place core_markers 0 0

puts [format "core: %.1f um x %.1f um" $width $height]
gds write [file join $out core.gds]
quit -noprompt
