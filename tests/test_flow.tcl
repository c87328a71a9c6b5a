# ------------------------------------------------------------------------------
# test_flow.tcl        Routing violations and slack of the stock flow
# ------------------------------------------------------------------------------

source [file join $root tools flow_report.tcl]

proc route_case {report log} {
    return [flow::route_violations [file join $::cases $report] [file join $::cases $log]]
}

proc slack_case {name corner} {
    return [flow::read_slack [file join $::cases $name] $corner]
}

# ---------------------------------------------------------------- routing
check_equal flow_route_clean    {dict get [route_case flow_drc_clean.txt flow_route_clean.txt] total} 0
check_equal flow_route_two      {dict get [route_case flow_drc_two.txt flow_route_two.txt] total}     2
check_equal flow_route_late     {dict get [route_case flow_drc_two.txt flow_route_late.txt] drc}      2
check_equal flow_route_antenna  {route_case flow_drc_two.txt flow_route_antenna.txt} \
    {drc 2 antenna_nets 3 antenna_pins 1 total 6}

check_error flow_route_disagree  {route_case flow_drc_clean.txt flow_route_two.txt} \
    "*the router counts 2 violations, its report lists 0"
check_error flow_route_hidden    {route_case flow_drc_two.txt flow_route_clean.txt} \
    "*the router counts 0 violations, its report lists 2"
check_error flow_route_nocount   {route_case flow_drc_clean.txt flow_route_nocount.txt} \
    "*no router violation count"
check_error flow_route_garbled   {route_case flow_drc_clean.txt flow_route_garbled.txt} \
    "*router violation count 'O' is not a count"
check_error flow_route_noantenna {route_case flow_drc_clean.txt flow_route_noantenna.txt} \
    "*no antenna pin count"
check_error flow_route_no_report {route_case absent.txt flow_route_clean.txt} \
    "*absent.txt: file is missing"
check_error flow_route_junk      {route_case short_row.txt flow_route_clean.txt} \
    "*text but no violation blocks"

# ---------------------------------------------------------------- slack
check_near  flow_slack_setup    {dict get [slack_case slack_known.txt slow] setup_ns}  3.5196 1e-9
check_near  flow_slack_hold     {dict get [slack_case slack_known.txt slow] hold_ns}   0.5828 1e-9
check_near  flow_slack_area     {dict get [slack_case slack_known.txt slow] area_um2}  3718.57 1e-9
check_near  flow_slack_negative {dict get [slack_case slack_negative.txt fast] hold_ns} -0.1388 1e-9

check_error flow_slack_corner        {slack_case slack_known.txt fast}        "*corner slow, fast expected"
check_error flow_slack_no_hold       {slack_case slack_no_hold.txt slow}      "*no hold_ns"
check_error flow_slack_garbled       {slack_case slack_garbled.txt slow}      "*(setup_ns): '3.5l96' is not a number"
check_error flow_slack_unconstrained {slack_case slack_unconstrained.txt slow} "*means no constrained path"
check_error flow_slack_empty         {slack_case empty.txt slow}              "*file is empty"
check_error flow_slack_missing       {slack_case absent.txt slow}             "*file is missing"
