# valset_seq: the kit cells the RTL instantiates, by instance and master
set ::kit_cells {
  u_cg   sg13g2_lgcp_1
  u_arm  sg13g2_dlhrq_1
  u_lsz  sg13g2_dlhrq_1
  u_zn   sg13g2_inv_1
  u_fire sg13g2_a22oi_1
  u_hold sg13g2_nor2_1
  u_ls   sg13g2_nand2_2
  u_dly  sg13g2_dlygate4sd2_1
  u_enz  sg13g2_buf_4
  u_en1  sg13g2_buf_2
}

# each instance must still be its kit master
proc check_kit_cells { } {
  foreach {name master} $::kit_cells {
    set inst [[ord::get_db_block] findInst $name]
    if { $inst == "NULL" } {
      error "kit cell $name is missing"
    }
    set have [[$inst getMaster] getName]
    if { $have != $master } {
      error "kit cell $name is $have, not $master"
    }
  }
  puts "kit cells kept: [expr {[llength $::kit_cells] / 2}]"
}
