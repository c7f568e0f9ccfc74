* onpole: current into $cell at $target over $variables, $pin switching with $state, at $corner
$models
.include $netlist
.option scale=1e-6
.temp $temperature
$split

$supplies
$inputs
$sources
$instance

.control
set appendwrite
$steps
.endc
.end
