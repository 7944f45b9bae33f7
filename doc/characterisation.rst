Timing views
============

Each cell has a Liberty view at tt and ss and a Verilog model. Both are
written from the cell's description, and the Liberty figures come from ngspice
runs on the netlist that ``signoff extract`` writes, which is the netlist that
the sign-off simulates again. The models are those of
``libs.tech/combined/sky130.lib.spice``.

Characterisation
----------------

``make lib`` extracts every cell and runs ``char/char.tcl`` once for each
cell and each corner of the locked limits file, as many at once as the
machine has cores (``make -j`` with the count of ``nproc``). Each run works in
``build/char/CORNER/CELL/`` with two ngspice sessions on one thread each, the
states deck (``states.sp``: leakage and pin capacitance) and the tables deck
(``tables.sp``: one transient per table point of each delay instance, and the
recovery and removal searches), and writes a library of that cell alone,
``build/char/CORNER/CELL.lib``. ``char/merge.tcl`` joins these into
``build/lib/otkeep_CORNER.lib`` in the order of the cell list of the
Makefile, whatever order the sessions end in. It refuses parts whose headers
differ, a part with no cell or with two, and a cell that comes twice. An edit
to one cell runs that cell's sessions again and the merges, and no other
session. ``make views`` copies the results to ``lib/``.

The deck does not name the model library with ``.lib``: ngspice then reads
every section of the library, which took 8 s of each session. It includes
instead, by their paths under ``PDK_ROOT``, the files that the library's
section for the corner's process includes, with that section's ``.param``
lines, which loads the same models in under half a second. Any other line in
the section, an include that can't be read, and a section that is missing,
empty or not closed stop the characteriser.

The arcs are found from the function entries, not from the circuit. The
characteriser walks every state that the function can reach through single
input edges, starting from the input vectors that set each output whatever it
held before. Each input edge that moves an output is an arc, and the state
before the edge is its side state. Where several side states give the same
arc, the slowest at each table point is written, with the slew and energy of
that state.

Side states of one arc that differ only in what the arc does not read are
timed once, with the one of the shortest walk. What an arc reads is its pin,
its output and the names in the output's entry, and, through each output that
the entry reads and that moves in the same edge, the names in that output's
entry. An arc to one rail of drlatr_1 therefore does not read the other rail,
and an arc to ``ko`` reads both. In a cell of one output every side state is
read. drlatr_1 keeps 36 of its 48 delay instances.

