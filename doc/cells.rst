Cell descriptions
=================

Each cell is described once, as a Tcl dict returned by ``cells/CELL.tcl``. The
retargeter, the CDL writer, the Verilog writer and the characteriser read
this description, and the benches will read the same one. Net names are those
of the schematic, and lengths are in um on the 5 nm grid.

Keys
----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Key
     - Content
   * - ``name``
     - Cell name, equal to the file name (``th22_1``).
   * - ``pins``
     - Each pin with its ``direction`` (input, output or inout) and its
       ``use`` (signal, power, ground, nwell or pwell). A cell has one pin of
       each supply and well use, which in th22_1 are VPWR, VGND, VPB and VNB.
   * - ``state``
     - The nodes that the keepers hold, one per rail in a dual-rail cell.
   * - ``function``
     - One entry per output, each with ``set`` and ``hold1``, and with
       ``legal`` and ``precharge`` where the cell needs them.
   * - ``devices``
     - Each device with its kit ``type``, its nets ``d``, ``g``, ``s`` and
       ``b``, its total width ``w``, its length ``l``, its finger count ``nf``
       in the source template, and its ``role``. A device of a series stack
       may add ``fold odd``, so that the retargeter folds it into the fewest
       odd count of fingers that fits, whose ends lie on its two nets and let
       the stack's diffusion run on (th24_1's pfets).
   * - ``columns``
     - The left-to-right order of the devices in the ``p`` row and in the
       ``n`` row. Each device is listed once, in the row of its type.
   * - ``left``
     - Optional. The net at the left end of a device, for each device named
       (``MPI st``). Other devices are turned by the retargeter so that
       neighbours share diffusion where they can.
   * - ``align``
     - Optional. For each device named, the finger of the other row whose
       column its first finger shares, as ``DEVICE.INDEX`` (``MNA2 MPA.4``),
       on a device of the same gate. The sweep places the fingers between
       alone until the two meet. Where a template folds the device into fewer
       fingers than the index names, its last finger is meant. Other fingers
       take the first finger of their gate that the other row reaches.
   * - ``channel``
     - Optional. Nets that run in li1 on the template's li1 track in the
       channel, between their diffusion regions, each of which rises to it
       from its contact (``sx`` of th24_1). Such a net has no gate, no pin
       and no crossing, and every gate pad keeps the li1 space from its wire
       and risers.

Device types are ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8_hvt``, the pair that sky130_fd_sc_hd uses. The bulk
of an nfet is the cell's pwell pin and the bulk of a pfet its nwell pin. The
retargeter folds a device into the fingers of the target row and keeps its
total W and L, so ``w`` and ``l`` are the figures that the invariant tests
will compare.

State nodes
-----------

``state`` names the physical node that the keeper holds, not the logic value
of a rail. Where the NULL-going stack is made of pfets, the node is pulled high
at NULL and is the inverse of the output rail. In th22_1 the state node ``zn``
is high at NULL and low after DATA, and the output inverter drives Z from it.

Each state net is labelled on li1 in the emitted layout, so benches probe it by
the same name after extraction and under a layout fault. A function entry that
names a state node refers to the physical level of that node.

Function
--------

Each output follows the threshold-gate form Z = set + Z- · hold1, where Z- is
the previous output (Uncle: An RTL Approach to Asynchronous Design, Null
convention logic (cont.)). ``set`` and ``hold1`` are Boolean expressions written with
``&``, ``|``, ``!`` and parentheses over the input pins, the reset pin and named
state nodes. A reset enters both terms. The reset pins take the kit's names and
sense, as in sky130_fd_sc_hd__dfrtp_1 and dfstp_1: ``RESET_B`` is active low
and forces the output to 0, ``SET_B`` is active low and forces it to 1.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - ``set``
     - ``hold1``
   * - th22_1
     - ``A & B``
     - ``A | B``
   * - th23_1
     - ``A&B | B&C | A&C``
     - ``A | B | C``
   * - th22r0_1
     - ``A & B & RESET_B``
     - ``(A | B) & RESET_B``
   * - th22r1_1
     - ``A & B | !SET_B``
     - ``A | B | !SET_B``
   * - drlatr_1, ``t_q``
     - ``t_d & ki & RESET_B``
     - ``(t_d | ki) & RESET_B``
   * - drlatr_1, ``f_q``
     - ``f_d & ki & RESET_B``
     - ``(f_d | ki) & RESET_B``
   * - drlatr_1, ``ko``
     - ``!(t_q | f_q)``
     - ``0``

An entry may read the other outputs. An output whose hold1 is ``0`` follows
its set term alone and stores nothing: the Liberty writer gives it its set
term as a function of the stored outputs' statetable nodes, and the Verilog
model gives it a primitive that holds nothing. Each stored output has a node
of its own in the statetable, ``IQ`` where the cell has one and ``IQ_`` and
the output's name where it has more.

Domino cells add ``precharge`` to their entries, and cells with dual-rail
inputs add ``legal``: an expression of the inputs that every input vector
the cell is given satisfies. The characteriser walks legal vectors only, and
the cell's entry in the sign-off configuration states the same expression.

drlatr_1
~~~~~~~~

drlatr_1 is the dual-rail half-latch with the acknowledge signals ``ki`` and
``ko`` (Uncle: An RTL Approach to Asynchronous Design, Dual-rail latches). It
has three entries. The true rail has set ``t_d & ki & RESET_B`` and hold1
``(t_d | ki) & RESET_B``, and the false rail has the same terms with ``f_d``.
``state`` holds one keeper node per rail, and both are high at NULL.

