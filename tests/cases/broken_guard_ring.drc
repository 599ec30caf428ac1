# Guard ring test deck that stops on an undefined method
source($input, $top)
report("broken guard ring deck", $report)
no_such_layer_function(1, 0).output("ring_closed", "never reached")
