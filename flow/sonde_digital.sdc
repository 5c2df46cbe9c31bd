# sonde_digital timing
# 1 MHz is the fastest clock the IP takes (fast speed); low-power runs at 250 kHz, so one period of
# 1000 ns covers both.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# bs leaves a flop clocked by lat, which falls with clk: it is timed from clk's fall, with 100 ns for a
# duty cycle of up to 60 % and 10 ns for the flop and its wire
set_input_delay -clock clk -clock_fall -max 110 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bs]

# drivers as in the IP: the bs flop, and the clock generator's gates for rstb and spd
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtn_1 -pin Q [get_ports bs]
set_driving_cell -lib_cell sky130_fd_sc_hd__and4_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports spd]

# rst_n and spd come from the clock generator's flops on clk's rise
set_input_delay -clock clk -max 10 [get_ports {rst_n spd}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n spd}]

# code and valid are taken on the next rise
set_output_delay -clock clk -max 100 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]
set_load 0.01 [all_outputs]

# derate every cell and net by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
