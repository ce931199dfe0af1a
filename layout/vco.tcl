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
  set vdd_y 12.25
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
  set shifter_x 92
  set column_end [expr {[lindex $column_x 3] + 17}]
  set vss_link_x 89.5

  # supply rails
  wire m1 0.5 0.5 $vss_y [expr {$shifter_x + 22}] $vss_y
  wire m1 0.5 0.5 $vreg_y $column_end $vreg_y
  wire m1 0.5 [lindex $column_x 1] $switch_vss_y [expr {$vss_link_x + 0.15}] $switch_vss_y
  wire m1 0.3 $vss_link_x $vss_y $vss_link_x $switch_vss_y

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
    pin B$bit m1 $xa 4.2 [expr {4 + $bit}] signal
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

  # level shifter on vdd
  set xa [expr {$shifter_x + 2}]
  set xb [expr {$shifter_x + 6}]
  lassign [mos ln5 $nreg $xa 3.5 2 0.15 1 top] nguard5 ngate5 ndrain5
  lassign [mos lp5 $preg $xa 8.5 4 0.15 1 bottom] pguard5 pgate5 pdrain5
  lassign [mos ln4 $nreg $xb 3.5 1 0.15 1 top] nguard4 ngate4 ndrain4
  lassign [mos lp4 $preg $xb 8.5 2 0.15 1 bottom] pguard4 pgate4 pdrain4
  foreach x [list $xa $xb] ng [list $nguard5 $nguard4] pg [list $pguard5 $pguard4] \
      gn [list $ngate5 $ngate4] gp [list $pgate5 $pgate4] dn [list $ndrain5 $ndrain4] dp [list $pdrain5 $pdrain4] {
    strap m1 0.4 $x $ng $vss_y
    strap m1 0.4 [expr {$x - 0.22}] $pg $vdd_y
    strap m1 0.3 $x $gn $gp
    wire m2 0.3 [expr {$x + 0.22}] $dn [expr {$x + 0.22}] $dp
  }
  wire m1 0.5 [expr {$shifter_x + 0.5}] $vdd_y [expr {$shifter_x + 9}] $vdd_y

  set rx [expr {$shifter_x + 16}]
  # twelve 22.75 um segments extract as 270 um
  place rf sky130_fd_pr__res_high_po_0p35 $rx 13.0 l 22.75 nx 12 snake 1 viagr 100
  strap m1 0.4 [expr {$rx + 5.305}] $vss_y 1.5
  set term_y 2.83
  mcon [expr {$rx - 4.565}] $term_y
  mcon [expr {$rx + 4.565}] $term_y

  # x: coupling plate, resistor and input gate
  place cc $mim [expr {$shifter_x + 5}] 20.0 w 5 l 5
  wire m1 0.3 $xb 5.8 [expr {$rx - 4.565}] 5.8
  pin x m1 [expr {$xb + 2}] 5.8 0 signal
  wire m1 0.3 [expr {$rx - 4.565}] 5.8 [expr {$rx - 4.565}] $term_y
  via 2 [expr {$shifter_x + 7.5}] 20.0
  wire m2 0.3 [expr {$shifter_x + 7.5}] 20.0 [expr {$shifter_x + 7.5}] 5.8
  via 1 [expr {$shifter_x + 7.5}] 5.8

  # y: resistor, input drain and output gate
  wire m2 0.3 [expr {$xb + 0.22}] $term_y [expr {$xb + 0.22}] $ndrain4
  wire m2 0.3 [expr {$xb + 0.22}] $term_y [expr {$rx + 4.565}] $term_y
  pin y m2 [expr {$xb + 2}] $term_y 0 signal
  via 1 [expr {$rx + 4.565}] $term_y
  wire m1 0.3 $xa 5.0 [expr {$xa + 2}] 5.0
  via 1 [expr {$xa + 2}] 5.0
  wire m2 0.3 [expr {$xa + 2}] 5.0 [expr {$xb + 0.22}] 5.0

  # rout from the third buffer copy to the coupling capacitor
  set rout_x [expr {[lindex $column_x 3] + 15.22}]
  set stack_x [expr {$shifter_x + 4.27}]
  wire m2 0.3 $rout_x 13.5 $stack_x 13.5
  via 2 $stack_x 13.5
  via 3 $stack_x 13.5
  rect m3 [expr {$stack_x - 0.3}] 13.2 [expr {$stack_x + 0.3}] 13.8
  wire m4 0.4 $stack_x 13.5 $stack_x 20.0

  # ports
  pin VDD m1 [expr {$shifter_x + 1}] $vdd_y 1 power
  pin VREG m1 2.0 $vreg_y 2 power
  pin VSS m1 2.0 $vss_y 3 ground
  pin OUT m2 [expr {$xa + 0.22}] 6.0 7 signal
}

if {[catch build message]} {
  puts stderr "vco.tcl: $message"
  exit 1
}
select top cell
writeall force
gds write vco.gds
quit -noprompt
