* onpole: stage truth, $cell pin $pin ($state) driving net $net, $edge input at $corner
* ngspice's default tolerances and trapezoidal integration, as in the other transistor decks. On inv_1 driving the
* first short, long and star development nets under 50 ps ramps of both edges, reltol 1e-4 with chgtol 1e-20, Gear
* integration, and a 0.25 ps maximum step each moved no 50 % delay by more than 0.012 ps.
$models
.include $netlist
.option scale=1e-6
.temp $temperature

* Supplies
Vvpwr vpwr 0 dc $vdd

* Driver
Vin $in_node 0 pwl(
$pwl
+ )
$driver

* Net
$elements

* Receivers
$receivers

* Saved nodes
$saved

.tran $max_step $stop 0 $max_step

.control
version -s
run
write $raw $vectors
.endc
.end
