* onpole: output current of $cell, $pin to $output with $state, at $corner
$models
.include $netlist
.option scale=1e-6
.temp $temperature

$supplies
$inputs
Vin $in_node 0 dc 0
Vout $out_node 0 dc 0
$instance

.control
dc Vin $low $high $step Vout $low $high $step
write $raw v($in_node) v($out_node) i(Vin) i(Vout)
.endc
.end