``ko`` is the NOR of the two rail outputs, not of the state nodes. Because the
state nodes are the inverted rails, a NOR of them would stay at 0 both at NULL
and at DATA, and the pipeline would never request data. The ``logic`` check of
the sign-off drives the extracted cell through its legal vectors and states
and compares ``ko`` with the Liberty and Verilog function, which is 1 at NULL
and 0 at DATA. The hysteresis bench, once written, is to check the same
independently of the function entry. Both rails are never high together:
``legal`` is ``!(t_d & f_d)`` on both rail entries.

Roles
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Role
     - Device
   * - ``set``
     - Part of the DATA-going stack, which pulls the state node toward DATA
       (the series nfets of th22_1).
   * - ``reset``
     - Part of the NULL-going stack, the NCL reset term (the series pfets of
       th22_1). It is not the asynchronous reset.
   * - ``keeper``
     - Part of the keeper on a state node. Its W, L and finger count are kept
       in every template, and it is not folded.
   * - ``output``
     - Output driver.
   * - ``reset_input``
     - Device gated by the asynchronous reset pin or by its inverse: the
       device that drives the state node, the series device that cuts the
       opposing stack, and an input inverter where the pin's sense needs one.
   * - ``foot``
     - Foot device of a domino evaluation stack.
   * - ``precharge``
     - Precharge device of a domino node.

Cells
-----

Cells enter the library in the order below. th22_1, th22r0_1, th22r1_1,
th23_1, drlatr_1, th33_1, th24_1 and th22_2 are drawn now.

.. list-table::
   :header-rows: 1
   :widths: 15 15 55 15

   * - Cell
     - Group
     - Description
     - Status
   * - th22_1
     - central
     - Semi-static C-element with a cross-coupled keeper
     - drawn
   * - th22r0_1
     - central
     - C-element with asynchronous reset to 0 (``RESET_B``)
     - drawn
   * - th22r1_1
     - central
     - C-element with asynchronous set to 1 (``SET_B``)
     - drawn
   * - th23_1
     - central
     - 2-of-3 threshold gate
     - drawn
   * - drlatr_1
     - central
     - Dual-rail half-latch with ``ki`` and ``ko`` that resets to NULL
     - drawn
   * - th33_1
     - further
     - 3-of-3 threshold gate, the three-input C-element
     - drawn
   * - th24_1
     - further
     - 2-of-4 threshold gate
     - drawn
   * - th22_2
     - further
     - C-element with twice the output drive of th22_1
     - drawn
   * - ddand2_1
     - further
     - Footed dual-rail domino AND2 with keepers
     - planned
   * - ddor2_1
     - further
     - Footed dual-rail domino OR2 with keepers
     - planned

The remaining NCL threshold gates and the 4.07 um thick-oxide row are planned
for the next release.

Reset cells
-----------

In both reset cells the reset device drives the state node ``zn`` and a
series device cuts the stack that would oppose it, so that the reset fights
only the keeper and never a conducting stack.

th22r0_1 adds two devices to th22_1. ``RESET_B`` low turns on MPR, a pfet from
VPWR to ``zn``, and turns off MNR, an nfet in the middle of the set stack.
th22r1_1 needs the inverse of ``SET_B`` to drive an nfet, so MNI and MPI invert
``SET_B`` to ``st``. ``st`` high turns on MNS, an nfet from ``zn`` to VGND, and
turns off MPS, a pfet at the top of the NULL-going stack, which is therefore
three pfets high.

Both were first drawn with th22_1's first keeper (0.42/2.0 um nfet and
pfet); the keeper study below shortened it. The stacks were sized
on the CDL schematic at ss, 1.60 V, -40 C, before the first layout, with the
overpower bench, whose limit is 0.8 ns for set, reset and the reset pin alike
(design review, R7). Each figure below is the slowest of the bench's eight
cases for the cell: set and reset with A and B together, A last and B last,
the reset pin asserted while the opposing stack conducts, and its release.
The runs are ``signoff sim signoff/otkeep.toml overpower --schematic --corner
ss`` with the sizes given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sizes (um, fingers in hd272)
     - Slowest case
     - Delay (ns)
     - Then
   * - th22r0_1, MPA and MPB 1.5 (2 x 0.75), MPR 1.0, nfets 0.64
     - reset, A and B together
     - 0.512
     - widened
   * - th22r0_1, MPA and MPB 2.0 (2 x 1.0), MPR 1.0, nfets 0.64
     - set, A and B together
     - 0.453
     - chosen
   * - th22r1_1, MPA, MPB and MPS 2.0 (2 x 1.0), MNI and MPI 0.42, MNS 0.64
     - release of SET_B
     - 0.699
     - too slow for the layout
   * - th22r1_1, MPS alone 3.0 (3 x 1.0)
     - SET_B asserted
     - 0.626
     - too slow for the layout
   * - th22r1_1, MPA, MPB and MPS 3.0 (3 x 1.0), inverter 0.42
     - SET_B asserted
     - 0.640
     - inverter widened
   * - th22r1_1, MPA, MPB and MPS 3.0, MNI 0.64, MPI 0.84, MNS 0.64
     - SET_B asserted
     - 0.539
     - inverter pfet widened
   * - th22r1_1, MPA, MPB and MPS 3.0, MNI 0.64, MPI 0.84, MNS 1.0
     - SET_B asserted
     - 0.528
     - MNS not kept
   * - th22r1_1, MPA, MPB and MPS 3.0, MNI 0.64, MPI 1.0, MNS 1.0
     - SET_B asserted
     - 0.506
     - MNS not kept
   * - th22r1_1, MPA and MPB 2.0, MPS 3.0, MNI 0.64, MPI 1.0, MNS 1.0
     - release of SET_B
     - 0.590
     - too slow for the layout
   * - th22r1_1, MPA, MPB and MPS 3.0, MNI 0.64, MPI 1.0, MNS 0.64
     - SET_B asserted
     - 0.519
     - chosen

