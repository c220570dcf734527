# etchsizer: CTS may only buffer the clock nets declared in the SDC: release them, and the instances
# they reach (CTS reconnects their clock pins to its buffers), here; post_cts.tcl sets them again.
foreach clk [all_clocks] {
  foreach src [get_property $clk sources] {
    set net [get_nets [get_full_name $src]]
    puts "etchsizer: releasing clock net [get_full_name $net] for CTS"
    unset_dont_touch $net
    foreach pin [get_pins -of_objects $net] { unset_dont_touch [get_cells -of_objects $pin] }
  }
}
