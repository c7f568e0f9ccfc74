* onpole: linear RC network of $net, $ramp_text ramp at the driving point
* Tolerances for a 1 V signal on fF capacitors: reltol 1e-6 sets the truncation-error steps, chgtol sits below
* reltol times the charge of a 1 fF node at 1 V, and abstol and vntol below reltol times uA and 1 V.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-22

$elements
Vdrive $driving 0 pwl(0 0 $start 0 $end 1)

* Saved nodes
$saved

.tran $max_step $stop 0 $max_step

.control
version -s
run
write $raw $vectors
.endc
.end
