set decisions [get_ports {d1p d1n d2p d2n d3p d3n}]
set controls [get_ports {rst1 rst2 rst3 mask1 mask2 mask3 on3}]
set word [get_ports {code[*] valid}]

create_clock -name clk -period 50 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# D1, D2 and D3 change about 3 ns after CLK rises, when the quantizers latch at the
# end of phi2, and the decimator takes them at CLK falling. The 10 ns leaves
# room for the slow corner.
set_input_delay -max 10 -clock clk $decisions
set_input_delay -min 0 -clock clk $decisions

# RSTN is released 20 ns after a rising edge, 5 ns ahead of the falling edge
# at which the decimator first samples it.
set_input_delay -max 20 -clock clk [get_ports rstn]
set_input_delay -min 0 -clock clk [get_ports rstn]

# The mode pins are static, but the row controller that sets them is clocked
# by CLK, so they get the same budget as RSTN rather than a false path.
set_input_delay -max 20 -clock clk [get_ports {mode1 mode0}]
set_input_delay -min 0 -clock clk [get_ports {mode1 mode0}]

# clkgen latches RST and MASK at the falling edge of phi1, shortly after CLK
# falls. The 5 ns covers the kit buffers on the way and the latch setup.
# ON3 feeds the stage-3 bias and no latch, and simply shares that budget.
set_output_delay -max 5 -clock clk -clock_fall $controls
set_output_delay -min 0 -clock clk -clock_fall $controls

# The word is registered at CLK falling and read 12.5 ns later.
set_output_delay -max 12.5 -clock clk $word
set_output_delay -min 0 -clock clk $word

set_timing_derate -early 0.95
set_timing_derate -late 1.05
