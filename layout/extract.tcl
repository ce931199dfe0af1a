proc extract_flat {} {
  gds read vco.gds
  if {[cellname list exists vco] eq 0} { error "vco.gds holds no cell vco" }

  # extracted through its subcells, Magic puts a net's whole junction area on one finger;
  # a flat copy gives every finger its own, as signoff's extraction does, and takes the name vco
  cellname rename vco vco_drawn
  load vco_drawn
  select top cell
  expand
  flatten vco
  load vco
  select top cell

  # the settings of signoff extract: ports in port order, no resistance, every capacitor
  extract do local
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice cthresh 0
  extract no resistance
  extract do aliases
  extract all
  ext2spice -o vco_fingers.spice
}

crashbackups stop
drc off
if {[catch extract_flat message]} {
  puts stderr "extract.tcl: $message"
  exit 1
}
quit -noprompt
