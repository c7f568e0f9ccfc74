* onpole: capacitance matrix of $cell, $pin and $output with $state, at $corner
* Each bias point drives one port with AC 1 V while the other stays AC-shorted.
$models
.include $netlist
.option scale=1e-6
.temp $temperature

$supplies
$inputs
Vin $in_node 0 dc 0 ac 0
Vout $out_node 0 dc 0 ac 0
$instance

.control
set appendwrite
$steps
.endc
.end