The layout added about 30 % to th22_1's schematic delay, so a schematic figure
near 0.6 ns leaves too little room. MNS at 1.0 um (two fingers) gained 11 to 13 ps over
0.64 um and was not kept. Widening a pfet from 1.5 to 2.0 um costs no area, because
both fold into two fingers of the 1.0 um hd272 row; the third finger of
th22r1_1's stack devices is what makes that cell wider than th22_1.

In th22r1_1 the SET_B inverter is turned with ``st`` on its left, toward the
``st`` gates of MPS and MNS (``left {MPI st MNI st}``). Turned the other way,
as the retargeter would choose to share VPWR with MPS, its SET_B gate lies
between the ``st`` pad and the ``st`` drains, and the ``st`` wire in the
channel runs over the SET_B pad, where the router then finds no access point.
The break in the p diffusion that the turn leaves cost one site with the
first keeper (19 sites against 18). With the keeper of the study below, the
other turn is refused by the retargeter, because no track can carry ``st``
past the SET_B landing.

Keeper study
------------

th22_1 was first drawn 13 sites wide (16.27 um2), 1.6 times maj3_1's
10.01 um2, and most of that width was its 0.42/2.0 um keeper, whose two long
gates took 2.3 um of each row. The reset direction, where the two NULL-going
pfets fight the keeper nfet, needs a weak keeper nfet; the keeper pfet fights
only the set stack. The study varied the keeper nfet length (lk), the keeper
pfet length (lpk) and the width of each NULL-going pfet (wp, in 1.0 um or
narrower fingers) to find the smallest th22_1 that meets every row of the
specification at all eight corners of the corners limits after extraction.

Each line is one run on a copy of the tree at d120dca with th22_1's dict at
the sizes given (2026-12-20): ``make cells``, then ``signoff run`` of a
configuration that includes ``signoff/otkeep_corners.limits.toml``, lists
th22_1 alone and runs the th22_1 parts of the four benches (``--only
spec``). The width is the retargeter's with the column order of both rows
that gives the fewest sites, from a search of every order in tclsh. Each
figure is the worst of its bench over the eight corners, with that corner;
the hold bench runs at 125 C. A line fails where a figure is past its limit
(overpower 0.8 ns, hold 10 %, glitch 40 %, hysteresis 0 steps) or a run gave
no figure because the cell did not switch.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 18 18 16

   * - lk / lpk / wp (um)
     - Sites
     - Overpower (ns)
     - Hold (% of vdd)
     - Glitch (% of vdd)
     - Result
   * - 0.7 / 0.15 / 1.0
     - 7
     - no figure at 5 of 8 corners
     - 0.00049, ff
     - 100.7, ss
     - fails: does not reset
   * - 1.0 / 0.15 / 1.0
     - 8
     - no figure at 3 of 8 corners
     - 0.00068, ff
     - 100.9, ss
     - fails: does not reset
   * - 1.0 / 1.0 / 1.0
     - 8
     - no figure at 3 of 8 corners
     - 0.00057, ff
     - 100.8, ss
     - fails: does not reset
   * - 1.5 / 0.15 / 1.0
     - 9
     - no figure at 2 of 8 corners
     - 0.00100, ff
     - 101.1, ss
     - fails: does not reset
   * - 1.5 / 1.0 / 1.0
     - 9
     - no figure at 2 of 8 corners
     - 0.00084, ff
     - 101.1, ss
     - fails: does not reset
   * - 2.0 / 1.0 / 1.0
     - 10
     - 1.436, ss
     - 0.00111, ff
     - 0.887, sf 125 C
     - fails
   * - 1.0 / 0.3 / 2.0
     - 10
     - 0.990, ss
     - 0.00113, ff
     - 0.761, sf 125 C
     - fails
   * - 1.0 / 1.0 / 1.5
     - 11
     - no figure at ss
     - 0.00087, ff
     - 100.8, ss
     - fails: does not reset
   * - 1.2 / 0.3 / 1.5
     - 11
     - no figure at ss
     - 0.00104, ff
     - 0.855, sf 125 C
     - fails: does not reset
   * - 0.7 / 1.0 / 2.0
     - 11
     - no figure at ss
     - 0.00081, ff
     - 0.658, sf 125 C
     - fails: does not reset
   * - 1.0 / 1.0 / 2.0
     - 11
     - 0.989, ss
     - 0.00113, ff
     - 0.775, sf 125 C
     - fails
   * - 1.1 / 0.3 / 2.0
     - 11
     - 0.693, ss
     - 0.00124, ff
     - 0.812, sf 125 C
     - meets every row
   * - 1.2 / 0.3 / 2.0
     - 11
     - 0.590, ss
     - 0.00135, ff
     - 0.826, sf 125 C
     - meets every row
   * - 1.3 / 0.3 / 2.0
     - 11
     - 0.562, ss
     - 0.00145, ff
     - 0.783, sf 125 C
     - meets every row
   * - **1.4 / 0.3 / 2.0**
     - **11**
     - **0.522, ss**
     - **0.00156, ff**
     - **0.803, sf 125 C**
     - **chosen**
   * - 0.6 / 0.3 / 3.0
     - 11
     - 0.569, ss
     - 0.00105, ff
     - 0.613, sf 125 C
     - meets every row
   * - 0.7 / 0.15 / 3.0
     - 11
     - 0.473, ss
     - 0.00129, ff
     - 0.669, sf 125 C
     - meets every row
   * - 0.7 / 0.3 / 3.0
     - 11
     - 0.474, ss
     - 0.00121, ff
     - 0.665, sf 125 C
     - meets every row
   * - 0.8 / 0.3 / 3.0
     - 11
     - 0.428, ss
     - 0.00137, ff
     - 0.709, sf 125 C
     - meets every row
   * - 0.9 / 0.3 / 3.0
     - 11
     - 0.402, ss
     - 0.00153, ff
     - 0.747, sf 125 C
     - meets every row
   * - 1.5 / 0.3 / 1.5
     - 12
     - 0.856, ss
     - 0.00129, ff
     - 0.871, sf 125 C
     - fails
   * - 1.5 / 1.0 / 1.5
     - 12
     - 0.866, ss
     - 0.00129, ff
     - 0.857, sf 125 C
     - fails
   * - 0.5 / 1.0 / 3.0
     - 12
     - 0.811, ss
     - 0.00089, ff
     - 0.558, fs 125 C
     - fails
   * - 1.5 / 0.3 / 2.0
     - 12
     - 0.489, ss
     - 0.00167, ff
     - 0.840, sf 125 C
     - meets every row
   * - 1.0 / 0.3 / 3.0
     - 12
     - 0.398, ss
     - 0.00169, ff
     - 0.775, sf 125 C
     - meets every row
   * - 2.0 / 0.3 / 1.5
     - 13
     - 0.637, ss
     - 0.00172, ff
     - 0.844, sf 125 C
     - meets every row
   * - 2.0 / 2.0 / 1.5
     - 13
     - 0.646, ss
     - 0.00171, ff
     - 0.806, sf 125 C
     - first sizes