The held nodes are never set by ``.ic``. The capacitance transients reach
their states through the real input edges of the walk, 2 ns apart, and make
their quiet edge 2 ns after the walk's last. The
leakage states and the table transients start at the operating point of their
vector, with the held outputs given as nodesets; the reader checks each
leakage output against its state and each table output against its new level
at the end of the run, so an instance that started in the other state fails.
The walk in every table run took two thirds of the time points of drlatr_1's
fastest table run (378 of 553), 49 times over. Against the walk, starting from
the operating point moved the committed Liberty of the four earlier cells, at
tt and ss, by at most 3.3 % in delay (th23_1's C to Z fall at tt), 0.0014 pJ
in internal energy, and in slew by 20 % and 7.6 % at one entry each of
th22r0_1's ``RESET_B`` clear at tt and at ss (design review, B11) and by at
most 5.8 % elsewhere. Leakage and pin capacitance, which the states deck measures as
before, did not move.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Setting
   * - Delay
     - 50 % of the input to 50 % of the output
   * - Slew
     - 20 % to 80 %, ``slew_derate_from_library`` 1
   * - Driver
     - straight ramp from rail to rail, taking the table slew divided by 0.6
   * - Table
     - 7 slews by 7 loads, geometric from 10 ps and 0.5 fF to the last index
       of sky130_fd_sc_hd__and2_1 in the kit's Liberty of the nearest corner
       (1.5 ns and 0.1584 pF at tt, 5.0 ns and 0.2548 pF at ss)
   * - Function
     - ``statetable`` over the legal input vectors with one internal node per
       stored output (``IQ`` for one, ``IQ_t_q`` and ``IQ_f_q`` for
       drlatr_1's rails). A stored output names its node in
       ``state_function`` and ``internal_node``, and an output whose hold1 is
       0 gives its set term over the nodes in ``state_function``
       (``!(IQ_t_q | IQ_f_q)`` for ``ko``). ``function`` is kept for an
       output that reads input pins alone, because the flow's synthesis
       reads each Liberty a second time with ``-wb -ignore_miss_func`` and
       stops on a ``function`` that names a statetable node. A kit gate that
       a datasheet sets beside a cell stores nothing and has no statetable
   * - Reset arcs
     - an input one of whose values sets a stored output to one level from
       every legal input vector and held value (``RESET_B`` and ``SET_B``) gets a
       ``clear`` or ``preset`` timing group for the edge that forces the
       output, and a ``combinational`` group for its other edge where that
       moves the output (the release of ``RESET_B`` with A and B high sets Z);
       drlatr_1's ``RESET_B`` clears both rails and presets ``ko``. The pin
       itself gets recovery and removal against each data input whose edge
       races its release (section Constraints of the reset pins)
   * - Leakage
     - power of every source at the operating point of each reachable state,
       with gmin at 1e-15 S; ``cell_leakage_power`` is the mean of the states
   * - Pin capacitance
     - charge from the input source over an edge that moves no output, divided
       by vdd, at the middle slew; the largest state of each edge gives
       ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is
       their mean
   * - Internal energy
     - supply energy from the start of the input edge until the output has
       settled, less the leakage of the side state over the same window, less
       half of the load's C V\ :sup:`2` on each output edge, as in the kit's
       tables; a rise and a fall together carry the energy beyond C V\ :sup:`2`

Input pins carry no internal power of their own, so the energy of an input
edge that moves no output is not in the views.

Each instance of the plan runs alone in a circuit that holds the cell once,
with its supply, a source on each input and a load on each output
(``build/char/CORNER/CELL/circuits/``). The instances that hold the same
outputs share one circuit: the deck loads it with ``source``, gives each of its
instances their input waves and loads with ``alter`` for each analysis (the
leakage operating point, the capacitance transients, one transient per table
point) and removes it with ``remcirc``. A circuit's title and file name give
the held outputs, which it carries as nodesets; the capacitance instances share
one circuit without nodesets, since their walks start at vectors that set every
output. An arc to an output is timed with that output loaded and the others
unloaded, and each arc's energy is that of the whole cell, so that an edge
that moves a rail and ``ko`` carries its energy in the groups of both, as the
kit's flip-flops with Q and Q_N do. Until this change the instances of a cell
ran side by side in one circuit of each deck; section Characterisation cost
gives the reason for the change and its times.

Each run lasts long enough for the output to settle at its load. Its step
follows the output edge expected at that load, from 2 ps to 20 ps. The
capacitance runs force this step over their whole window. The table runs
take it as their first step only and leave the rest to ngspice's truncation
error control, with ``reltol`` 3e-6 and ``trtol`` 1 (ngspice's
defaults are 1e-3 and 7) and no step longer than a fiftieth of the run; the
capacitance runs and the recovery and removal searches take ``reltol`` 1e-5,
and the operating points keep the default tolerances. A step forced over a whole table run put
most of its points into the walk and the settling, where nothing moves. The
runs keep only the pins' voltages and the sources' currents, which is all
that they measure. The settling time allowed per pF of load is 50 ns at tt,
100 ns at ss and sf, and 60 ns at ff and fs. drlatr_1's ``ko`` rises through
two series hvt pfets, and at -40 C it ended 1.3 % short of VPWR at ff with
40 ns per pF and 1.1 % short at sf with 60 ns per pF, where the reader
requires 1 %.

The results reader refuses an output that ends further than 1 % of vdd from its rail, a
leakage state whose output is further than 10 % of vdd from its rail, a
missing, repeated or garbled measurement line, and any error that ngspice
prints. A delay or transition table that falls as the load grows is written as
measured and reported in ``build/char/CORNER/CELL/notes.txt`` and on the terminal.

Time and accuracy of the characteriser
--------------------------------------

On 2026-12-20 the characteriser of one session per corner (commit 750151c)
and this one each ran ``make lib`` on two cores of the same machine
(``taskset -c 0,1``), after ``make cells``, one after the other:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Characteriser
     - ``make lib``
     - Notes
   * - one session per corner
     - 922 s
     - tt written after 764 s, ss after 919 s
   * - one session per cell and corner
     - 157 s
     - eight sessions, two at a time

The time that each session of the second run spent in ngspice, as
``char/char.tcl`` prints it:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - tt (s)
     - ss (s)
   * - th22_1
     - 11.5
     - 13.0
   * - th22r0_1
     - 28.4
     - 29.6
   * - th22r1_1
     - 47.2
     - 51.9
   * - th23_1
     - 47.2
     - 56.7

A second run of the new characteriser on six cores wrote byte-equal Liberty
files for both corners. In a separate run of th22r1_1's deck at ss, 67 s of
71 s went into the transients themselves, most of it in evaluating the
device models.

The settings were chosen against a reference made once on the same day and
not kept in the repository: the deck of the old characteriser for one cell
and corner at a time with every forced step divided by four. The largest
difference from it over both corners and the four cells, as a share of the
entry:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - one session per corner
     - one session per cell and corner
   * - delay
     - 0.52 %
     - 0.11 %
   * - slew
     - 0.61 %
     - 0.45 %
   * - pin capacitance
     - 0.29 %
     - 0.18 %
   * - leakage
     - 0.09 %
     - 0.03 %
   * - internal energy, largest step
     - 0.0012 pJ
     - 0.00075 pJ

Internal energy is given as a step in pJ because its entries cross zero,
where a share means little. Between the two ``make lib`` runs the Liberty
moved by at most 0.53 % in delay, 0.55 % in slew, 0.40 % in pin capacitance,
0.10 % in leakage and 0.0014 pJ in internal energy.

With drlatr_1 in the library and the table runs started from the operating
point, ``make lib`` took 424 s on two cores (``taskset -c 0,1``, after ``make
cells``, 2026-12-20), and wrote Liberty files byte-equal to those of a run on
eight cores. The time in ngspice of each cell's two sessions, as
``char/char.tcl`` prints it:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - tt (s)
     - ss (s)
   * - th22_1
     - 5.4
     - 4.7
   * - th22r0_1
     - 11.7
     - 14.7
   * - th22r1_1
     - 23.1
     - 25.0
   * - th23_1
     - 23.7
     - 23.6
   * - drlatr_1
     - 316.6
     - 325.1

drlatr_1 takes three quarters of the time: its 36 delay instances of 24
devices each are simulated in each of the 49 table runs.

Characterisation cost
---------------------

Until 2026-12-21 the instances of a cell ran side by side in one circuit of
each deck. One table transient of drlatr_1's tt tables deck (the first of 49)
was run alone on a core with ``rusage``, with all its instances, with 24 of
them and with one, on 2026-12-21:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Circuit
     - expansion (s)
     - transient (s)
     - time points
   * - the 36 delay instances side by side
     - 30.0 to 36.4
     - 9.5
     - 243
   * - 24 of them
     - 15.4
     - 4.5
     - 243
   * - one instance
     - 0.16
     - 0.056
     - 159

Each device of the kit's combined models is a subcircuit whose model
parameters are worked out for that device, so the circuit of 36 instances took
0.9 GB, each device evaluation took three times as long as in the circuit of
one (8.9 against 3.2 us per device and iteration), and every instance took the
time steps of the others' edges. The lone instance's delay and slew lay within
0.01 % of its figures side by side. Each instance now runs alone, in a circuit
that it shares with the instances that hold the same outputs (section
Characterisation), and loading a circuit takes about 0.35 s.

Alone, an instance takes fewer time steps, and at the old ``reltol`` of 1e-5
its internal energies moved by up to 1.3 fJ and its slews by up to 0.8 % from
a run at ``reltol`` 1e-7 with a fortieth of the largest step (th22_1 and
th22r0_1 at tt and ss, one session each). The table runs therefore take
``reltol`` 3e-6. Against that finer run, over the same two cells and corners:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Largest difference
     - side by side at 1e-5
     - alone at 1e-5
     - alone at 3e-6
   * - delay
     - 0.15 %
     - 0.26 %
     - 0.12 %
   * - slew
     - 0.51 %
     - 0.84 %
     - 0.64 %
   * - internal energy
     - 1.04 fJ
     - 1.34 fJ
     - 0.81 fJ

Energy is given in fJ because its entries cross zero. ``reltol`` 1e-6 came
within 0.24 fJ and 0.28 % of the finer run, and ``chgtol`` 1e-16 at ``reltol``
1e-5 within 0.054 fJ and 0.13 %. On drlatr_1's tt sessions, each setting on
a core of its own at the same time as the one it is set against, ``trtol``
0.1 at ``reltol`` 1e-5, which came as near the finer run as ``reltol`` 1e-6,
took 348 s against 268 s at ``reltol`` 3e-6, and ``chgtol`` 1e-16 took 298 s
against 139 s without it.

On 2026-12-21 the characteriser of instances side by side (commit 61e71cf)
and this one each ran ``make lib`` on two cores at the same time, after
``make cells`` and the extractions: the former on cores 0 and 1 (``taskset
-c 0,1``), this one on cores 2 and 3, nothing else running on the machine:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Characteriser
     - ``make lib``
     - drlatr_1's two sessions
   * - instances side by side
     - 1121 s
     - 1322.5 s
   * - each instance alone
     - 494 s
     - 429.9 s

The time that each session spent in ngspice, as ``char/char.tcl`` prints it
(side by side, then alone; the latter with the recovery and removal searches
of th22r0_1, th22r1_1 and drlatr_1, which the former did not make):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - tt, side by side (s)
     - ss, side by side (s)
     - tt, alone (s)
     - ss, alone (s)
   * - th22_1
     - 8.0
     - 7.6
     - 10.7
     - 8.3
   * - th22r0_1
     - 18.7
     - 17.7
     - 21.8
     - 36.9
   * - th22r1_1
     - 31.6
     - 33.0
     - 46.9
     - 52.0
   * - th23_1
     - 33.4
     - 34.6
     - 24.0
     - 26.7
   * - drlatr_1
     - 611.6
     - 710.9
     - 210.9
     - 219.0
   * - th33_1
     - 30.1
     - 27.6
     - 25.8
     - 21.5
   * - th22_2
     - 13.1
     - 12.2
     - 11.5
     - 10.4
   * - th24_1
     - 217.9
     - 302.5
     - 77.8
     - 111.8

The small cells gain little, since their circuits were small already, and
the tighter ``reltol`` and the searches take back what they gain; drlatr_1
and th24_1, whose circuits held 36 and 16 instances, run in a third of their
time.

Against the committed Liberty of instances side by side, the new one moved by
at most 0.053 % in delay, 0.85 % in slew (drlatr_1's ``ko`` fall at ss),
0.26 % in pin capacitance and 0.15 % in leakage. Internal energy moved by more
than 1 % at 31 entries, all of falling outputs, from -73 to 15 fJ,
6 at tt and 25 at ss. Each cell and corner with such an entry was run again at
``reltol`` 1e-7 with a fortieth of the largest step (th22_1, th22r0_1,
th22_2 and th24_1 at tt, th22_1, th22r0_1, th22r1_1, th23_1, th33_1, th22_2
and th24_1 at ss). At 24 of the 31 the new figure lies nearer that run. At 7,
all at ss (two of th22r1_1, one of th23_1, th33_1 and th24_1, two of
th22_2), the old one does: there the new figure lies 0.008 to 0.13 fJ from the
finer run and the old one 0.002 to 0.08 fJ. These stand on ``signoff/pending``.
Over the eleven runs the largest difference from the finer run was, old and
new:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - side by side at 1e-5
     - alone at 3e-6
   * - delay
     - 0.15 % (th22_1, ss)
     - 0.12 % (th22_1, ss)
   * - slew
     - 0.64 % (th22r1_1, ss)
     - 0.64 % (th22r0_1, ss)
   * - internal energy
     - 1.24 fJ (th33_1, ss)
     - 1.87 fJ (th24_1, ss)

The Liberty files of this characteriser are committed.

Verilog models
--------------

``make cells`` writes ``build/verilog/CELL.v`` from the cell's description and
the committed ``lib/otkeep_tt.lib``, so that a rebuilt Liberty that moves
within the sign-off's 1 % leaves the model unchanged. Each output is a
user-defined primitive that stores Z = set + Z- · hold1, with set and hold1
computed by continuous assignments. The power pins are ports only under
``USE_POWER_PINS``, as in the kit's models.

A primitive fed straight from the pins takes the pins that change in one time
step one after the other, so a C-element moving from 10 to 01 passes through
11 and sets. The set and hold1 assignments therefore carry an inertial delay
of 1 ps, which swallows such in-between values.

The ``specify`` block gives each arc the ``cell_rise`` and ``cell_fall`` of its
timing group at the third slew and the third load of the table (53.1 ps and
3.41 fF at tt), and a comment in the model states the entry. A reset pin has
two timing groups, and its ``specify`` line takes the output edge of each from
the one group that has it: for ``RESET_B`` the fall from ``clear`` and the rise
from the release. A table that stands in both groups, or in neither, stops the
writer. The primitive carries the reset in set and hold1, as the function entry
does.

Constraints of the reset pins
-----------------------------

The plan gives the reset pins recovery and removal against the data inputs.
The characteriser finds from the function entries which data edges race the
release of an asynchronous pin: from a state that the pin forces, the release
and the data edge end in different states in the two orders. th22r0_1's
``RESET_B`` rising races A and B falling with both high (``RESET_B`` first: Z
rises and holds; A first: Z stays low), th22r1_1's ``SET_B`` rising races A and
B rising with both low, and drlatr_1's ``RESET_B`` rising races ``ki`` falling
with either rail's input high, and that input falling with ``ki`` high.

Each race is an instance of the tables deck that starts at the operating point
of the forced state. Its separation is the time from the release's 50 % point
to the data edge's. A run with the data edge a window after the release (half
of each ramp and 1 ns) gives each output's delay from the release, and must end
as the release first leaves it; a run a window before must end as the data
edge first leaves it; the reader refuses a race where either does not.

* Recovery is the least separation at which the outputs end as the release
  first leaves them and each output that the release moves crosses its middle
  no more than 10 % of its delay later than in the first run, as the kit's
  tables allow (``violation_delay_degrade_pct``). Each race runs with the
  grid's first load, 0.5 fF, on every output, and the recovery depends on
  that load through the 10 % allowance.
* Removal is the least time from the data edge to the release at which the
  outputs end as the data edge first leaves them and no output that keeps its
  level strays more than 10 % of vdd from it.

Each is found by 10 halvings of the span between the two windows, and the
end that holds is written. The tables are 3 by 3 over the first, middle and last slew of the
grid, of the data input (``index_1``) and of the pin (``index_2``), as the
kit's ``vio_3_3_1`` tables are, and take the larger value of the side states
that race one data edge. They sit in the pin's group as
``recovery_falling``/``removal_falling`` or ``recovery_rising``/``removal_rising``
by the data edge, each with a ``rise_constraint`` for the release.

Removal comes out negative: the release may come before the data edge by up
to that time and the outputs still end as the data edge first leaves them,
since the set stack needs time to turn the keeper. Recovery and removal of
one point add up to the window in which the outcome is disturbed: for
``RESET_B`` of th22r0_1 against A at tt, with both slews at 122.5 ps, 192.8 ps
and -150.5 ps, a window of 42.3 ps (``lib/otkeep_tt.lib`` as ``make lib`` wrote
it on 2026-12-21).

The sign-off's arcs check runs each recovery and removal at one grid point and
finds the cell working at the written value and disturbed 30 % short of it
(``signoff run signoff/otkeep.toml`` in ``.ci/run`` on the change that added the
constraints, 2026-12-21). The unit test ``figures-3.2`` sets one recovery, th22r0_1's
``RESET_B`` against A falling at A's slowest and ``RESET_B``'s fastest slew at
tt, against a scan of its own deck: a run with A 3 ns after the recovery for
Z's delay, then 51 runs from half to one and a half times the recovery, in
steps of 2 %, each judged by Z at 1.1 times that delay and at the end; the
recovery must lie within 5 % below and 10 % above the first separation from
which on every run holds. ``figures-3.3`` checks that the swapped point of the
table differs by more than 1.3 times, so that swapped indices would fail
``figures-3.2``. Judged only by where Z ends, the same scan held from half the
recovery on: at a slow data edge the 10 % allowance of delay, not the end
state, sets the recovery.

th22_1 at one table point
-------------------------

The figures below are from ``lib/otkeep_tt.lib`` and ``lib/otkeep_ss.lib`` as
written by ``make views`` on 2026-12-20 at the sizes of the keeper study
(library manual, Cell descriptions, Keeper study), arc A to Z at the third
slew and load,
beside sky130_fd_sc_hd__and2_1 in the kit's Liberty at the same point. The
kit's tables were not made from the combined models with ngspice and lie 5 to
22 % from them, so the ratio is a rough one.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Point
     - th22_1 rise (ns)
     - th22_1 fall (ns)
     - and2_1 rise (ns)
     - and2_1 fall (ns)
   * - tt
     - 53.1 ps, 3.41 fF
     - 0.179
     - 0.200
     - 0.117
     - 0.139
   * - ss
     - 79.4 ps, 3.99 fF
     - 0.304
     - 0.494
     - 0.238
     - 0.307

th22_1 is slower than and2_1 by a factor of 1.3 to 1.6, where it was 1.8 to
2.0 with the first keeper (0.222 / 0.247 ns at tt and 0.373 / 0.613 ns at ss,
``make lib`` of 2026-12-20). Its state node is
driven through two series devices against the keeper, and the output
inverter sees that node's slow edge.

Overpower bench
---------------

``benches/overpower.sp`` is the bench of the specification's overpower rows.
Each case has its own instance with a 10 fF load and ideal 150 ps ramps from
rail to rail. The early input moves first and settles, and the delay is taken
from the 50 % point of the last input to the 50 % point of the output. For a
C-element there are six cases, set and reset with both inputs together, with A
last and with B last, and each prints one ``CELL_delay_ns``. A reset cell has
two cases more: its reset pin asserted while the stack that it cuts conducts
(A and B high for ``RESET_B``, low for ``SET_B``), and its release in the same
state, which moves the output back through the series device.

The tables of this section are from the first sizes, with the 0.42/2.0 um
keeper, before the keeper study; the study's figures at all eight corners
are in the library manual, Cell descriptions, Keeper study, and the worst
case of each bench at the chosen sizes under Margin benches below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - th22_1, netlist
     - tt, 1.80 V, 27 C (ns)
     - ss, 1.60 V, -40 C (ns)
   * - schematic (CDL)
     - 0.233 to 0.257
     - 0.387 to 0.493
   * - extracted
     - 0.282 to 0.300
     - 0.467 to 0.646

The schematic figures are from ``signoff sim`` with ``--schematic``, and the
extracted ones from ``signoff run signoff/otkeep.toml`` on 2026-12-19. The
worst case is reset with A falling last at ss. The schematic reset at ss is
0.49 ns against the 0.43 ns of the specification calibration, because the CDL
draws each 1.5 um reset pfet as two fingers of 0.75 um, and a separate run
gave 0.444 ns with one finger of 1.5 um and 0.489 ns with two.

The reset cells, extracted, from ``signoff run signoff/otkeep.toml`` on
2026-12-19, and th22r1_1 on 2026-12-20 with its SET_B inverter turned (library
manual, Row layout) (ns):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Case
     - th22r0_1 tt / ss
     - th22r1_1 tt / ss
     - th22_1 tt / ss
   * - set, slowest of three
     - 0.339 / 0.538
     - 0.322 / 0.511
     - 0.300 / 0.480
   * - reset, slowest of three
     - 0.254 / 0.468
     - 0.287 / 0.552
     - 0.291 / 0.646
   * - reset pin asserted
     - 0.256 / 0.454
     - 0.390 / 0.626
     -
   * - reset pin released
     - 0.329 / 0.529
     - 0.338 / 0.628
     -

th22r0_1's reset is faster than th22_1's, because its NULL-going pfets are
2.0 um against 1.5 um in the same two fingers. Its set is slower, through three
series nfets. th22r1_1's slowest cases pass through its ``SET_B`` inverter.
On the CDL schematic the slowest cases were 0.290 and 0.453 ns for th22r0_1 and
0.328 and 0.519 ns for th22r1_1 at tt and ss (``signoff sim`` with
``--schematic``), so the layout added 17 to 21 %.

th23_1 has eleven cases: set with each pair of inputs together and the third
held low, set with each input last, reset with A and B together and C low,
reset with all three together, and reset with each input last.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - th23_1, netlist
     - tt, 1.80 V, 27 C (ns)
     - ss, 1.60 V, -40 C (ns)
   * - schematic (CDL), set / reset, slowest
     - 0.287 / 0.247
     - 0.417 / 0.446
   * - extracted, set / reset, slowest
     - 0.354 / 0.305
     - 0.524 / 0.589

The sources are the same as for th22_1, on 2026-12-19, and the extracted
figures are from the run of 2026-12-20 with A's wire on the upper channel
track (library manual, Row layout). The slowest set is B
last after C (B and C together on the schematic) and the slowest reset at ss
is C falling last, at the top of the stack. The layout added 24 to 32 %.

Margin benches
--------------

The hysteresis, hold and glitch rows of the specification are judged by
``benches/hysteresis.sp``, ``benches/hold.sp`` and ``benches/glitch.sp``.
``benches/margins.tcl`` writes the three decks from the ``function`` and
``state`` entries of the cells in the Makefile's cell list, so the expected
outputs never come from the circuit under test. The decks are committed, and
the ``rebuilt`` check of the sign-off holds them to a fresh write by
``make cells``. A new cell joins the decks when it joins the cell list.

The reset inputs are found from the function entry alone: an input pin is a
reset input when one of its levels fixes every output whatever the other
inputs and the held values are. This gives ``RESET_B`` at 0 for th22r0_1 and
drlatr_1 and ``SET_B`` at 0 for th22r1_1. The device roles are not read, so
a planted fault in the devices leaves the decks unchanged.

Hysteresis
~~~~~~~~~~

One instance of each cell, with 10 fF on each output, walks a list of input
vectors. The walk starts at NULL with the reset inputs idle. It then runs one
DATA-NULL cycle for each set of data inputs that can be DATA together (a
legal vector) and for each pair of a rise order and a fall order. An order is
any sequence of groups of inputs, where the inputs of a group move together,
so two inputs move in three orders and three inputs in thirteen. A cell of
more than three data inputs walks each rise order once and each fall order
once instead, the first rise order with the last fall order of the same list
and so on: th24_1's four inputs move in 75 orders, and every pair of them
would make 5,625 cycles for the four inputs alone and the deck 76.7 us long
against 1.8 us (``benches/margins.tcl`` at the change that added th24_1). The
pairs of a rise order and a fall order that the walk leaves out are not run
anywhere. A cell with a reset input is then brought through single input edges
into each state that the function can reach with the reset inputs idle, and
each reset input is asserted and released there.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Data steps after NULL
     - Steps in all
   * - th22_1
     - 34
     - 35
   * - th23_1
     - 902
     - 903
   * - drlatr_1
     - 66
     - 141
   * - th24_1
     - 782
     - 783

Edges are 150 ps ramps from rail to rail, 2 ns apart, and every output is
sampled 1.9 ns after each edge. A sample is right when it lies within 10 % of
vdd of the value that Z = set + Z- * hold1 gives for the step, and
``CELL_errors`` is the number of samples less the number that are right, so a
sample that was not measured, or that reads as no number, counts as an error.
drlatr_1's ``ko`` is sampled against its own entry, the NOR of the two rails.

Hold
~~~~

A keeper node is held alone where the input vector, with the reset inputs
idle, makes the set term of its output 0 and the hold1 term 1. Each such
vector and each value that the output can hold there has its own instance,
brought to it by the shortest walk of single input edges from a vector that
fixes the outputs. th22_1 has four held states (A alone or B alone high, with
Z at 0 or 1), th23_1 six and drlatr_1 twelve. The keeper node is probed by its
name in ``state``, and its rail is the inverse of its output.

The hold starts 1 us after the last input edge, when the keeper has restored
the node from that edge, and lasts 1 ms. The figure of each instance is the
larger of the node's rise above its rail and its fall below it, in % of vdd.
The row sets 125 C at each corner. The deck integrates with Gear's method,
because the trapezoidal rule rang by about 50 uV from step to step on a node
that sits still for steps of 10 us. The excursion is measured on the node
less its rail: ngspice keeps a measured value to seven digits, so measured on
the node itself, a node held at 1.80 V read in steps of about 1 uV (6e-5 % of
vdd), which is as large as the whole droop of th22_1 with the keeper of the
keeper study.

Glitch
~~~~~~

Each held state of the hold deck receives 5 fC into its keeper node as a
double-exponential current with time constants of 5 ps and 50 ps, through a
zero-volt source whose integral is printed as ``CELL_N_charge``. The charge
pulls a node held high down and pushes a node held low up. The figure is the
output's largest excursion toward its other rail in the 5 ns after the pulse,
in % of vdd. The node's own excursion is printed beside it as
``CELL_N_node_pct``.

A transient that ends before its stop time makes ngspice measure a window that
lies past its data as 0 at 0 s, which would read as a pass. Each deck
therefore checks the last time point first and, if the run ended early, exits
with status 1 before it prints a figure.

Figures
~~~~~~~

The largest figure of each bench among the five cells at the sizes of the
keeper study, from ``signoff run signoff/otkeep_corners.toml`` under ``make
corners`` on 2026-12-20, which runs the CI corners as well (hold at 125 C at
both corners):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - tt, 1.80 V, 27 C
     - ss, 1.60 V, -40 C
     - Limit
   * - hysteresis (steps)
     - 0 in every cell
     - 0 in every cell
     - 0
   * - hold (% of vdd)
     - 0.00046 (drlatr_1)
     - 0.00062 (drlatr_1)
     - 10
   * - glitch (% of vdd)
     - 0.80 (th22r0_1)
     - 0.80 (th22r0_1)
     - 40
   * - overpower (ns)
     - 0.376 (drlatr_1)
     - 0.631 (th22r1_1)
     - 0.8

``make corners`` runs the same benches and the Liberty checks at the six
further corners of the corners limits. Its largest figures, from the same run
(hold at 125 C at every corner, so the cold and hot corners of one process
share their hold figure):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - ff -40 C
     - ff 125 C
     - sf -40 C
     - sf 125 C
     - fs -40 C
     - fs 125 C
   * - hysteresis
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - hold (%)
     - 0.0035
     - 0.0035
     - 0.0010
     - 0.0010
     - 0.0026
     - 0.0026
   * - glitch (%)
     - 0.71
     - 0.71
     - 0.79
     - 0.81
     - 0.77
     - 0.73
   * - overpower (ns)
     - 0.292
     - 0.332
     - 0.414
     - 0.396
     - 0.346
     - 0.437

ff runs at 1.95 V and sf and fs at 1.80 V. The largest hold figures are
th23_1 at ff and fs and drlatr_1 at sf, the largest glitch is th22r0_1 at
every corner, and the slowest overpower case is drlatr_1 at all further
corners but fs at 125 C, where it is th23_1. The Liberty of all eight corners
passed the sign-off's liberty, logic and arcs checks in the same run (1004 of
1004 arcs re-simulated within the check's tolerance). Before the keeper
study, with the first keeper of 0.42/2.0 um, ``make corners`` gave th22_1
the largest glitch at every corner and the slowest overpower case at ss
(0.646 ns). In the schematic runs of the specification calibration it took
20 fC to flip th22.

With th33_1 in the library, ``make corners`` was run again on the work tree
of the change that added it (2026-12-20). The characterisation took 13 min
48 s on six cores and ``signoff run signoff/otkeep_corners.toml`` 6 min 7 s,
with the cell list of that configuration extended by th33_1 between the two;
the run before that change had left th33_1 out of the liberty check. The
verdict was SIGNOFF OPEN, with the rows of the undrawn cells alone open and
1164 of 1164 arcs within the check's tolerance. th33_1's worst figures over
the eight corners are 0 hysteresis steps, a hold of 0.0030 % at ff, a glitch
of 0.809 % at sf and 125 C, the largest of the library there by 0.0001 %
over th22r0_1's, and an overpower case of 0.524 ns at ss. The other cells'
largest figures did not change.

With th22_2 added, ``make corners`` on its work tree (2026-12-20) took 4 min 52 s
on five cores, characterising th22_2 alone at the six further corners, and
ended SIGNOFF OPEN, with 1282 of 1282 arcs within the check's tolerance.
th22_2's worst figures over the eight corners are 0 hysteresis steps, a hold
of 0.0016 % at ff, a glitch of 0.71 % at ss and an overpower case of 0.564 ns
at ss at its 20 fF load.

With th24_1 added, ``make corners`` on the work tree of c637afe (2026-12-21)
took 41 min on three cores, with a second ``make`` of the fs corners on three
more beside it, characterising every cell at the six further corners, since
the retargeter's sources had changed; th24_1's sessions took 143 to 216 s in
ngspice at those corners. The run ended SIGNOFF FAIL: 1481 of 1482 arcs lay
within the check's tolerance, and the one outside is th24_1's D to Z fall at sf
and 125 C, 363.9 ps in the Liberty against 345.6 ps in the sign-off's run, 5.3
% where 5 % is allowed. The sign-off reaches that state by B falling 2.1 ns
before D, and the stack's inner node ``p2`` still holds 0.80 V then, because
the pfets between it and ``zn`` pass no level below their threshold; the
characteriser starts the run at the state's operating point. The arc stands on
``signoff/pending``. th24_1's worst figures over the eight corners are 0
hysteresis steps, a hold of 0.0047 % at ff, 1.95 V, and 125 C, a glitch of 0.49 % at ss
and an overpower case of 0.782 ns at ss.

The planted fault ``keeper_gate`` ties the gate of th22_1's keeper nfet to
VGND. With the first keeper, the faults check of ``signoff run
signoff/otkeep.toml`` read the hold row of th22_1 as 100.0 % of vdd at tt and
125 C, with four of its eight values past the limit: with A or B alone high
and Z at 1 nothing holds the node low, and it rose to VPWR within the hold.
At the sizes of the keeper study, the same patch on a copy of the tree, run
through the keeper study's configuration at all eight corners, read 100.2 %
at fs and 125 C, with 12 of its 32 values past the limit (2026-12-20).

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/margins.test`` runs the three decks, written for th22_1 alone, on a
behavioural C-element (``tests/cases/margins/th22_1.sp``) whose keeper, leak,
node capacitance and output can be set. It requires no error from the good
element, one error when the output is inverted for one sample, an error in
every sample when the output is stuck at half of vdd, and one error when one
sample's measure is removed. A 10 kohm keeper against an 89.01 kohm leak must
read 10.1 % of vdd, just past the limit, with the leak toward VGND (the node
falls below its high rail) and toward twice VPWR (the node rises above it), so
that each side of the larger-of-two is taken when it is the larger. A
6.6 fF node with a 1 Mohm keeper must give the glitch of the closed-form RC
response, 40.6 %, within 1 %. Runs cut short must exit with status 1 and print
no figure.

Two tests set the extracted th22_1 at tt against a second simulation and a
hand calculation:

- Hold, 125 C, A low and B high, Z at 0 (margins-8.1): the deck gave
  6.63e-5 % of vdd (1.19 uV) and an operating point of the same state with
  the node set high gave 6.59e-5 %, within the 5 % that the test allows. At
  that operating point the keeper pfet, 0.42/0.3 um since the keeper study,
  carries 72 pA, which the off devices MNA and MNK and the junctions on zn and
  sn draw from the node, and a lone keeper pfet with 10 mV across it shows
  16.4 kohm. Their product, 1.19 uV or 6.62e-5 %, is within the 10 % that
  the test allows. With the first keeper (0.42/2.0 um) the figures were
  0.000389 % against 0.000385 % and 0.000387 % (74 pA on 94 kohm).
- Glitch, 27 C, the same state (margins-8.2): the node fell by 26.2 % of
  vdd. Its capacitance, with sn joined through MNB, is 7.91 fF from the
  extracted wiring capacitance, the oxide and overlap of the output
  inverter's gates and of MNB's channel and the zero-bias junctions, with the
  figures of the kit's tt models, and 5 fC on 7.91 fF is 35.1 %. The test
  allows 25 % and fails by 0.4 %: with the first keeper the node fell by
  36.1 % against 35.9 %, and the keeper pfet of the study, about six times
  stronger, gives back part of the charge during the 50 ps pulse. The case
  stays as a listed miss on ``signoff/pending``.
- Glitch, the same state against a second run (margins-8.3): a deck written
  in the test, with the state reached from its operating point and the
  charge drawn by a behavioural source, gave 25.85 % against the bench's
  26.21 %, within the 5 % that the test allows, and 4.97 fC delivered.

The glitch estimate is not as close in every state. With the first keeper,
with A high and B low the node fell by 22.1 % against an estimate of about
32 % with sp joined through MPB, which the test does not cover.
