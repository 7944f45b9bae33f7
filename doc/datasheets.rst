Datasheets
==========

Each cell has a one-page datasheet in ``doc/datasheets/`` that sets it beside
the kit cell that a designer would otherwise use. The page gives the function,
the pins with their capacitance, the size and a picture of the layout, a table
of area, pin capacitance, delay, slew, energy and leakage beside the kit cell
at tt and ss with the ratio of each, the energy of one cycle, and the margin
figures of the specification rows with their limits. Its last table names the
command, commit and date of the run that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Cell
     - Kit cell
     - Shared function
   * - `th22_1 <datasheets/th22_1.rst>`_
     - sky130_fd_sc_hd__and2_1
     - set ``A & B``
   * - `th22r0_1 <datasheets/th22r0_1.rst>`_
     - sky130_fd_sc_hd__and3_1
     - set ``A & B & RESET_B``
   * - `th22r1_1 <datasheets/th22r1_1.rst>`_
     - sky130_fd_sc_hd__a21bo_1
     - set ``A & B | !SET_B``
   * - `th23_1 <datasheets/th23_1.rst>`_
     - sky130_fd_sc_hd__maj3_1
     - set ``A & B | B & C | A & C``
   * - `drlatr_1 <datasheets/drlatr_1.rst>`_
     - sky130_fd_sc_hd__dlrtp_1
     - one rail of storage with reset
   * - `th33_1 <datasheets/th33_1.rst>`_
     - sky130_fd_sc_hd__and3_1
     - set ``A & B & C``
   * - `th22_2 <datasheets/th22_2.rst>`_
     - sky130_fd_sc_hd__and2_2
     - set ``A & B``, drive 2
   * - `th24_1 <datasheets/th24_1.rst>`_
     - sky130_fd_sc_hd__o22a_1
     - set ``(A | B) & (C | D)``

Making a datasheet
------------------

``make datasheets`` writes every page. It is not part of CI, and it needs the
views of a full build and the ``report.json`` of a ``signoff run
signoff/otkeep.toml`` on them. The generator, ``char/datasheet.tcl``, hashes
every input that the report lists and stops if one of them differs, so a page
is never written from a report of other views. The pages and pictures are
committed with the generator. The commit that a page names is that of the
tree it was written from, at which make had rebuilt every figure whose
sources had changed; the Liberty of the cell is named by the last commit of
``lib/``.

The pairs are listed in ``char/pairs.tcl``. Each maps the pins that the two
cells share, names the data inputs whose arcs are compared and gives the idle
level of every other input (``RESET_B`` and ``SET_B`` high, ``f_d`` of
drlatr_1 low). Each kit pin is mapped from a pin of the same direction, so
th22r0_1's ``RESET_B`` drives and3_1's C and th22r1_1's ``SET_B`` drives
a21bo_1's ``B1_N``.

The kit cell is extracted from the kit's GDS by ``signoff extract``, as the
library's cells are, and characterised by ``char/char.tcl`` at the same table
points and corners. Its function is read from ``char/kit/``, where a kit cell
has pins and a function but no devices. The kit's Liberty is not used, since
it lies 5 to 22 % from ngspice on the combined models. Two rules of the
characteriser serve the kit cells:

- A cell that stores no output has no ``statetable``, and its outputs take a
  ``function``.
- An input counts as a ``clear`` or ``preset`` pin only where it forces a
  stored output, so A of and2_1, which forces X low, stays an ordinary input.
  The Liberty of the library's five cells is unchanged by it.

dlrtp_1 stores its state behind its output inverter, where a nodeset on Q
does not reach, and its first run found Q at 1.8 V in a state that holds
0. Its dict therefore gives the two nodes of its loop in the extracted
netlist (``a_711_21`` at ``!Q`` and ``a_560_425`` at ``Q``) as nodesets for
the operating points.

Comparison table
----------------

Each delay, slew and internal energy is taken at the first, middle and last
point of the table (the middle point only for energy) and is the largest
among the data inputs at that point, for the cell and for the kit cell alike.
The input capacitance is that of the largest data input, and the leakage is
the Liberty's mean over the states. A ratio is the cell's figure over the kit
cell's, and it is left out where a figure is not positive, as the kit gates'
fall energy often is.

Energy of a cycle
-----------------

