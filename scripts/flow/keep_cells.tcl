# every cell and net of the project's synthesis is kept as it is, so that the routed netlist is
# the one that the transistor benches simulate
proc vetsar_keep { keep } {
  foreach inst [get_cells *] {
    if { $keep } { set_dont_touch $inst } else { unset_dont_touch $inst }
  }
  foreach net [get_nets *] {
    if { $keep } { set_dont_touch $net } else { unset_dont_touch $net }
  }
}
vetsar_keep 1
