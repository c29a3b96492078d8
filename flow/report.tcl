# Slack at each corner and antennas of the routed controller

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# Our own SDC is read again, with the tree built, rather than the flow's rewritten copy.
set ::clock_tree_built 1
read_sdc $::env(FANREF_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set folder $::env(FANREF_REPORTS)
file mkdir $folder
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -corner $corner -format end \
      -group_path_count 1000 -endpoint_path_count 1 -digits 4 > $folder/${check}_$corner.rpt
  }
}

check_antennas -report_file $folder/antenna.rpt
