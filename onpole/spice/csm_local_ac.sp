* onpole: capacitances of $cell at $target to $variables, $pin switching with $state, at $corner
* Each bias point drives one of the three sources with AC 1 V while the others stay AC-shorted.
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
