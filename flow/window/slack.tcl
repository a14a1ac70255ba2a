# CORNERS
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ROUTED DESIGN
# The flow extracts one typical set of parasitics, which serves both corners.
set results $::env(WINDOW_RESULTS)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format end
    report_checks -corner $corner -path_delay min -format end
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts "setup_slack_${corner}_ns = [format %.3f $setup]"
    puts "hold_slack_${corner}_ns = [format %.3f $hold]"
}
