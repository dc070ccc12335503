# PRE_FLOORPLAN hook: the clock gate and the output drivers are sized for their analog loads and each
# output port needs its own driver, so the resizer may neither remove nor resize them. Cells marked
# dont_touch are skipped by the flow's later global connections: connect their supplies first.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_dont_touch [get_cells {clock_gate sleep_driver sleep_b_driver fast_gate fast_b_gate
                           clamp_driver clamp_b_driver ready_driver}]
