# Hand-made magicrc for the layer tests
puts stdout "Sourcing design .magicrc for technology nokit ..."
set PDK_ROOT /nokit
tech load $PDK_ROOT/nokit/libs.tech/magic/nokit.tech
if {[tech name] != "nokit"} {quit -noprompt}
source $PDK_ROOT/nokit/libs.tech/magic/nokit.tcl