Four more runs, with lpk 1.0 um at 12 and 13 sites (1.0 / 1.0 / 3.0,
1.5 / 1.0 / 2.0, 2.0 / 1.0 / 1.5 and 0.7 / 1.0 / 3.0), met every row and are
left out of the table.

At 8 to 10 sites no line meets every row. Where each NULL-going pfet is one
finger (wp 1.0 um), the reset does not win against any keeper nfet that fits
and the cell does not switch at ss; the run then gives no overpower figure,
the hysteresis bench finds 14 to 20 wrong steps, and the glitch bench, whose
cell never reached its held state, reads a full swing. With two 1.0 um
fingers the keeper nfet must be 1.0 um or shorter for 10 sites, and the
reset then takes 0.99 ns at ss. 11 sites (5.06 by 2.72 um, 13.76 um2) is the
smallest that meets every row, 1.37 times maj3_1's area; the gap stands on
``signoff/pending`` as ``plan:area:th22_1``.

Of the lines that meet every row at 11 sites, lk 1.4 um with wp 2.0 um was
chosen. Its four NULL-going fingers load A and B less than the six of the
3.0 um lines, and its overpower of 0.522 ns at ss leaves a third of the
limit. The longer keeper nfet of 1.5 um needs 12 sites. The keeper pfet is
0.3 um long: with lk 0.7 um and wp 3.0 um, 0.15 um made no difference to
overpower (0.473 against 0.474 ns), and a 0.42 um wide pfet_01v8_hvt at
0.5 um has no valid model.

The reset cells take the 0.42/0.3 um keeper pfet, and each the longest
keeper nfet that keeps the width that the shorter keeper gives: 1.8 um in
both, which cuts th22r0_1 from 13 to 12 sites and th22r1_1 from 19 to 18.
The runs are as above, with the cell's own benches and its stacks kept.

.. list-table::
   :header-rows: 1
   :widths: 14 14 8 22 20 22

   * - Cell
     - lk / lpk (um)
     - Sites
     - Overpower (ns)
     - Hold (% of vdd)
     - Glitch (% of vdd)
   * - th22r0_1
     - 2.0 / 2.0
     - 13
     - 0.538, ss
     - 0.00331, ff
     - 0.759, sf 125 C
   * - th22r0_1
     - 1.4 / 0.3
     - 12
     - 0.517, ss
     - 0.00233, ff
     - 0.818, sf 125 C
   * - th22r0_1
     - **1.8 / 0.3**
     - **12**
     - **0.486, ss**
     - **0.00298, ff**
     - **0.811, sf 125 C**
   * - th22r1_1
     - 2.0 / 2.0
     - 19
     - 0.628, ss
     - 0.00331, ff
     - 0.660, ss
   * - th22r1_1
     - 1.4 / 0.3
     - 18
     - 0.699, ss
     - 0.00233, ff
     - 0.709, ss
   * - th22r1_1
     - 1.6 / 0.3
     - 18
     - 0.652, ss
     - 0.00265, ff
     - 0.724, ss
   * - th22r1_1
     - **1.8 / 0.3**
     - **18**
     - **0.631, ss**
     - **0.00298, ff**
     - **0.734, ss**

