# OpenSTA on a sequential test netlist (tests/test_sta_sequential.py).
# Environment: LIB VERILOG TOP PERIOD. Times in ps (the Liberty time unit).
read_liberty $::env(LIB)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
set period $::env(PERIOD)
create_clock -name ck -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports CK_P]
# CK_N is the physical complement of CK_P: the same clock inverted (a block
# port pair; inside the netlist a pair is one signal through the _P pins and
# the cells' _N outputs).
create_clock -name ck_n -period $period -waveform [list [expr {$period / 2.0}] $period] [get_ports CK_N]
set ins [get_ports -quiet {A_P A_N}]
if {[llength $ins]} { set_input_delay 5.0 -clock ck $ins }
set_output_delay 5.0 -clock ck [get_ports {*_P *_N} -filter "direction == output"]
set_input_transition 20.0 [get_ports {*_P *_N} -filter "direction == input"]
set_input_delay 0.0 -clock ck [get_ports VB]
set_false_path -from [get_ports VB]
set_case_analysis 1 [get_ports VCC]
set_case_analysis 0 [get_ports VSS]
check_setup -verbose
report_checks -path_delay max -group_path_count 20 -digits 3
report_checks -path_delay min -digits 3
report_wns -digits 3
puts "PAIR_AUDIT_STA_DONE"
