# power of the routed decimator at typical, from a gate-level run's switching
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
create_clock -name clk -period $::env(PERIOD_NS) [get_ports clk]
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope logic_tb/dut $::env(VCD)
report_power > $::env(REPORT)
report_power