th22r1_1's NULL-going stack is three pfets high, so th22_1's 1.4 um keeper
nfet would have taken its overpower from 0.628 to 0.699 ns at ss; at 1.8 um it
keeps 0.631 ns at the smaller width. At 1.9 um both reset cells are back at
their first widths. The chosen sizes were then run through ``make corners``
on the tree itself (Margin benches, in the manual's Timing views).

th23_1 and drlatr_1 keep their keepers. In the retargeter's plan a 1.4 um
keeper nfet would save th23_1 one site (16 against 17) and 1.6 um or longer
none; it was not run, because a stronger keeper nfet fights th23_1's
three-high NULL-going stack, whose delay is already past its target. With a
0.3 um keeper pfet, drlatr_1 needs a seventh track in its present column
order, and other orders were not searched.

th23_1
------

th23_1 is the 2-of-3 threshold gate. Its set network is made of three
branches of two series nfets, one branch per input pair (A with B, B with C,
C with A), all 0.64 um. A mirror majority of five nfets has one device fewer,
but in the hd272 row it leaves two nets (``zn`` and the node under the shared
pair) that both need the single n-row track, and the retargeter found no
placement for it. The six-nfet network lays out as one run of diffusion with
``zn`` in two places. The NULL-going stack is three hvt pfets in series,
A next to ``zn`` and C next to VPWR, each 3.0 um as three 1.0 um fingers.

The keeper nfet is th22_1's first 0.42/2.0 um device. The keeper pfet is 0.42/0.15
um: it only fights the set network, which has margin, and its short gate
takes about 6.5 fF of gate load off Z (0.42 by 1.85 um of gate at about 8.4
fF/um2). In the hd272 row it sits in the column of
the keeper nfet, right edges aligned, so the short pfet costs no width, and the
keeper's pad in the channel reaches the n-row track over the long nfet gate.

The sizes were chosen on the CDL schematic with the overpower bench at ss,
1.60 V, -40 C, whose limit is 0.8 ns (design review, R7). The bench has eleven
cases for th23_1: set with each pair of inputs together and the third low,
set with each input last, reset with A and B together and C low, reset with
all three together, and reset with each input last. Each figure below is the
slowest of them. The runs are ``signoff sim signoff/otkeep.toml overpower
--schematic --corner ss`` on the CDL of a copy of the cell with the sizes
given, everything else as in the committed cell.

.. list-table::
   :header-rows: 1
   :widths: 40 25 15 20

   * - NULL-going pfets, keeper nfet and pfet lengths (um)
     - Slowest case
     - Delay (ns)
     - Then
   * - 2.25 (3 x 0.75), 2.0, 2.0
     - reset, C last
     - 0.621
     - too slow for the layout
   * - 3.0 (3 x 1.0), 2.0, 2.0
     - set, B and C together
     - 0.461
     - keeper pfet shortened
   * - 2.25 (3 x 0.75), 2.0, 0.15
     - reset, C last
     - 0.617
     - too slow for the layout
   * - 3.0 (3 x 1.0), 2.0, 0.15
     - reset, C last
     - 0.446
     - chosen
   * - 3.0 (3 x 1.0), 1.0, 0.15
     - reset, C last
     - 1.104
     - over the limit
   * - 4.0 (4 x 1.0), 1.0, 0.15
     - reset, C last
     - 0.448
     - no gain, a fourth finger

Shortening the keeper nfet to 1.0 um lightens Z further but makes it strong
enough to hold ``zn`` against a 3.0 um stack for 1.1 ns, and four fingers per
pfet only win that back. The reset with C last is the slowest case because C
is at the top of the stack, so the nodes between the pfets have been pulled
down to ``zn`` and C must charge them as well.

After extraction the slowest case is the reset with C last, 0.589 ns at ss
and 0.354 ns at tt (``th23_1_overpower`` of ``signoff run
signoff/otkeep.toml``, 2026-12-19), so the layout adds 32 % to the schematic
figure at ss.

Beside maj3_1
~~~~~~~~~~~~~

sky130_fd_sc_hd__maj3_1 has th23_1's set function as a static gate. Both
cells were extracted with ``signoff extract`` and run in one ngspice session
by ``make compare`` (``benches/maj3_1.sp``), with A and B switching together,
C held low, a 150 ps ramp, 10 fF, at ss, 1.60 V, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - th23_1
     - maj3_1
     - Ratio
   * - Area
     - 21.27 um2 (17 sites)
     - 10.01 um2 (8 sites)
     - 2.12
   * - A and B to Z rising
     - 0.472 ns
     - 0.380 ns
     - 1.24
   * - A and B to Z falling
     - 0.533 ns
     - 0.345 ns
     - 1.55

The library's target was maj3_1's area and 1.2 times its delay, and neither
is reached; the gaps stand on ``signoff/pending`` as ``plan:area:th23_1`` and
``plan:delay:th23_1``. maj3_1 holds no state, so it has no keeper to
overpower and no three-high stack. Two things set th23_1's figures. The
keeper nfet's 2.0 um gate takes 2.3 um of each row and loads Z, and the
falling edge is the three-high pfet stack fighting that nfet. A weaker or
shorter keeper is the subject of the keeper study, which is where these gaps
can close. The th23_1 figures of ``make compare`` equal its ``set_ab`` and
``reset_ab`` cases of the overpower bench in the sign-off run (0.473 and 0.535
ns) within 2 ps, and the maj3_1 figures agree with the 0.38 and 0.35 ns of the
capacitance-only Magic extraction in the specification calibration.

drlatr_1
--------

drlatr_1 is the dual-rail half-latch. Each rail is th22r0_1's circuit: a
C-element of the rail's data input and ``ki``, with th22r0_1's first keeper
(0.42/2.0 um nfet and pfet, which drlatr_1 keeps; library manual, Cell
descriptions, Keeper study) on the rail's state node (``t_zn``, ``f_zn``), its 2.0 um
NULL-going pfets in two fingers, and ``RESET_B``, which turns on a 1.0 um pfet
from VPWR to the state node and cuts the set stack. ``ko`` is a NOR of
``t_q`` and ``f_q`` sized as sky130_fd_sc_hd__nor2_1: two 0.65 um nfets in
parallel and two 1.0 um pfets in series. The cell has 24 devices.

The true rail is drawn on the left with its stack turned so that its state
node is at the stack's right end, the false rail mirrored on the right, and
the NOR between the two keepers:

.. code-block:: text

   t_d  RESET_B  ki | t_O | t_K  NOR(t_q)  NOR(f_q)  f_K | f_O | ki  RESET_B  f_d

Each output inverter stands alone between breaks in the diffusion, with its
state node's crossing on one side and its output's crossing on the other, so
that the wire from the crossing to the inverter's gate runs in the channel's
li1 and passes no other pad. Each keeper gate and the NOR gate beside it that
its rail also drives are one poly group with one pad, which the rail's output
reaches over the long keeper gate on a p-row track. ``ki`` crosses the cell on
the channel met1 track and ``RESET_B`` on the upper channel track, which is
why each rail's ``ki`` column is the inner one: no other input's pad lies
between the two ``ki`` pads. The cell is 32 sites, 14.72 by 2.72 um (40.04
um2). The retargeter changes that this layout needed are in the library manual,
Row layout.

The sizes are th22r0_1's, so the overpower bench was run on the CDL
schematic to confirm them before the layout (``signoff sim
signoff/otkeep.toml overpower --schematic --corner ss``, 2026-12-20): its
sixteen cases, set, reset, the reset pin and its release on each rail, took
at most 0.474 ns, against th22r0_1's 0.449 ns, the rail outputs carrying the
NOR's gates as well. After extraction the slowest case is the false rail's
set with ``f_d`` and ``ki`` together, 0.596 ns at ss and 0.376 ns at tt; the
true rail's is 0.584 ns at ss (``drlatr_1_overpower`` of ``signoff run
signoff/otkeep.toml``, 2026-12-20). The limit is 0.8 ns.

