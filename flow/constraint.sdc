# GUNSAR engine constraints

current_design gunsar_engine

# Bench clock, 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate for on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Comparator decision
# The latch fires on the rising edge and DOUT has settled 1.5 ns later at the slow corner, and
# the engine takes it on the falling edge. 5 ns leaves room for the output buffer and its wire.
set_input_delay -clock clk -max 5.0 [get_ports dout]
set_input_delay -clock clk -min 0.5 [get_ports dout]

# Mode pins from the processor
# The processor launches CONTINUOUS, START, AVERAGE and CAL_REQ on the rising edge, and the
# engine samples them on the next one.
set modes [get_ports {continuous start cal_req average[*]}]
set_input_delay -clock clk -max 10.0 $modes
set_input_delay -clock clk -min 0.5 $modes

# Asynchronous reset
# RST_N clears every register at once, and its release is retimed by the two-stage synchroniser
# while every other register keeps its reset value. The release keeps a bound of half a clock
# to the clear pins and no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 31.25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC, trim and latch controls
# The DAC settles in the last 27 ns of the half clock, so each control must be out 3 ns after
# the edge that launches it, which leaves 1.25 ns for the driver gates and their non-overlap.
# Controls launched on either edge are held against the other one.
set controls [get_ports {sample track connect en centre up_p[*] up_n[*] trim[*] standby}]
set_output_delay -clock clk -max 28.25 $controls
set_output_delay -clock clk -min 0.0 $controls
set_output_delay -clock clk -clock_fall -max 28.25 -add_delay $controls
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $controls

# Readback to the processor
# The processor takes CODE, VALID, CAL_DONE, BUSY, MEAN and MEAN_VALID on the rising edge half a
# clock after they change, with 10 ns for its wire and setup.
set readback [get_ports {code[*] valid cal_done busy mean[*] mean_valid}]
set_output_delay -clock clk -max 10.0 $readback
set_output_delay -clock clk -min 0.0 $readback
