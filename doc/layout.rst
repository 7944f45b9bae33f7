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

The counts of the committed LEFs are given below (``checks/access.tcl`` on
the LEFs of the keeper study's sizes, 2026-12-20). ``RESET_B`` and ``ki`` of drlatr_1 carry their met1 wires across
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
     - 4, 6
     - 4, 6
   * - th22_1
     - Z
     - 3
     - 3
   * - th22r0_1
     - A, B, RESET_B
     - 4, 4, 6
     - 4, 4, 6
   * - th22r0_1
     - Z
     - 8
     - 8
   * - th22r1_1
     - A, B, SET_B
     - 4, 5, 6
     - 4, 5, 6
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

Source template
---------------

Every cell is also emitted into ``relaxed333``, the project's own 3.33 um
row with a 0.48 um site ``otkeep_relaxed``, from the same dict and by the
same code as the hd272 target (``make cells`` writes
``build/relaxed333/gds/CELL.gds``). The template differs from hd272 in three
ways that the code reads from it:

* Taps sit in the cell, at its left end. The tap column holds an n tap at
  the top of the p row and a p tap at the bottom of the n row, each 0.41 um
  square around one contact and strapped to its rail in li1. The first
  diffusion starts 0.815 um from the cell edge: 0.27 um from the tap, and
  0.125 um inside its implant, whose boundary with the tap's implant lies
  0.125 um past the tap. The wells are then joined to the rails, so VPB and
  VNB are no pins of a relaxed333 cell.
* Signal pins are on met1. An input's pin is a 0.29 um met1 square over an
  mcon on its gate pad at the channel height, and other nets keep the met1
  space from it as they keep it from a landing in hd272. Any other pin is the
  via pad of its own met1 wire where it has one, else a met1 square over its
  crossing or a diffusion contact on the first met1 track that keeps the
  space from other nets and the rails. Pads prefer x on the 0.37 um pin
  tracks within their range, as hd272 pads prefer its site grid.
* Its tracks are ``ch_li`` (li1, 1.49 um), ``m1_055`` and ``m1_092`` over the
  n row, ``m1_149`` in the channel, ``m1_223`` and ``m1_260`` over the p row,
  and ``m1_186``, which takes only pad wires that climb to it from mcons at
  1.49 um, so that a net such as RESET_B of drlatr_1 can pass over the input
  pins between its pads. The row has no standard-cell marker, so its
  narrowest nfet finger is 0.42 um.

The five cells fold into the same fingers in both templates, because every
total width splits into the same fewest equal fingers under 1.0 um (hd272)
and 1.3 um (relaxed333) for pfets and 0.65 and 0.90 um for nfets. At the
sizes of the keeper study, th22_1 is 12 sites of 0.48 um, 5.76 by 3.33 um
(19.18 um2), in relaxed333, against 11 sites, 5.06 by 2.72 um (13.76 um2),
in hd272 (``make cells``, 2026-12-20). Its fingers in both are MNA, MNB
1 x 0.64 um, MPA, MPB 2 x 1.0 um, MNO 1 x 0.65 um, MPO 1 x 1.0 um, and the
keepers MNK 1 x 0.42 um with L 1.4 um and MPK 1 x 0.42 um with L 0.3 um.

signoff judges the hd272 library only. The relaxed333 cells get two checks of
the project's own, both run by ``make test``: ``make source-drc`` runs
Magic's ``drc(full)`` rules on each cell read back from its GDS
(``checks/drc.tcl``, a report per cell in ``build/relaxed333/drc/``), and the
invariant tests below compare each cell with its dict. They get no LVS
against the CDL, no abutment, LEF, pin access or routing check, and no
extraction with parasitics or simulation.

Invariants
----------

``checks/invariants.tcl`` holds the retargeter to its promise that a cell
keeps its circuit when it moves between templates. ``make cells`` extracts
both emissions of each cell with Magic (``checks/extract.tcl``, devices and
no parasitics, into ``build/invariants/TEMPLATE/CELL.spice``). The tests take
the cell dict as the reference and read each emission (design review R5),
then compare the two emissions with each other. Fingers in parallel, with one
model, gate, bulk and length and the same two end nets, merge into one device
on both sides before anything is compared. Each well pin is mapped onto its
supply by the template's tap policy first: relaxed333's taps join VPB to VPWR
and VNB to VGND, hd272 keeps them apart (R6).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - What it reads
   * - ``topology``
     - The layout's pins equal the dict's after the well mapping, and the
       merged devices of the two match one for one, each pin and state node
       onto the net of its own name and every other net onto one net only.
   * - ``w``
     - Each matched device has the dict's total W and L exactly.
   * - ``fingers``
     - Each device has the fingers that the template's fold rule gives.
   * - ``keeper``
     - Each keeper has the W, L and finger count of its description.
   * - ``pins``
     - The Liberty of tt and of ss has the dict's pin set, and the
       statetable and each output's function that the Liberty writer makes
       from the dict.
   * - ``widths``
     - No nfet finger under 0.36 um under the standard-cell marker (0.42 um
       where a template has none) and no pfet finger under 0.42 um.
   * - ``wells``
     - In hd272 every pfet bulk is on VPB and every nfet bulk on VNB, each
       a pin of its own that joins no source, drain or gate; in relaxed333
       the bulks are on the rails.
   * - ``pair``
     - The two emissions, wells on the rails, have the same devices on the
       same nets with equal total W and L.

``tclsh checks/invariants.tcl`` runs every check on every cell that the
library of ``signoff/otkeep.toml`` lists, and ``--only w`` runs one check.
``tests/invariants.test`` runs them on the library and on six cases in
``tests/cases/invariants/``, each of which must fail the checks it names and
no other: a dict with MNA 5 nm wider, a keeper L of 1.95 um, the target's pin
A renamed, the target's output pfet with its bulk on VPWR, the target's
nwell joined to VPWR, and the source's MPA drawn as one 1.5 um finger. The function check reads the Liberty, not
the extracted circuit: no switch-level reading of the layout's function is
made, which the topology match with the dict stands in for.

The planted fault ``dropped_finger`` draws the first multi-finger device of
each cell one finger short in the plan that both emissions share. On the
patched copy (``make cells``, 2026-12-20) LVS failed on all five cells, ``w``
failed on both emissions of each cell, and ``pair`` passed on all five,
which is why the tests take the dict as their reference.