Beside dlrtp_1
~~~~~~~~~~~~~~

sky130_fd_sc_hd__dlrtp_1 is one rail of storage with reset: a D latch whose
GATE plays the part of ``ki``. Both cells were extracted with ``signoff
extract`` and run in one ngspice session by ``make compare``
(``benches/dlrtp_1.sp``), with a 150 ps ramp and 10 fF on ``t_q``, ``ko`` and
Q, each cell reset until 1 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - drlatr_1
     - dlrtp_1
     - Corner
   * - Area
     - 40.04 um2 (32 sites), two rails
     - 16.27 um2, one rail
     -
   * - ``t_d`` to ``t_q`` rising, ``ki`` high; D to Q, GATE high
     - 0.572 ns
     - 0.918 ns
     - ss
   * - ``ki`` to ``t_q`` rising, ``t_d`` high; GATE to Q, D high
     - 0.576 ns
     - 0.832 ns
     - ss
   * - ``t_q`` rising to ``ko`` falling
     - 0.247 ns
     -
     - ss
   * - ``t_d`` to ``t_q``, ``ki`` to ``t_q``, ``t_q`` to ``ko``
     - 0.355, 0.365, 0.130 ns
     - 0.447, 0.415 ns
     - tt

The ``t_d`` and ``ki`` figures at ss agree within 1 % with the ss Liberty's
``cell_rise`` tables of those arcs, read between the table points at a 90 ps
slew and 10 fF (0.576 and 0.574 ns). The ss Liberty, in which an arc's other
outputs are unloaded, gives 0.178 ns from ``t_q`` rising to ``ko`` falling
(``t_d`` to ``ko``, 0.614 ns with 10 fF on ``ko``, less ``t_d`` to ``t_q``,
0.436 ns with ``t_q`` at the table's least load); the bench's 0.247 ns is
longer by the slower ``t_q`` edge under its 10 fF. Two dlrtp_1 cells hold a dual-rail bit
in 32.54 um2, and they would still need a completion gate for ``ko``.

th33_1
------

th33_1 is the three-input C-element: Z rises when A, B and C are all high
and falls when all three are low. Its set stack is three 0.64 um nfets in
series, C next to ``zn``. Its NULL-going stack is three hvt pfets in series,
C next to ``zn`` and A next to VPWR, each 3.0 um as three 1.0 um fingers.
The output inverter is th22_1's (0.65 and 1.0 um). The stack is three pfets
high, as th22r1_1's is, so th33_1 takes the keeper that the keeper study gave
the reset cells, a 0.42/1.8 um nfet and a 0.42/0.3 um pfet.

The sizes were chosen on the CDL schematic at ss, 1.60 V, -40 C, with the
eight overpower cases of the cell: set with A, B and C together and with each
input last, and reset in the same four ways. The limit is 0.8 ns, and the
schematic with each finger's diffusion area and perimeter had to stay at or
under 0.69 ns, since extraction added 15 % to th22_1's figure (design review,
fourth round, F5). The diffusion of each finger was taken from the extracted
th22r1_1, whose fingers have the same widths and neighbours, and scaled with
the width for the 0.75 um fingers. The runs were made on 2026-12-20 with the
procedures of ``benches/compare.tcl``, which include the models of the ss
process as the characteriser does, on a deck of the eight cases written as
in ``benches/overpower.sp``. The keeper pfet is 0.42/0.3 um and the set nfets
0.64 um in every row.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - NULL-going pfets (um), keeper nfet length (um)
     - Slowest case
     - CDL (ns)
     - With diffusion (ns)
     - Then
   * - 2.0 (2 x 1.0), 1.8
     - reset, A last
     - 0.687
     - 0.753
     - over 0.69
   * - 2.25 (3 x 0.75), 1.4
     - reset, A last
     - 0.975
     - 1.037
     - over the limit
   * - 2.25 (3 x 0.75), 1.8
     - reset, A last
     - 0.597
     - 0.660
     - too slow for the layout
   * - 2.25 (3 x 0.75), 2.0
     - reset, A last
     - 0.559
     - 0.617
     - too slow for the layout
   * - 3.0 (3 x 1.0), 1.4
     - reset, A last
     - 0.455
     - 0.505
     - stronger keeper
   * - 3.0 (3 x 1.0), 1.8
     - reset, A last
     - 0.415
     - 0.458
     - chosen
   * - 3.0 (3 x 1.0), 2.0
     - reset, A last
     - 0.409
     - 0.450
     - little gain

