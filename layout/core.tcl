# rico_dsm core layout: sc_int1 and ota

# Never name a proc "port": the kit's device generators call Magic's own "port" command.

# Paint one rectangle of a layer.
proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }

# Place one kit device (a gencell of sg13g2) with its lower-left corner at x y.
proc dev {name gen x y args} { box ${x}um ${y}um ${x}um ${y}um; eval magic::gencell sg13g2::$gen $name $args }

# Centre of a terminal label of a placed device, in the parent's coordinates.
# MOS nf = 1: D S G; nf > 1: D0 S1 D2 ... (the last column is unlabelled) and G0 G1 ...
# cap_cmim: C1 (top plate, on the MIM contact) and C2 (bottom plate, metal5).
proc pin {inst lab} {
  findlabel $inst/$lab
  set b [box values]
  list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
}

# Bounding box of a placed instance: llx lly urx ury.
proc bbox {inst} { select cell $inst; set b [box values]; select clear; return $b }

# Square of a layer or contact type, side s, centred on x y.
proc via {type x y {s 0.3}} {
  set h [expr {$s / 2.0}]
  rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Horizontal and vertical wires of width w, ends extended by w/2.
proc hw {layer y x1 x2 {w 0.3}} {
  set h [expr {$w / 2.0}]
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
  set h [expr {$w / 2.0}]
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# Port label on a metal pad drawn in this cell (a label over a subcell's paint only is lost).
proc plabel {name layer x y idx} {
  via $layer $x $y 0.3
  box ${x}um ${y}um ${x}um ${y}um
  label $name FreeSans 0.2um 0 0 0 c $layer
  port make $idx
}


# First integrator sampling network

# Unit centres on a 9.91 um grid, columns 0..13 and rows 0..8 with the ring.
# The gaps after column 6 and around rows 1..7 are 3 um wider to hold the
# TopMetal1 buses.
proc sc_int1_x {i} { expr {$i * 9.91 + ($i >= 7 ? 3.0 : 0.0) + 4.655} }
proc sc_int1_y {j} { expr {$j * 9.91 + ($j >= 1 ? 3.0 : 0.0) + ($j >= 8 ? 3.0 : 0.0) + 4.655} }

# Unit role: d (dummy), a (Ci+), b (Ci-), sp and sn (Cs), hp and hn (holes),
# rp and rn (reference decoupling), x (left empty)
proc sc_int1_role {i j} {
  if {$j == 0 && $i >= 1 && $i <= 12} {
    switch $i { 5 { return hp } 6 { return sp } 7 { return sn } 8 { return hn } }
    return [expr {$i < 7 ? "rp" : "rn"}]
  }
  if {$i == 0 || $i == 13 || $j == 0 || $j == 8} { return d }
  set c [expr {$i - 1}]
  if {$j == 4 && $c >= 4 && $c <= 7} { return x }
  return [expr {($c % 4 == 0 || $c % 4 == 3) ? "a" : "b"}]
}

# TopMetal1 strap along one axis
proc sc_int1_strap {x1 y1 x2 y2} {
  if {$x1 == $x2} { vw metal6 $x1 $y1 $y2 1.64 } else { hw metal6 $y1 $x1 $x2 1.64 }
}

# Via4 with pads
proc sc_int1_via4 {x y} {
  via metal5 $x $y 0.5
  via metal4 $x $y 0.5
  via via4 $x $y 0.2
}

# Via stack from metal3 to metal1
proc sc_int1_stack {x y} {
  foreach layer {metal1 metal2 metal3} { via $layer $x $y 0.5 }
  via via1 $x $y 0.2
  via via2 $x $y 0.2
}

# One switch, gate out on one side of its row and drain and source on the
# other, each on a metal2 column down to its net's metal3 track. The
# generator's own vias are left off because on minimum devices they fail
# V1.b and M1.d.
proc sc_int1_switch {name gen x y w d s g dir tracks} {
  upvar reach reach
  if {$dir > 0} { set side {botc 0} } else { set side {topc 0} }
  dev $name $gen $x $y w $w l 0.13 viasrc 0 viadrn 0 viagate 0 {*}$side
  foreach term {D S} net [list $d $s] {
    lassign [pin $name $term] px py
    set yv [expr {$py - $dir * ($w / 2.0 + 0.45)}]
    sc_int1_escape $px $py $yv [dict get $tracks $net] [expr {-$dir}]
    lappend reach $net $px
  }
  lassign [pin $name G] px py
  sc_int1_escape $px $py [expr {$py + $dir * 0.4}] [dict get $tracks $g] $dir
  lappend reach $g $px
}

# Contact to via1 on metal1, then on to a track on metal2. The metal1 must
# stop at the contact, since a drain strip grown past it comes 0.16 um from
# the gate contact (M1.b). Both wires run 0.15 um past their vias for the
# endcap rules (V1.c1, M2.c1, V2.c1).
proc sc_int1_escape {x y yv yt sense} {
  sc_int1_seg metal1 $x $y [expr {$yv + $sense * 0.15}]
  via via1 $x $yv 0.2
  sc_int1_seg metal2 $x [expr {$yv - $sense * 0.15}] [expr {$yt + $sense * 0.15}]
  via via2 $x $yt 0.2
}

proc sc_int1_seg {layer x ya yb} {
  rect $layer [expr {$x - 0.13}] [expr {min($ya, $yb)}] [expr {$x + 0.13}] [expr {max($ya, $yb)}]
}

proc draw_sc_int1 {} {
  load sc_int1
  set half 4.655

  # Place the capacitor units
  # Ci+ (a) and Ci- (b) take whole columns in the order abba abba abba, so
  # both centroids fall on the array centre and linear gradients cancel.
  # Four middle units of the centre row stay empty, two of each, so Ci keeps
  # 40 units a side with the centroids in place.
  # Cs+ and Cs- sit side by side in the middle of the ring's bottom row,
  # mirrored about the centre, each with a hole beside it where its top plate
  # drops straight to the switch tracks below. From the centre row the drops
  # ran 60 um under the VSS sheet and put 23 fF on each inner plate, which
  # raised the weight of the amplifier's offset at the input by 1.2.
  # Eight more units of the bottom row decouple VREFP and VREFN, four each
  # and mirrored about the centre, right above the DAC switches.
  # The dummy ring gives the outer units the same surroundings as the inner ones.
  for {set i 0} {$i < 14} {incr i} {
    for {set j 0} {$j < 9} {incr j} {
      set role [sc_int1_role $i $j]
      if {$role in {hp hn x}} { continue }
      dev cu_${i}_$j cap_cmim [expr {[sc_int1_x $i] - $half}] [expr {[sc_int1_y $j] - $half}] w 8.11 l 8.11
    }
  }

  # Lay the bottom plate sheet
  # The Ci and dummy bottom plates share one VSS sheet on metal5, which also
  # shields the top plates from the substrate. It is cut back around the Cs
  # plates and the holes, down to its lower edge.
  set x0 [expr {[sc_int1_x 0] - $half - 3.0}]
  set x1 [expr {[sc_int1_x 13] + $half + 3.0}]
  set y0 [expr {[sc_int1_y 0] - $half - 3.0}]
  set y1 [expr {[sc_int1_y 8] + $half + 3.0}]
  rect metal5 $x0 $y0 $x1 $y1
  box [expr {[sc_int1_x 4] + $half}]um ${y0}um [expr {[sc_int1_x 9] - $half}]um [expr {[sc_int1_y 1] - $half}]um
  erase metal5

  # Tie the dummy top plates to VSS
  for {set i 0} {$i < 14} {incr i} {
    for {set j 0} {$j < 9} {incr j} {
      if {[sc_int1_role $i $j] ne "d"} { continue }
      set x [sc_int1_x $i]
      set y [sc_int1_y $j]
      set offset [expr {$half + 1.3}]
      if {$j == 0} { set px $x; set py [expr {$y - $offset}]
      } elseif {$j == 8} { set px $x; set py [expr {$y + $offset}]
      } elseif {$i == 0} { set px [expr {$x - $offset}]; set py $y
      } else { set px [expr {$x + $offset}]; set py $y }
      sc_int1_strap $x $y $px $py
      via metal6 $px $py 1.64
      via via5 $px $py 0.62
    }
  }

  # Join the Ci top plates
  # Ci+ columns meet on a bus above the array and Ci- columns on one below.
  # The Ci- columns cut by Cs reach their bus through the channel between
  # Cs+ and Cs-.
  set ytop [expr {[sc_int1_y 7] + $half + 1.8}]
  set ybot [expr {[sc_int1_y 1] - $half - 1.8}]
  set xmid [expr {[sc_int1_x 6] + $half + 1.8}]
  for {set i 1} {$i < 13} {incr i} {
    set x [sc_int1_x $i]
    set role [sc_int1_role $i 1]
    for {set j 1} {$j < 7} {incr j} {
      if {[sc_int1_role $i $j] eq $role && [sc_int1_role $i [expr {$j + 1}]] eq $role} {
        sc_int1_strap $x [sc_int1_y $j] $x [sc_int1_y [expr {$j + 1}]]
      }
    }
    if {$role eq "a"} {
      sc_int1_strap $x [sc_int1_y 7] $x $ytop
    } else {
      sc_int1_strap $x [sc_int1_y 1] $x $ybot
    }
  }
  sc_int1_strap [sc_int1_x 1] $ytop [sc_int1_x 12] $ytop
  sc_int1_strap [sc_int1_x 2] $ybot [sc_int1_x 11] $ybot
  set yend [expr {[sc_int1_y 7] + 2.8}]
  sc_int1_strap $xmid $ybot $xmid $yend
  for {set j 1} {$j < 8} {incr j} {
    set y [sc_int1_y $j]
    if {$j != 4} {
      sc_int1_strap [sc_int1_x 6] $y [sc_int1_x 7] $y
      foreach {i k} {2 3 4 5 8 9 10 11} { sc_int1_strap [sc_int1_x $i] $y [sc_int1_x $k] $y }
    }
  }

  # Drop the Ci buses to metal4
  # Ci- drops from the top of its centre strap rather than from its bus, so
  # that its metal4 run under the sheet is as long as that of Ci+.
  set drops {}
  foreach {net x y} [list VIP [sc_int1_x 4] $ytop VIN $xmid $yend] {
    box [expr {$x - 1.3}]um [expr {$y - 1.3}]um [expr {$x + 1.3}]um [expr {$y + 1.3}]um
    erase metal5
    via metal5 $x $y 2.0
    via via5 $x $y 0.62
    sc_int1_via4 [expr {$x + 0.6}] $y
    lappend drops $net [expr {$x + 0.6}] $y
  }

  # Drop the Cs top plates in the holes
  foreach {net hole cs} {IPP 5 6 IPN 8 7} {
    set x [sc_int1_x $hole]
    set y [sc_int1_y 0]
    sc_int1_strap [sc_int1_x $cs] $y $x $y
    via metal6 $x $y 2.0
    via metal5 $x $y 3.0
    via via5 $x $y 0.62
    sc_int1_via4 $x [expr {$y - 0.9}]
    lappend drops $net $x [expr {$y - 0.9}]
  }

  # Drop the Cs bottom plates
  foreach {net i} {OPP 6 OPN 7} {
    set x [sc_int1_x $i]
    set y [expr {[sc_int1_y 0] - 4.355}]
    sc_int1_via4 $x $y
    lappend drops $net $x $y
  }

  # Tie the reference units to their tracks
  # The strap joining each group runs over the sheet, which shields it from
  # the metal4 drops below. Its centre must lie between 2.18 and 1.66 um
  # below the bottom row to stay on the sheet and still clear the unit
  # plates by the TopMetal1 space. The drops sit 22.63 um either side of the array
  # centre, so VREFN clears the ends of the IPN and VCM tracks it passes.
  set ystrap [expr {[sc_int1_y 0] - $half - 1.9}]
  set ypad [expr {$y0 - 1.5}]
  set xcentre [expr {([sc_int1_x 6] + [sc_int1_x 7]) / 2.0}]
  foreach {net first last side} {VREFP 1 4 -1 VREFN 9 12 1} {
    for {set i $first} {$i <= $last} {incr i} {
      sc_int1_strap [sc_int1_x $i] [sc_int1_y 0] [sc_int1_x $i] $ystrap
    }
    set x [expr {$xcentre + $side * 22.63}]
    sc_int1_strap [expr {min([sc_int1_x $first], $x)}] $ystrap [expr {max([sc_int1_x $last], $x)}] $ystrap
    sc_int1_strap $x $ystrap $x $ypad
    via metal6 $x $ypad 1.64
    via metal5 $x $ypad 2.0
    via via5 $x $ypad 0.62
    sc_int1_via4 $x [expr {$ypad - 0.6}]
    lappend drops $net $x [expr {$ypad - 0.6}]
  }

  # Assign the switch tracks
  # The drain and source nets run between the two rows and the clocks run
  # outside them, so no clock track lies next to a top plate net.
  set yp -12.5
  set yn [expr {$yp - 11.0}]
  set xs 44.5
  set xl 41.0
  set xr 100.5
  set tracks {}
  set k 0
  foreach net {HOLDB P2EB SELNB SELPB P1EB P1B} { dict set tracks $net [expr {$yp + 3.2 + 0.8 * $k}]; incr k }
  set k 0
  foreach net {INP OPP VREFP IPP VIP VCM VIN IPN VREFN OPN INN} { dict set tracks $net [expr {$yp - 1.0 - 0.8 * $k}]; incr k }
  set k 0
  foreach net {P1 P1E SELN SELP P2E HOLD} { dict set tracks $net [expr {$yn - 2.3 - 0.8 * $k}]; incr k }
  set reach {}

  # Place the switches
  # Every switch of the positive half has its twin mirrored about the block
  # centre, so that both halves see the same wiring.
  set k 0
  foreach {name w d s g} {
    mp1 0.6 INP OPP P1B   mp2 0.3 IPP VCM P1EB   mp3 0.3 VREFP OPP SELPB
    mp5 0.3 VIP IPP P2EB  mp6 0.3 VCM VIP HOLDB  mp13 0.3 VCM OPP HOLDB
    mp14 0.3 VCM IPP HOLDB  mp16 0.3 VCM IPN HOLDB  mp15 0.3 VCM OPN HOLDB
    mp12 0.3 VCM VIN HOLDB  mp11 0.3 VIN IPN P2EB  mp10 0.3 VREFP OPN SELNB
    mp8 0.3 IPN VCM P1EB  mp7 0.6 INN OPN P1B
  } {
    sc_int1_switch $name sg13_lv_pmos [expr {$xs + 4.0 * $k - 0.715}] $yp $w $d $s $g 1 $tracks
    incr k
  }
  set k 2
  foreach {name w d s g} {
    mn1 0.6 INP OPP P1   mn2 0.3 VCM IPP P1E   mn4 0.3 OPP VREFN SELN
    mn5 0.3 IPP VIP P2E  mn6 0.3 VIP VCM HOLD  mn12 0.3 VIN VCM HOLD
    mn11 0.3 IPN VIN P2E  mn9 0.3 OPN VREFN SELP  mn8 0.3 VCM IPN P1E
    mn7 0.6 INN OPN P1
  } {
    sc_int1_switch $name sg13_lv_nmos [expr {$xs + 2.0 + 4.0 * $k - 0.405}] $yn $w $d $s $g -1 $tracks
    incr k
  }

  # Run the array drops to their tracks
  foreach {net x y} $drops {
    lappend reach $net $x
    vw metal4 $x $y [dict get $tracks $net] 0.5
    via via3 $x [dict get $tracks $net] 0.2
    via metal3 $x [dict get $tracks $net] 0.4
  }

  # Draw the tracks
  # Each track spans only its own taps, to keep the coupling between
  # neighbouring tracks low.
  dict for {net y} $tracks {
    set taps {}
    foreach {n x} $reach { if {$n eq $net} { lappend taps $x } }
    set taps [lsort -real $taps]
    dict set ends $net [lindex $taps 0]
    set left [lindex $taps 0]
    hw metal3 $y $left [expr {max([lindex $taps end], $left + 1.0)}] 0.3
  }

  # Draw the well and taps
  set ytap [expr {$yp + 2.2}]
  rect nwell [expr {$xs - 2.0}] [expr {$yp - 0.6}] [expr {$xs + 54.0}] [expr {$ytap + 0.7}]
  rect nsd [expr {$xs - 1.4}] [expr {$ytap - 0.2}] [expr {$xs + 53.4}] [expr {$ytap + 0.2}]
  rect nsc [expr {$xs - 1.3}] [expr {$ytap - 0.1}] [expr {$xs + 53.3}] [expr {$ytap + 0.1}]
  hw metal1 $ytap [expr {$xs - 1.2}] [expr {$xs + 53.2}] 0.4
  set ysub [expr {$yn - 1.3}]
  rect psd [expr {$xl - 3.4}] [expr {$ysub - 0.2}] [expr {$xr + 3.4}] [expr {$ysub + 0.2}]
  rect psc [expr {$xl - 3.3}] [expr {$ysub - 0.1}] [expr {$xr + 3.3}] [expr {$ysub + 0.1}]
  hw metal1 $ysub [expr {$xl - 3.2}] [expr {$xr + 3.2}] 0.4

  # Tie the sheet to the p-taps
  foreach x [list [expr {$xl - 2.0}] [expr {$xr + 2.0}]] {
    sc_int1_via4 $x [expr {$y0 + 1.0}]
    vw metal4 $x [expr {$y0 + 1.0}] $ysub 0.5
    via via3 $x $ysub 0.2
    sc_int1_stack $x $ysub
  }

  # Label the ports
  set index 1
  foreach net {INP INN VREFP VREFN VCM VIP VIN SELP SELPB SELN SELNB P1 P1B P1E P1EB P2E P2EB HOLD HOLDB} {
    plabel $net metal3 [dict get $ends $net] [dict get $tracks $net] $index
    incr index
  }
  plabel VDD metal1 [expr {$xs - 1.0}] $ytap 20
  plabel VSS metal1 [expr {$xl - 3.0}] $ysub 21
}


# Second integrator amplifier

# Return a label's lower-left corner, which is the exact centre of its contact
proc ota_label {inst lab} {
  findlabel $inst/$lab
  lrange [box values] 0 1
}

# Place a MOS gencell centred on xc with its bottom at yb
# Source and drain wires leave on the side named by dir and gate wires on the other side,
# so the gate contacts are drawn on that other side only.
proc ota_mos {name gen xc yb dir row args} {
  global ota
  if {$dir eq "down"} { set ends {topc 1 botc 0} } else { set ends {topc 0 botc 1} }
  dev $name $gen 0 $yb viasrc 0 viadrn 0 viagate 0 {*}$ends {*}$args
  lassign [bbox $name] x1 y1 x2 y2
  select cell $name
  move to [expr {$xc - ($x2 - $x1) / 2.0}]um ${yb}um
  select clear
  set ota($name,nf) 1
  foreach {key value} $args { if {$key eq "nf"} { set ota($name,nf) $value } }
  set ota($name,dir) $dir
  set ota($name,row) $row
  lappend ota(rowinst,$row) $name
}

# Record the pins of a device: cN for diffusion column N, gN for gate N
proc ota_conn {name pairs} {
  global ota
  set nf $ota($name,nf)
  set dir $ota($name,dir)
  lassign [bbox $name] x1 y1 x2 y2
  if {$nf == 1} {
    set d0 [ota_label $name D]
    set pitch [expr {[lindex [ota_label $name S] 0] - [lindex $d0 0]}]
  } else {
    set d0 [ota_label $name D0]
    set pitch [expr {[lindex [ota_label $name S1] 0] - [lindex $d0 0]}]
  }
  foreach {key net} $pairs {
    set k [string range $key 1 end]
    if {[string index $key 0] eq "c"} {
      set x [expr {[lindex $d0 0] + $k * $pitch}]
      set y [lindex $d0 1]
      set side $dir
    } else {
      lassign [ota_label $name [expr {$nf == 1 ? "G" : "G$k"}]] x y
      set side [expr {$dir eq "down" ? "up" : "down"}]
    }
    set edge [expr {$side eq "down" ? $y1 : $y2}]
    ota_pin $net $x $y $edge $side $ota($name,row)
  }
}

# Record one pin and the channel it drops into
proc ota_pin {net x y edge side row} {
  global ota
  set ch [expr {$side eq "down" ? $row : $row + 1}]
  lappend ota(pins) [list $net $x $y $edge $side $ch]
}

# Draw a substrate or well tap column
proc ota_tap {diff xc yb h net side row} {
  global ota
  lappend ota(tapx,$row) [expr {$xc - 0.3}] [expr {$xc + 0.3}]
  set cont [expr {$diff eq "psd" ? "psc" : "nsc"}]
  rect $diff [expr {$xc - 0.3}] $yb [expr {$xc + 0.3}] [expr {$yb + $h}]
  rect $cont [expr {$xc - 0.1}] [expr {$yb + 0.17}] [expr {$xc + 0.1}] [expr {$yb + $h - 0.17}]
  rect metal1 [expr {$xc - 0.13}] [expr {$yb + 0.1}] [expr {$xc + 0.13}] [expr {$yb + $h - 0.1}]
  if {$side eq "down"} {
    ota_pin $net $xc [expr {$yb + 0.3}] $yb down $row
  } else {
    ota_pin $net $xc [expr {$yb + $h - 0.3}] [expr {$yb + $h}] up $row
  }
}

# Tie every terminal of a one-finger dummy together in metal1
# LVS drops a device whose terminals are all on one net.
proc ota_dummy {name w} {
  lassign [ota_label $name D] xd yd
  set xs [lindex [ota_label $name S] 0]
  set yg [lindex [ota_label $name G] 1]
  rect metal1 [expr {$xd - 0.13}] [expr {$yg - 0.08}] [expr {$xs + 0.13}] [expr {$yd + $w / 2.0 - 0.1}]
}

# Return the top of a placed row
proc ota_rowtop {row} {
  global ota
  set top -1e9
  foreach inst $ota(rowinst,$row) { set top [expr {max($top, [lindex [bbox $inst] 3])}] }
  return $top
}

proc draw_ota {} {
  global ota
  array unset ota
  load ota

  # Assign channel tracks, bottom to top
  # Nets reached from the row below sit low and nets reached from the row above sit high,
  # so metal2 drops of different nets never overlap. Pair nets take mirrored neighbours.
  # In channel 4 the clock tracks sit lowest, with VBN between them and AIP and AIN. A clock
  # beside only one of AIP and AIN (P1 by AIP, P2 by AIN) put 2 fF of unlike clock charge on
  # the summing nodes and a systematic 3 mV offset at the input.
  set tracks(0) {PDB VBN PD}
  set tracks(1) {cmtail PDB VSS sensen sensep VDD cmfb}
  set tracks(2) {VCM V2N V2P GNP GNN}
  # A name ending in .2 is a second track of that net, which gives the other net of a pair the
  # same neighbour: the tail below V2N matches the tail above V2P, and VBN above AIN matches VBN
  # below AIP (Design review of rico_dsm, row 29).
  set tracks(3) {ntail.2 V2N V2P ntail VSS VREFN GNP GNN RBP RBN AIP AIN}
  set tracks(4) {P1 HOLD P2 VBN AIP AIN VBN.2}
  set tracks(5) {ptail.2 V2N V2P ptail VDD PDB cmfb VCM AIP AIN RTP RTN RBP RBN}
  set tracks(6) {PD PDB cmfb P1B P2B HOLDB}
  set pitch 0.7
  set margin 1.0

  # Place rows bottom up, each above its channel
  set y 0.0
  for {set row 0} {$row <= 6} {incr row} {
    set n 0
    foreach net $tracks($row) {
      set ota(track,$row,$net) [expr {$y + $margin + $n * $pitch}]
      incr n
    }
    set y [expr {$y + 2 * $margin + ($n - 1) * $pitch}]
    set ota(rowy,$row) $y
    if {$row == 6} break

    switch $row {
      0 {
        # Place CMFB tail, power-down stack and inverter
        # XM12 and XM13 share one diffusion around cmtail, so both sense tails match.
        ota_mos m12 sg13_lv_nmos 0 $y up 0 w 1 l 4 nf 2
        ota_conn m12 {c0 sensen c1 cmtail c2 sensep g0 VBN g1 VBN}
        ota_mos m14 sg13_lv_nmos -8 $y up 0 w 0.3 l 0.3 nf 2
        ota_conn m14 {c0 cmtail c2 VSS g0 PDB g1 PDB}
        # Widen cmstack to the metal1 minimum area
        lassign [ota_label m14 S1] x1 y1
        rect metal1 [expr {$x1 - 0.13}] $y1 [expr {$x1 + 0.13}] [expr {$y1 + 0.4}]
        ota_mos xinvn sg13_lv_nmos 8 $y up 0 w 0.15 l 0.13
        ota_conn xinvn {c0 PDB c1 VSS g0 PD}
        foreach x {-5.8 5.8 -10 10} { ota_tap psd $x $y 1.6 VSS up 0 }
      }
      1 {
        # Place CMFB sense pairs
        # XM11 XM10 XM9 XM8 share one diffusion mirrored about the axis, so each side
        # sees the same neighbours and wiring.
        ota_mos m8 sg13_lv_nmos 0 $y down 1 w 0.3 l 10 nf 4
        ota_conn m8 {c0 VDD c1 sensen c2 cmfb c3 sensep c4 VDD g0 V2N g1 VCM g2 VCM g3 V2P}
        foreach x {-22.6 22.6} { ota_tap psd $x $y 1.0 VSS down 1 }
      }
      2 {
        # Place NMOS input pair
        # Two 4 um fingers each in ABBA put both centroids on the axis and cancel a linear
        # gradient. Dummies tied to VSS give the outer fingers the same poly surroundings.
        ota_mos mn sg13_lv_nmos 0 $y up 2 w 4 l 8 nf 4
        ota_conn mn {c0 V2N c1 ntail c2 V2P c3 ntail c4 V2N g0 GNP g1 GNN g2 GNN g3 GNP}
        foreach {name x} {dnl -21.85 dnr 21.85} {
          ota_mos $name sg13_lv_nmos $x $y up 2 w 4 l 8
          ota_dummy $name 4
          ota_conn $name {c0 VSS}
        }
        foreach x {-27.5 27.5} { ota_tap psd $x $y 4.0 VSS up 2 }
      }
      3 {
        # Place NMOS tail on the axis, then a tap and a level-shift switch on each side
        # XM6 keeps the 1 um by 4 um finger of the bias diode it mirrors. A wider finger carries
        # more current per um in this kit (narrow-width effect), so the mirror ratio would drift.
        ota_mos m6 sg13_lv_nmos 0 $y down 3 w 1 l 4 nf 5
        ota_conn m6 {c0 VSS c1 ntail c2 VSS c3 ntail c4 VSS c5 ntail
                     g0 VBN g1 VBN g2 VBN g3 VBN g4 VBN}
        ota_mos swnp sg13_lv_nmos -14.61 $y down 3 w 0.3 l 0.13 nf 4
        ota_conn swnp {c0 VREFN c1 GNP c2 RBP c3 VREFN c4 RBP g0 HOLD g1 P1 g2 P2 g3 HOLD}
        ota_mos swnn sg13_lv_nmos 14.61 $y down 3 w 0.3 l 0.13 nf 4
        ota_conn swnn {c0 RBN c1 VREFN c2 RBN c3 GNN c4 VREFN g0 HOLD g1 P2 g2 P1 g3 HOLD}
        foreach x {-12.27 12.27} { ota_tap psd $x $y 1.5 VSS down 3 }
      }
      4 {
        # Place PMOS input pair
        # Four 5 um fingers each in ABBA ABBA share one centroid on the axis. The pair has its
        # own well on ptail, so its dummies are tied to ptail to be all on one net.
        ota_mos mp sg13_lv_pmos 0 $y up 4 w 5 l 1 nf 8
        ota_conn mp {c0 V2N c1 ptail c2 V2P c3 ptail c4 V2N c5 ptail c6 V2P c7 ptail c8 V2N
                     g0 AIP g1 AIN g2 AIN g3 AIP g4 AIP g5 AIN g6 AIN g7 AIP}
        foreach {name x} {dpl -7.6 dpr 7.6} {
          ota_mos $name sg13_lv_pmos $x $y up 4 w 5 l 1
          ota_dummy $name 5
          ota_conn $name {c0 ptail}
        }
        # Keep the taps off the XM1 drops above, which would leave a metal2 notch (M2.b)
        foreach x {-10.95 10.95} { ota_tap nsd $x $y 4.0 ptail up 4 }
      }
      5 {
        # Place PMOS tail and CMFB diode on the axis, then the pull-up, inverter and switches
        # XM1 (21 fingers) and XM7 (4 fingers) share one 0.5 um by 1 um finger unit so that they
        # mirror, and one diffusion with VDD on every even column. The four XM7 fingers sit in
        # the middle, which puts both centroids within half a finger pitch of the axis.
        ota_mos m1 sg13_lv_pmos 0 $y down 5 w 0.5 l 1 nf 25
        set pins {}
        for {set k 0} {$k <= 25} {incr k} {
          if {$k % 2 == 0} { set net VDD } elseif {$k == 11 || $k == 13} { set net cmfb } else { set net ptail }
          lappend pins c$k $net
        }
        for {set k 0} {$k < 25} {incr k} { lappend pins g$k cmfb }
        ota_conn m1 $pins
        ota_mos m16 sg13_lv_pmos -20.83 $y down 5 w 0.3 l 0.3
        ota_conn m16 {c0 cmfb c1 VDD g0 PDB}
        ota_mos xinvp sg13_lv_pmos 20.83 $y down 5 w 0.3 l 0.3
        ota_conn xinvp {c0 PDB c1 VDD g0 PD}
        ota_mos swpp sg13_lv_pmos -23.415 $y down 5 w 0.3 l 0.13 nf 3
        ota_conn swpp {c0 AIP c1 RTP c2 VCM c3 RTP g0 P1B g1 P2B g2 HOLDB}
        ota_mos swpn sg13_lv_pmos 23.415 $y down 5 w 0.3 l 0.13 nf 3
        ota_conn swpn {c0 RTN c1 VCM c2 RTN c3 AIN g0 HOLDB g1 P2B g2 P1B}
        # Put the inner taps right beside the array, so its centre stays within 20 um of a
        # well tie (LU.a)
        foreach x {-18.87 18.87 -25.8 25.8} { ota_tap nsd $x $y 1.15 VDD down 5 }
      }
    }
    set top [ota_rowtop $row]
    set ota(rowtop,$row) $top
    set y $top
  }

  # Draw the ptail well of the pair and the VDD well of row 5
  foreach row {4 5} {
    set x1 1e9; set x2 -1e9
    foreach inst $ota(rowinst,$row) {
      lassign [bbox $inst] a b c d
      set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
    }
    set x1 [expr {min($x1, [tcl::mathfunc::min {*}$ota(tapx,$row)])}]
    set x2 [expr {max($x2, [tcl::mathfunc::max {*}$ota(tapx,$row)])}]
    rect nwell [expr {$x1 - 0.6}] [expr {$ota(rowy,$row) - 0.6}] [expr {$x2 + 0.6}] [expr {$ota(rowtop,$row) + 0.6}]
  }

  # Place capacitor pairs mirrored about the axis
  # The level-shift pair flanks rows 3 and 4 and drops into channel 3. The restore and CMFB
  # pairs flank row 5 and drop into channel 5, raised to keep TopMetal1 clear of the big pair.
  set caps {
    xc6 -27.4 20 AIP GNP 3 0.5     xc7 27.4 20 AIN GNN 3 0.5
    xc8 -34.665 2.83 RTP RBP 5 2.4 xc9 34.665 2.83 RTN RBN 5 2.4
    xc2 -29.665 2.53 cmfb V2N 5 2.4 xc1 29.665 2.53 cmfb V2P 5 2.4
  }
  foreach {name xc size top bottom ch lift} $caps {
    set yc [expr {$ota(rowy,$ch) + $lift}]
    dev $name cap_cmim 0 $yc w $size l $size
    lassign [bbox $name] x1 y1 x2 y2
    set half [expr {($x2 - $x1) / 2.0}]
    select cell $name; move to [expr {$xc - $half}]um ${yc}um; select clear
    set yd [expr {$yc - 1.2}]
    # Tap the bottom plate on the side facing the axis
    set xb [expr {$xc > 0 ? $xc - $half + 0.4 : $xc + $half - 0.4}]
    rect metal5 [expr {$xb - 0.2}] [expr {$yd - 0.3}] [expr {$xb + 0.2}] [expr {$yc + 0.5}]
    via via4 $xb $yd 0.2
    rect metal4 [expr {$xb - 0.15}] [expr {$ota(track,$ch,$bottom) - 0.15}] [expr {$xb + 0.15}] [expr {$yd + 0.2}]
    via via3 $xb $ota(track,$ch,$bottom) 0.2
    lappend ota(xs,$ch,$bottom) $xb
    # Strap the top plate on TopMetal1 to a via island below the plate
    rect metal6 [expr {$xc - 0.82}] [expr {$yd - 0.82}] [expr {$xc + 0.82}] [expr {$yc + $half}]
    via via5 $xc $yd 0.62
    via metal5 $xc $yd 0.9
    via via4 $xc $yd 0.2
    rect metal4 [expr {$xc - 0.15}] [expr {$ota(track,$ch,$top) - 0.15}] [expr {$xc + 0.15}] [expr {$yd + 0.2}]
    via via3 $xc $ota(track,$ch,$top) 0.2
    lappend ota(xs,$ch,$top) $xc
  }

  # Drop every pin in metal1 past the device edge, then in metal2 to its track
  foreach pin $ota(pins) {
    lassign $pin net x y edge side ch
    set s [expr {$side eq "down" ? -1 : 1}]
    set yv [expr {$edge + $s * 0.45}]
    set yt $ota(track,$ch,$net)
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $yv - 0.18)}] [expr {$x + 0.13}] [expr {max($y, $yv + 0.18)}]
    via via1 $x $yv 0.2
    rect metal2 [expr {$x - 0.13}] [expr {min($yv, $yt) - 0.18}] [expr {$x + 0.13}] [expr {max($yv, $yt) + 0.18}]
    via via2 $x $yt 0.2
    lappend ota(xs,$ch,$net) $x
    lappend ota(m2,$ch) [list $net $x [expr {min($yv, $yt)}] [expr {max($yv, $yt)}]]
  }

  # Check drops of different nets for overlap
  for {set ch 0} {$ch <= 6} {incr ch} {
    if {![info exists ota(m2,$ch)]} continue
    set list $ota(m2,$ch)
    for {set i 0} {$i < [llength $list]} {incr i} {
      lassign [lindex $list $i] n1 xa ya1 ya2
      for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
        lassign [lindex $list $j] n2 xb yb1 yb2
        if {$n1 ne $n2 && abs($xa - $xb) < 0.5 && $ya1 < $yb2 + 0.6 && $yb1 < $ya2 + 0.6} {
          puts "ota: drops $n1 and $n2 collide in channel $ch at x $xa $xb"
        }
      }
    }
  }

  # Assign metal4 trunks to nets with tracks in more than one channel
  # Pair nets run mirrored at the sides and shared nets on the axis, so no shared track
  # crosses the trunks of one side only. The side trunks run under the level-shift caps
  # between their two drops, where no metal4 drop of a cap crosses them.
  foreach key [array names ota xs,*] { incr channels([lindex [split $key ,] 2]) }
  foreach left {V2N GNP AIP RTP RBP} right {V2P GNN AIN RTN RBN} x {19.0 19.8 20.6 21.4 22.2} {
    if {$channels($left) < 2} continue
    set trunk($left) -$x
    set trunk($right) $x
  }
  foreach net {PD VBN VSS cmfb VDD VCM PDB} x {-2.4 -1.6 -0.8 0 0.8 1.6 2.4} { set trunk($net) $x }

  # Draw metal3 tracks and metal4 trunks
  foreach key [array names ota xs,*] {
    lassign [split $key ,] - ch net
    set xs $ota($key)
    if {[info exists trunk($net)]} { lappend xs $trunk($net) }
    set yt $ota(track,$ch,$net)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.5)}]
    hw metal3 $yt $x1 $x2
    set ota(tracks,$net,$ch) [list $x1 $yt]
    set ota(span,$ch,$net) [list $x1 $x2]
    if {[info exists trunk($net)]} {
      via via3 $trunk($net) $yt 0.2
      lappend ys($net) $yt
    }
  }
  # Draw each second track over the mirror image of the span where the partner's track runs
  # beside the net's first track, so that both nets of the pair run beside the net equally far.
  # A second track at the channel's bottom also sees the drops and contacts of the row below, so
  # it keeps only the share of that span, from its outer end, at which the extraction read the
  # pair alike (design notes, Pairs of nets in the drawn ota).
  # Tie it by a via2 wherever a drop of the net crosses it, or by a via3 to the net's trunk.
  set second {3 ntail V2P 0.7 4 VBN AIP 1.0 5 ptail V2P 0.5}
  foreach {ch net partner keep} $second {
    lassign $ota(span,$ch,$net) a1 a2
    lassign $ota(span,$ch,$partner) b1 b2
    set x1 [expr {-min($a2, $b2)}]
    set x2 [expr {-max($a1, $b1)}]
    set x2 [expr {$x1 + $keep * ($x2 - $x1)}]
    set ys2 $ota(track,$ch,$net.2)
    set tied 0
    foreach drop $ota(m2,$ch) {
      lassign $drop dnet x ya yb
      if {$dnet eq $net && $ya <= $ys2 && $ys2 <= $yb && $x >= $x1 && $x <= $x2} {
        via via2 $x $ys2 0.2
        incr tied
      }
    }
    if {[info exists trunk($net)] && $trunk($net) >= $x1 && $trunk($net) <= $x2} {
      via via3 $trunk($net) $ys2 0.2
      lappend ys($net) $ys2
      incr tied
    }
    if {$tied == 0} { error "ota: the second $net track in channel $ch is tied to nothing" }
    hw metal3 $ys2 $x1 $x2
    puts "ota: second $net track in channel $ch from $x1 to $x2 um, $tied ties"
  }
  foreach net [array names trunk] {
    set y1 [tcl::mathfunc::min {*}$ys($net)]
    vw metal4 $trunk($net) $y1 [expr {max([tcl::mathfunc::max {*}$ys($net)], $y1 + 0.5)}]
  }

  # Label ports on their trunks, or on a track stub where a net has no trunk
  set index 1
  foreach net {AIP AIN V2P V2N VCM VREFN VBN PD P1 P1B P2 P2B HOLD HOLDB VDD VSS} {
    if {[info exists trunk($net)]} {
      plabel $net metal4 $trunk($net) [expr {[tcl::mathfunc::min {*}$ys($net)] + 0.35}] $index
    } else {
      set key [lindex [array names ota tracks,$net,*] 0]
      lassign $ota($key) x yt
      hw metal3 $yt [expr {$x - 0.6}] $x
      plabel $net metal3 [expr {$x - 0.6}] $yt $index
    }
    incr index
  }
}


# Draw and write both cells
if {[catch {
    foreach cell {sc_int1 ota} {
        puts "core: drawing $cell"
        draw_$cell
        load $cell
        puts "core: writing $cell.gds"
        gds write $cell.gds
    }
} message]} {
    puts "core: failed: $message"
} else {
    puts "core: done"
}
quit -noprompt
