# tx_logic, ASAP7 units (ps, fF)

current_design tx_logic

set ck500_period 2000
set ck2g_period 500

# Clocks
# CK2G rises on every CK500 rising edge, so the two share time zero.
create_clock -name ck500 -period $ck500_period [get_ports ck500]
create_clock -name ck2g -period $ck2g_period [get_ports ck2g]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Word load
# tx_ser32 takes d32 only on the CK2G edge halfway through the CK500 cycle, 1 ns
# after its launch and 1 ns before the next, so setup gets two CK2G cycles and
# hold is checked against the edge that took the previous word.
set_multicycle_path -setup -end 2 -from [get_clocks ck500] -to [get_clocks ck2g]
set_multicycle_path -hold -end 3 -from [get_clocks ck500] -to [get_clocks ck2g]

# Ports
set register_inputs [get_ports {reg_addr[*] reg_we reg_wdata[*] tx_data[*]}]
set code_outputs [get_ports {reg_rdata[*] tx_en pre[*] post[*] zq_pu[*] zq_pd[*] level[*] mode[*] cmp_clk cmp_sel[*] cmp_swap cmp_trim[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# The host's registers hang on a CK500 tree like ours, so their data changes no
# earlier than about one tree insertion delay after the clock at the port. The
# 100 ps hold budget stands for that. With 0 the flow padded every input with
# buffers as long as our own tree.
set_input_delay -clock ck500 -max 400 $register_inputs
set_input_delay -clock ck500 -min 100 $register_inputs

# rst_n leaves its synchroniser on CK500 falling.
set_input_delay -clock ck500 -clock_fall -max 200 [get_ports rst_n]
set_input_delay -clock ck500 -clock_fall -min 0 [get_ports rst_n]

set_output_delay -clock ck500 -max 400 $code_outputs
set_output_delay -clock ck500 -min 0 $code_outputs
set_output_delay -clock ck2g -max 100 [get_ports {d8[*]}]
set_output_delay -clock ck2g -min 0 [get_ports {d8[*]}]

# Asynchronous inputs
# cmp_out and cmp_done each pass two flops in tx_ctrl, and rst_n is released into
# the CK2G domain through the two-flop synchroniser of tx_ser32.
set_false_path -from [get_ports {cmp_out cmp_done}]
set_false_path -from [get_ports rst_n] -to [get_clocks ck2g]
