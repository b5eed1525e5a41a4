# Worst slack of the routed controller at one Liberty corner

read_db $::env(CONTROLLER_RESULTS)/6_final.odb
read_liberty $::env(CONTROLLER_CORNER_LIB)
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(CONTROLLER_RESULTS)/6_final.spef

set corner $::env(CONTROLLER_CORNER)
puts [format "%s_setup_slack_ns = %.3f" $corner [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "%s_hold_slack_ns = %.3f" $corner [expr {[sta::worst_slack_cmd min] * 1e9}]]
