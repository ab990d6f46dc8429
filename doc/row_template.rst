Row template
============

Every gbhv row cell is drawn on the template below. You can place any cell beside any other, in any flip, and rows can share either rail. Numbers are in um, for an unflipped cell whose VGND rail runs along y = 0, and W is the cell width. The generator holds them in ``src/cells/row.hpp`` and takes every rule value from ``src/tech/sky130.hpp`` by name.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - item
     - value
     - reason
   * - site ``gbhv``
     - 0.48 wide, 4.07 tall, symmetry Y
     - eleven 0.37 um routing tracks per row
   * - cell boundary
     - x from 0 to a multiple of 0.48, y from 0 to 4.07, every vertex on the 5 nm grid
     -
   * - VGND rail
     - met1 from y = -0.24 to 0.24, li1 from -0.085 to 0.085, mcon at x = 0.24 + 0.48 k
     - rows that share the rail merge it
   * - VPWR rail
     - met1 from y = 3.83 to 4.31, li1 from 3.985 to 4.155, mcon as on VGND
     -
   * - nFET zone
     - N diffusion from y = 0.535 to 1.285 (0.75 per finger at most)
     - 0.185 above the hvntm band's lower edge (hvntm.3)
   * - hvntm band
     - y = 0.35 to 1.47, x from -0.11 to W + 0.11, in every row cell but the tap
     - 0.35 is half of hvntm.2, so the bands of rows that share VGND stay 0.70 apart. The 0.11 overhang makes a lone ``gbhv__fill_1`` band 0.70 wide (hvntm.1) and lets neighbours' bands overlap
   * - n-well
     - y = 1.625 to 4.37, x from -0.19 to W + 0.19
     - 0.34 above the N diffusion (diff/tap.9). The overhang gives a row-end cell 0.33 of well around its P diffusion (diff/tap.17). Wells of rows that share VGND are 3.25 apart (nwell.8 asks 2.0)
   * - pFET zone
     - P diffusion from y = 1.955 to 3.455 (1.5 per finger at most)
     - 0.33 inside the well (diff/tap.17)
   * - thick-oxide marker (hvi)
     - x from -0.19 to W + 0.19, y from 0 to 4.37
     - covers the well on every side (nwell.9), merges with neighbours
   * - implants
     - nsdm from y = 0 to 1.625, psdm from 1.625 to 4.07, full width
     - the tap cell differs, see below
   * - diffusion keep-out
     - every diffusion and tap at least 0.19 from the side edges
     - two neighbours then keep at least 0.38 apart
   * - signal pins
     - li1 or met1, each over at least two access points of the routing grid (an mcon on li1, a via on met1)
     -
   * - routing grid
     - met1 and met2 tracks at x = 0.24 + 0.48 k and y = 0.185 + 0.37 k
     -

Inverters and buffers
---------------------

Every inverter and buffer is drawn by one builder, ``inverterChain`` in ``src/cells/leaf.cpp``, as a row of inverting stages from left to right. Each stage has its own nFET and pFET diffusion, 0.30 um from the next stage's (difftap.15a). The fingers of a device share their diffusion, and the nFET and pFET of a stage share their poly lines, so both have the same finger count. The finger width of each device is a parameter on the 5 nm grid.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - item
     - value
     - reason
   * - contact columns
     - source and drain alternate from a source at the left
     - a stage with an even finger count has sources at both ends
   * - nFET and pFET
     - bottom edges at y = 0.535 and 1.955, so a narrower finger keeps its distance to the well
     - the zones above
   * - source straps
     - li1 from the diffusion to the rail, as wide as the drain straps beside it allow (0.17 um apart, li.3); at a stage's ends up to 0.44 um past the contacts and 0.085 um from the side edge
     - the least resistance from each source to its rail
   * - gate contact row
     - y = 1.55 to 1.72. A stage of one finger has one licon on the left end of its gate. A stage of several fingers has one licon at the middle of every gate finger, on a poly strap from 1.50 to 1.77 that joins them
     - 0.235 below the P diffusion (licon.9 with psd.5a), the strap 0.075 or more from both diffusions (poly.4). No finger is fed along the poly strap
   * - li1 in the contact row
     - y = 1.55 to 1.75, on track y = 1.665. It carries the input pin A from track 0 over the first stage's gate contacts, and a gate bar over each later stage's contacts, fed from the stage before
     - the sources and the drains of a multi-finger stage leave the row free
   * - drains of a stage of one finger
     - one li1 strap from its nFET to its pFET, across the contact row
     -
   * - drains of a stage of several fingers
     - mcons on each drain strap, a met1 column over each drain from its nFET to its pFET, and a met1 spine 0.32 um tall on track y = 3.145 that joins the columns. An inner stage's spine drops to an mcon on the next stage's gate bar, halfway between the two diffusions
     - the gate bar blocks li1 across the contact row. The spine holds a via at each track crossing (via.5a)
   * - output pin
     - the last stage's drains: its met1 columns and spine, or its single li1 drain strap widened to the next track
     - at least two access points

