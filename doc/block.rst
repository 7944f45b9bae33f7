Routed block
============

The library is placed and routed beside the kit's cells in a small block,
``block/ncl_pipe.v``: a three-stage, two-bit, dual-rail NCL pipeline whose
netlist is written cell by cell. OpenROAD-flow-scripts (platform sky130hd)
takes it from Yosys to a GDS with the cells' GDS merged in, and the sign-off's
``routed`` check runs DRC and LVS on that GDS.

Design
------

Each stage is a register of two drlatr_1 cells, one per bit. A register's
``ko`` outputs meet in a C-element, whose output is 1 when both bits are NULL
and is the ``ki`` of the stage before. The first register's C-element,
``c1``, is a th33_1 whose third input is ``k2``, the second stage's
acknowledge, and its output is the block's ``ko``. The sender is therefore
asked for DATA only when the first two stages are NULL, and told to send NULL
only once the second register has taken the word. A C-element of more
acknowledges only delays the edges of ``ko``: each rise still needs the first
register at NULL and each fall the first register at DATA, so no word is
taken early or twice (library manual, Design review, th33_1 in the
completion tree). The cost is the sender's cycle, which now runs through
the second stage. Between the first and second
registers, bit 0 becomes ``a0 & a1`` and bit 1 becomes ``a0 | a1``. The
second bit crosses to the third register with its rails exchanged, so the
block gives ``z0 = a0 & a1`` and ``z1 = !(a0 | a1)``.

The false rail of the AND is a 2-of-3 gate of both false rails and the OR of
both true rails, and the true rail of the OR is built the same way from the
other rails. Each therefore fires only when both input bits hold DATA, and
holds until all three of its inputs are NULL. The OR gates are the kit's
sky130_fd_sc_hd__or2_1.

``d3``, a th24_1 of the four output rails, drives the port ``done``: it rises
once both output bits hold DATA, since any two of the rails high means one of
each bit, and falls only when all four rails are NULL. It is the completion
that a receiver of the outputs waits for.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Instances
     - Cell
     - Role
   * - ``r1_0``, ``r1_1``, ``r2_0``, ``r2_1``, ``r3_0``, ``r3_1``
     - drlatr_1
     - registers of the three stages, reset to NULL
   * - ``c1``
     - th33_1
     - completion of the first register joined with ``k2``, the block's
       ``ko``
   * - ``c2``
     - th22_2
     - completion of the second register, ``ki`` of the first and the third
       input of ``c1``, of drive 2 for its three loads
   * - ``c3``
     - th22r1_1
     - completion of the third register, preset to 1 by ``RESET_B``
   * - ``and_t``
     - th22_1
     - true rail of ``a0 & a1``
   * - ``and_f``, ``or_t``
     - th23_1
     - false rail of ``a0 & a1``, true rail of ``a0 | a1``
   * - ``or_f``
     - th22r0_1
     - false rail of ``a0 | a1``, cleared by ``RESET_B``
   * - ``any_t``, ``any_f``
     - sky130_fd_sc_hd__or2_1
     - OR of the true rails and of the false rails of the first register
   * - ``d3``
     - th24_1
     - completion of the four output rails, the block's ``done``

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - ``a0_t``, ``a0_f``, ``a1_t``, ``a1_f``
     - input
     - dual-rail data in
   * - ``ko``
     - output
     - acknowledge to the sender, 1 when it asks for DATA
   * - ``z0_t``, ``z0_f``, ``z1_t``, ``z1_f``
     - output
     - dual-rail data out
   * - ``done``
     - output
     - 1 once both output bits hold DATA, 0 again once all four output rails
       are NULL
   * - ``ki``
     - input
     - acknowledge from the receiver, 1 when it asks for DATA
   * - ``RESET_B``
     - input
     - active low, clears the registers and the OR's false rail and
       presets ``c3``

Every instance drives a port or another instance. Yosys (``opt_clean``) and
the flow's floorplan step both remove an instance whose output drives
nothing.

Flow
----

