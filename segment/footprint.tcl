# Pad ring of the segment
set io_offset [expr { $::env(IO_BONDPAD_SIZE) + $::env(IO_SEALRING_OFFSET) }]

# Ring supplies
add_global_connection -net {VDD} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -pin_pattern {^vss$} -ground
add_global_connection -net {IOVDD} -pin_pattern {^iovdd$} -power
add_global_connection -net {IOVSS} -pin_pattern {^iovss$} -ground

make_fake_io_site -name IOLibSite -width 1 -height $::env(IO_LENGTH)
make_fake_io_site -name IOLibCSite -width $::env(IO_LENGTH) -height $::env(IO_LENGTH)
make_io_sites -horizontal_site IOLibSite -vertical_site IOLibSite -corner_site IOLibCSite -offset $io_offset

# Each side from its start at a corner, cells abutting in order. An entry is an instance of the netlist, or
# INSTANCE MASTER for a filler that the ring adds. Every kit cell of the junction row stands between two
# Ucoupe cells, each kit filler between two ucp_fill10, and the south-west corner between u_pad_clk and u_pad_iovdd.
# Fifteen pads fit in the four sides only with the kit fillers spread over three of them. Ucoupe fillers
# close each side, so that place_io_fill has nothing left to fill.
set sides {
  IO_SOUTH {
    u_pad_clk u_pad_q u_pad_b u_pad_x4 {u_fill_s1 ucp_fill10} {u_kit_fill_s1 sg13g2_Filler4000} {u_fill_s2 ucp_fill10}
  }
  IO_EAST {
    {u_fill_e1 ucp_fill10} u_pad_x30 u_pad_iovss u_pad_t30 {u_fill_e2 ucp_fill10} u_pad_ana {u_fill_e3 ucp_fill10}
    {u_fill_e4 ucp_fill10}
  }
  IO_NORTH {
    {u_fill_n1 ucp_fill10} {u_kit_fill_n1 sg13g2_Filler10000} {u_fill_n2 ucp_fill10} {u_kit_fill_n2 sg13g2_Filler2000}
    {u_fill_n3 ucp_fill10} {u_kit_fill_n3 sg13g2_Filler200} {u_fill_n4 ucp_fill10} u_pad_iovss_kit u_pad_vdd
    u_pad_vdd_kit {u_fill_n5 ucp_fill10} {u_fill_n6 ucp_fill5} {u_fill_n7 ucp_fill2} {u_fill_n8 ucp_fill2}
  }
  IO_WEST {
    u_pad_iovdd u_pad_iovdd_kit u_pad_vss u_pad_vss_kit {u_fill_w1 ucp_fill10} {u_kit_fill_w1 sg13g2_Filler1000}
    {u_fill_w2 ucp_fill10} {u_kit_fill_w2 sg13g2_Filler400} {u_fill_w3 ucp_fill10} {u_fill_w4 ucp_fill2}
    {u_fill_w5 ucp_fill1}
  }
}

# Pad budget
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set widths {}
foreach {row cells} $sides {
  set span [expr { $row in {IO_SOUTH IO_NORTH} ? [$die dx] : [$die dy] }]
  set row_length [expr { $span / double($dbu) - 2 * $io_offset - 2 * $::env(IO_LENGTH) }]
  set used 0.0
  foreach entry $cells {
    lassign $entry name master
    if { $master eq "" } {
      set instance [$block findInst $name]
      if { $instance eq "NULL" } {
        utl::error PAD 901 "Pad ring: the netlist has no instance $name."
      }
      set master [[$instance getMaster] getName]
    }
    set cell [[ord::get_db] findMaster $master]
    if { $cell eq "NULL" } {
      utl::error PAD 902 "Pad ring: no LEF holds the master $master of $name."
    }
    set width [expr { [$cell getWidth] / double($dbu) }]
    dict set widths $name $width
    set used [expr { $used + $width }]
  }
  puts [format "Pad budget: %s holds %.1f um of its %.1f um" $row $used $row_length]
  if { $used > $row_length } {
    utl::error PAD 903 [format "Pad budget: %s needs %.1f um, but a side of this die has %.1f um between its corners." \
      $row $used $row_length]
  }
}

# Place each side, a cell at a time from the corner
foreach {row cells} $sides {
  set offset [expr { $io_offset + $::env(IO_LENGTH) }]
  foreach entry $cells {
    lassign $entry name master
    set width [dict get $widths $name]
    if { $master eq "" } {
      place_pad -row $row -location $offset $name
    } else {
      place_pad -master $master -row $row -location $offset $name
    }
    set offset [expr { $offset + $width }]
  }
}

place_corners sg13g2_Corner

# Fill whatever a side leaves, then keep the kit's fillers to those of the junction row
set iofill [regexp -all -inline {\S+} $::env(IO_FILLER_CELLS)]
foreach row {IO_NORTH IO_EAST IO_SOUTH IO_WEST} {
  place_io_fill -row $row {*}$iofill
}
set listed {}
foreach {row cells} $sides {
  foreach entry $cells {
    lassign $entry name master
    if { [lsearch -exact $iofill $master] >= 0 } {
      lappend listed $name
    }
  }
}
foreach instance [$block getInsts] {
  set master [[$instance getMaster] getName]
  if { [lsearch -exact $iofill $master] >= 0 && [lsearch -exact $listed [$instance getName]] < 0 } {
    utl::error PAD 904 "Pad ring: place_io_fill put the kit's $master at [$instance getName], outside the junction row; close the side with Ucoupe fillers."
  }
}

connect_by_abutment

# Bond pads: the kit's pads by name, the Ucoupe pads carry their own
set bondpad_y [expr { -1.0 * $::env(IO_BONDPAD_SIZE) }]
place_bondpad -bond $::env(IO_BONDPAD_NAME) \
  {u_pad_q u_pad_x4 u_pad_x30 u_pad_t30 u_pad_ana u_pad_iovss_kit u_pad_iovdd_kit u_pad_vdd_kit u_pad_vss_kit} \
  -offset "5.0 $bondpad_y"
place_io_terminals {u_pad_clk/pad u_pad_b/pad u_pad_iovdd/iovdd u_pad_vdd/vdd u_pad_iovss/iovss u_pad_vss/vss}

remove_io_rows
