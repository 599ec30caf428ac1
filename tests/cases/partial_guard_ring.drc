# Guard ring test deck that writes every rule but met1_not_on_vdd, each empty
source($input, $top)
report("partial guard ring deck", $report)
["no_array_devices", "ring_closed", "device_outside_ring", "tap_not_on_vdd", "met1_not_closed"].each do |name|
  polygon_layer.output(name, "empty stand-in")
end
