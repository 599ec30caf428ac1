Channel router
==============

allcal.layout.router joins pins across an empty rectangular channel. Every net gets one horizontal met3 trunk on a track, and one vertical met2 branch from each of its pins on the top or bottom edge to that trunk. A via2 joins each branch to the trunk, and a via1 lands a branch on a met1 pin. In dac4 the channel lies between the source array and the row of switch tiles, and the router joins each drain bus (D_u0 to D_u14, D_spare and D_ref) to the drain of its own switch tile.

You give the channel as a Rect in um and the pins as a list of Pin records, and draw the result into a cell of your own::

    from allcal.layout import router

    result = router.route(channel, pins, name="drains")
    router.draw(canvas, cell, result)

The channel must hold no other metal. Each pin must touch or overlap the top or bottom edge of the channel, on met1, met2 or met3, or touch the left or right edge on met3. The router draws only inside the channel, except for the via that lands a branch on a met1 or met3 pin, which sits on the pin itself.

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Function
     - Use
   * - ``route(channel, pins, name="channel")``
     - routes every net and returns a RoutedChannel, or raises AllcalError with one line that names the net or nets that cannot be routed, prefixed by ``name``
   * - ``draw(canvas, cell, result, nets=None)``
     - draws trunks, branches, joints and vias with Canvas.box, devices.via1 and devices.via2 (all nets, or the nets listed)
   * - ``links(result, net)``
     - the connections of a net, found from its shapes, one for each contact on a layer and each via
   * - ``is_tree(result, net)``
     - true when the shapes of the net form one tree without a loop that reaches every pin of the net
   * - ``connections(result, net, pin)``
     - the number of connections into one pin, found from the shapes

The connectivity functions work from the geometry and never from the edge list that route records, so a test can compare the two.

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Field of RoutedChannel
     - Contents
   * - name, area
     - the name given to route and the channel
   * - tracks
     - y of every track in um, top first
   * - nets
     - a RoutedNet for each net, by net name
   * - constraints
     - the vertical constraints, as (upper net, lower net)
   * - tracks_used, lowest_track
     - the number of tracks that hold a trunk, and the index of the lowest of them

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Field of RoutedNet
     - Contents
   * - net, track, y
     - the net, its track index (0 at the top) and the track's y in um
   * - trunk
     - the met3 Rect of the trunk
   * - pins, sides
     - the pins of the net and the edge that each one reaches (top, bottom, left or right)
   * - branches
     - one met2 Rect for each top or bottom pin, in the order of pins
   * - joints
     - met2 Rects on the trunk that join a top and a bottom branch (see below)
   * - vias
     - Via records with kind (via1 or via2) and centre x, y
   * - edges
     - the connection graph as pairs of nodes, with nodes ("pin", i), ("branch", j), ("joint", k) and ("trunk", 0)

Tracks and wires
----------------

Every size comes from the kit's rules and the routing table in allcal.kit.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Quantity
     - Value
     - Origin
   * - trunk height
     - 0.33 um
     - via2 with the m3.4 enclosure on every side
   * - track pitch
     - 0.68 um
     - met3 pitch in ROUTING
   * - branch width
     - 0.37 um
     - met2 pad of via2
   * - least distance between branch centres
     - 0.51 um
     - met2 pitch in ROUTING
   * - track centre to channel edge, at least
     - 0.315 um
     - half a trunk and half the met3 space
   * - least trunk length
     - 0.73 um
     - m3.6 area over the trunk height

The first track lies 0.315 um below the top edge, on the 5 nm grid, and further tracks follow every 0.68 um while they stay 0.315 um above the bottom edge. The edge of every trunk is thus at least half a met3 space inside the channel, so two channels can abut. A channel that needs t tracks must be 0.63 + 0.68 (t - 1) um high.

A branch runs at its pin's own x centre, snapped to the 5 nm grid, so a pin need not sit on any track grid. A trunk runs from 0.165 um left of its leftmost branch to 0.165 um right of its rightmost one, which encloses the via2 pads, and a shorter trunk is lengthened about its centre to 0.73 um.

A met2 pin is met by its branch at the channel edge. On a met1 or met3 pin the router places a via1 or via2 inside the pin, 0.16 or 0.185 um from its end nearest the channel, and runs the branch up to the via's pad. The met1 pad of the via1 is 0.26 um wide, so it can stand out of a pin narrower than that.

