Design review
=============

This table lists the findings R1 to R13 of the design review of the
architecture (Design review of the architecture) with the failing case, its
severity, the fix adopted and the test or sign-off run that covers it. A
finding is rated high where it breaks DRC, LVS or the sign-off of the first
cell, or makes a cell fail in operation, medium where it blocks a test, a
build step or the CI time budget without harming a cell, and low where nothing
fails.

The tests named below are in ``tests/``. The sign-off run is
``signoff run signoff/otkeep.toml``. Rows marked "later step" name the step
that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - R1
     - With the generator's defaults in the 2.72 um row, gate contacts land on
       both rails, drain met1 overlaps the met1 rails and li1 comes within
       0.13 um of the rail li1, so DRC and LVS fail on the first cell.
     - high
     - Each template row carries its gencell parameters, with no device gate
       contacts or vias and li1 kept 0.17 um from the rail li1. The wiring
       step places gate contacts in the channel, staggered or offset, because
       contacts straight above two gates at the 0.44 um shared-diffusion pitch
       break li.3.
     - Sign-off run on th22_1, checks drc, abutment, lvs, pex, lef and
       original.
   * - R2
     - th22_1 needs three horizontal tracks (the keeper makes the state node
       and Z cross, and the node between the two reset devices must be
       joined), while the channel holds one li1 wire.
     - high
     - hd272 lists its tracks, the channel li1 track and four met1 tracks on
       the 0.34 um pitch, and the left-edge assigner counts li1 and met1
       together. Cell met1 is written to the LEF as OBS. A cell that needs more
       tracks than listed is refused.
     - ``tests/tracks.test``, where a cell that needs one track more than
       listed is refused with the cell, the template and the count in the
       error. The th22_1 sign-off run.
   * - R3
     - The generator widens an nfet finger under 0.42 um to 0.42 um without a
       warning, so a 0.74 um nfet in two fingers is drawn 0.84 um. Under the
       marker such a finger extracts as ``special_nfet_01v8``, whose models
       stop at L = 0.18 um.
     - high
     - Fingers of 0.42 um or more are preferred. A narrower nfet finger is
       drawn with ``wmin 0.36``, named ``sky130_fd_pr__special_nfet_01v8`` in
       the CDL, and refused when L is above 0.18 um. The w, l and nf of each
       generated device are read back and compared with the request.
     - ``tests/fold.test`` (0.74, 0.84 and 0.70 um) and ``tests/errors.test``
       (the read-back refuses an nfet that gencell widened). LVS of a cell
       with a narrow finger comes with the first cell that has one, because
       th22_1 has none, and stands on ``signoff/pending`` until then.
   * - R4
     - Magic exits with status 0 after a Tcl error, so make goes on with a
       missing or stale layout, and a fault copy whose re-emission fails keeps
       the good layout and reports the fault as not caught.
     - high
     - The script body runs inside ``catch`` and exits 1 on any error. Each
       cell and template gets its own Magic session, and old outputs are
       deleted before emission.
     - ``tests/errors.test``, where a garbled dict, a missing key and an
       unfoldable width each give a non-zero exit from the Magic run and no
       output file.
   * - R5
     - The invariant tests compared the two emissions only with each other. A
       fault in the shared folder, such as the dropped finger, changes both
       alike, and only LVS sees it.
     - medium
     - Each invariant takes the dict as its reference and compares each
       emission with it, then the two emissions with each other.
     - Closed. ``checks/invariants.tcl`` reads each emission against the
       dict and then the pair; ``tests/invariants.test`` runs it on every
       cell of the library and on the cases ``w_5nm``, ``keeper_l``,
       ``pin_renamed`` and ``finger_short``. The ``dropped_finger`` fault has
       two ``[[fault]]`` entries, one caught by ``lvs`` and one by the W
       invariant test; on the patched copy ``pair`` passed on all five
       cells, as this row foresaw.
   * - R6
     - The in-cell taps of relaxed333 join the wells to the rails, so the
       source extracts each pfet bulk on VPWR and the target on VPB, and the
       topology invariant fails on a good cell.
     - medium
     - Well pins are mapped onto supplies by the template's tap policy before
       the graphs are compared. A separate test holds each target bulk on VPB
       or VNB, both kept as pins.
     - Closed. ``otkeep::well_map`` maps the wells by each template's tap
       policy before the match, and the ``wells`` check holds every hd272
       bulk on VPB or VNB, both pins; ``tests/invariants.test`` runs both on
       every cell and on the cases ``bulk_vpwr`` and ``well_short``, which
       fail ``wells`` and ``topology``.
   * - R7
     - A NULL-going stack of three 1.5 um hvt pfets (th23_1, th33_1) takes
       1.14 ns at ss, 1.60 V, -40 C, and a stack of four (th24_1) does not
       switch, against the 0.8 ns limit.
     - high
     - Each series device of a set or NULL-going stack is sized at about
       0.75 um times the stack height. Each overpower row is run on the CDL
       schematic before the first layout of its cell. The binding corner is ss
       at 1.60 V and -40 C.
     - The overpower bench, run on the CDL schematic of th22_1 with
       ``signoff sim --schematic`` at tt and ss (at most 0.49 ns at ss), then
       on the extracted netlist in the sign-off run (at most 0.65 ns at ss).
       th22r0_1 and th22r1_1 were sized on their schematics first (at most
       0.45 and 0.52 ns at ss, library manual, Cell descriptions, Reset
       cells); th22r1_1's three-high stack took 3.0 um per pfet, 1.0 um
       rather than 0.75 um times the stack height, and the two cells then
       gave 0.54 and 0.63 ns extracted. th23_1's stack was sized on a
       schematic before its first layout and then on its CDL (at most 0.45 ns
       at ss with 3.0 um per pfet, library manual, Cell descriptions, th23_1),
       and gave 0.59 ns extracted. Each later cell is run on its schematic
       before its first layout.
   * - R8
     - One set and hold1 pair gives one output, while drlatr_1 has two rails
       and ``ko`` and the domino cells need precharge and input legality, so
       the Verilog, Liberty and hysteresis steps had no reference for them.
     - medium
     - ``function`` holds one entry per output over the inputs, the reset pin
       and named state nodes, with ``legal`` and ``precharge`` as extra keys.
       See also case 1 of the second review.
     - Built for drlatr_1: its three entries, ``legal`` on both rails, and
       the statetable, Liberty function and Verilog model of each output
       (``tests/char.test`` char-12.1 to 12.9, ``tests/verilog.test``
       verilog-8.1 to 8.3, and the logic rows of drlatr_1 in the sign-off
       run). ``precharge`` comes with the domino cells ddand2_1 and ddor2_1,
       and the hysteresis rows with their bench.
   * - R9
     - The block netlist used th33_1 and the later cells while CI routed it
       after the central cells, so Yosys stopped on a missing cell.
     - medium
     - The block netlist and the cell list grow together. The first block uses
       the central cells only, and each later cell joins it in the change that
       adds the cell.
     - Later step, with the routed block (the routed check of the sign-off run
       at each landing).
   * - R10
     - The fault patches change the retargeter or a dict. Without a build short
       of sign-off a fault copy keeps the good layout, and with ``make`` it
       runs a nested sign-off.
     - medium
     - ``make cells`` re-emits the layouts, CDL, LEF and Verilog and nothing
       else, and is the build of each fault.
     - Later step, with the planted faults (the faults check of the sign-off
       run, within the CI time).
   * - R11
     - With Liberty committed for eight corners, CI rebuilds all of them,
       which takes about 65 minutes on two cores.
     - medium
     - Liberty is committed for tt and ss only. ``make corners`` writes the
       other corners under ``build/corners/`` (see S2).
     - ``make lib`` writes the tt and ss Liberty, the sessions of each cell
       and corner side by side, and the CI stage times are given with each
       landing.
   * - R12
     - Verilog delays copied from a rebuilt Liberty move in the last digit and
       break the exact comparison of views. Datasheets need sign-off figures
       that no build step writes.
     - medium
     - The Verilog writer reads the committed tt Liberty. Datasheets are
       written from the sign-off's ``report.json`` by a target of their own
       and are not among the rebuilt views.
     - The rebuilt check of the sign-off run over ``lib/*.lib`` and
       ``verilog/*.v``, and ``tests/verilog.test``, which holds each specify
       delay of the committed model to the Liberty entry that it names.
   * - R13
     - Overpower was expected to miss at fs and -40 C. A schematic run of th22
       gives 0.22 ns at fs and 0.30 ns at sf (-40 C, 1.80 V) against 0.43 ns
       at ss and 1.60 V, so the finding does not hold.
     - low
     - None, because the case does not fail.
     - None needed. ``make corners`` runs sf and fs at -40 C and 125 C, and
       on 2026-12-20 the slowest overpower case of the five cells took
       0.455 ns at sf and 0.359 ns at fs, both at -40 C, against 0.646 ns at
       ss. See also case 2 of the second review.

Second review
-------------

The two cases of the second review (Cases from a second review of the plan)
were found on reading the plan. Both parts are now built, case 1 with drlatr_1
and case 2 with ``make corners``, and each status gives the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Rule adopted
     - Status
   * - 1
     - drlatr_1's ``ko`` was the NOR of the keeper nodes. With pfet NULL-going
       stacks those nodes are the inverted rails and are high at NULL, so ko is
       0 at NULL and at DATA and the pipeline never starts. The Verilog, the
       Liberty and the hysteresis bench read the same entry and would agree
       with the faulty circuit.
     - high
     - ``state`` names the physical node that the keeper holds, which for a
       pfet NULL-going stack is high at NULL, the inverse of the rail. ``ko``
       is the NOR of the two rail outputs, not of the state nodes. The
       hysteresis bench adds an absolute check that ko is 1 at NULL and 0 at
       DATA.
     - Closed for the entry and the circuit: drlatr_1's ``ko`` is the NOR of
       ``t_q`` and ``f_q``, and the ``logic`` check of ``signoff run
       signoff/otkeep.toml`` on 2026-12-20 drove the extracted cell through
       108 steps of legal vectors at tt and at ss and found ``ko`` as the
       Liberty and Verilog function say, 1 at NULL and 0 at DATA. The
       hysteresis bench samples ``ko`` against its own entry in each of its
       141 steps, and found no error at tt or at ss in ``signoff run
       signoff/otkeep.toml`` on 2026-12-20.
   * - 2
     - CI runs tt and ss only, and the ff, sf and fs corners run only under
       ``make corners``, which no release step called. A change that breaks
       hold, glitch or overpower at one of them leaves CI green and the
       pending list empty, so a release could be cut outside the required
       margins.
     - high
     - A release also needs a passing ``make corners`` run on the release
       commit, as stated in the release section of the README.
     - Closed. ``make corners`` characterises the six further corners and
       runs ``signoff run signoff/otkeep_corners.toml``, which judges the
       hysteresis, hold, glitch and overpower rows and the Liberty at all
       eight corners. Its run on 2026-12-20 met every row of the five built
       cells at every corner (Timing views, Margin benches).

Found while building
--------------------

These cases came up while the timing views and the margin benches were built.
Each changed a part of the plan and is kept here with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - B1
     - A Verilog primitive fed straight from the pins takes the pins that
       change in one time step one after the other. In Icarus a C-element
       that moves from 10 to 01 passes through 11 and sets, and 57 of the
       1280 steps of the four-step walks of th22_1 went wrong. Continuous
       assignments of set and hold1 without a delay glitch the same way when
       a reset pin moves with the data.
     - medium
     - The primitive of each output reads set and hold1 from continuous
       assignments with an inertial delay of 1 ps.
     - ``tests/verilog.test``: every four-step walk of th22_1 from NULL, and
       every three-step walk of a two-output cell with a reset pin.
   * - B2
     - With every leakage and capacitance instance kept apart, the idle
       instances are simulated in each of the 49 table runs, and a corner of
       th22_1 took 113 s against 25 s without them.
     - low
     - Each cell has a pool of instances that ``alter`` gives new input waves
       for each analysis, as large as the larger of the arc and leakage sets.
     - ``tests/char.test`` on the log reader and the Liberty writer, and the
       liberty and arcs checks of the sign-off run.
   * - B3
     - th22r1_1's SET_B gate sits between a rail region and the crossing of
       ``st``. A pad centred over that gate is closer than the li1 spacing to
       the crossing, and pushing the gate right moves the crossing with it,
       so the pad placer gave up after 200 pushes.
     - medium
     - Where its column has no room, a pad may sit left of its gate on a
       poly bar through the channel, as near the gate as the poly and pads on
       the left allow; later pads keep clear of the bar. th22_1's plan is
       unchanged by it.
     - ``tests/plan.test`` (plan-5.1 to 5.5), and drc and lvs of th22r1_1 in
       the sign-off run.
   * - B4
     - The sweep placed a finger as soon as its row was behind, so in
       th22r1_1, whose p row has twelve fingers against the n row's six, the
       n row ran ahead and ``st`` had n and p diffusions with no column where
       they met.
     - medium
     - A finger whose gate net and length come later in the other row waits
       for that finger, and the two share a column; where both rows wait, the
       nearer goes first as before. th22_1's plan is unchanged by it.
     - ``tests/plan.test`` (plan-4.1 to 4.4), and drc and lvs of th22r1_1 in
       the sign-off run.
   * - B5
     - With three inputs each reset cell has ten states and eight arcs, and
       a pool of ten instances against th22_1's six. ``make lib`` for the three
       cells took 205 s on two cores in a clean clone, against 26 s for
       th22_1 alone.
     - low
     - None yet. The time stands in the CI stage times of each landing, and
       the characterisation time is watched as cells are added.
     - CI stage times in the closing note of each landing.
   * - B6
     - A keeper pfet shorter than its keeper nfet did not share the nfet's
       column, because the sweep paired only gates of equal length, and the
       long nfet's poly left the p row above it unusable anyway. Without a
       long p gate the keeper's pad also had no way to the p tracks, and in
       th23_1 the nets Z and ``zn`` then needed the same channel track.
     - medium
     - Gates of one net share a column whatever their lengths, right edges
       aligned, so that the short gate's left diffusion is the one stretched.
       A long n gate lets the pad's li1 climb down over it to the n-row track,
       as a long p gate lets it climb to the p tracks; where both rows have
       one, the p climb is used. The plans of th22_1 and the reset cells are
       unchanged by it.
     - ``tests/plan.test`` (plan-4.5, 5.6 to 5.8 and 3.7), and drc and lvs
       of th23_1 in the sign-off run.
   * - B7
     - th23_1's five-nfet mirror majority leaves two nets, ``zn`` and the
       node under the shared input pair, each in two n regions with
       overlapping spans, while hd272 lists one n-row track and a net has one
       crossing. No order of the columns placed it (2,880 tried over four
       variants of the network and every order of the pfet stack).
     - low
     - th23_1 uses three branches of two nfets, whose one diffusion run has
       ``zn`` as the only n net in two places.
     - drc and lvs of th23_1 in the sign-off run.
   * - B8
     - With th23_1's eleven leakage states and a pool of eleven instances,
       ``make lib`` took 561 s on two cores in a clean clone, against 205 s
       for the three cells before it; the ss corner took the longest.
     - medium
     - With drlatr_1 (four inputs, three outputs, 24 devices) a table run of
       its 48 delay instances took 20 s of analysis, two thirds of its time
       points in the walk to the side states, and the session was on course
       for about 40 minutes a corner. The table runs now start from the
       operating point with the held outputs as nodesets, in a session of
       their own, and side states that differ only in what an arc does not
       read are timed once (36 instances). See Timing views,
       Characterisation.
     - ``tests/char.test`` char-9.2 to 9.7 and 12.7 to 12.8; the time is a
       measurement in Timing views, Time and accuracy of the characteriser.
   * - B9
     - Cell met1 ran over the li1 pads of input pins: in th23_1 the met1 wire
       that joins the two pads of A crossed the pads of B and C, and in
       th22r1_1 the wire of ``st`` crossed the pad of SET_B. An mcon with its
       met1 no longer fits on such a pad, so OpenROAD found no access point
       for th23_1 B and C and th22r1_1 SET_B and stopped with DRT-0073 before
       global routing.
     - high
     - In a template whose pins are on li1 the track step blocks each met1
       track over the landing of every input pad (the pad, an mcon in either
       orientation and the met1 space around it) for every other net. A pad
       wire that the channel track cannot carry climbs in met1 stubs to an
       upper channel track at y 1.53 um, clear of the landings, which carries
       A of th23_1. The pad placer keeps an input pad 0.43 um from the via of
       another net's crossing, does not run its bar under such a crossing, and
       may put a pad on a bar right of its gate. Where nothing fits the cell is
       refused with the cell, the pin and the net in the error. th22r1_1 turns
       its SET_B inverter with ``st`` to the left (the cell key ``left``) and
       takes 19 sites instead of 18.
     - ``tests/tracks.test`` (tracks-3.1 to 5.2: a wire 5 nm inside the met1
       space of a landing, landings on either side, a wire refused with the pin
       and the net, stubs, and th23_1 planned without the landings, which must
       show A over B and C), ``tests/plan.test`` (plan-2.2, 5.3, 5.9 to 5.11),
       and the pin access check ``make access`` with ``tests/access.test``.

   * - B10
     - drlatr_1 did not fit the row. With the NOR between the output
       inverters, ``ki`` and ``RESET_B`` cross the cell, and each state node's
       wire to its inverter's gate crosses the keeper's pad, so eight tracks
       were needed where six are listed. With the stacks side by side,
       ``ko`` and the NOR's inner pfet node cross both rails, where each rail
       already takes both p-row tracks. In the true rail, turned so that its
       stack ends on ``t_zn``, the lone n finger of ``ki`` paired with the
       first of its two p fingers, so ``t_zn`` had no n and p regions above
       each other. Two vias of ``t_zn`` at one crossing on the neighbouring
       p-row tracks broke the mcon spacing in Magic's and KLayout's DRC.
     - medium
     - Each output inverter stands alone beside its state node's crossing,
       and the NOR stands between the keepers. A lone finger whose diffusion
       ends on a signal net before a break waits for the other row's finger
       that ends on that net. Neighbouring gate columns of one net take one
       poly group and one pad. A net's parts that one track reaches share one
       spoke from its crossing, and two vias of one net closer than the mcon
       spacing are refused. A li1 wire claims its track from contact to
       contact. The plans of the four earlier cells are unchanged.
     - ``tests/plan.test`` plan-7.1 to 10.1, ``tests/tracks.test`` tracks-6.1
       and 6.2, and drc, abutment, lvs and lef of drlatr_1 in the sign-off run.
   * - B11
     - Where two side states of an arc come within about 1 ps of each other at
       a table point, the table takes the slew of the slower one, and the
       slews of the two can differ: th22r0_1's ``RESET_B`` clear
       ``fall_transition`` at tt moved from 0.135 to 0.168 ns at one entry
       when the table runs started from the operating point, against 0.117 and
       0.216 ns in the columns beside it, while the delay there moved by 1.5
       ps.
     - low
     - None yet. The delay and slew of one table point come from one side
       state. The ``arcs`` check of the sign-off passed 250 of 250 items on
       these tables (2026-12-20).
     - Named in the closing note of the landing that found it.
   * - B12
     - ngspice measures a ``max`` or ``min`` window that lies past the end of
       the data as 0 at 0 s and carries on. A hold run cut short printed 0 %
       for the nodes held low, which reads as a pass.
     - high
     - Each margin deck compares its last time point with its stop time
       before it prints a figure, and exits with status 1 if the run ended
       early.
     - ``tests/margins.test`` margins-5.5, 6.4 and 7.3: each deck cut short
       exits with status 1 and prints no figure.
   * - B13
     - The first hold window began 2 to 6 ns after the last input edge, and
       its figure was mostly the keeper restoring the node from that edge (up
       to 0.42 % of vdd, th22r1_1 at ss) rather than leakage (under
       0.001 %). With the trapezoidal rule the node also rang by about 50 uV
       from one 10 us step to the next.
     - low
     - The hold starts 1 us after the last edge, and the hold deck
       integrates with Gear's method.
     - ``tests/margins.test`` margins-8.1: the hold figure of th22_1 against
       its operating point and against the keeper's current times its
       resistance.
   * - B14
     - The first deck writer took the reset inputs from the gates of the
       ``reset_input`` devices. The planted fault ``th22r0_reset_swap``
       moves those gates to A, so the writer refused the faulted cell, its
       ``make cells`` failed and the faults check counted no catch.
     - medium
     - Reset inputs are read from the function entry alone: a pin at one
       level of which every output is known.
     - ``tests/margins.test`` margins-1.3 and 1.4, and the faults check of
       ``signoff run signoff/otkeep.toml``.
   * - B15
     - Re-simulated at 3.4 fF, three recoveries came out 5.6 to 5.7 % above
       the Liberty, whose load the manual did not give.
     - low
     - Timing views, Constraints of the reset pins, gives the 0.5 fF load.
     - No test.

Second round of the architecture review
---------------------------------------

The second round (Design review of the architecture, second round) covers the
pin access rule, one characterisation session per cell and corner, and the
datasheets. Rows S3 and S4 are built with the pin access check, and S1 and
S2 with the characterisation session of each cell and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - S1
     - ``make lib`` already runs tt and ss side by side on both cores, and
       splitting the sessions by cell runs the same transients with fewer
       instances each, so splitting alone does not cut the time on two cores.
     - medium
     - One session per cell and corner, run by ``make -j`` with the count of
       cores, each cheaper than before: the models are included from the
       library's section instead of through ``.lib`` (8 s less per session),
       the table runs leave the step to ngspice's truncation error control
       with tighter tolerances instead of forcing it over the whole window,
       and the runs keep only the vectors that they measure. The walk to the
       side state is unchanged: input edges 0.25 ns apart instead of 2 ns
       moved delays by up to 1.7 % (th22r1_1 at ss). See Timing views, Time
       and accuracy of the characteriser.
     - ``tests/char.test`` char-9.1 and char-9.5 to 9.7 (includes, forced
       and free steps, kept vectors, tolerances) and char-11.1 to 11.5
       (sections of the model library). The time is a measurement in Timing views, Time and
       accuracy of the characteriser, not a test.
   * - S2
     - With six more corners in ``build/lib/`` the ``rebuilt`` entry for Liberty
       pairs two committed files with eight built ones, and cells merged in the
       order in which their sessions end give a different file on each run.
     - medium
     - ``char/merge.tcl`` joins the cells in the order of the Makefile's cell
       list. The Makefile's rules of a corner take the folder of its Liberty,
       ``build/lib`` for tt and ss, and ``build/corners`` for the six corners
       of ``make corners``.
     - ``tests/char.test`` char-10.1 to 10.10: the committed Liberty cut
       into cells merges back into the same bytes, the order given is the
       order written, and mismatched headers, a part with no header, two
       cells in a part, a cell twice, a garbled cell line, a part cut short
       and a missing part are refused. After ``make corners`` on 2026-12-20
       the ``rebuilt`` check of ``signoff run signoff/otkeep.toml`` passed 20
       of 20 items with the six further corners in ``build/corners``.
   * - S3
     - The pin access check was placed in the wiring step, where it has no LEF
       and no sky130hd site, would refuse the relaxed333 source emission and
       would run in every fault build.
     - medium
     - The check is its own target, ``make access``, after the LEF is written,
       on the hd272 cells only, outside ``make cells`` and inside ``make
       test``. The met1 keep-out of the track step applies only where the
       template's pins are on li1.
     - ``tests/access.test``: a missing ``openroad``, a missing LEF, a garbled
       report, a crash and an empty log each fail. ``tests/tracks.test``
       tracks-3.2 and ``tests/plan.test`` plan-5.11 (no landing for pins on
       met1).
   * - S4
     - Two access points on one small pad are not two landings, because one
       met1 shape blocks both, as it did for th23_1 B and C, and a cell alone
       in FS gains nothing over N.
     - medium
     - The count stays at two, with each cell placed between two kit cells
       (inv_1 on the left, nand2_1 on the right) in N and in FS. The keep-out
       of the track step is what keeps cell met1 off each pad. Two different
       met1 tracks are not required, because the kit's and2_1 has pin B on
       one met1 track.
     - ``tests/access.test``: the th23_1 LEF written before the keep-out (B
       and C with no access point), a pad with one access point, which must
       fail, and one with two, which must pass. ``make access`` on the four
       cells.


Third round of the architecture review
--------------------------------------

The third round (Design review of the architecture, third round) covers the
Liberty form that the flow's synthesis reads and the routed block. All six
rows are built with the block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - T1
     - The flow's synthesis reads each Liberty a second time with
       ``read_liberty -unit_delay -wb -ignore_miss_func -ignore_buses`` and
       stops with ``Can't resolve wire name IQ in th22_1`` on a ``function``
       that names a statetable node.
     - high
     - A stored output names its node in ``state_function`` and
       ``internal_node``, and ``ko`` gives ``!(IQ_t_q | IQ_f_q)`` in
       ``state_function``. An output that reads input pins alone keeps
       ``function``.
     - ``tests/char.test`` char-12.9 to 12.12. ``make block``, whose
       synthesis reads the committed tt Liberty in both of the flow's reads,
       and the sign-off's liberty, logic and arcs checks on the same files.
   * - T2
     - An instance whose output drives nothing is removed by Yosys
       (``opt_clean``) and again by the floorplan step, so ``routed`` finds
       a listed cell with no instance.
     - medium
     - Every instance of ``block/ncl_pipe.v`` drives a port or another
       instance. The timing step compares the instance count of each master
       in the routed database with the netlist and fails on a difference.
     - ``tests/block.test`` block-5.1 to 5.3 and block-7.5 (an instance
       left out of the netlist is found), and the sign-off's ``routed``
       check (``uses/CELL``).
   * - T3
     - With ``set_disable_timing -from ki`` on every register OpenSTA still
       breaks loops at edges of its own choice, because it levelises before
       it reads constraints, and a path through such an edge vanishes or
       reads 0 ns in an SDF.
     - high
     - The SDC keeps the breaks with their reasons for the flow. The timing
       step opens the routed database, takes each pin that the SDC disables
       off its net, reads the SDC and the parasitics, and fails on any
       ``loop`` in ``report_disabled_edges``. It enables the arcs of the cut
       pins again before it writes the SDF, because the SDF gives an arc
       that a constraint disables as 0 ns.
     - ``tests/block.test`` block-2.1 to 2.6 (``constraint, loop`` is a
       loop), block-7.1 and block-7.2 (a break left out of the SDC makes the
       session fail).
   * - T4
     - The handshake period and the forward latency are different figures,
       and the worst unconstrained path of the block is a reset path.
     - medium
     - The testbench gives the latency of the first DATA word after reset,
       compared with OpenSTA's path from the data input ports to the output
       ports of that word, and the DATA-to-DATA period, compared with the
       sum of both phases of the slowest stage ring, timed from the
       register's ``ki`` to the completion's output.
     - ``tests/block.test`` block-8.3 and block-8.4, within 5 %, and
       block-8.5 for the bound.
   * - T5
     - A 29 um core gives 62 sites by 10 rows, and PDN-0185 stops the power
       grid on met4 and met5.
     - medium
     - The core is 64 sites by 11 rows (29.44 um by 29.92 um).
     - ``make block`` in CI, and ``tests/block.test`` block-7.6 (core and
       placed area against the row count and the cells' LEF sizes).
   * - T6
     - Icarus ignores ``specify`` without ``-gspecify``, and the period then
       reads a few ps.
     - medium
     - The testbench runs with ``-gspecify`` and ``-ginterconnect`` and the
       SDF of the timing step, and a test requires its period to exceed the
       least time that the models' own delays allow round one stage ring.
     - ``tests/block.test`` block-8.1 (the run without the SDF falls below
       that floor) and block-8.2.

Fourth round of the architecture review
---------------------------------------

The fourth round (Design review of the architecture, fourth round) covers the
five further cells and their places in the block. F1 to F3 and F6 are built
with the domino cells; F4 is built with the characteriser of one instance to
a circuit, and F5 was built with th24_1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - F4
     - Characterisation cost grows with delay instances times devices, and the
       further cells would take CI toward its 60 minutes.
     - high
     - Each instance runs alone in a circuit of the cell, shared by the
       instances that hold the same outputs, instead of side by side in one
       circuit: a circuit of drlatr_1's 36 delay instances took 30 s to
       expand and each device evaluation three times as long. Alone, an
       instance takes fewer steps, so the table runs take ``reltol`` 3e-6
       instead of 1e-5. ``make lib`` took 494 s against 1121 s on two cores.
       Of 31 internal-energy entries that moved by more than 1 %, 24 lie
       nearer a finer run and 7 do not; these stand on ``signoff/pending``.
       See Timing views, Characterisation cost.
     - ``tests/char.test`` char-9.1 to 9.11 (circuits, their sharing and
       loading, steps, tolerances, waves). The time is a measurement in
       Timing views, Characterisation cost, not a test.
   * - F5
     - th24_1 with 4.0 um pfets and the 0.42/1.4 um keeper nfet sits at the
       overpower limit.
     - high
     - 4.0 um pfets in five fingers with the 0.42/2.0 um keeper nfet and a
       wider output pfet (library manual, Cell descriptions, th24_1).
     - The overpower row of th24_1 at ss in ``signoff run`` (0.782 ns
       extracted against 0.8 ns at 61e71cf) and the CDL schematic run of the
       same row (0.568 ns).

th33_1 in the completion tree
-----------------------------

th33_1 takes the place of ``c1``, the first register's completion, and joins
three acknowledges: ``ko`` of both bits of the first register and ``k2``, the
second stage's acknowledge, which is also the first register's ``ki``. The
block's ``ko`` therefore asks the sender for DATA only when the first two
stages are NULL, and tells it to send NULL only once the second register has
taken the word. ``c2`` and ``c3`` drive the ``ki`` pins of the registers and
stay as they are, since th22_2 takes ``c2``'s place later and ``c3`` is the
block's only th22r1_1. A C-element of more acknowledges only delays the
transitions of ``ko``: each rise still needs the first register at NULL and
each fall the first register at DATA, so no word can be taken early or twice.

Before the netlist changed, a helper who had no part in the choice read the
plan, the library manual's Routed block and the new netlist, and tried to
break the handshake in Icarus on the cells' Verilog models, with their own
delays and with ``-gspecify``, on the new and the old netlist. Its own
testbench checked at each edge of ``ko`` that the first register and the
sender were all NULL or both held the word being sent, and that each
register took each word once with the right value; two faulty netlists (``c1``
reading ``r1_ko0`` twice, and ``c1`` as an OR) each gave errors there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - K1
     - None found. Reset release with the sender at NULL and ``ki`` high, or
       low for 0, 1 and 20 ns after it; a reset from an unknown state; a
       reset while the block is full; one bit 5 ns late in all four orders of
       rise and fall; a receiver 15 and 20 ns slow; a sender with no delay;
       80 runs of 300 random words with random delays on both bits and both
       ends; 1 ns delays on single wires of ``k2`` and ``r1_ko1``; two
       blocks in series. Every word came out right on both netlists.
     - low
     - None needed.
     - The handshake testbench of ``make block`` in both runs, eight words
       with bit 1 raised 50 ps before bit 0 in the second pass.
   * - K2
     - The testbench's period now runs round the sender's ring, through the
       first register, the logic, the second register, ``c2`` and ``c1``, and
       no ring of the timing step held that path: with an estimated SDF the
       period was 3.47 ns against 2.93 ns for the slowest register ring, so
       block-8.4 would fail.
     - medium
     - The timing step times the sender's ring as well, from the data inputs
       rising to ``ko`` falling and the other way, and takes it among the
       rings when it finds the slowest.
     - ``tests/block.test`` block-7.1 (the sender's ring ``ko`` is timed and
       is the slowest) and block-8.4 (the testbench's largest period within
       5 % of it).
   * - K3
     - Tests and the manual still named ``c1`` a th22_1: the instance counts
       of block-5.1 and block-7.6, and block-7.5, whose cut of ``th22_1 c1``
       would match nothing and leave the netlist whole.
     - medium
     - The counts name one th33_1 and two th22_1, and block-7.5 cuts
       ``th33_1 c1`` and fails with a message where the netlist has no such
       line. The library manual's Routed block describes the new ``c1``.
     - ``tests/block.test`` block-5.1, block-7.5 and block-7.6.
   * - K4
     - The sender must hold DATA until the second register has taken the
       word. With a receiver that never lowers ``ki`` the old block
       acknowledged two words and the new one one, and two blocks in series
       ran at 3.06 to 3.11 ns against 2.26 to 2.33 ns.
     - low
     - None needed. The cost is stated in the library manual, Routed block.
     - The periods of the testbench with the SDF in the library manual.
   * - K5
     - From an unknown state, ``ko`` is defined 1.0 to 1.2 ns after
       ``RESET_B`` falls, against 0.6 ns before, since it waits for ``r2``,
       ``c2`` and then ``c1``. Resets of 0.5 and 0.2 ns fail on both
       netlists alike.
     - low
     - None needed; the sender waits for ``ko`` after reset.
     - The 5 ns reset of the testbench.

A stuck ``c2`` now also holds ``ko``, so the sender sends nothing and the
testbench prints no latency; block-8.7 requires that failure.
