# Guard ring test deck that writes a report with no rule in it
source($input, $top)
report("silent guard ring deck", $report)
