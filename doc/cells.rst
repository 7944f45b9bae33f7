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
       in the source template, and its ``role``.
   * - ``columns``
     - The left-to-right order of the devices in the ``p`` row and in the
       ``n`` row. Each device is listed once, in the row of its type.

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
state nodes. A reset enters both terms.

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
     - ``A & B & !rst``
     - ``(A | B) & !rst``

Domino cells add ``precharge`` to their entries, and cells with dual-rail
inputs add ``legal``.

drlatr_1
~~~~~~~~

drlatr_1 is the dual-rail half-latch with the acknowledge signals ``ki`` and
``ko`` (Uncle: An RTL Approach to Asynchronous Design, Dual-rail latches). It
has three entries. The true rail has set ``t_d & ki & !rst`` and hold1
``(t_d | ki) & !rst``, and the false rail has the same terms with ``f_d``.
``state`` holds one keeper node per rail, and both are high at NULL.

``ko`` is the NOR of the two rail outputs, not of the state nodes. Because the
state nodes are the inverted rails, a NOR of them would stay at 0 both at NULL
and at DATA, and the pipeline would never request data. The hysteresis bench
checks in addition that ko is 1 at NULL and 0 at DATA, independently of the
function entry. These rules apply when drlatr_1 is described, and the case is
held open on ``signoff/pending`` until then.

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
     - Device gated by the asynchronous reset pin.
   * - ``foot``
     - Foot device of a domino evaluation stack.
   * - ``precharge``
     - Precharge device of a domino node.

Cells
-----

Cells enter the library in the order below. th22_1 is the only cell drawn now.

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
     - C-element with asynchronous reset to 0
     - planned
   * - th22r1_1
     - central
     - C-element with asynchronous reset to 1
     - planned
   * - th23_1
     - central
     - 2-of-3 threshold gate
     - planned
   * - drlatr_1
     - central
     - Dual-rail half-latch with ``ki`` and ``ko`` that resets to NULL
     - planned
   * - th33_1
     - further
     - 3-of-3 threshold gate
     - planned
   * - th24_1
     - further
     - 2-of-4 threshold gate
     - planned
   * - th22_2
     - further
     - C-element with twice the output drive of th22_1
     - planned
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
