# Receiver logic constraints (ps, fF)

current_design rx_logic

# Clocks
# refclk is the 500 MHz reference. wck and rep_div are the main and replica rings divided by
# eight. The bring-up search can run a ring anywhere in the DAC's range, up to 6.6 GHz at code
# 1023 on the fastest corner measured, so both are timed at 1200 ps (6.67 GHz / 8) and not at
# the locked 2000 ps.
set refclk_period 2000
set ring_period 1200

create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name wck -period $ring_period [get_ports wck]
create_clock -name rep_div -period $ring_period [get_ports rep_div]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Demux word
# qa and qb are loaded by the demux on the same wck edge that the logic sees, so they change
# one demux clock-to-q after it. The 300 ps and 20 ps bounds are budgets, not measured delays.
set_input_delay -clock wck -max 300 [get_ports {qa[*] qb[*] qe[*]}]
set_input_delay -clock wck -min 20 [get_ports {qa[*] qb[*] qe[*]}]

# Register port
set_input_delay -clock refclk -max 400 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock refclk -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock refclk -max 400 [get_ports {reg_rdata[*] rx_word[*] rx_valid burst_valid cal_fail cal_done}]
set_output_delay -clock refclk -min 0 [get_ports {reg_rdata[*] rx_word[*] rx_valid burst_valid cal_fail cal_done}]

# Analog controls
# code, ring_rst and bias_en settle the DAC and the ring resets, which follow them over many
# reference cycles. They get the same budget as the register port to keep their glitches short.
set_output_delay -clock refclk -max 400 [get_ports {code[*] ring_rst bias_en}]
set_output_delay -clock refclk -min 0 [get_ports {code[*] ring_rst bias_en}]

# The phase trim moves the clock path's load and changes at most once a window of votes
set_output_delay -clock wck -max 400 [get_ports {trim[*]}]
set_output_delay -clock wck -min 0 [get_ports {trim[*]}]

# Reset
# rst_n is asserted asynchronously and released through a two-flop synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# Gray counts into refclk
# Only the skew between the bits of a Gray bus matters, and it must stay below one period of
# the faster clock so that a synchroniser never catches two bits in transition.
set gray_capture [get_cells {frequency_loop.main_synchroniser.stage* frequency_loop.data_synchroniser.stage* elastic_buffer.gray_meta*}]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks wck] -to $gray_capture
set_false_path -hold -from [get_clocks wck] -to $gray_capture

set replica_capture [get_cells frequency_loop.replica_synchroniser.stage*]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks rep_div] -to $replica_capture
set_false_path -hold -from [get_clocks rep_div] -to $replica_capture

# Elastic buffer store
# A word is written on the same wck edge as its Gray pointer, and the reader uses it only after
# the pointer has passed two refclk flops. Its bits get the same bound as the pointer.
set store [get_cells elastic_buffer.store*]
set_max_delay -ignore_clock_latency $ring_period -from $store -to [get_clocks refclk]
set_false_path -hold -from $store -to [get_clocks refclk]

# Single-bit synchronisers
# The first stages may go metastable and have a full cycle to settle. The bound keeps the wire
# from the other domain short.
set burst_capture [get_cells burst_valid_synchroniser.stage*]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks wck] -to $burst_capture
set_false_path -hold -from [get_clocks wck] -to $burst_capture

set enable_capture [get_cells enable_synchroniser.stage*]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks refclk] -to $enable_capture
set_false_path -hold -from [get_clocks refclk] -to $enable_capture

# Phase trim buses
# Each bus is taken only when two samples in a row agree, so its bits may cross in different
# cycles. The bound keeps the wires from the other domain short.
set trim_control_capture [get_cells trim_control_synchroniser.stage*]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks refclk] -to $trim_control_capture
set_false_path -hold -from [get_clocks refclk] -to $trim_control_capture

set trim_status_capture [get_cells trim_status_synchroniser.stage*]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks wck] -to $trim_status_capture
set_false_path -hold -from [get_clocks wck] -to $trim_status_capture

# Burst end threshold
# end_run is written only while no burst arrives and its bits cross one by one.
set_false_path -from [get_clocks refclk] -to [get_cells end_run_synchroniser.stage*]
