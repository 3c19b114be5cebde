#------------------------------------------------------------------------------
# sta.tcl   timing and area of the routed logic at one corner
#------------------------------------------------------------------------------
# openroad -no_init -exit flow/sta.tcl, with MDLL_LIBERTY, MDLL_RESULTS,
# MDLL_SDC_FILE and MDLL_REPORTS set in the environment.
foreach name {MDLL_LIBERTY MDLL_RESULTS MDLL_SDC_FILE MDLL_REPORTS} {
    if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
set results $::env(MDLL_RESULTS)
set reports $::env(MDLL_REPORTS)
file mkdir $reports

# Routed design at one corner
read_liberty $::env(MDLL_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(MDLL_SDC_FILE)

# Timing
report_checks -path_delay max -group_path_count 5 -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $reports/hold.rpt
check_setup -verbose > $reports/check_setup.rpt

# Area and cells
# Fill and tap cells are left out of the cell count and the standard-cell area.
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die  [$block getDieArea]
set core [$block getCoreArea]

set out [open $reports/area.rpt w]
puts $out [format "cell_count = %d" $cells]
puts $out [format "design_area_um2 = %.1f" $area]
puts $out [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts $out [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
close $out
