* onpole: capacitance matrix of $cell among $pin, node $node and $output with $state, at $corner
* Each bias point drives one port with AC 1 V while the other two stay AC-shorted.
$models
.include $netlist
.option scale=1e-6
.temp $temperature

$supplies
$inputs
Vin $in_node 0 dc 0 ac 0
Vnode xdut.$node 0 dc 0 ac 0
Vout $out_node 0 dc 0 ac 0
$instance

.control
set appendwrite
$steps
.endc
.end
