# Chopping generator at fs = 208 MHz

set clk_period 4.808
create_clock -name clk -period $clk_period [get_ports {in[0]}]
set_clock_uncertainty 0.05 [get_clocks clk]

set inputs [get_ports {in[1] in[2]}]
set outputs [get_ports {out[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {in[*]}]
set_load 0.01 $outputs

# RST_N and CHOP_EN come from pads and are only ever taken by the synchronisers, so we
# give them a pad's delay after the rising edge (0.2 to 1.0 ns). The flops take them half
# a period later on the falling edge.
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# {C, B, A} leave on the falling edge and are taken by the chopper-driver flip-flops on
# the next rising edge, half a period later. We budget 0.5 ns for their setup and wiring
# and 0.1 ns for their hold.
set_output_delay -clock clk -max 0.5 $outputs
set_output_delay -clock clk -min -0.1 $outputs
