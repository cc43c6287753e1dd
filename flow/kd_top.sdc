# kd_top: timing constraints in ps and fF (the asap7 units).

# CLOCKS
# The core clock, and the two word clocks at twice its rate: ck2tx_i from this
# end's transmit divider, ck2rx_i from the far end's forwarded clock.
create_clock -name clk   -period 1000 [get_ports clk_i]
create_clock -name ck2tx -period 500  [get_ports ck2tx_i]
create_clock -name ck2rx -period 500  [get_ports ck2rx_i]

# The three meet only through kd_fifo_async's gray pointers and kd_sync (and
# kd_rst_sync for the resets): ck2tx has any phase to clk (the architecture,
# DR-8), ck2rx is the far end's mesochronous clock.
set_clock_groups -asynchronous -group {clk} -group {ck2tx} -group {ck2rx}

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The 5 % derate of the lane's timing, on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each input driven by a BUFx2 (the smallest buffer the flow leaves in use),
# each output loaded by 3 fF: an input pin or two and a short wire.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 3 [all_outputs]

# PORT BUDGETS
# Counted from the mean clock arrival at this block's registers, so that the
# far register is taken as clocked by a tree like this one (before the tree:
# the clock's ideal edge).
source /opt/signoff/sdc.tcl
set at_clk   [at_mean_arrival clk]
set at_ck2tx [at_mean_arrival ck2tx]
set at_ck2rx [at_mean_arrival ck2rx]

# The core port and the role strap come from registers of the core clock next
# door: a clock-to-q and a wire of up to 30 % of the period; at least a fast
# clock-to-q (20 ps) for hold.
set core_in [get_ports {reg_addr_i[*] reg_wdata_i[*] reg_we_i role_a_i}]
set_input_delay {*}$at_clk -max 300 $core_in
set_input_delay {*}$at_clk -min 20  $core_in

# The register read data, the status, and the analog control codes (static
# levels, read by the core and by the lane's cells) leave 30 % of the period
# for the wire and the reader's setup; 0 for hold.
set core_out [get_ports {reg_rdata_o[*] mode_o[*] done_o cal_fail_o echo_fail_o timeout_o
                         ec_o[*] ee_o[*] h1_o[*] h2_o[*] h3_o[*] h4_o[*] g2_o[*] g3_o[*]
                         sa0_tl_o[*] sa0_th_o[*] sa1_tl_o[*] sa1_th_o[*] cal_o dly_o[*]}]
set_output_delay {*}$at_clk -max 300 $core_out
set_output_delay {*}$at_clk -min 0   $core_out

# clk_tx takes the forwarded clock's enable on ck2tx's fall, with any phase to clk, and
# again on the rise after, which leaves the first flip-flop 250 ps to settle; the clock
# wire stops or restarts from the ck2tx fall after that. So it crosses from clk to ck2tx
# in the cell, asynchronously as the clock groups above have it, and takes no budget
# from ck2tx. It leaves kd_seq's register with the core outputs' budget, which keeps
# it one clean edge a change.
set_output_delay {*}$at_clk -max 300 [get_ports fwd_clk_en_o]
set_output_delay {*}$at_clk -min 0   [get_ports fwd_clk_en_o]

# ser8 takes the word on ck2tx's next rise through its first latches: 100 ps
# of the 500 for the wire to ser8 and the latch's setup; 0 for hold.
set_output_delay {*}$at_ck2tx -max 100 [get_ports {tx_word_o[*] tx_idle_o}]
set_output_delay {*}$at_ck2tx -min 0   [get_ports {tx_word_o[*] tx_idle_o}]

# des8 launches the word on ck2rx's rise (its retiming flip-flops): its
# clock-to-q and the wire take up to 100 ps; at least 20 ps for hold.
set_input_delay {*}$at_ck2rx -max 100 [get_ports {rx_word_i[*]}]
set_input_delay {*}$at_ck2rx -min 20  [get_ports {rx_word_i[*]}]

# The reset is asynchronous: it clears at once and is released in each
# domain through kd_rst_sync, whose first stage may go metastable.
set_false_path -from [get_ports rst_ni]
