# etchsizer: after CTS, every instance (CTS's buffers included) and every signal net is dont_touch again.
# CTS adds buffers after the power was connected: connect theirs (the rules are kept in the database).
global_connect
foreach inst [get_cells *] { set_dont_touch $inst }
foreach net [get_nets *] {
  set n [get_full_name $net]
  if { $n ne "VDD" && $n ne "VSS" } { set_dont_touch $net }
}
