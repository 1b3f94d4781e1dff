# Pin placement of the controller

# Bit-loop pins on one edge
# The decision reaches the eight SAR bit multiplexers, and its 0.25 ns capture
# window leaves no room for a long wire, so it sits beside the step outputs
# that those bits drive.
set loop_pins {decision cmp_req trim_step}
for {set g 0} {$g < 7} {incr g} { lappend loop_pins "up\[$g\]" "dn\[$g\]" }
set_io_pin_constraint -region bottom:* -pin_names $loop_pins
