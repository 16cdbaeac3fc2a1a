# ----------------------------------------------------------------------------
# tx_logic.sdc  Timing of the lane logic at 2 GHz (ps, fF)
# ----------------------------------------------------------------------------
current_design tx_logic

# ---------------------------------------------------------------- clock
# clk is ck_logic, the lane's buffered ck0
set period 500
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports clk]

# ---------------------------------------------------------------- derate
# 5 % on every cell and net delay, launch and capture, at both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
set data_ports       [get_ports {d[*]}]
set setting_ports    [get_ports {psel[*] dcc0[*] dcc1[*] dcc2[*] dcc3[*]}]
set comparator_ports [get_ports {cmp_clk chop}]
set cmp_ports        [get_ports {cmp[*]}]
set host_inputs      [get_ports {rst_n word[*] reg_addr[*] reg_wdata[*] reg_write}]
set host_outputs     [get_ports {word_clk reg_rdata[*] done fail}]

# d drives 12 fins of the first retime's data input, at about 0.1 fF a fin
# as in the kit's INVx1 (0.62 fF for 6 fins), and the wire into the lane.
set_load 2 $data_ports
set_load 2 $setting_ports
set_load 4 $comparator_ports
set_load 4 $host_outputs
set_driving_cell -lib_cell INVx2_ASAP7_75t_R -pin Y $cmp_ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $host_inputs

# ---------------------------------------------------------------- port budgets
# Port times count from the mean clock arrival at the registers, at each
# corner once the tree is built. psel is chosen from the flow's own clk-to-d
# delay at each corner, so the lane sees the tree's latency only through it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# ---------------------------------------------------------------- data to the first retime
# The first retime samples d on the phase nearest the middle of the data
# window, so its edge lies within 62.5 ps of that middle wherever d changes.
# d may change anywhere in a window whose spread leaves the flip-flop's
# setup or hold and the offset of its clock on either side. tspc_aperture is
# an allowance for the flip-flop's setup or hold time, which the retimer
# bench measures. retime_offset allows for clk_mux4's delay and ck_logic's
# buffer, which move the sampling edge against clk.
set ui            [expr {$period / 4.0}]
set tspc_aperture 30
set retime_offset 20
set data_spread   [expr {$period - $ui - 2 * ($tspc_aperture + $retime_offset)}]

set_output_delay {*}$outside -max [expr {$period - $data_spread}] $data_ports
set_output_delay {*}$outside -min 0 $data_ports

# ---------------------------------------------------------------- lane settings
# psel selects clk_mux4's phase and the corrector codes switch dcc_buf's
# loads. The lane samples neither, and reads them only after settle word
# clocks, so they are held to the same window as d.
set_output_delay {*}$outside -max [expr {$period - $data_spread}] $setting_ports
set_output_delay {*}$outside -min 0 $setting_ports

# ---------------------------------------------------------------- comparators
# cmp_clk and chop drive the four comparators' clock and chopper, and leave
# by cmp_clk_latest. cmp comes from each StrongARM's NOR latch, which changes
# a decision delay after cmp_clk and then holds until the next rise.
# decision_delay is an allowance. The logic reads cmp 8 clk after cmp_clk
# rises, so a one-cycle path is a stricter bound than the logic needs. The
# earliest change is the fast corner's flip-flop clock to output, 33 ps in
# the flow's timing, with the latch's delay.
set cmp_clk_latest 150
set decision_delay 100

set_output_delay {*}$outside -max [expr {$period - $cmp_clk_latest}] $comparator_ports
set_output_delay {*}$outside -min 0 $comparator_ports
set_input_delay {*}$outside -max [expr {$cmp_clk_latest + $decision_delay}] $cmp_ports
set_input_delay {*}$outside -min 40 $cmp_ports

# ---------------------------------------------------------------- word and register ports
# The word source and the register host are kit flip-flops on clk. Their
# clock to output is 80 to 96 ps at the slow corner in the flow's timing and
# their setup time 9 ps, so inputs arrive 100 ps after their clock at the
# latest and 20 ps at the earliest, and outputs are due 30 ps before the
# next edge.
set_input_delay {*}$outside -max 100 $host_inputs
set_input_delay {*}$outside -min 20 $host_inputs
set_output_delay {*}$outside -max 30 $host_outputs
set_output_delay {*}$outside -min 0 $host_outputs
