Row layout
==========

The cells are drawn in the 2.72 um row of sky130_fd_sc_hd (template
``hd272``). The n devices sit in one diffusion row above VGND and the p
devices in one row below VPWR. Each gate reaches a poly pad with an li1 contact
in the channel between the rows, and the pins are these li1 pads and the li1
of the output drains, as in the kit's cells.

The retargeter plans a cell in tclsh before Magic draws it, in stages that
each live in a file of their own under ``otkeep/``:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Stage
   * - ``frame.tcl``
     - the sky130 spacing rules and the template's lengths in nm
   * - ``columns.tcl``
     - the fingers of each row in order, and the sweep that sets each gate's
       left edge
   * - ``groups.tcl``
     - gate groups joined in poly, source and drain regions, crossings
   * - ``pads.tcl``
     - one pad per gate group: its range, the site-grid preference for a pin,
       the intervals that other groups, crossings and pads forbid, and the
       choice of a place in the column, a bar, or a push of the group
   * - ``plan.tcl``
     - the stages in order, with the tracks of each net, the rails, wells
       and labels
   * - ``draw.tcl``
     - the Magic session that draws the plan

Horizontal tracks
-----------------

Wires that join the parts of a net inside a cell run on the template's
horizontal tracks. The assigner fills them by the left-edge rule, li1 and met1
together, and refuses a cell that needs more tracks than are listed. Cell met1
is written to the LEF as an obstruction, or as pin geometry where the net is a
pin.

.. list-table::
   :header-rows: 1
   :widths: 15 10 15 60

   * - Track
     - Layer
     - y (um)
     - Joins
   * - ``ch_li``
     - li1
     - 1.185
     - pads and crossings in the channel
   * - ``m1_051``
     - met1
     - 0.51
     - n diffusions, crossings, pads on a long n gate
   * - ``m1_119``
     - met1
     - 1.19
     - pads and crossings in the channel
   * - ``m1_187``
     - met1
     - 1.87
     - p diffusions, crossings, pads on a long p gate
   * - ``m1_221``
     - met1
     - 2.21
     - p diffusions, crossings, pads on a long p gate
   * - ``m1_153``
     - met1
     - 1.53
     - pads, through a met1 stub from an mcon on each pad at y 1.19

A crossing is the li1 strap through the channel where an n and a p diffusion
of one net meet. The tracks are tried in the order of the table, so
``m1_153`` is used only by a pad wire that no other track can carry. Of the
six met1 tracks of the router's 0.34 um grid between the rails, y 0.85 um is
never used inside a cell.

A net takes one crossing, the leftmost place where its n
and p regions overlap; every other part of the net (a pad, or a region that
the crossing does not reach) is joined to it. Where one track reaches all
the parts, the net is one wire. Otherwise each part is a spoke from the
crossing, and parts that one track reaches together share a spoke, so that
the net takes no two vias at its crossing: two vias of one net on the
neighbouring tracks at y 1.87 and 2.21 um, both at one crossing, break the
mcon spacing of 0.19 um, and the retargeter refuses any pair of one net's
vias that near. On the li1 track a wire claims its contacts only, 0.085 um
either side of each part; on met1 it claims the 0.145 um half-width of its
via pads.

The sweep puts the gates of an n and a p finger of one net in one column.
Where a device has more fingers in one row than in the other, the lone finger
pairs with the first of them, unless its diffusion ends on a signal net with
a break after it and the other row's finger that ends on that net comes
later: it then waits for that one, so that the two regions of the net lie one
above the other and can cross. drlatr_1's true rail needs this: its stack
ends on ``t_zn`` before the break in front of its output inverter, and the
n finger of ``ki`` would otherwise pair with the first of the two p fingers,
whose right side is ``t_sp``. Neighbouring gate columns of one net with no
other gate between them are joined by a poly bar in the channel and take one
pad, as drlatr_1's keeper gates and the NOR gates beside them do. The plans
of th22_1, th22r0_1, th22r1_1 and th23_1 are unchanged by these rules; their
GDS was compared record by record, dates aside.

Pin landings
------------

The router lands on an input pin with an mcon on its li1 pad and a met1 pad
around it in either orientation. The landing of an input pad is that met1
(0.29 um square about the pad centre at y 1.16 um) with the 0.14 um met1
space around it. No met1 of another net may enter it. The track step blocks
``m1_119`` over each landing for every other net, and the stubs of ``m1_153``
count as met1 on ``m1_119``. The wire of ``m1_153`` itself keeps 0.155 um from
a landing. A pin may carry its own met1 over its pads, as A of th23_1 does.

The pad placer keeps an input pad at least 0.43 um from the via that another
net's crossing takes up to its track, which is more than the 0.34 um that li1
spacing alone needs. A pad that has no room over its gate may sit on a poly
bar left of the gate, but for an input pin the bar may not pass under another
net's crossing, whose wire would then run over the pin. Failing that, the pad
sits on a bar right of its gate. Where no track can carry a net past a
landing, the cell is refused with an error that names the cell, the pin and
the net.

An output pin is reached on the li1 of its drains, which runs the height of
the cell, so its keeper gate pad is not kept clear. The pin access check
below covers the outputs as well.

Pin access check
----------------

``make access`` places each cell between sky130_fd_sc_hd__inv_1 on its left
and sky130_fd_sc_hd__nand2_1 on its right, in one row in the N orientation and
in one row in FS, and runs OpenROAD's ``pin_access`` with the kit's nominal
technology LEF. Every signal pin must have at least two access points in both
orientations. A pin with none stops ``pin_access`` with DRT-0073, so the check
then counts it as 0 and runs again with that pin unconnected to get the counts
of the others. The table and the verdict are written to
``build/access/access.txt``.

The counts of the committed LEFs are given below (``make access``,
2026-12-20). ``RESET_B`` and ``ki`` of drlatr_1 carry their met1 wires across
the cell as pin shapes, which gives their many access points.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Pin
     - N
     - FS
   * - th22_1
     - A, B
     - 6, 6
     - 6, 6
   * - th22_1
     - Z
     - 8
     - 8
   * - th22r0_1
     - A, B, RESET_B
     - 4, 6, 6
     - 4, 6, 6
   * - th22r0_1
     - Z
     - 8
     - 8
   * - th22r1_1
     - A, B, SET_B
     - 4, 4, 4
     - 4, 4, 4
   * - th22r1_1
     - Z
     - 8
     - 8
   * - th23_1
     - A, B, C
     - 10, 3, 3
     - 10, 3, 3
   * - th23_1
     - Z
     - 8
     - 8
   * - drlatr_1
     - t_d, f_d, ki, RESET_B
     - 4, 4, 26, 21
     - 4, 4, 26, 21
   * - drlatr_1
     - t_q, f_q, ko
     - 3, 4, 6
     - 3, 4, 6

The count is a weak test on its own, because two access points on one small
pad lie within 0.16 um of each other and one met1 shape can block both. The
landing rule of the track step is what keeps cell met1 off each pad, and the
count with kit neighbours checks the result.
