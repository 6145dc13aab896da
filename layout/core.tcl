# DRAWING HELPERS
# Lengths are in um, and every kit device is centred on the point given. Stripe k of a transistor
# is its k-th source/drain contact from the left and finger j its j-th gate. At L = 0.15 the kit
# contacts even gates below the channel and odd gates above it.

snap internal
drc off
cellname rename (UNNAMED) core

proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
  paint $layer
}

proc place {name device x y args} {
  set turn 0
  set flip 0
  if {[dict exists $args turn]} {set turn [dict get $args turn]; dict unset args turn}
  if {[dict exists $args flip]} {set flip [dict get $args flip]; dict unset args flip}
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
  select cell $name
  if {$turn} {clockwise $turn}
  if {$flip} {sideways}
  lassign [box values] x1 y1 x2 y2
  set width [magic::i2u [expr {$x2 - $x1}]]
  set height [magic::i2u [expr {$y2 - $y1}]]
  move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
  select clear
}

proc half {a b} {expr {($a + $b) / 2.0}}

# cuts with landing pads on both metals, stretched into a column by span
proc via1 {x y {span 0}} {
  set h [expr {$span / 2.0}]
  rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16 - $h}] [expr {$x + 0.16}] [expr {$y + 0.16 + $h}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16 - $h}] [expr {$x + 0.16}] [expr {$y + 0.16 + $h}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13 - $h}] [expr {$x + 0.13}] [expr {$y + 0.13 + $h}]
}

proc via2 {x y {span 0}} {
  set h [expr {$span / 2.0}]
  rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19 - $h}] [expr {$x + 0.19}] [expr {$y + 0.19 + $h}]
  rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19 - $h}] [expr {$x + 0.19}] [expr {$y + 0.19 + $h}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14 - $h}] [expr {$x + 0.14}] [expr {$y + 0.14 + $h}]
}

proc via3 {x y {span 0}} {
  set h [expr {$span / 2.0}]
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2 - $h}] [expr {$x + 0.2}] [expr {$y + 0.2 + $h}]
  rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2 - $h}] [expr {$x + 0.2}] [expr {$y + 0.2 + $h}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16 - $h}] [expr {$x + 0.16}] [expr {$y + 0.16 + $h}]
}

proc via12 {x y {span 0}} {via1 $x $y $span; via2 $x $y $span}

# cut arrays over an area, for device terminals
proc via1_area {x1 y1 x2 y2} {
  rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
  rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
  rect via1 $x1 $y1 $x2 $y2
}

proc via2_area {x1 y1 x2 y2} {
  rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
  rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
  rect via2 $x1 $y1 $x2 $y2
}

# a lone stack needs a larger met3 pad for the minimum area
proc via123 {x y} {
  via1 $x $y; via2 $x $y; via3 $x $y
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# source/drain stripe x, gate finger x
proc pitch {l} {expr {$l < 0.5 ? 0.48 : $l + 0.29}}
proc sx {cx nf l k} {expr {$cx + ($k - $nf / 2.0) * [pitch $l]}}
proc fx {cx nf l j} {expr {$cx + ($j + 0.5 - $nf / 2.0) * [pitch $l]}}

# via column on a stripe between y1 and y2
proc tap {x y1 y2} {via1 $x [half $y1 $y2] [expr {$y2 - $y1 - 0.32}]}

# gate pad and guard ring offsets beyond the channel edge
proc pad_offset {type} {expr {$type eq "pfet" ? 0.32 : 0.275}}
proc ring_offset {type} {expr {$type eq "pfet" ? 0.83 : 0.785}}

# met1 bar over the gate pads of fingers j1..j2 on one side (1 above, -1 below)
proc gate_bar {type cx cy w nf l side j1 j2} {
  set y [expr {$cy + $side * ($w / 2.0 + [pad_offset $type])}]
  set reach [expr {$l < 0.5 ? 0.145 : 0.48}]
  rect metal1 [expr {[fx $cx $nf $l $j1] - $reach}] [expr {$y - 0.115}] [expr {[fx $cx $nf $l $j2] + $reach}] [expr {$y + 0.115}]
  return $y
}

# short L: the gate pad is stretched away from the channel until a via fits
proc gate_via {type cx cy w nf l j} {
  set side [expr {$j % 2 ? 1 : -1}]
  set x [fx $cx $nf $l $j]
  set edge [expr {$cy + $side * ($w / 2.0 + 0.16)}]
  set y [expr {$edge + $side * 0.16}]
  rect metal1 [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + $side * 0.32}]
  via1 $x $y
  return $y
}

