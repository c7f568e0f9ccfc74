* onpole: output and node currents of $cell, $pin to $output with $state and node $node forced, at $corner
$models
.include $netlist
.option scale=1e-6
.temp $temperature

$supplies
$inputs
Vin $in_node 0 dc 0
Vout $out_node 0 dc 0
Vnode xdut.$node 0 dc 0
$instance

.control
set appendwrite
$steps
.endc
.end
