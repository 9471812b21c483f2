# Worst setup and hold slack of the routed igl_ctrl with one Liberty file loaded
set results $::env(IGL_RESULTS)

foreach required [list $results/6_final.odb $results/6_final.spef $::env(IGL_LIB) $::env(IGL_SDC)] {
    if {![file exists $required]} {
        puts stderr "sta: missing $required"
        exit 1
    }
}

read_liberty $::env(IGL_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(IGL_SDC)
read_spef $results/6_final.spef

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
exit 0
