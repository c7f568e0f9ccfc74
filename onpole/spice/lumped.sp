* onpole: $cell $pin to $output with $state into lumped loads, at $corner
* One instance per load, all driven by the same ideal ramp.
$models
.include $netlist
.option scale=1e-6
.temp $temperature

$supplies
$inputs
Vin $in_node 0 pwl(0 $start $delay $start $end_ramp $finish)
$instances

.control
tran $step $stop 0 $step
write $raw $vectors
.endc
.end
