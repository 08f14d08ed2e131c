# Lerix controller constraints

current_design lerix_ctrl

# BX clock
set bx_period 96.15
create_clock -name bx -period $bx_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks bx]
set_clock_uncertainty -hold 0.05 [get_clocks bx]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set sync_inputs [get_ports {TRIG LAT[*] HIRANGE}]
set async_inputs [get_ports {RST_N PD}]

# Drivers and loads
# The outputs run across the macro to the switch drivers in the core, the pipeline and the
# latch, so each one sees a long wire and a gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_inputs]
set_load 0.050 [all_outputs]

# Port budgets
# The trigger logic outside and the switch drivers each get a fifth of the BX. The deepest
# path inside, TRIG through the valid flags, takes about 11 ns at the slow corner, so the rest
# is ample. The minimum is zero on both sides because the logic outside runs on the same BX
# edge and promises no delay.
set io_budget [expr {0.2 * $bx_period}]
set_input_delay -clock bx -max $io_budget $sync_inputs
set_input_delay -clock bx -min 0 $sync_inputs
set_output_delay -clock bx -max $io_budget [all_outputs]
set_output_delay -clock bx -min 0 [all_outputs]

# Asynchronous inputs
# RST_N and PD reach only the clear pins of the two synchronisers, which release the rest of
# the controller on a BX edge. They have no phase to BX, so their input delay is zero and the
# max delay bounds the route from the pin to those clear pins alone, at a tenth of the BX. The
# removal check is dropped because it means nothing for an input that can change at any time.
set_input_delay -clock bx 0 $async_inputs
set_max_delay [expr {0.1 * $bx_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
