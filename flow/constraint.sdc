# thrumel_ctrl timing
current_design thrumel_ctrl

set clk_period 50.0
set sar_step 1.4
set done_time 44.0

# conversion clock
create_clock -name clk -period $clk_period [get_ports CLK]

# Self-timed clocks. VALID comes once a SAR step, the shortest step being the fast
# corner's, and its delay cell's output clocks the decision registers, so the cell's
# delay is the clock's source latency and the margin that CMP is given. The result
# register sees DONE's delay cell once a conversion, no later than the slow budget.
create_clock -name valid -period $sar_step [get_ports VALID]
create_generated_clock -name valid_clk -source [get_ports VALID] -divide_by 1 \
  [get_pins {delay_valid.stage\[0\].long_cell.delay_cell/X}]
create_clock -name done_clk -period $clk_period -waveform [list $done_time [expr {$done_time + 1.0}]] \
  [get_pins {delay_capture.stage\[0\].long_cell.delay_cell/X}]

# Hand-offs between the three clocks follow the conversion's sequence, not a phase
# relation, so they are left to the logic bench.
set_clock_groups -asynchronous -group clk -group {valid valid_clk} -group done_clk
set_clock_uncertainty 0.05 [all_clocks]

# comparator decision: settles a gate ahead of VALID, and is held until the latch
# resets, which LATCH_CLK starts two long delay cells after VALID (1.2 ns at the fast
# corner); 1.0 ns leaves the comparator's reset out of the margin
set_input_delay -clock valid -max [expr {$sar_step - 0.05}] [get_ports CMP]
set_input_delay -clock valid -min 1.0 [get_ports CMP]

# reset released on CLK, mode pin static, thermometer held from its capture to the next start
set_input_delay -clock clk 10.0 [get_ports {RST_N TEST}]
set_input_delay -clock valid_clk 0.2 -add_delay [get_ports {RST_N TEST}]
set_input_delay -clock done_clk 0.2 -add_delay [get_ports RST_N]
set_input_delay -clock done_clk 0.0 [get_ports {Q[*]}]

# analog drives within a tenth of their step, results read on the next CLK
set_output_delay -clock clk 5.0 [get_ports {SAMPLE LATCH_CLK DP[*] DN[*] FLIP PRE RUN START TDC_CLR}]
set_output_delay -clock valid_clk 0.14 -add_delay [get_ports {DP[*] DN[*] FLIP DOUT_C[*]}]
set_output_delay -clock clk 2.0 [get_ports {DOUT_C[*] DOUT_F[*] DRDY}]
set_output_delay -clock done_clk 2.0 -add_delay [get_ports DRDY]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