``benches/cycle.tcl`` runs the cell and its kit cell in one ngspice session
on their extracted netlists, each on its own supply and with the same input
waves. The data inputs rise one at a time in their listed order and then fall
in the same order, each edge in a 3 ns window, at the middle slew of the
corner's table and with its middle load on every output. For each window it
integrates the supply current, less the leakage measured before the first
edge and half the load's C V\ :sup:`2` for each output edge, and it reads the
delay of each output edge and the level of every output at the end of the
window, which must lie within 10 % of vdd of the level that the function
gives.

The cycle of a threshold gate holds input edges that move no output, whose
energy the Liberty does not hold. The datasheet sets the cell's cycle beside
the two output edges of the kit cell (its largest rise and fall energies from
the table) and beside the kit cell's own cycle.

Figures
-------

The datasheets of ``make datasheets`` at 2f4c9f7 on 2026-12-21, with the ratios of each
cell to its kit cell at ss (1.60 V, -40 C). Delay and energy are at the middle
point of the table, and the cycle is set beside the kit cell's two output
edges.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cell
     - Area
     - Rise delay
     - Fall delay
     - Rise energy
     - Fall energy
     - Cycle energy
   * - th22_1
     - 2.20
     - 1.22
     - 1.44
     - 1.80
     -
     - 3.57
   * - th22r0_1
     - 2.40
     - 1.24
     - 1.26
     - 2.02
     -
     - 3.51
   * - th22r1_1
     - 2.25
     - 1.40
     - 1.27
     - 1.87
     - 23.6
     - 2.91
   * - th23_1
     - 2.12
     - 1.34
     - 0.75
     - 2.41
     - 16.7
     - 3.29
   * - drlatr_1
     - 2.46
     - 0.65
     - 0.94
     - 1.18
     - 3.90
     - 1.77
   * - th33_1
     - 3.20
     - 1.26
     - 1.32
     - 1.92
     -
     - 3.36
   * - th22_2
     - 2.00
     - 1.09
     - 1.29
     - 1.64
     - 304
     - 2.75
   * - th24_1
     - 4.00
     - 1.37
     - 1.62
     - 2.38
     - 14.6
     - 3.61

The threshold gates take 2.0 to 2.4 times the area of the kit gate,
th33_1 with its nine pfet fingers 3.2 times and th24_1 with its twenty 4.0
times, and 1.1 to 1.4 times its delay at ss (th24_1 1.4 and 1.6 times
o22a_1's), and a cycle takes about three times the energy of
the kit gate's two output edges (2.75 times for th22_2 beside and2_2): the set stack fights the keeper pfet on every
rising output, and the wide NULL-going pfets load each input. th23_1 falls
faster than maj3_1, whose falling output is driven through a two-high stack of
0.42 um pfets. drlatr_1 is faster than dlrtp_1 from both of its inputs and takes 1.8
times the energy per cycle, with both rails, ``ko`` and the reset in one cell.

Checks of the figures
---------------------

``tests/datasheet.test`` runs in CI. It refuses a missing report, a report
without its spec check, a missing or garbled figure, a spec item without its
limit, a report of other inputs, and a cycle file with a missing or garbled
line. The choice of the largest input is made on a case Liberty in which
B is slower on the rise and A on the fall, with the inputs in both orders.

Two of its tests set the datasheet figures against a second simulation, the
deck of ``benches/cycle.tcl`` of th22_1 beside and2_1 at tt, which is written
apart from the characteriser's:

- and2_1, characterised in the test as the datasheets have it: the B to X
  rise delay at the middle point within 2 % of the cycle's B edge, and the A
  to X fall delay within 2 % of its A edge, where the two differ by more than
  4 %; and the B to X rise energy within 3 %.
- th22_1, from the Liberty of the build: the B to Z rise and fall energies at
  the middle point within 3 % of the cycle's windows of B's edges, where the
  two differ by more than 3 %.

On 2026-12-20 the cycle gave 0.1858 ns and 0.2017 ns for and2_1's rise and
fall against the Liberty's 0.1865 and 0.2017 ns, 21.64 fJ against 21.64 fJ
for its rise energy, and 44.29 and 23.65 fJ for th22_1's rise and fall
energies against 44.28 and 23.64 fJ.
