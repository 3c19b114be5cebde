#------------------------------------------------------------------------------
# power.sdc   power constraints of mdll_logic with VCD activity
#------------------------------------------------------------------------------
current_design mdll_logic

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
# OpenSTA gives every pin of a clock network the activity of its SDC period
# and ignores the VCD there, so a stopped PCLK or a gated REFD would still
# be counted as running. The clocks are therefore virtual: no pin is a clock
# pin, and the tree takes its activity from the VCD like any other net. The
# periods are those of the simulation.
# With MDLL_POWER_CLOCKS=ports the clocks are put on their ports and
# propagated instead, which must give the same power for a window in which
# every clock runs.
set clocks_on_ports [expr {[info exists ::env(MDLL_POWER_CLOCKS)]
                           && $::env(MDLL_POWER_CLOCKS) eq "ports"}]

# name  period (ns)
foreach {name period} {
    REFD 20.0
    PCLK 30.3
    WRAP 20.0
} {
    if {$clocks_on_ports} {
        create_clock -name $name -period $period [get_ports $name]
    } else {
        create_clock -name $name -period $period
    }
}
if {$clocks_on_ports} {
    set_propagated_clock [all_clocks]
}

#------------------------------------------------------------------------------
# Drivers and loads
#------------------------------------------------------------------------------
# As in constraint.sdc, for the slews and the port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