The slowest case with diffusion is the reset with A last in every row, and on
the plain CDL of the narrower stacks it is the reset with all three inputs
together. A, at the VPWR end of the stack, switches last there, when the nodes
between the pfets have been pulled down to ``zn``, and it must charge them as
well. The stacks of 2.25 um keep
under 0.69 ns only with a longer keeper than the study's, and th23_1's layout
added 32 % to its schematic figure. The chosen sizes give 0.416 ns in ``signoff
sim signoff/otkeep.toml overpower --schematic --corner ss``, which runs the
CDL without diffusion, and 0.524 ns after extraction, the reset with A last,
14 % over the schematic with diffusion (``th33_1_overpower`` of ``signoff run
signoff/otkeep.toml --only`` with the cell checks, 2026-12-20). The slowest
case at tt is the set with all three inputs together, 0.324 ns.

In the hd272 row the columns run from the output inverter and the keeper to
the stacks, C, B and A from ``zn`` outward, as in th22r0_1. The nine pfet
fingers of the NULL-going stack set the width, and the three set nfets stand
under the first finger of their pfets. The cell is 16 sites, 7.36 by 2.72 um
(20.02 um2), 3.2 times sky130_fd_sc_hd__and3_1 (5 sites, 6.26 um2), whose set
function it shares (library manual, Datasheets).

th22_2
------

th22_2 is th22_1 with an output inverter of twice the width, two fingers of
0.65 um and two of 1.0 um. Its stacks and keeper are th22_1's from the
keeper study, so its hysteresis, hold and glitch follow th22_1's, and the
specification judges its overpower cases at 20 fF, the load of a cell of
drive 2. The wider inverter adds about 1.65 um of gate width to ``zn``.

