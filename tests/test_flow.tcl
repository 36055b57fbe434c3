# ---------------------------------------------------------------------------
# test_flow.tcl                  flow report readers, known answers and refusals
# ---------------------------------------------------------------------------

source [file join $root benches flow_reports.tcl]

proc case {name} {
    global cases
    return [flow_reports::read_text [file join $cases $name]]
}

set slow sky130_fd_sc_hd__ss_n40C_1v60
set fast sky130_fd_sc_hd__ff_n40C_1v95

# Detailed router
# The real run's counts fall 13, 3, 3, 0; the one-iteration run's 13, 3.
# The last count is taken, whether it is the lowest or not.
test measure.flow.router.clean {
    flow_reports::router_violations [case flow_route_clean.log] [case flow_route_clean.rpt]
} 0
test measure.flow.router.three {
    flow_reports::router_violations [case flow_route_three.log] [case flow_route_three.rpt]
} 3
test measure.flow.router.last_higher {
    flow_reports::router_violations [case flow_route_last_higher.log] [case flow_route_three.rpt]
} 3

test_error measure.flow.router.unfinished {
    flow_reports::router_violations [case flow_route_unfinished.log] [case flow_route_clean.rpt]
} "*not show detailed routing completed*"
test_error measure.flow.router.garbled {
    flow_reports::router_violations [case flow_route_garbled.log] [case flow_route_clean.rpt]
} "*not a count*"
test_error measure.flow.router.empty_report {
    flow_reports::router_violations [case flow_route_three.log] [case flow_route_clean.rpt]
} "*lists 0 violations, its log counts 3*"
test_error measure.flow.router.extra_report {
    flow_reports::router_violations [case flow_route_clean.log] [case flow_route_three.rpt]
} "*lists 3 violations, its log counts 0*"
test_error measure.flow.router.no_count {
    flow_reports::router_violations "\[INFO DRT-0198\] Complete detail routing." {}
} "*gives no violation count*"
test_error measure.flow.router.no_file {case flow_route_absent.rpt} "*no such readable file*"

# KLayout DRC
test       measure.flow.klayout.clean     {flow_reports::klayout_violations [case flow_klayout_clean.xml]}     0
test       measure.flow.klayout.two       {flow_reports::klayout_violations [case flow_klayout_two.xml]}       2
test_error measure.flow.klayout.truncated {flow_reports::klayout_violations [case flow_klayout_truncated.xml]} "*not a complete report database*"
test_error measure.flow.klayout.no_items  {flow_reports::klayout_violations "<report-database>\n</report-database>\n"} "*no item list*"
test_error measure.flow.klayout.empty     {flow_reports::klayout_violations {}} "*not a complete report database*"

# OpenSTA
test measure.flow.slack.setup {flow_reports::worst_slack [case flow_sta_slow.rpt] max $::slow} 2555.5374
test measure.flow.slack.hold  {flow_reports::worst_slack [case flow_sta_fast.rpt] min $::fast} 0.2935
test measure.flow.slack.sides {
    list [flow_reports::worst_slack [case flow_sta_slow.rpt] max $::slow] \
         [flow_reports::worst_slack [case flow_sta_slow.rpt] min $::slow]
} {2555.5374 0.9628}
test measure.flow.slack.negative_setup {flow_reports::worst_slack [case flow_sta_negative.rpt] max $::slow} -1.2345
test measure.flow.slack.negative_hold  {flow_reports::worst_slack [case flow_sta_negative.rpt] min $::slow} -0.0420

test_error measure.flow.slack.other_corner {flow_reports::worst_slack [case flow_sta_fast.rpt] min $::slow} "*is of $::fast, not $::slow*"
test_error measure.flow.slack.swapped      {flow_reports::worst_slack [case flow_sta_slow.rpt] max $::fast} "*is of $::slow, not $::fast*"
test_error measure.flow.slack.unclocked    {flow_reports::worst_slack [case flow_sta_unconstrained.rpt] max $::slow} "*has no clock*"
test_error measure.flow.slack.inf          {flow_reports::worst_slack [case flow_sta_inf.rpt] max $::slow} "*not a number: INF*"
test_error measure.flow.slack.missing      {flow_reports::worst_slack [case flow_sta_missing.rpt] min $::slow} "*no single worst min slack*"
test_error measure.flow.slack.no_library   {flow_reports::worst_slack "clocks 1\nworst slack max 1.0" max $::slow} "*names no single library*"
test_error measure.flow.slack.side         {flow_reports::worst_slack [case flow_sta_slow.rpt] setup $::slow} "*must be max or min*"
