# rx_ctrl constraints for the stock flow

# clocks
# clk_250 is the deserialiser clock divided down from the ring, so it is
# asynchronous to the 125 MHz reference. After acquisition it runs at 250 MHz.
set clk_ref_period 8.0
set clk_250_period 4.0

create_clock -name clk_ref -period $clk_ref_period [get_ports clk_ref]
create_clock -name clk_250 -period $clk_250_period [get_ports clk_250]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set data_inputs [get_ports {reg_write reg_address[*] reg_write_data[*] data_250[*] early late rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# register bus and codes on clk_ref
# reg_read_data is a combinational mux of reg_address, so each end of the bus
# gets 30% of the period and the mux keeps the 40% between them.
set bus_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock clk_ref -max 2.4 $bus_inputs
set_input_delay -clock clk_ref -min 0.1 $bus_inputs

set ref_outputs [get_ports {reg_read_data[*] ring_range ring_band[*] ring_fine[*] ctle_code[*]
    offset_i[*] offset_ib[*] deser_reset done timeout cal_fail locked}]
set_output_delay -clock clk_ref -max 2.4 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# deserialiser data and word on clk_250
set_input_delay -clock clk_250 -max 1.6 [get_ports {data_250[*]}]
set_input_delay -clock clk_250 -min 0.1 [get_ports {data_250[*]}]

set word_outputs [get_ports {word[*] word_valid}]
set_output_delay -clock clk_250 -max 1.6 $word_outputs
set_output_delay -clock clk_250 -min 0.0 $word_outputs

# asynchronous inputs
# early and late come from the 1 GHz latch and rst_n from power-on reset. Each
# lands on a synchroniser, so it keeps a 2 ns bound and loses its hold check.
set async_inputs [get_ports {early late rst_n}]
set_max_delay 2.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# edge counter at the acquisition rate
# During the band search the ring visits every band of both ranges, up to
# 23.81 GHz at ff_cold (range 1, band 31, fine 63, read from a ramped start in
# the block simulations, 0.8 % above the heated ring), which is 744 MHz at clk_250. Only the edge counter has to count right then, so
# its own paths are held to that period, with clock latency and uncertainty as a
# clock would have them. The rest of clk_250, whose data arrive 1.6 ns after the
# edge, keeps 250 MHz. CTS refuses a second clock on the same port, hence a path
# bound instead.
set acquisition_period 1.343
set edge_counter {}
foreach register [all_registers -clock clk_250] {
  if {[string match {acquisition.edge_crossing.*} [get_full_name $register]]} {
    lappend edge_counter $register
  }
}
if {[llength $edge_counter] == 0} {
  error "no edge counter registers found on clk_250"
}
set_max_delay $acquisition_period -from $edge_counter -to $edge_counter

# clock crossings
# Every path between the two clocks ends on a synchroniser or on a handshake
# register that is loaded only while its source is stable. We bound each to one
# clk_250 period without clock latency and drop its hold check. The edge
# counter's Gray code must settle within one period of the ring's fastest rate,
# so that clk_ref never sees two of its bits move at once.
set_max_delay $clk_250_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_250]
set_max_delay $clk_250_period -ignore_clock_latency -from [get_clocks clk_250] -to [get_clocks clk_ref]
set_max_delay $acquisition_period -ignore_clock_latency -from $edge_counter -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_250]
set_false_path -hold -from [get_clocks clk_250] -to [get_clocks clk_ref]
