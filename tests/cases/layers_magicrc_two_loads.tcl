# magicrc for the layer tests that loads two tech files
set PDK_ROOT /nokit
tech load $PDK_ROOT/nokit/libs.tech/magic/nokit.tech
  tech   load $PDK_ROOT/nokit/libs.tech/magic/nokit_other.tech
