proc place {name device x y args} {
  set p [sky130::${device}_check [magic::gencell_defaults $device sky130 [dict create {*}$args]]]
  set cell [magic::gencell_makecell sky130::$device {*}$p]
  getcell $cell child 0 0 parent ${x}um ${y}um
  identify $name
}

proc rect {layer x1 y1 x2 y2} {
  set xa [expr {min($x1, $x2)}]
  set xb [expr {max($x1, $x2)}]
  set ya [expr {min($y1, $y2)}]
  set yb [expr {max($y1, $y2)}]
  box values ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

# wire between two points, ends included
proc wire {layer width x1 y1 x2 y2} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
      [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vertical bar ending exactly at y1 and y2
proc strap {layer width x y1 y2} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via {level x y} {
  set h [dict get {1 0.13 2 0.14 3 0.16} $level]
  box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
  sky130::via${level}_draw
}

proc mcon {x y} {
  box values [expr {$x - 0.085}]um [expr {$y - 0.25}]um [expr {$x + 0.085}]um [expr {$y + 0.25}]um
  sky130::mcon_draw
}

# tap, local interconnect and metal1 on four centre lines
proc tap_ring {type x1 y1 x2 y2 metal} {
  set diffusion [dict get {p psd n nsd} $type]
  set contact [dict get {p psc n nsc} $type]
  foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    wire $diffusion 0.5 $xa $ya $xb $yb
    wire li 0.5 $xa $ya $xb $yb
    wire $contact 0.17 $xa $ya $xb $yb
    wire mcon 0.17 $xa $ya $xb $yb
    wire m1 $metal $xa $ya $xb $yb
  }
}

# n-tap ring in its own n-well band
proc well_ring {x1 y1 x2 y2 metal} {
  foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    wire nwell 1.3 $xa $ya $xb $yb
  }
  tap_ring n $x1 $y1 $x2 $y2 $metal
}

# nmos gate to pmos gate, across a tap ring in metal2
proc gate_cross {x from low high to} {
  set side [expr {$x - 0.75}]
  strap m1 0.3 $x $from $low
  wire m1 0.3 $side $low $x $low
  via 1 $side $low
  wire m2 0.3 $side $low $side $high
  via 1 $side $high
  wire m1 0.3 $side $high $x $high
  strap m1 0.3 $x $high $to
}

proc pin {name layer x y number use} {
  box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
  label $name c $layer
  if {$number > 0} {
    port make $number
    port use $use
    port class bidirectional
  }
}

# bottom plate down in metal2, across at the jog and down to the switch drain
proc plate_to_switch {x y jog drain_x drain_y} {
  via 2 $x $y
  wire m2 0.3 $x $y $x $jog
  wire m2 0.3 $x $jog $drain_x $jog
  wire m2 0.3 $drain_x $jog $drain_x $drain_y
}

# finger geometry of the kit generator at these sizes, relative to the device centre
proc pitch {l} { expr {$l + 0.29} }
proc strip_x {nf l i} { expr {($i - $nf / 2.0) * [pitch $l]} }
proc gate_x {nf l i} { expr {($i - ($nf - 1) / 2.0) * [pitch $l]} }

# one transistor with its gate contacts on one side and the guard ring's metal1 on the other;
# every source here is on the body's net, so the source strips run into the guard ring
proc mos {name device x y w l nf side} {
  set s [expr {$side eq "top" ? 1 : -1}]
  if {[string match *pfet* $device]} {
    lassign {0.92 0.18 0.14 0.265} edge shift gap inset
  } else {
    lassign {0.84 0.155 0.12 0.21} edge shift gap inset
  }
  if {$s > 0} {
    place $name $device $x $y w $w l $l nf $nf topc 1 botc 0 viagb 100
  } else {
    place $name $device $x $y w $w l $l nf $nf topc 0 botc 1 viagt 100
  }
  set middle [expr {$y - $s * $shift}]
  set guard [expr {$y - $s * ($w / 2.0 + $edge - $inset)}]
  set end [expr {$middle - $s * $w / 2.0}]
  set gy [expr {$y + $s * ($w / 2.0 + $gap)}]

  for {set i 0} {$i <= $nf} {incr i 2} {
    set sx [expr {$x + [strip_x $nf $l $i]}]
    wire m1 0.23 $sx $guard $sx $end
  }
  wire m1 0.23 [expr {$x + [gate_x $nf $l 0]}] $gy [expr {$x + [gate_x $nf $l [expr {$nf - 1}]]}] $gy
  for {set i 1} {$i <= $nf} {incr i 2} {
    via 1 [expr {$x + [strip_x $nf $l $i]}] $middle
  }
  if {$nf > 1} {
    wire m2 0.26 [expr {$x + [strip_x $nf $l 1]}] $middle [expr {$x + [strip_x $nf $l [expr {$nf - 1}]]}] $middle
  }
  return [list $guard $gy $middle]
}