``make block`` runs the flow with ``block/config.mk`` in
``build/block/flow``. Its synthesis reads the committed ``lib/otkeep_tt.lib``
in the flow's own two reads, the second with ``-unit_delay -wb
-ignore_miss_func -ignore_buses``, and the LEF and GDS that ``make cells``
has just built. The block needs the following from the library and the
configuration:

- Each stored output of the Liberty names its statetable node in
  ``state_function`` and ``internal_node``. A ``function`` that names the
  node stops the second read with ``Can't resolve wire name IQ``.
- The core is 64 sites by 11 rows (29.44 um by 29.92 um). The platform's
  met4 and met5 straps need at least 63 sites by 11 rows, and 62 sites stop
  the power grid with PDN-0185.
- ``DONT_BUFFER_PORTS`` is set, so that the ports reach the cells' pins and
  the netlist that the testbench simulates is the one that is routed. The
  timing step checks this by counting the instances of each cell in the
  routed database against the netlist.

``block/ncl_pipe.sdc`` disables the arcs from ``ki`` of each register, which
breaks each handshake ring of the block for the flow. The flow's scripts are
used as installed.

Timing
------

OpenSTA levelises the graph before it reads constraints and breaks each loop
at an edge of its own choice, whatever the SDC disables, so the flow's own
timing of the block is not used. The timing step (``block/timing.tcl``)
opens the routed database in a separate OpenROAD session and takes each pin
that the SDC disables off its net, the list being read from the SDC, before
it reads the SDC and the parasitics. It then enables the arcs from those pins
again, because the SDF writer gives an arc that a constraint disables as 0 ns.
``report_disabled_edges`` must list no edge with ``loop`` in its reason; the
step fails otherwise, and the session stops at that point. The database is
never written back. Reading the parasitics warns (STA-1651) for each cut pin
that the SPEF still places on its net.

The step writes to ``build/block/timing/``:

- ``timing.txt``, the figures below,
- ``ncl_pipe.sdf``, with ``-include_typ``, since Icarus reads the typical
  value,
- the disabled edges, the latency path and the ring paths as OpenSTA reports
  them.

The latency is OpenSTA's path from the inputs that rise for the first word
of the testbench (``a0_f`` and ``a1_f``) to the outputs that answer it
(``z0_f`` and ``z1_t``). Each stage ring is timed from the ``ki`` pins of a
register to the output of the completion that drives them, with the other
inputs of that register taken off their nets and an input and output delay
of 0 on those pins. The DATA phase runs from ``ki`` rising to the completion
falling, and the NULL phase the other way. The sender's ring is timed from
the data inputs rising to ``ko`` falling, and the other way, since ``ko``
waits for the second stage and the sender closes the ring outside the block.
The receiver's ring is timed from the ``ki`` pins of the third register, which
the port ``ki`` drives, to ``done``: the DATA phase from ``ki`` rising to
``done`` rising, the NULL phase both falling, since the receiver answers
``done`` outside the block.
The slowest ring is the one whose two phases add up to the longest time.

Testbench
---------

``tests/cases/block/ncl_pipe_tb.v`` surrounds the block with a 4-phase
sender and receiver that answer at once. The sender sends each of the four
words twice, first in the order 00, 01, 10, 11 and then in the reverse order,
and in the second pass raises and lowers bit 1 50 ps before bit 0. The
receiver checks each word against the function above and that no bit has both
rails high, waits for ``done`` to rise and lowers ``ki``, and raises it again
once the outputs are NULL and ``done`` has fallen. An output rail that falls
while ``ki`` asks for DATA is an error, as is ``done`` rising while a bit is
NULL or falling while a rail is high; ``done`` must rise once for each word.

``block/testbench.tcl`` runs it twice with Icarus on the cells' Verilog
models and the kit's model of or2_1: with the models' own delays, and with
``-gspecify``, ``-ginterconnect`` and the SDF of the timing step. A run passes
with eight words out, each right, ``done`` risen eight times, and no error. Icarus refuses the empty
typical values of the SDF header's ``VOLTAGE`` and ``TEMPERATURE``, and it
applies no timing check, saying so at each ``TIMINGCHECK`` group, which holds
the recovery and removal of the reset pins (library manual, Timing views,
Constraints of the reset pins); the testbench releases ``RESET_B`` while the
inputs are NULL, where no data edge races it. Any other complaint of its SDF
reader fails the run.

