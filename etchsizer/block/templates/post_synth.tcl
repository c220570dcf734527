# etchsizer: keep the hand-written netlist as it is. Power first (so that the power nets exist and are
# told apart), then dont_touch on every instance and every signal net.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
foreach inst [get_cells *] { set_dont_touch $inst }
foreach net [get_nets *] {
  set n [get_full_name $net]
  if { $n ne "VDD" && $n ne "VSS" } { set_dont_touch $net }
}