Tap cell
--------

``gbhv__tap_2`` is two sites wide and has no hvntm band. It ties the n-well to VPWR and the substrate to VGND, so only this cell needs the ports VGND and VPWR. The other row cells carry VPB (n-well) and VNB (substrate) as their own ports.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - item
     - value
     - reason
   * - P-tap
     - x from 0.295 to 0.665, y from 0.505 to 0.915, one licon
     - 0.185 clear of the neighbours' hvntm overhang (x = 0.11), as hvntm.6a asks
   * - N-tap
     - x from 0.295 to 0.665, y from 3.155 to 3.565, one licon
     -
   * - implants
     - nsdm from y = 0 to 0.38 and 1.04 to 1.625, psdm island from 0.38 to 1.04; psdm from 1.625 to 3.03 and 3.69 to 4.07, nsdm island from 3.03 to 3.69
     - A 0.38 strip (nsdm.2, psdm.2) of each row implant runs along both rails, so taps of neighbouring rows can be offset by any number of sites without two implant regions meeting at a corner
   * - tap policy
     - taps no more than 28 apart in every row
     - no cell is then more than 14 um from a tap of its well, inside the 15 um of the specification. The placed block applies it, so it is proven there

Proof
-----

All of the template is proven by ``signoff run signoff/gbhv.toml``. The drc check runs the kit's KLayout deck and Magic's full rules on each cell placed between taps, and on the abutment array. The abutment check places every pair of row cells in every flip, in rows that share either rail. Where a case needs more than a pair, the array ``gbhv__abut_array`` (nine rows of 23.04 um, with 54 inv_1, 10 inv_4, one clkbuf_8, two clkbuf_16, 25 taps and 34 fills) holds it. The first seven rows hold the cases of the first cells, and each ends in an inv_4, a tap, a fill and two inv_1 that bring it to the length of the clkbuf_16 rows.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - case
     - where in ``gbhv__abut_array``
   * - inv_1 beside inv_1 in every flip
     - row 0 (both unflipped and mirrored pairs), rows 1 and 3 (flipped rows)
   * - inv_1 beside fill_1 beside inv_1
     - rows 0 and 2
   * - a cell at each end of a row
     - inverters at both ends of rows 0, 1, 2 and 4, fills at both ends of row 3
   * - the tap cell beside an inverter and beside a fill, on either side
     - rows 0, 1, 2 and 3
   * - a fill between the tap and the row end
     - row 3, right end
   * - a tap above and below a logic cell across VPWR
     - rows 0 and 1 (x = 1.44), rows 2 and 3 (x = 2.88)
   * - a tap above and below a logic cell across VGND
     - rows 1 and 2 (x = 1.44 and 2.88)
   * - taps level across a rail
     - rows 0, 1 and 2 at x = 12.0
   * - taps one site apart across a rail
     - rows 0 and 1 (VPWR), rows 1 and 2 (VGND), rows 2 and 3 (VPWR)
   * - taps two sites apart across a rail
     - rows 2 and 3 (VPWR), rows 3 and 4 (VGND)
   * - inv_4 beside inv_4 mirrored, and beside a tap, a fill and inv_1
     - row 5 (flipped)
   * - clkbuf_8 at a row end and beside a tap, above inv_4 across VGND
     - rows 5 and 6
   * - clkbuf_16 between two taps, above clkbuf_8 and inv_4 across VPWR
     - rows 6 and 7
   * - clkbuf_16 mirrored, above clkbuf_16 across VGND
     - rows 7 and 8

Four faults in ``tests/faults`` undo one template decision each, and the same run must fail on each of them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - fault
     - what it changes
     - must fail
   * - hvntm_to_vgnd_edge
     - hvntm band drawn down to the VGND edge
     - drc (hvntm.2 in the array)
   * - hvntm_inside_cell
     - hvntm band stops at the side edges
     - abutment (hvntm.1, fill_1 between taps)
   * - well_inside_cell
     - n-well and hvi stop at the side edges
     - drc (diff/tap.17, diff/tap.19)
   * - tap_implant_bands
     - tap cell with full-width implants, the reverse of the logic cells
     - drc (nsdm.1, nsdm.2, psdm.1, psdm.2)