When a net has a top pin and a bottom pin less than 0.51 um apart, their branches would overlap or come closer than the met2 space where they meet the trunk. They are then stopped at the edges of a met2 joint, which spans both branches across the trunk's height and carries one via2 to the trunk.

Left-edge pass
--------------

The nets are sorted by the left end of their trunk, with ties broken by net name. The tracks are then filled from the top. On each track, every net not yet placed is taken in that order and placed on the track when two conditions hold:

- its trunk clears every trunk already on the track by at least the met3 space (0.3 um)
- every net that must lie above it already lies on a higher track

When no further net fits, the pass moves down one track. The pins are sorted by net and position before anything else is done, so the same pins in any order give the same result.

Vertical constraints
--------------------

A top pin of net A and a bottom pin of net B whose branches are less than 0.51 um apart give a vertical constraint. The branch of A runs down from the top edge to A's trunk and the branch of B runs up from the bottom edge to B's trunk. If A's trunk lies above B's, the two branches end at least 0.31 um apart, and otherwise they overlap. A's trunk must therefore lie above B's. The router has no doglegs, so a cycle of constraints (A above B and B above A) cannot be routed, and you must move a pin to break it.

Side pins
---------

A met3 pin on the left or right edge is reached by running the trunk to that edge at the pin's y centre. Such a net is held on a fixed track, and is placed before the left-edge pass. The whole track grid is shifted so that one track runs at the pin's y, which means that all side pins of a channel must lie a whole number of met3 pitches (0.68 um) apart. A met3 pin on any edge also keeps the trunks of other nets 0.3 um clear of it.

Refusals
--------

route raises AllcalError with one line and draws nothing in these cases:

.. list-table::
   :header-rows: 1
   :widths: 50 40

   * - Case
     - Named in the message
   * - a net with only one pin
     - the net
   * - a pin on a layer other than met1, met2 or met3, a pin that reaches no edge or spans the channel, or a side pin on met1 or met2
     - the net and the pin centre
   * - two top or two bottom branches of different nets less than 0.51 um apart, which would clash over the whole channel height
     - both nets
   * - two top or two bottom branches of one net less than 0.51 um apart (join them outside the channel)
     - the net
   * - a cycle of vertical constraints
     - the nets of the cycle
   * - more nets than the tracks can hold
     - the nets left over and the number of tracks
   * - side pins that are not a whole number of pitches apart, a net with side pins at two y, or a side pin within 0.315 um of the top or bottom edge
     - the nets
   * - a net that must lie above a net held by its side pin, with no free track above it
     - both nets
   * - shapes that still come closer than the space of met1 (0.14 um), met2 (0.14 um), met3 (0.3 um), via (0.17 um) or via2 (0.2 um)
     - the net or both nets, and the place

The last check runs on every result. It measures the drawn shapes and the pins with klayout.db regions, notches included, as a DRC deck does, and it reports only errors that touch a shape the router drew.

The dac4 channel
----------------

``test_dac4_channel`` in tests/test_router.py routes a channel laid out like the one in dac4. It has 17 top pins at x = 1.2 + 5.35 k um and 17 bottom pins at x = 9 + 4.105 k um (k = 0 to 16, from D_u0 to D_ref), each a met2 stub 0.28 um wide.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Figure
     - Value
   * - channel
     - 88 x 14 um, 20 tracks
   * - tracks used
     - 3
   * - vertical constraints
     - D_u3 above D_u2, D_u13 above D_spare
   * - joints
     - 1 (D_u6, whose pins are 0.33 um apart)
   * - closest met2 and met3 shapes of two nets
     - 0.31 um and 0.35 um
   * - run time of route
     - 14 to 28 ms over five runs of the test
   * - least channel height
     - 1.99 um (3 tracks), and 1.985 um is refused

The test checks that every net is one tree, that exactly one connection enters each bottom pin, and that no two nets come closer than 0.14 um on met2 or 0.3 um on met3. ``test_dac4_channel_least_height`` finds the least height, and ``test_order_does_not_matter`` routes the pins again in shuffled and reversed order.

``test_drawn_channel_passes_drc`` draws the dac4 channel with its pins, and a small channel with met1, met3 and side pins, writes each as GDS and runs the kit's KLayout deck on it::

    klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc -rd input=channel.gds -rd report=channel.lyrdb

Both come out with no errors in about 6 s each. The deck as shipped checks the back end of line and the grid, which covers every layer that the router draws.
