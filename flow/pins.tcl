# Pin placement of the controller

# Place the bit-loop pins on one edge, beside the macro's decision latches
set loop_pins {cmp_req release}
for {set i 0} {$i < 8} {incr i} { lappend loop_pins "arm\[$i\]" "dec\[$i\]" }
set_io_pin_constraint -region bottom:* -pin_names $loop_pins
