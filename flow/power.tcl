#------------------------------------------------------------------------------
# power.tcl   report_power of the routed logic over one VCD window
#------------------------------------------------------------------------------
# openroad -no_init -exit flow/power.tcl, with MDLL_LIBERTY, MDLL_RESULTS,
# MDLL_SDC_FILE (flow/power.sdc), MDLL_VCD and MDLL_VCD_SCOPE set in the
# environment.
foreach name {MDLL_LIBERTY MDLL_RESULTS MDLL_SDC_FILE MDLL_VCD MDLL_VCD_SCOPE} {
    if {![info exists ::env($name)]} { error "power.tcl: $name is not set" }
}
set results $::env(MDLL_RESULTS)

# Routed design with its extracted parasitics
read_liberty $::env(MDLL_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
source $::env(MDLL_SDC_FILE)

# Activity of every pin from the window
read_vcd -scope $::env(MDLL_VCD_SCOPE) $::env(MDLL_VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
