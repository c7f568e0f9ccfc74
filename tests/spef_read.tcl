# Read one SPEF file with its netlist and report the annotated nets
read_liberty $::env(ONPOLE_LIBERTY)
read_verilog $::env(ONPOLE_VERILOG)
link_design $::env(ONPOLE_DESIGN)
read_spef $::env(ONPOLE_SPEF)

# Report capacitance in fF so that the test compares it with the SPEF directly
set_cmd_units -capacitance fF
report_parasitic_annotation -report_unannotated
foreach net $::env(ONPOLE_NETS) {
  report_net -digits 6 $net
}