On the CDL schematic at ss, 1.60 V, -40 C, with each finger's diffusion area
and perimeter taken from the extracted th22_1, the slowest of its six cases
at 20 fF was the reset with A last, 0.478 ns, where th22_1 takes 0.499 ns at
the same load (the runs of th33_1's section, 2026-12-20). After extraction the
slowest case is 0.564 ns at ss (``th22_2_overpower`` of ``signoff run
signoff/otkeep.toml --only`` with the cell checks, 2026-12-20), under the
0.8 ns limit.

The cell is 12 sites, 5.52 by 2.72 um (15.01 um2), one site more than th22_1
for the second output fingers, against sky130_fd_sc_hd__and2_2's 6 sites
(7.51 um2). In the routed block it is ``c2``, which drives the ``ki`` pins of
the first register and the third input of ``c1``.

th24_1
------

th24_1 is the 2-of-4 threshold gate. Its set network is ``(A|B)&(C|D) | A&B |
C&D``: the parallel pair of A and B joins ``zn`` to ``sx``, the pair of C and
D joins ``sx`` to VGND, and the series branches of A and B and of C and D have
B and D at ``zn``. The NULL-going stack is four hvt pfets in series, A at
``zn`` and D at VPWR.

First sizing
~~~~~~~~~~~~

The sizes were first run on the CDL schematic at ss, 1.60 V, -40 C, as for
th33_1, with the stack's series branches then at A and C, and fifteen cases:
set with each pair of inputs together and the others low, set with each input
last after one other, and reset with all four together and with each input
last. The keeper pfet is 0.42/0.3 um in every row.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - NULL-going pfets (um), keeper nfet length (um)
     - Slowest case
     - CDL (ns)
     - With diffusion (ns)
     - Then
   * - 4.0 (4 x 1.0), 1.4
     - reset, A last
     - 0.583
     - 0.663
     - near 0.69
   * - 4.0 (4 x 1.0), 1.8
     - reset, A last
     - 0.528
     - 0.596
     - within 0.69
   * - 4.0 (4 x 1.0), 2.0
     - reset, A last
     - 0.520
     - 0.585
     - within 0.69
   * - 5.0 (5 x 1.0), 1.4
     - set, A and B together
     - 0.489
     - 0.536
     - within 0.69
   * - 5.0 (5 x 1.0), 1.8
     - set, A and B together
     - 0.501
     - 0.548
     - within 0.69
   * - 6.0 (6 x 1.0), 1.4
     - set, A and B together
     - 0.517
     - 0.568
     - wider pfets slow the set

With 5.0 um pfets the reset is no longer the slowest case: the set through
the two-high A and B branch then charges the drains of five pfet fingers on
``zn`` against the keeper pfet.

Charge of the stack
~~~~~~~~~~~~~~~~~~~

The first layout had 5.0 um pfets in five 1.0 um fingers, the 0.42/1.4 um
keeper nfet and th22_1's output inverter, and passed drc, lvs and the
overpower row (0.647 ns at ss after extraction), but its hysteresis walk
failed one step at tt and the logic check two: after A high, then D high,
then A low, Z fell. With A high and the others low the three inner nodes of
the stack charge to VPWR through B, C and D; D then cuts them off, and when A
falls the pfet at ``zn`` shares their charge with ``zn``, which only the
keeper nfet holds low. A bench of every ordered pair of inputs (one high,
then the other, then the first low, 83 ps edges as in the logic check, 1 fF
on Z) ran on the extracted netlist of that layout with device sizes edited in
the netlist, diffusion areas scaled with the finger width. The figure is the
lowest Z after the first input falls, of 12 pairs; the overpower figure is
the slowest of the fifteen cases at ss. These runs are scratch runs of the
session that drew the cell, on 2026-12-21, and are not repeated by CI.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - pfets, keeper nfet, output pfet
     - Z at sf, 125 C (V)
     - Z at ff, 125 C (V)
     - overpower at ss (ns)
     - hysteresis errors, eight corners
   * - 5 x 1.0 um, 0.42/1.4, 1 x 1.0 (first layout)
     - 0.000
     - 0.000
     - 0.647
     - 1 at tt, ff and fs at 125 C, 3 at sf at 125 C
   * - 5 x 1.0 um, 0.42/1.4, 3 x 1.0, output nfet 0.65
     - 0.001
     - 1.40
     - 0.717
     - not run
   * - 5 x 1.0 um, 0.42/1.2, 3 x 1.0, output nfet 0.65
     - 1.15
     - 1.48
     - 0.774
     - 1 at sf at 125 C
   * - 5 x 0.9 um, 0.42/2.0, 3 x 1.0
     - 1.41
     - 1.61
     - 0.720
     - 1 at sf at 125 C
   * - 5 x 0.8 um, 0.42/2.0, 2 x 1.0
     - 1.52
     - 1.56
     - 0.764
     - none
   * - 5 x 0.8 um, 0.42/2.4, 2 x 1.0
     - 1.50
     - 1.56
     - 0.742
     - none

A stronger keeper nfet holds ``zn`` through the charge (0.84/1.4 um kept Z
above 1.75 V at tt and at sf, ff and fs at 125 C, with 150 ps edges and 10
fF), but then the stack does not reset at ss at all.
Narrower pfets leave less charge on the inner nodes, and a wider output pfet
raises the inverter's threshold and adds gate to ``zn``. The cell is drawn
with the fifth row: 4.0 um pfets in five 0.8 um fingers (``fold odd``, since
the retargeter would otherwise fold 4.0 um into four 1.0 um fingers, whose
ends lie on one net and break the stack's diffusion), the 0.42/2.0 um keeper
nfet of the plan's alternative, and an output pfet of two 1.0 um fingers.
Redrawn and extracted, it takes 0.782 ns at ss in the overpower bench, with
reset and D last the slowest of the fifteen cases, and its hysteresis walk
has no wrong step at any of the eight corners (runs of the walk that
``benches/margins.tcl`` writes, on the netlist that ``signoff extract``
wrote, by ``benches/compare.tcl``'s deck builder).

Layout
~~~~~~

Each input's nfets lie under its own pfets, so that one poly bar joins them
to its pad. The retargeter found no plan for such an arrangement with one n
track until two things were added (library manual, Cell descriptions, Keys):
``align``, which puts a finger under the finger of the other row that the
cell names, and ``channel``, which runs a net in li1 on the channel's track
between its diffusion regions. A search of the set network's topologies and
finger columns, on a model of the hd272 geometry, found layouts only with the
parallel pairs of A and B and of C and D, B and D at ``zn`` in the series
branches, ``zn`` on the n track ``m1_051`` and ``sx`` in the channel; in every
other arrangement ``zn`` and ``sx`` both needed the n track over the same
span, because ``zn`` meets devices of three inputs and ``sx`` of all four.
``sx`` runs in two wires, from A to B and from C to D, and between B and C its
own diffusion carries it under the pads.

The cell is 28 sites, 12.88 by 2.72 um (35.03 um2), against
sky130_fd_sc_hd__o22a_1's 7 sites (8.76 um2), 4.0 times; the twenty pfet
fingers of the stack and the 2.0 um keeper nfet set the width. In the routed
block it is ``d3``, the completion of the four output rails.

