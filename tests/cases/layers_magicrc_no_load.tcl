# magicrc for the layer tests with no tech load line
puts stdout "Sourcing design .magicrc for technology nokit ..."
set PDK_ROOT /nokit
source $PDK_ROOT/nokit/libs.tech/magic/nokit.tcl
