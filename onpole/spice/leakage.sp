* onpole: supply power of $cell at $corner in every input state
$models
.include $netlist
.option scale=1e-6
.option gmin=$gmin
.temp $temperature

$supplies
$inputs
$instance

.control
set appendwrite
$steps
.endc
.end
