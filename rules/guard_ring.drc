# dac4 guard ring rules
# klayout -b -r rules/guard_ring.drc -rd input=dac4.gds -rd report=guard_ring.lyrdb -rd top=dac4 -rd array=dac4_array

layout_source = source($input, $top)
report("guard ring of #{$array} in #{$top}", $report)

# Shapes of the top cell alone (its port labels) and of the array with its children
top_only = layout_source.select("-*", "+#{$top}")
array_only = layout_source.select("-", "+#{$array}")

# Drawn layers
nwell = input(64, 20)
tap = input(65, 44)
nsdm = input(93, 44)
licon = input(66, 44)
li = input(67, 20)
mcon = input(67, 44)
met1 = input(68, 20)
via = input(68, 44)
met2 = input(69, 20)
via2 = input(69, 44)
met3 = input(70, 20)
via3 = input(70, 44)
met4 = input(71, 20)
capm = input(89, 44)
port_labels = top_only.labels(70, 5)

# Source and dummy gates of the array
array_gates = array_only.input(66, 20) & array_only.input(65, 20)

# Closed n-tap loops and the one around the array
ntap = tap & nsdm & nwell
loops = ntap.with_holes(1, nil)
ring_hole = loops.holes.interacting(array_gates)
ring = loops.interacting(ring_hole)

# Conductors from the tap to the port labels on met3; the well is left out, so the ring joins VDD
# only through its own contacts. A via3 on capm lands on the capacitor's top plate, not on met3.
connect(ntap, licon)
connect(licon, li)
connect(li, mcon)
connect(mcon, met1)
connect(met1, via)
connect(via, met2)
connect(met2, via2)
connect(via2, met3)
connect(met3, via3 - capm)
connect(capm, via3 & capm)
connect(via3, met4)
connect(met3, port_labels)

# Mark a missing structure at the array's gates, or at the whole layout when the array has none. Every rule
# writes its category even when it is empty, so a category that is missing means the deck stopped early.
def marker(found, place)
  shown = polygon_layer
  shown.insert(place.empty? ? extent.bbox : place) unless found
  shown
end
puts "guard ring: #{array_gates.count} source and dummy gates in #{$array}, #{loops.count} closed n-tap loops, " \
     "#{ring.count} around the array"

# Array devices present
marker(!array_gates.is_empty?, extent.bbox).output("no_array_devices", "no source or dummy gate found in the array")

# Ring present
marker(!ring_hole.is_empty?, array_gates.bbox)
  .output("ring_closed", "no closed n-tap ring (tap under nsdm inside nwell) around the array's devices")

# Every source and dummy inside the ring
array_gates.not_inside(ring_hole).output("device_outside_ring", "source or dummy gate of the array outside the ring")

# Tap joined to VDD through licon, li, mcon and met1
(ring - ntap.nets("VDD")).output("tap_not_on_vdd", "ring tap not joined to the top cell's VDD label through its contacts")

# Contacts all along the ring, at most 1 um from any point of its tap; the generator places them at the cut pitch
(ring - licon.sized(1.0)).output("licon_gap", "ring tap more than 1 um from a licon")
(ring - (mcon & li).sized(1.0)).output("mcon_gap", "ring tap more than 1 um from an mcon on li")

# Met1 over the ring as one closed loop on VDD
ring_met1 = met1 & ring
marker(!ring_met1.with_holes(1, nil).is_empty?, ring.is_empty? ? array_gates.bbox : ring.bbox)
  .output("met1_not_closed", "met1 over the ring does not form a closed loop")
(ring_met1 - met1.nets("VDD")).output("met1_not_on_vdd", "met1 over the ring not on the top cell's VDD net")