# a dummy gate tied to the guard ring through local interconnect, both ends where both are contacted
proc dummy_gate {type cx cy w nf l j} {
  set x [fx $cx $nf $l $j]
  set inner [expr {$w / 2.0 + [pad_offset $type] + 0.085}]
  set outer [expr {$w / 2.0 + [ring_offset $type]}]
  if {$l < 0.5} {
    set sides [expr {$j % 2 ? 1 : -1}]
    set reach 0.165
  } else {
    set sides {1 -1}
    set reach 0.5
  }
  foreach side $sides {
    rect locali [expr {$x - $reach}] [expr {$cy + $side * $inner}] [expr {$x + $reach}] [expr {$cy + $side * $outer}]
    if {$l < 0.5} {
      set edge [expr {$cy + $side * ($w / 2.0 + 0.16)}]
      rect metal1 [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + $side * 0.32}]
    }
  }
}

# outermost stripe to the guard ring beside it
proc dummy_stripe {cx cy nf l k} {
  set x [sx $cx $nf $l $k]
  set ring [expr {$k == 0 ? $x - 0.57 : $x + 0.57}]
  rect locali $x [expr {$cy - 1}] $ring [expr {$cy + 1}]
}

# mcon row on a horizontal guard ring edge, with its met1 strap
proc ring_strap {x1 x2 y} {
  rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
  rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# ring edge strapped across to the VSS columns on both sides
proc ring_to_vss {x1 x2 y} {
  ring_strap $x1 $x2 $y
  rect metal1 -45.66 [expr {$y - 0.115}] 45.66 [expr {$y + 0.115}]
  via12 -45.5 $y
  via12 45.5 $y
}

proc pin {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  port make
}

# VSS RAIL
rect metal1 -78 -1.5 47 0
rect metal2 -78 -3 47 0
rect metal3 -78 -3 47 0
rect via1 -77.8 -1.3 46.8 -0.2
rect via2 -77.8 -2.8 46.8 -0.2

# GM TAIL
# Two rows of 30 fingers on the tail, drains facing each other across one met2 plate, sources on
# VSS, and a dummy gate at each end.
set tail_nf 32
set tail_rows {11.5 33.07}
foreach cy $tail_rows name {tail_lower tail_upper} side {1 -1} {
  place $name nfet_01v8 0 $cy w 20 l 1 nf $tail_nf
  for {set k 1} {$k < $tail_nf} {incr k} {
    set x [sx 0 $tail_nf 1 $k]
    if {$k % 2} {
      tap $x [expr {$cy - 2}] [expr {$cy + 2}]
    } else {
      tap $x {*}[lsort -real [list [expr {$cy + $side * 4.5}] [expr {$cy + $side * 8.5}]]]
    }
  }
  rect metal2 -45.5 [expr {$cy - 2}] 45.5 [expr {$cy + 2}]
  via2 -45.5 $cy 3.4
  via2 45.5 $cy 3.4
  foreach k [list 0 $tail_nf] {dummy_stripe 0 $cy $tail_nf 1 $k}
  foreach j [list 0 [expr {$tail_nf - 1}]] {dummy_gate nfet 0 $cy 20 $tail_nf 1 $j}
  foreach gate_side {1 -1} {
    set y [gate_bar nfet 0 $cy 20 $tail_nf 1 $gate_side 1 [expr {$tail_nf - 2}]]
    set x [fx 0 $tail_nf 1 1]
    via1 $x $y
    rect metal2 -42 [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via2 -42 $y
  }
}
rect metal2 -18.22 16.0 18.22 28.57
rect metal3 -42.2 1.2 -41.8 43.4
rect metal3 -46.5 -3 -44.5 104
rect metal3 44.5 -3 46.5 100

# tail guard ring to VSS
ring_strap -21.2 21.2 0.715
rect metal1 -21.26 0 21.26 0.715
foreach y {22.285 43.855} {ring_to_vss -21.2 21.2 $y}

# DEGENERATION
# Four units of R_deg/2 in PNNP order, tail at the bottom. The P tops join on met2 and reach
# source_p on the left riser, the N tops on met3 and reach source_n on the right.
place r_degeneration res_high_po_5p73 0 48.5 l 1 nx 4
foreach x {-9.315 -3.105 3.105 9.315} {
  via1_area [expr {$x - 2.6}] 46.2 [expr {$x + 2.6}] 47.8
  via2_area [expr {$x - 0.5}] 46.3 [expr {$x + 0.5}] 47.7
  rect metal3 [expr {$x - 0.55}] 24.8 [expr {$x + 0.55}] 47.75
  via2_area [expr {$x - 0.5}] 25.0 [expr {$x + 0.5}] 28.3
}
rect metal2 -12.0 46.15 12.0 47.85
foreach x {-9.315 9.315} {
  via1_area [expr {$x - 2.6}] 49.2 [expr {$x + 2.6}] 50.8
  rect metal2 [expr {$x - 2.63}] 49.17 [expr {$x + 2.63}] 53.0
}
rect metal2 -44.1 51.3 11.945 53.0
via2_area -44.05 51.4 -43.05 52.9
foreach x {-3.105 3.105} {
  via1_area [expr {$x - 2.6}] 49.2 [expr {$x + 2.6}] 50.8
  via2_area [expr {$x - 2.55}] 49.3 [expr {$x + 2.55}] 50.7
}
rect metal3 -5.7 49.2 44.15 50.8
rect metal3 -44.15 51.3 -42.95 61.8
rect metal3 42.95 49.2 44.15 60.9
rect locali -1 43.85 1 45.3

# GM PAIR
# Two rows of units of four 4 um fingers, M1 (A) and M2 (B) in ABBAAB above BAABBA, so both have
# their centroid in the middle, with a dummy unit at each end. Drains are the inner stripes.
# Every finger is contacted at both ends: the kit contacts alternate fingers on alternate sides,
# so a poly strap with its own contacts runs along each end of a unit. Each unit's two gate bars
# meet on a met3 riser that lands on its input line on met4, offset by row so that the risers of
# the lower row pass the upper row's units.
set pair_w 4
set pair_rows {61.57 56.0}
set pair_orders {ABBAAB BAABBA}
set pair_offsets {0.5 -0.5}
proc gate_strap {cx cy w nf side} {
  set y [expr {$cy + $side * ($w / 2.0 + 0.275)}]
  rect poly [expr {[fx $cx $nf 0.15 0] - 0.165}] [expr {$y - 0.165}] [expr {[fx $cx $nf 0.15 [expr {$nf - 1}]] + 0.165}] [expr {$y + 0.165}]
  rect locali [expr {[fx $cx $nf 0.15 0] - 0.165}] [expr {$y - 0.085}] [expr {[fx $cx $nf 0.15 [expr {$nf - 1}]] + 0.165}] [expr {$y + 0.085}]
  for {set j 0} {$j < $nf} {incr j} {
    set x [fx $cx $nf 0.15 $j]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  }
  return [gate_bar nfet $cx $cy $w $nf 0.15 $side 0 [expr {$nf - 1}]]
}
foreach cy $pair_rows order $pair_orders offset $pair_offsets row {upper lower} {
  set bars [dict create DP [list [expr {$cy + 1.2}] [expr {$cy + 1.9}]] DN [list [expr {$cy + 0.3}] [expr {$cy + 1.0}]] \
    source_p [list [expr {$cy - 0.6}] [expr {$cy + 0.1}]] source_n [list [expr {$cy - 1.5}] [expr {$cy - 0.8}]]]
  foreach cx {-10.23 10.23} k {0 2} name {left right} {
    place pair_${row}_dummy_$name nfet_01v8 $cx $cy w $pair_w l 0.15 nf 2
    rect locali [expr {$cx - 0.565}] [expr {$cy - 0.4}] [expr {$cx + 0.565}] [expr {$cy + 0.4}]
    dummy_stripe $cx $cy 2 0.15 $k
    foreach j {0 1} {dummy_gate nfet $cx $cy $pair_w 2 0.15 $j}
  }
  set reach [dict create DP {} DN {} source_p {} source_n {}]
  for {set unit 0} {$unit < 6} {incr unit} {
    set cx [expr {($unit - 2.5) * 3.06}]
    set type [string index $order $unit]
    place pair_${row}_$unit nfet_01v8 $cx $cy w $pair_w l 0.15 nf 4
    set drain [expr {$type eq "A" ? "DP" : "DN"}]
    set source [expr {$type eq "A" ? "source_p" : "source_n"}]
    foreach k {1 3} {tap [sx $cx 4 0.15 $k] {*}[dict get $bars $drain]}
    foreach k {0 2 4} {tap [sx $cx 4 0.15 $k] {*}[dict get $bars $source]}
    dict lappend reach $drain [expr {$cx - 0.64}] [expr {$cx + 0.64}]
    dict lappend reach $source [expr {$cx - 1.12}] [expr {$cx + 1.12}]
    set x [expr {$cx + $offset}]
    set other [expr {$cx - $offset}]
    # vias sit outward on the gate bar, clear of the stripe ends; the second via1 halves that cut's share
    foreach side {1 -1} {
      set y [expr {[gate_strap $cx $cy $pair_w 4 $side] + $side * 0.05}]
      via1 $x $y
      via1 $other $y
      rect metal2 [expr {min($x, $other) - 0.16}] [expr {$y - 0.16}] [expr {max($x, $other) + 0.16}] [expr {$y + 0.16}]
      via2 $x $y
    }
    set line [expr {$type eq "A" ? 67.4 : 69.9}]
    rect metal3 [expr {$x - 0.2}] [expr {$cy - 2.515}] [expr {$x + 0.2}] [expr {$line + 0.8}]
    via3 $x $line 1.2
  }
  # bars reach their risers: DP and source_p on the left, DN and source_n on the right
  foreach net {DP source_p} end {-13.15 -13.6} {
    rect metal2 $end [lindex [dict get $bars $net] 0] [tcl::mathfunc::max {*}[dict get $reach $net]] [lindex [dict get $bars $net] 1]
  }
  foreach net {DN source_n} end {13.15 13.6} {
    rect metal2 [tcl::mathfunc::min {*}[dict get $reach $net]] [lindex [dict get $bars $net] 0] $end [lindex [dict get $bars $net] 1]
  }
}

# DP and DN bars widen at their risers, where no other bar runs, for cut arrays
foreach {x y1 y2} {-12.4 56.3 58.2 -12.4 61.9 64.0 12.4 55.4 57.9 12.4 61.0 63.6} {
  via2_area [expr {$x - 0.7}] [expr {$y1 + 0.1}] [expr {$x + 0.7}] [expr {$y2 - 0.1}]
  rect metal2 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2
}
rect metal2 -44.15 55.4 -13.6 61.67
rect metal2 13.6 54.5 44.15 60.77
via2_area -44.05 55.55 -43.05 61.5
via2_area 43.05 54.65 44.05 60.6
rect metal4 -56.145 66.4 7.55 68.4
rect metal4 -54.255 68.9 8.55 70.9
ring_to_vss -11.0 11.0 53.215

# QUAD
# One diffusion of 28 fingers, 24 active between two dummy gates at each end, the right half
# mirroring the left, so every switch has its centroid in the middle and no active finger is an
# edge finger. Gates contacted below the channel are LOBP on the left and LOBN on the right, those
# above the reverse. The dummy gates and the two outer stripes at each end are on VSS.
set quad_y 77.0
set quad_nf 28
place quad nfet_01v8 0 $quad_y w 10 l 0.15 nf $quad_nf
array set quad_track {IFP {79.6 81.4} IFN {77.4 79.2} DP {74.8 76.6} DN {72.6 74.4}}
set quad_nets {IFP DP IFN DN}
for {set k 2} {$k <= 26} {incr k} {
  set net [lindex $quad_nets [expr {min($k - 2, 26 - $k) % 4}]]
  tap [sx 0 $quad_nf 0.15 $k] {*}$quad_track($net)
}
foreach k [list 0 $quad_nf] {dummy_stripe 0 $quad_y $quad_nf 0.15 $k}
foreach {k ring} {1 -7.29 27 7.29} {
  rect locali [sx 0 $quad_nf 0.15 $k] [expr {$quad_y - 1}] $ring [expr {$quad_y + 1}]
}
foreach j {0 1 26 27} {dummy_gate nfet 0 $quad_y 10 $quad_nf 0.15 $j}

# Every track runs past both LO risers to the same length on both sides, so each LO line crosses
# all four alike.
foreach net {IFP IFN} {rect metal2 -12.9 {*}[lindex $quad_track($net) 0] 12.9 {*}[lindex $quad_track($net) 1]}
foreach net {DP DN} {rect metal2 -13.2 {*}[lindex $quad_track($net) 0] 13.2 {*}[lindex $quad_track($net) 1]}

# DP and DN risers, from the pair rows to the quad tracks
foreach {x bottom top} {-12.4 56.3 75.7 12.4 55.4 73.5} {
  via2_area [expr {$x - 0.35}] [expr {$top - 0.75}] [expr {$x + 0.35}] [expr {$top + 0.75}]
  rect metal3 [expr {$x - 0.8}] $bottom [expr {$x + 0.8}] [expr {$top + 0.8}]
}

gate_bar nfet 0 $quad_y 10 $quad_nf 0.15 -1 2 12
gate_bar nfet 0 $quad_y 10 $quad_nf 0.15 -1 14 24
gate_bar nfet 0 $quad_y 10 $quad_nf 0.15 1 3 13
gate_bar nfet 0 $quad_y 10 $quad_nf 0.15 1 15 25
foreach {j x} {2 -9.5 24 9.5} {
  set y [gate_via nfet 0 $quad_y 10 $quad_nf 0.15 $j]
  rect metal2 [fx 0 $quad_nf 0.15 $j] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
  via2 $x $y
}
foreach {j line} {3 85.2 13 85.2 15 84.2 25 84.2} {
  set x [fx 0 $quad_nf 0.15 $j]
  set y [gate_via nfet 0 $quad_y 10 $quad_nf 0.15 $j]
  rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $line
  via2 $x $line
}
rect metal3 -9.7 71.5 -9.3 84.4
rect metal3 -9.7 84.0 5.71 84.4
rect metal3 9.3 71.5 9.7 85.4
rect metal3 -5.23 85.0 9.7 85.4

# LO shield
# VSS on met3 between the LO risers and the IF and DP/DN risers, joined by a met4 strip that runs
# past the LO lines to the VSS columns. Nothing covers the LO lines themselves.
foreach x {-11.0 11.0} side {-1 1} {
  rect metal3 [expr {$x - 0.2}] 77.2 [expr {$x + 0.2}] 86.7
  rect metal3 [expr {$side * 10.15}] 70.8 [expr {$side * 10.45}] 77.6
  rect metal3 [expr {$side * 10.15}] 77.2 [expr {$side * 11.2}] 77.6
  via3 $x 86.45
}
rect metal4 -45.7 86.2 45.7 86.7
via3 -45.5 86.45
via3 45.5 86.45

# quad rings to VSS below and above
foreach y {71.215 82.785} {ring_to_vss -7.2 7.2 $y}

# IF LOAD RESISTORS
# Each R_L is two halves in series, those of IFP (A) and IFN (B) in ABBA order between dummies.
# The IF and VDD ends are on top. Below, the A halves are joined on metal2 over the B bridge.
place r_load res_high_po_2p85 0 93.0 l 5.07 nx 6
foreach cx {-4.995 4.995} {via1_area [expr {$cx - 1.2}] 88.6 [expr {$cx + 1.2}] 90.3}
rect metal2 -4.995 88.6 4.995 90.3
rect metal1 -1.665 88.6 1.665 90.3
foreach {cx riser} {-4.995 -12.5 1.665 12.5} {
  via1_area [expr {$cx - 1.2}] 95.7 [expr {$cx + 1.2}] 97.4
  rect metal2 [expr {$cx - 1.2}] 97.4 [expr {$cx + 1.2}] 98.6
  rect metal2 $cx 97.7 $riser 98.6
  via2_area [expr {$riser - 0.35}] 97.75 [expr {$riser + 0.35}] 98.55
}
foreach cx {-1.665 4.995} {
  via1_area [expr {$cx - 1.2}] 95.7 [expr {$cx + 1.2}] 97.4
  via2_area [expr {$cx - 1.2}] 95.7 [expr {$cx + 1.2}] 97.4
  rect metal3 [expr {$cx - 1.25}] 95.65 [expr {$cx + 1.25}] 123.5
  via2 $cx 121.25 3.6
}
foreach cx {-8.325 8.325} {
  foreach side {1 -1} {
    rect locali [expr {$cx - 1.425}] [expr {93.0 + $side * 4.515}] [expr {$cx + 1.425}] [expr {93.0 + $side * 5.18}]
  }
}
foreach y {87.82 98.18} {ring_to_vss -10.2 10.2 $y}

# IF RISERS
# Both are 34.6 um between vias. The upper via arrays sit on the side of the PMOS drain track
# away from the other side's track.
foreach {x bottom side} {-12.5 80.5 1 12.5 78.3 -1} {
  set top [expr {$bottom + 34.6}]
  via2_area [expr {$x - 0.35}] [expr {$bottom - 0.75}] [expr {$x + 0.35}] [expr {$bottom + 0.75}]
  set upper [lsort -real [list [expr {$top - $side * 0.45}] [expr {$top + $side * 1.05}]]]
  via2_area [expr {$x - 0.35}] [lindex $upper 0] [expr {$x + 0.35}] [lindex $upper 1]
  rect metal3 [expr {$x - 0.4}] [expr {$bottom - 0.8}] [expr {$x + 0.4}] [expr {[lindex $upper 1] + 0.05}]
}

# PMOS SOURCES
# Two rows, M1 (A, IFP) and M2 (B, IFN) drains in ABBA order across each, VDD sources between them.
# The upper row's drains reach the IF spines, the lower row's also the IF risers.
set pmos_nf 34
set pmos_l 2
set pmos_order [string repeat ABBA 4]
foreach pmos_y {115.0 136.66} name {load_pmos_lower load_pmos_upper} {
  place $name pfet_01v8 0 $pmos_y w 20 l $pmos_l nf $pmos_nf
  for {set k 1} {$k < $pmos_nf} {incr k} {
    set x [sx 0 $pmos_nf $pmos_l $k]
    if {$k % 2} {
      tap $x [expr {$pmos_y + 4}] [expr {$pmos_y + 8.5}]
    } elseif {[string index $pmos_order [expr {($k - 2) / 2}]] eq "A"} {
      tap $x [expr {$pmos_y - 0.5}] [expr {$pmos_y + 2.5}]
    } else {
      tap $x [expr {$pmos_y - 4.5}] [expr {$pmos_y - 1.5}]
    }
  }
  rect metal2 -37.0 [expr {$pmos_y + 4}] 37.0 [expr {$pmos_y + 8.5}]
  rect metal2 -44.7 [expr {$pmos_y - 0.5}] 34.51 [expr {$pmos_y + 2.5}]
  rect metal2 -29.93 [expr {$pmos_y - 4.5}] 44.7 [expr {$pmos_y - 1.5}]
  foreach k [list 0 $pmos_nf] {dummy_stripe 0 $pmos_y $pmos_nf $pmos_l $k}
  foreach j [list 0 [expr {$pmos_nf - 1}]] {dummy_gate pfet 0 $pmos_y 20 $pmos_nf $pmos_l $j}
  foreach side {1 -1} {
    set y [gate_bar pfet 0 $pmos_y 20 $pmos_nf $pmos_l $side 1 [expr {$pmos_nf - 2}]]
    set x [fx 0 $pmos_nf $pmos_l [expr {$pmos_nf - 2}]]
    via1 $x $y
    rect metal2 $x [expr {$y - 0.16}] 43.7 [expr {$y + 0.16}]
    via2 43.7 $y
  }
  foreach x {-35 -20 20 35} {via2 $x [expr {$pmos_y + 6.25}] 3.6}
}
rect metal3 43.5 104.5 43.9 147.2
foreach x {-35 -20 20 35} {
  rect metal3 [expr {$x - 0.5}] 119.0 [expr {$x + 0.5}] 149.96
}

# ring sides up to the VDD rail
foreach x {-39.5 39.5} {
  rect viali [expr {$x - 0.085}] 104.3 [expr {$x + 0.085}] 147.06
  rect metal1 [expr {$x - 0.115}] 104.24 [expr {$x + 0.115}] 147.49
}

# VDD RAIL
# Metal1 and metal2 run on past the caps to the replica's source.
ring_strap -39.4 39.4 147.49
rect metal1 -77.8 147.375 43.3 149.96
rect metal2 -77.8 147.66 43.3 149.96
rect metal3 -43.3 147.66 43.3 149.96
rect via1 -77.6 147.86 43.1 149.76
rect via2 -43.1 147.86 43.1 149.76

# IF CAPACITORS
# Two units per side. The P units are flipped so that the met4 strips of their bottom plates
# face outwards on both sides, away from the IF spines.
foreach {side cx flip spine} {p -59.5 1 -44.7 n 59.5 0 44.7} {
  place c_if_${side}_lower cap_mim_m3_1 $cx 91.0 w 24.69 l 24.69 flip $flip
  place c_if_${side}_upper cap_mim_m3_1 $cx 117.0 w 24.69 l 24.69 flip $flip
  rect metal3 [expr {$cx - 13.275}] 103.5 [expr {$cx + 13.275}] 104.5
  rect metal4 [expr {$spine - 0.4}] 89.0 [expr {$spine + 0.4}] 155.5
  foreach y {91.0 117.0} {
    rect metal4 [expr {$spine < 0 ? -47.5 : 47.5}] [expr {$y - 2}] $spine [expr {$y + 2}]
  }
}
foreach {x y} {-44.7 116.0 44.7 112.0 -44.7 137.66 44.7 133.66} {
  via2 $x $y 2.2
  via3 $x $y 2.2
}

# COMMON-MODE SENSE
# R3 (IFP to CMS) and R4 (CMS to IFN) in the middle of one array of four, dummies outside.
place r_sense res_high_po_0p35 0 154.66 l 63.5 nx 4 turn 90
via1 -33.4 155.075
via1 -32.0 154.245
via1 32.0 155.075
via1 33.4 154.245
rect metal2 -44.7 154.915 -33.4 155.235
rect metal2 33.4 154.085 44.7 154.405
foreach {x y} {-44.7 155.075 44.7 154.245} {
  via2 $x $y
  via3 $x $y
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
rect metal2 -32.16 154.245 -31.84 158.32
rect metal2 -32.16 157.86 32.16 158.32
rect metal2 31.84 155.075 32.16 158.32
foreach y {153.415 155.905} {
  rect locali -34.4 [expr {$y - 0.175}] -33.78 [expr {$y + 0.175}]
  rect locali 33.78 [expr {$y - 0.175}] 34.4 [expr {$y + 0.175}]
}
ring_strap -29.0 29.0 152.675
via12 -29.0 152.675
rect metal3 -47.0 152.46 -29.0 152.89
rect metal3 -47.0 129.3 -46.3 152.89

# REPLICA AND GATE BIAS
place m_replica_source pfet_01v8 -68.0 31.0 w 47 l 1 nf 8
for {set k 0} {$k <= 8} {incr k} {
  set x [sx -68.0 8 1 $k]
  if {$k % 2} {tap $x 41.0 51.0} else {tap $x 11.0 21.0}
}
rect metal2 -77.8 41.0 -63.81 51.0
rect metal2 -73.32 11.0 -59.5 21.0
rect metal2 -77.8 41.0 -76.8 149.96
foreach side {1 -1} {
  set y [gate_bar pfet -68.0 31.0 47 8 1 $side 0 7]
  set x [fx -68.0 8 1 7]
  via1 $x $y
  rect metal2 $x [expr {$y - 0.16}] -60.5 [expr {$y + 0.16}]
  via2 -60.5 $y
}
rect metal3 -60.7 6.9 -60.3 55.1
ring_strap -73.6 -62.4 55.33
rect metal1 -77.8 55.215 -73.6 55.445
via1 -77.3 55.33

place m_replica nfet_01v8 -55.0 48.0 w 12 l 0.15 nf 2
foreach k {0 2} {tap [sx -55.0 2 0.15 $k] 49.0 52.0}
tap -55.0 44.0 47.0
rect metal2 -59.5 49.0 -53.6 52.0
rect metal2 -55.16 44.0 -52.7 47.0
set y [gate_via nfet -55.0 48.0 12 2 0.15 0]
rect metal2 -59.5 [expr {$y - 0.16}] -55.24 [expr {$y + 0.16}]
via2 -59.5 $y
set y [gate_via nfet -55.0 48.0 12 2 0.15 1]
rect metal2 -54.92 52.0 -54.6 $y
via2 -59.5 16.0 8.0
via2 -59.5 50.5 2.0
rect metal3 -59.7 11.8 -59.3 51.7

place r_replica res_high_po_5p73 -55.0 24.3 l 17.6
via1_area -53.6 33.2 -52.4 34.9
rect metal2 -53.3 33.2 -52.7 47.0
via1_area -55.6 13.8 -54.4 15.4
rect metal2 -55.5 0 -54.5 15.4
ring_strap -58.3 -51.7 12.855
rect metal1 -58.3 0 -57.3 12.87
rect locali -56.0 35.6 -55.6 41.3

place r_gate res_high_po_1p41 -55.0 66.0 l 7.5 nx 2
foreach x {-55.945 -54.055} {
  via1 $x 61.3 1.0
  via123 $x 70.7
}
rect metal2 -56.1 60.8 -53.9 61.8
rect metal2 -54.2 52.0 -53.6 61.8
rect metal4 -56.145 67.6 -55.745 70.9
rect metal4 -54.255 68.9 -53.855 70.9
rect locali -56.0 54.7 -55.6 59.75

# PORTS
pin VSS metal1 0 -0.75
pin VDD metal1 0 148.7
pin NB metal3 -42.0 20.0
pin PB metal3 -60.5 30.0
pin PG metal3 43.7 115.0
pin CMS metal2 0 158.09
pin LOBP metal3 -7.0 84.2
pin LOBN metal3 7.0 85.2
pin RFP metal4 -30.0 68.0
pin RFN metal4 -18.0 69.3
pin IFP metal3 -12.5 95.0
pin IFN metal3 12.5 95.0

gds write build/layout/core.gds
quit -noprompt
