# valset_seq: keep the kit cells the RTL instantiates
source [file join [file dirname [info script]] kit_cells.tcl]
check_kit_cells

# supplies first: global_connect skips a dont_touch instance later on
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# No resizing or buffer removal. The two latches have no other size in the kit, and the
# resizer cannot split a net (clr_n, fanout 9) at a dont_touch load, so they stay free.
foreach {name master} $::kit_cells {
  if { $master != "sg13g2_dlhrq_1" } {
    set_dont_touch [get_cells $name]
  }
}
