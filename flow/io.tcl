# trim outputs face the level shifters above, every other port the digital side below
set trim_pins {TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]}
set other_pins {}
foreach port [get_ports *] {
  set name [get_property $port name]
  if { [lsearch -exact $trim_pins $name] < 0 } {
    lappend other_pins $name
  }
}
set_io_pin_constraint -pin_names $trim_pins -region top:*
set_io_pin_constraint -pin_names $other_pins -region bottom:*
set_io_pin_constraint -group -order -pin_names $trim_pins
