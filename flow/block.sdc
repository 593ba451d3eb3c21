# pair_audit_block constraints. Times in ps (the Liberty files' time unit),
# capacitance in fF (the Liberty files declare 1ps and 1fF).
# The clock is differential: CK_P carries it, CK_N is its complement (the same
# clock half a period later; a load only, its cell pin has no arcs).
# 150 ps (6.7 GHz): met at both corners. Measured with the issue-16 views (one
# logical signal per pair): setup slack typ 49.1 ps, slow 43.7 ps (latch to
# latch, half-cycle paths: the slack moves by half the period change, 24.1 /
# 18.7 ps at 100 ps; zero without time borrowing near 52 ps typ, 63 ps slow);
# hold slack typ 12.5 ps, slow 15.2 ps. (The former views, with arcs on every
# _N pin, gave 0.0 ps and a limit near 141 ps: D_N -> Q timed as combinational.)
set period 150.0
create_clock -name ck   -period $period -waveform [list 0 [expr {$period / 2}]]       [get_ports CK_P]
create_clock -name ck_n -period $period -waveform [list [expr {$period / 2}] $period] [get_ports CK_N]
set data_in  [get_ports {A_P A_N B_P B_N}]
set data_out [get_ports {Z_P Z_N X_P X_N}]
set_input_delay  5.0 -clock ck $data_in
set_output_delay 5.0 -clock ck $data_out
set_input_transition 20.0 [get_ports {A_P A_N B_P B_N CK_P CK_N}]
# VB is the common tail bias: a DC input with no timing arcs in the cells.
set_input_delay 0.0 -clock ck [get_ports VB]
set_false_path -from [get_ports VB]
# One logical signal per pair (the Liberty's convention): the cells' _N inputs
# carry no arcs, so CK_N -> u_inck (the clock's input follower) is a load only and the clock reaches the
# latches through u_inck's Z_P and its complement Z_N (the master's crossed
# clock pair), both timed from CK_P.
# VCC and VSS are block ports only for the supplies (pg_pins in the Liberty):
# constants, not timing start or end points.
set_case_analysis 1 [get_ports VCC]
set_case_analysis 0 [get_ports VSS]