Figures
-------

The figures are from ``build/block/timing/timing.txt`` and
``build/block/testbench/testbench.txt`` of ``make block`` in the work tree of
the change that added th24_1, on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - core
     - 29.44 um by 29.92 um, 880.84 um2
   * - area of the instances and the 13 tap cells
     - 432.92 um2, 49.1 % of the core
   * - instances in the netlist and in the routed database
     - 6 drlatr_1, 1 th22_1, 1 th22_2, 1 th22r0_1, 1 th22r1_1, 2 th23_1,
       1 th24_1, 1 th33_1 and 2 sky130_fd_sc_hd__or2_1 in both
   * - latency of the first word, OpenSTA (``a1_f`` to ``z0_f``)
     - 1.508 ns
   * - latency of the first word, testbench with the SDF
     - 1.484 ns
   * - slowest ring, the sender's (data inputs to ``ko``), DATA and NULL
       phase, OpenSTA
     - 1.648 ns and 1.741 ns, 3.389 ns in all
   * - ring ``r1`` to ``c2``, DATA and NULL phase, OpenSTA
     - 1.426 ns and 1.434 ns
   * - ring ``r2`` to ``c3``, DATA and NULL phase, OpenSTA
     - 0.991 ns and 0.986 ns
   * - the receiver's ring, ``ki`` of ``r3`` to ``done``, DATA and NULL
       phase, OpenSTA
     - 0.766 ns and 0.641 ns
   * - largest DATA-to-DATA period, testbench with the SDF
     - 3.498 ns (between the sixth and seventh words)
   * - DATA-to-DATA periods, testbench with the SDF
     - 3.117, 3.403, 3.275, 3.022, 3.184, 3.498 and 3.409 ns
   * - largest DATA-to-DATA period, testbench with the models' own delays
     - 0.112 ns

The two latency figures differ by 24 ps, 1.6 %. With the first keeper they
differed by 2 ps, which the rounding of each SDF value to the testbench's
1 ps resolution accounted for (1.482 against 1.480 ns); the larger gap at the
sizes of the keeper study was not analysed. The testbench's period is that
of the sender's ring, because the sender and the receiver answer at once and
the register rings and the receiver's ring are faster. Before th33_1 joined
``c1`` the sender's cycle ended at the first register, and the period was
that of the ring from ``r1`` to ``c2``, 2.922 ns in the testbench against
2.925 ns in OpenSTA. With th22_2 as ``c2`` and before ``d3`` loaded the
output rails, the sender's ring took 3.409 ns in OpenSTA and the period
3.525 ns.
The testbench's period now lies 3.2 % above OpenSTA's sum. With th22_1 as
``c2`` the sender's ring took 3.576 ns in OpenSTA and 3.679 ns in the
testbench; th22_2's stronger output took 0.15 to 0.17 ns off each. Both figures leave
out the wire from each completion to the ``ki`` pins it drives and the load
of those pins on it, and take the ``ki`` arcs at the zero slew of a pin that
is off its net, so both understate the period of the routed block by that
much. Without ``-gspecify`` the period reads a few ps, and a test requires
the period of the SDF run to exceed the least time that the models' own
delays allow round the first register ring.

In the ``.ci/run`` of commit eae6b72, with the first keeper, the flow's
stages added up to 113 s in its log, and the flow
took 2 min 49 s from its synthesis to its last report, beside the
characterisation sessions on the same two cores. The timing step and the
testbench took a few seconds each, and the sign-off's ``routed`` check took
102 s.

.. figure:: figures/ncl_pipe.png

   The routed block, drawn by ``block/picture.py`` (``make picture``) from the
   GDS of the run above, without the fill and the met4 and met5 straps.
