* onpole: charge over swing at $cell pin $pin, $edge edge with $state, at $corner
$models
.include $netlist
.option scale=1e-6
.temp $temperature

$supplies
$inputs
Vin $in_node 0 pwl(0 $start $delay $start $end_ramp $finish)
Cload $out_node 0 $load
$instance

.control
tran $step $stop 0 $step
write $raw v($in_node) v($out_node) i(Vin)
.endc
.end
