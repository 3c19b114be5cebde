#------------------------------------------------------------------------------
# constraint.sdc   clocks, port budgets and crossings of mdll_logic
#------------------------------------------------------------------------------
current_design mdll_logic

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
# REFD is the 50 MHz reference. PCLK, the APB clock, is taken at 100 MHz and
# is asynchronous to REFD and WRAP. No clock groups are set, so every path
# between the clocks is timed as if they were related, except those into the
# synchroniser first stages below.
# WRAP clocks the Gray counter, one pulse every N ring periods. Its fastest
# case is the top band at ff_cold with N = 7: 7 / 1178 MHz = 5.94 ns
# (doc/benches/dl.ff_cold.txt, extracted dline).
set refd_period 20.0
set wrap_period 5.94
set pclk_period 10.0

create_clock -name REFD -period $refd_period [get_ports REFD]
create_clock -name WRAP -period $wrap_period [get_ports WRAP]
create_clock -name PCLK -period $pclk_period [get_ports PCLK]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The tree is built once clock_tree_built is set, and the SDC is then read again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Drivers and loads
#------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# 10 fF at each output
set_load 0.010 [all_outputs]

#------------------------------------------------------------------------------
# Port budgets
#------------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, so they need no estimate of its latency.
source /opt/signoff/sdc.tcl

set apb_inputs   [get_ports {PRESETn PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs  [get_ports {PRDATA[*] PREADY PSLVERR}]
set core_inputs  [get_ports {EARLY LATE VLO VHI}]
set core_outputs [get_ports {EN RINGEN CNTRSTN PDRSTN INJEN N3 N2 N1 N0 B2 B1 B0
                             ACQUP ACQDN PUMPEN PRESET HOLD OUTEN LOCK}]

set pclk_outside [at_mean_arrival PCLK]
set refd_outside [at_mean_arrival REFD]

# APB at 30 % of PCLK on both sides
set_input_delay  {*}$pclk_outside -max 3.0 $apb_inputs
set_input_delay  {*}$pclk_outside -min 0.5 $apb_inputs
set_output_delay {*}$pclk_outside -max 3.0 $apb_outputs
set_output_delay {*}$pclk_outside -min 0.0 $apb_outputs

# core controls
set_output_delay {*}$refd_outside -max 4.0 $core_outputs
set_output_delay {*}$refd_outside -min 0.0 $core_outputs

# The core flags are asynchronous to REFD, so their budget counts from the
# clock edge at the port and gives only the start of the bound below.
set_input_delay -clock REFD -max 1.0 $core_inputs
set_input_delay -clock REFD -min 0.0 $core_inputs

#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------
# Each first stage of a two-flop synchroniser takes a signal from another
# clock, or from an asynchronous core flag, so it gets a bound instead of a
# period. 2 ns from the launching flop keeps the Gray word coherent well
# within one WRAP period, and the toggles and flags well within REFD's half
# period (EARLY and LATE are first taken on its falling edge). Hold is not
# checked across the crossing.
set crossing_max 2.0
set first_stages [get_pins {*sync.meta*/D}]
set_max_delay $crossing_max -ignore_clock_latency -to $first_stages
set_false_path -hold -to $first_stages

# The core flags count their port budget on top of the bound.
set_max_delay [expr {$crossing_max + 1.0}] -ignore_clock_latency \
    -from $core_inputs -to $first_stages

# PRESETn is released on PCLK and clears both flops of REFD's reset
# synchroniser, which then release it on REFD. Its bound holds the APB budget
# and PCLK's tree on top of the on-chip path.
set reset_first_stages [get_pins {refd_reset.*/RESET_B}]
set_max_delay 6.0 -ignore_clock_latency -from [get_ports PRESETn] -to $reset_first_stages
set_false_path -hold -from [get_ports PRESETn] -to $reset_first_stages

# REFD's reset also clears the WRAP counter, and is released while WRAP is
# stopped: every flop that enables the ring (EN, RINGEN) is reset with it. The
# release therefore needs no WRAP recovery check, only a bound.
set wrap_resets [get_pins {wrap_counter.*/RESET_B}]
set_max_delay $crossing_max -ignore_clock_latency -to $wrap_resets
set_false_path -hold -to $wrap_resets
