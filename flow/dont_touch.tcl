# Nets that the flow must keep as the RTL drew them

proc keep_nets {patterns} {
  foreach pattern $patterns {
    set nets [get_nets -quiet $pattern]
    if {![llength $nets]} { error "dont_touch: no net matches $pattern" }
    set_dont_touch $nets
  }
}

# Step outputs and their flops
# Each of these outputs is one kit cell on two flops of its own, and a buffer
# on either side of that cell would cost its 1.5 ns budget.
keep_nets {up[*] dn[*] top[*] tc_reset trim_step cmp_req}
keep_nets {up_rise[*] up_live[*] dn_rise[*] dn_live[*] sar[*] sar_n[*] top_cut_rise[*] top_cut_fall[*]}
keep_nets {tc_reset_cut_rise tc_reset_cut_fall trim_rise trim_live req_p req_n req_n_late}

# Request delay
set_dont_touch [get_cells request_delay]