proc build {} {
  set nlvt sky130_fd_pr__nfet_01v8_lvt
  set plvt sky130_fd_pr__pfet_01v8_lvt
  set nreg sky130_fd_pr__nfet_01v8
  set preg sky130_fd_pr__pfet_01v8
  set mim sky130_fd_pr__cap_mim_m3_1

  load vco
  box values 0 0 0 0

  # rows
  set vss_y 0.25
  set vreg_y 15.55
  set track_y {0 24.5 21.5 18.5}
  set track_lo 18.3
  set track_hi 24.7
  set gtrack_y {29.5 28.5 27.5}
  set switch_y 35.5
  set switch_vss_y 40.85
  set jog_y 41.8
  set bus_y 43.0
  set cap_row_y {47.3 55.8 64.3 72.8}
  set column_x {0 20 44 68}
  set column_end [expr {[lindex $column_x 3] + 17}]

  # substrate ring on vss
  lassign {-0.6 89.0 77.6} ring_left ring_right ring_top
  tap_ring p $ring_left $vss_y $ring_right $ring_top 1.0

  # n-well ring on vdd
  set well_gap 2.05
  well_ring [expr {$ring_left - $well_gap}] [expr {$vss_y - $well_gap}] \
      [expr {$ring_right + $well_gap}] [expr {$ring_top + $well_gap}] 1.0
  set edge_y [expr {$vss_y - $well_gap - 0.65}]
  set edge_x [expr {$ring_left - $well_gap - 0.65}]

  # supply rails
  wire m1 0.5 0.5 $vreg_y $column_end $vreg_y
  wire m1 0.5 $ring_left $switch_vss_y $ring_right $switch_vss_y

  # band gate buffers, two inverters a bit
  set vreg_join 8.2
  for {set i 0} {$i < 6} {incr i} {
    set x [expr {2 + 3.2 * $i}]
    lassign [mos bn$i $nreg $x 3.0 1 0.15 1 top] nguard ngate ndrain
    lassign [mos bp$i $plvt $x 6.5 1 0.35 1 bottom] pguard pgate pdrain
    strap m1 0.4 $x $nguard $vss_y
    strap m1 0.4 [expr {$x - 0.32}] $pguard $vreg_join
    strap m1 0.3 $x $ngate $pgate
    wire m2 0.26 [expr {$x + 0.27}] $ndrain [expr {$x + 0.27}] $pdrain
    rect m2 [expr {$x + 0.14}] $ndrain [expr {$x + 0.4}] $pdrain
    set gate_xs($i) $x
  }
  rect nwell 0.7 5.08 [expr {2 + 3.2 * 5 + 1.3}] 7.92
  wire m1 0.4 0.8 $vreg_join [expr {2 + 3.2 * 5 + 0.5}] $vreg_join
  wire m1 0.4 0.8 $vreg_join 0.8 $vreg_y

  for {set bit 0} {$bit < 3} {incr bit} {
    set xa $gate_xs([expr {2 * $bit}])
    set xb $gate_xs([expr {2 * $bit + 1}])
    wire m2 0.3 [expr {$xa + 0.27}] 4.8 [expr {$xa + 1.6}] 4.8
    via 1 [expr {$xa + 1.6}] 4.8
    wire m1 0.3 [expr {$xa + 1.6}] 4.8 $xb 4.8
    pin gb$bit m1 [expr {$xa + 2.4}] 4.8 0 signal
    set gy [lindex $gtrack_y $bit]
    wire m2 0.3 [expr {$xb + 0.27}] 6.68 [expr {$xb + 0.27}] $gy
    wire m2 0.3 [expr {$xb + 0.27}] $gy [expr {[lindex $column_x 3] + 16}] $gy
    wire m1 0.3 [expr {$xa - 1.0}] 4.2 $xa 4.2
    via 1 [expr {$xa - 1.0}] 4.2
    strap m2 0.3 [expr {$xa - 1.0}] $edge_y 4.2
    pin B$bit m2 [expr {$xa - 1.0}] [expr {$edge_y + 0.2}] [expr {5 + $bit}] signal
    pin g$bit m2 [expr {$xb + 0.27}] $gy 0 signal
  }

  # ring columns, stage k drives node k+1
  for {set k 1} {$k <= 3} {incr k} {
    set x [lindex $column_x $k]
    set next [expr {$k % 3 + 1}]

    # inverter and output buffer copy
    lassign [mos mn$k $nlvt [expr {$x + 6}] 4.0 4 0.3 4 top] nguard ngate ndrain
    lassign [mos mp$k $plvt [expr {$x + 6}] 11.47 5.5 0.35 8 bottom] pguard pgate pdrain
    strap m1 1.0 [expr {$x + 6}] $nguard $vss_y
    strap m1 1.0 [expr {$x + 6}] $pguard $vreg_y
    strap m1 0.3 [expr {$x + 6}] $ngate $pgate
    lassign [mos mo$k $nlvt [expr {$x + 15}] 4.0 4 0.15 1 top] oguard ogate odrain
    lassign [mos mq$k $plvt [expr {$x + 15}] 12.0 4 0.35 2 bottom] qguard qgate qdrain
    strap m1 0.4 [expr {$x + 15}] $oguard $vss_y
    strap m1 0.4 [expr {$x + 15}] $qguard $vreg_y
    strap m1 0.3 [expr {$x + 15}] $ogate $qgate
    wire m2 0.3 [expr {$x + 15.22}] $odrain [expr {$x + 15.22}] 13.5
    wire m2 0.3 [expr {$x + 15}] $qdrain [expr {$x + 15.22}] $qdrain
    pin [lindex {- d1 d2 rout} $k] m2 [expr {$x + 15.22}] 13.0 0 signal

    # each drop crosses all three tracks to give every node the same wiring
    wire m1 0.3 [expr {$x + 1.5}] 7.3 [expr {$x + 15}] 7.3
    via 1 [expr {$x + 1.5}] 7.3
    wire m2 0.3 [expr {$x + 1.5}] 7.3 [expr {$x + 1.5}] $track_hi
    via 2 [expr {$x + 1.5}] [lindex $track_y $k]
    wire m2 0.3 [expr {$x + 6}] $ndrain [expr {$x + 6}] $track_hi
    via 2 [expr {$x + 6}] [lindex $track_y $next]
    wire m4 0.4 [expr {$x + 10}] $track_lo [expr {$x + 10}] $bus_y
    via 3 [expr {$x + 10}] [lindex $track_y $k]

    # band switches, bit 2 as one 8 um finger because at l = 0.15 the generator alternates
    # the gate contacts of two fingers between top and bottom
    lassign [mos ms${k}2 $nlvt [expr {$x + 3}] $switch_y 8 0.15 1 bottom] guard2 gate2 drain2
    lassign [mos ms${k}0 $nlvt [expr {$x + 9}] $switch_y 2 0.15 1 bottom] guard0 gate0 drain0
    lassign [mos ms${k}1 $nlvt [expr {$x + 15}] $switch_y 4 0.15 1 bottom] guard1 gate1 drain1
    foreach sx {3 9 15} sguard [list $guard2 $guard0 $guard1] {
      strap m1 0.4 [expr {$x + $sx}] $sguard $switch_vss_y
    }
    strap m1 0.3 [expr {$x + 3}] $gate2 [lindex $gtrack_y 2]
    via 1 [expr {$x + 3}] [lindex $gtrack_y 2]
    strap m1 0.3 [expr {$x + 9}] $gate0 [lindex $gtrack_y 0]
    via 1 [expr {$x + 9}] [lindex $gtrack_y 0]
    strap m1 0.3 [expr {$x + 15}] $gate1 [lindex $gtrack_y 1]
    via 1 [expr {$x + 15}] [lindex $gtrack_y 1]

    # capacitors: bit 2 on rows 3 and 4, bit 1 on row 2, bit 0 and the fixed load on row 1
    set left [expr {$x + 5}]
    set right [expr {$x + 15}]
    lassign $cap_row_y y1 y2 y3 y4
    place cf$k $mim $right $y1 w 6.3 l 6.3
    place c${k}0a $mim $left $y1 w 6.7 l 6.7
    place c${k}1a $mim $left $y2 w 6.7 l 6.7
    place c${k}1b $mim $right $y2 w 6.7 l 6.7
    place c${k}2a $mim $left $y3 w 6.7 l 6.7
    place c${k}2b $mim $right $y3 w 6.7 l 6.7
    place c${k}2c $mim $left $y4 w 6.7 l 6.7
    place c${k}2d $mim $right $y4 w 6.7 l 6.7
    rect m3 [expr {$left + 4.2}] [expr {$y2 - 3.55}] [expr {$right - 4.2}] [expr {$y2 + 3.55}]
    rect m3 [expr {$left + 4.2}] [expr {$y3 - 3.55}] [expr {$right - 4.2}] [expr {$y3 + 3.55}]
    rect m3 [expr {$left + 4.2}] [expr {$y4 - 3.55}] [expr {$right - 4.2}] [expr {$y4 + 3.55}]
    rect m3 [expr {$left - 4.28}] [expr {$y3 + 3.5}] [expr {$right + 4.28}] [expr {$y4 - 3.5}]

    # top plates down to the bus
    foreach cx [list $left $right] {
      wire m4 0.4 [expr {$cx - 0.73}] $bus_y [expr {$cx - 0.73}] $y4
    }
    wire m4 0.4 [expr {$left - 0.73}] $bus_y [expr {$right - 0.73}] $bus_y

    # bottom plates to their switches
    plate_to_switch [expr {$left + 2.9}] $y3 $jog_y [expr {$x + 3.22}] $drain2
    plate_to_switch [expr {$left + 3.5}] $y1 $jog_y [expr {$x + 9.22}] $drain0
    plate_to_switch [expr {$right + 2.9}] $y2 $jog_y [expr {$x + 15.22}] $drain1
    pin s${k}2 m2 [expr {$left + 2.9}] [expr {$jog_y + 0.6}] 0 signal
    pin s${k}0 m2 [expr {$left + 3.5}] [expr {$jog_y + 0.6}] 0 signal
    pin s${k}1 m2 [expr {$right + 2.9}] [expr {$jog_y + 0.6}] 0 signal
    via 2 [expr {$right + 3.6}] $y1
    wire m2 0.3 [expr {$right + 3.6}] $y1 [expr {$right + 3.6}] $switch_vss_y
    via 1 [expr {$right + 3.6}] $switch_vss_y
  }

  # ring nodes
  set first [expr {[lindex $column_x 1] + 1.0}]
  set last [expr {[lindex $column_x 3] + 10.5}]
  for {set k 1} {$k <= 3} {incr k} {
    wire m3 0.4 $first [lindex $track_y $k] $last [lindex $track_y $k]
    pin n$k m3 [expr {$first + 0.5}] [lindex $track_y $k] 0 signal
  }

  # level shifter in its own substrate ring
  lassign {95.1 110.5} left right
  set bottom [expr {$edge_y + 0.5}]

  set pitch 2.8
  set enable_x [expr {$left + 3.5}]
  set pull_x [expr {$enable_x + $pitch}]
  set input_x [expr {$enable_x + 2 * $pitch}]
  set output_x [expr {$enable_x + 3 * $pitch}]
  lassign {3.0 7.0 4.2 6.1} gate_n gate_p jog_low jog_high
  # pmos in one n-well inside a vdd tap ring, which keeps 0.38 um of implant spacing (nsdm.1) from
  # the guard rings of the devices
  set well_left [expr {$enable_x - 2.0}]
  set well_right [expr {$output_x + 2.0}]
  lassign {5.15 13.0} well_bottom well_top
  set top [expr {$well_top + 29.8}]
  tap_ring p $left $bottom $right $top 1.0
  rect nwell [expr {$well_left - 0.65}] [expr {$well_bottom - 0.65}] \
      [expr {$well_right + 0.65}] [expr {$well_top + 0.65}]
  well_ring $well_left $well_bottom $well_right $well_top 0.8

  # gate contacts of each row on one line
  foreach {name device x w} [list ln5 $nreg $output_x 2  ln4 $nreg $input_x 1  lnd $nreg $pull_x 0.42 \
      lne $nreg $enable_x 0.42] {
    lassign [mos $name $device $x [expr {$gate_n - $w / 2.0 - 0.12}] $w 0.15 1 top] guard gate drain
    strap m1 0.4 $x $guard $bottom
    set drains($name) $drain
  }
  foreach {name device x w} [list lp5 $preg $output_x 4  lp4 $preg $input_x 2  lpe $preg $enable_x 0.84] {
    lassign [mos $name $device $x [expr {$gate_p + $w / 2.0 + 0.14}] $w 0.15 1 bottom] guard gate drain
    strap m1 0.4 [expr {$x - 0.22}] $guard $well_top
    set drains($name) $drain
  }
  foreach x [list $enable_x $input_x $output_x] nmos {lne ln4 ln5} pmos {lpe lp4 lp5} {
    gate_cross $x $gate_n $jog_low $jog_high $gate_p
    wire m2 0.3 [expr {$x + 0.22}] $drains($nmos) [expr {$x + 0.22}] $drains($pmos)
  }

  # en_bar to the pull-down gate
  strap m1 0.3 $pull_x $gate_n $jog_low
  wire m1 0.3 [expr {$pull_x - 0.75}] $jog_low $pull_x $jog_low
  via 1 [expr {$pull_x - 0.75}] $jog_low
  wire m2 0.3 [expr {$enable_x + 0.22}] $jog_low [expr {$pull_x - 0.75}] $jog_low
  pin en_bar m2 [expr {$enable_x + 1.2}] $jog_low 0 signal

  # feedback halves and the enable switch between them
  set channel_y [expr {$well_top + 2.7}]
  set switch_x [expr {$input_x - 1.45}]
  set switch_y [expr {$well_top + 2.55}]
  place lrf $nreg $switch_x $switch_y w 1 l 0.15 nf 1 topc 0 botc 1 viagr 100
  wire m1 0.23 $switch_x [expr {$switch_y - 0.62}] $switch_x [expr {$switch_y - 0.62}]
  wire m1 0.4 [expr {$switch_x + 0.6}] [expr {$switch_y - 0.8}] $right [expr {$switch_y - 0.8}]
  set resistor_y [expr {$well_top + 16.63}]
  set term_y [expr {$resistor_y - 10.345}]
  set lower_x [expr {$switch_x - 3.3}]
  set upper_x [expr {$switch_x + 3.3}]
  # six 23.1 um segments extract as 135.09 um
  place rfb sky130_fd_pr__res_high_po_0p35 $lower_x $resistor_y l 23.1 nx 6 snake 1 viagl 100
  place rfa sky130_fd_pr__res_high_po_0p35 $upper_x $resistor_y l 23.1 nx 6 snake 1 viagr 100
  wire m1 0.4 $left $resistor_y [expr {$lower_x - 2.815}] $resistor_y
  wire m1 0.4 [expr {$upper_x + 2.815}] $resistor_y $right $resistor_y
  foreach rx [list $lower_x $upper_x] {
    mcon [expr {$rx - 2.075}] $term_y
    mcon [expr {$rx + 2.075}] $term_y
  }
  set end_x [expr {$switch_x - 0.22}]
  set mid_x [expr {$switch_x + 0.22}]
  wire m1 0.23 $end_x $switch_y $end_x $term_y
  wire m1 0.23 $end_x $term_y [expr {$lower_x + 2.075}] $term_y
  wire m1 0.23 $mid_x $switch_y $mid_x $term_y
  wire m1 0.23 $mid_x $term_y [expr {$upper_x - 2.075}] $term_y
  pin rf_end m1 $end_x [expr {$switch_y + 2.35}] 0 signal
  pin rf_mid m1 $mid_x [expr {$switch_y + 2.35}] 0 signal

  # x: pull-down drain, input gates, coupling plate and the lower half
  set x_x [expr {$input_x - 0.75}]
  set rise_x [expr {$pull_x + 0.22}]
  wire m2 0.3 $rise_x $drains(lnd) $rise_x $channel_y
  wire m2 0.3 $rise_x $well_bottom $x_x $well_bottom
  wire m2 0.3 $rise_x $channel_y [expr {$lower_x - 2.075}] $channel_y
  via 1 [expr {$lower_x - 2.075}] $channel_y
  wire m1 0.3 [expr {$lower_x - 2.075}] $channel_y [expr {$lower_x - 2.075}] $term_y
  pin x m2 $rise_x 10.0 0 signal

  # y: input drains, output gates and the upper half
  set y_x [expr {$output_x - 0.75}]
  wire m2 0.3 [expr {$input_x + 0.22}] $well_bottom $y_x $well_bottom
  wire m2 0.3 $y_x $jog_high $y_x $channel_y
  wire m2 0.3 $y_x $channel_y [expr {$upper_x + 2.075}] $channel_y
  via 1 [expr {$upper_x + 2.075}] $channel_y
  wire m1 0.3 [expr {$upper_x + 2.075}] $channel_y [expr {$upper_x + 2.075}] $term_y
  pin y m2 $y_x 10.0 0 signal

  # coupling capacitor over the nmos row, because over the well its bottom plate (x) took 1.3 ff
  # more from vdd; rout comes across the rings in metal3
  set plate_x [expr {$x_x - 2.5}]
  set plate_y 1.6
  place cc $mim $plate_x $plate_y w 5 l 5
  wire m2 0.3 $x_x $plate_y $x_x $jog_low
  via 2 $x_x $plate_y
  set top_x [expr {$plate_x - 0.73}]
  set rout_y 13.5
  set gap_x 93.2
  wire m2 0.3 [expr {[lindex $column_x 3] + 15.22}] $rout_y $gap_x $rout_y
  via 2 $gap_x $rout_y
  wire m3 0.3 $gap_x $rout_y $top_x $rout_y
  via 3 $top_x $rout_y
  wire m4 0.4 $top_x $rout_y $top_x $plate_y

  # enable to the switch gate
  set en_x [expr {$enable_x - 0.75}]
  set en_y [expr {$well_top + 1.3}]
  strap m2 0.3 $en_x $edge_y $en_y
  via 1 $en_x $en_y
  wire m1 0.3 $en_x $en_y $switch_x $en_y
  strap m1 0.3 $switch_x $en_y [expr {$switch_y - 0.62}]

  # vss and vdd between the rings
  set vss_x 93.0
  via 1 $ring_right $vss_y
  wire m2 0.5 $ring_right $vss_y $left $vss_y
  via 1 $left $vss_y
  strap m2 0.5 $vss_x $edge_y $vss_y
  set vdd_x [expr {$output_x + 1.5}]
  strap m2 0.5 $vdd_x $edge_y $well_bottom
  via 1 $vdd_x $well_bottom
  set link_y 9.0
  via 1 $well_left $link_y
  wire m2 0.5 [expr {$ring_right + $well_gap}] $link_y $well_left $link_y
  via 1 [expr {$ring_right + $well_gap}] $link_y

  # vreg in from the left edge
  rect m2 $edge_x [expr {$vreg_y - 0.25}] 1.3 [expr {$vreg_y + 0.25}]
  via 1 0.5 $vreg_y
  via 1 1.1 $vreg_y

  # out down to the edge
  strap m2 0.3 [expr {$output_x + 0.22}] $edge_y $drains(ln5)

  # ports
  pin VDD m2 $vdd_x [expr {$edge_y + 0.2}] 1 power
  pin VREG m2 [expr {$edge_x + 0.2}] $vreg_y 2 power
  pin VSS m2 $vss_x [expr {$edge_y + 0.2}] 3 ground
  pin EN m2 $en_x [expr {$edge_y + 0.2}] 4 signal
  pin OUT m2 [expr {$output_x + 0.22}] [expr {$edge_y + 0.2}] 8 signal
}

if {[catch build message]} {
  puts stderr "vco.tcl: $message"
  exit 1
}
select top cell
writeall force
gds write vco.gds
quit -noprompt
