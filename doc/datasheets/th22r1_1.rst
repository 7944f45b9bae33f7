.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th22r1_1
========

Two-input C-element with an active-low set to 1, set beside sky130_fd_sc_hd__a21bo_1, with which it shares set A & B | !SET_B.

.. image:: th22r1_1.png
   :alt: layout of th22r1_1

Function
--------

Each output follows Z = set + Z- · hold1, where Z- is the value that it holds.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Output
     - set
     - hold1
   * - Z
     - ``A & B | !SET_B``
     - ``A | B | !SET_B``

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 27 27

   * - Pin
     - Direction
     - Use
     - tt rise / fall (fF)
     - ss rise / fall (fF)
   * - A
     - input
     - signal
     - 4.34 / 4.34
     - 3.92 / 3.91
   * - B
     - input
     - signal
     - 3.93 / 4.01
     - 3.56 / 3.63
   * - SET_B
     - input
     - signal
     - 2.42 / 2.41
     - 2.23 / 2.23
   * - Z
     - output
     - signal
     -
     -
   * - VPWR
     - inout
     - power
     -
     -
   * - VGND
     - inout
     - ground
     -
     -
   * - VPB
     - inout
     - nwell
     -
     -
   * - VNB
     - inout
     - pwell
     -
     -

Size
----

th22r1_1 is 18 sites of 0.46 um, 8.28 um by 2.72 um, and 22.52 um2, 2.25 times a21bo_1 (8 sites, 10.01 um2).

Beside a21bo_1
--------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B of th22r1_1 and A1, A2 of a21bo_1 at that point, and the ratio is th22r1_1 over a21bo_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th22r1_1
     - tt, a21bo_1
     - tt, ratio
     - ss, th22r1_1
     - ss, a21bo_1
     - ss, ratio
   * - Area (um2)
     - 22.52
     - 10.01
     - 2.25
     - 22.52
     - 10.01
     - 2.25
   * - Input capacitance, largest (fF)
     - 4.34
     - 2.25
     - 1.92
     - 3.92
     - 2.08
     - 1.88
   * - Z rise delay, first point (ns)
     - 0.168
     - 0.0863
     - 1.95
     - 0.261
     - 0.126
     - 2.07
   * - Z rise delay, middle point (ns)
     - 0.280
     - 0.188
     - 1.49
     - 0.515
     - 0.368
     - 1.40
   * - Z rise delay, last point (ns)
     - 1.78
     - 1.41
     - 1.26
     - 5.47
     - 4.57
     - 1.20
   * - Z fall delay, first point (ns)
     - 0.202
     - 0.159
     - 1.26
     - 0.470
     - 0.311
     - 1.51
   * - Z fall delay, middle point (ns)
     - 0.288
     - 0.253
     - 1.14
     - 0.647
     - 0.509
     - 1.27
   * - Z fall delay, last point (ns)
     - 1.29
     - 1.15
     - 1.12
     - 4.72
     - 3.82
     - 1.23
   * - Z rise slew, first point (ns)
     - 0.114
     - 0.0262
     - 4.35
     - 0.191
     - 0.0425
     - 4.48
   * - Z rise slew, middle point (ns)
     - 0.201
     - 0.111
     - 1.82
     - 0.396
     - 0.245
     - 1.62
   * - Z rise slew, last point (ns)
     - 1.78
     - 1.68
     - 1.06
     - 5.03
     - 4.87
     - 1.03
   * - Z fall slew, first point (ns)
     - 0.0633
     - 0.0255
     - 2.49
     - 0.0935
     - 0.0376
     - 2.49
   * - Z fall slew, middle point (ns)
     - 0.100
     - 0.0633
     - 1.59
     - 0.152
     - 0.0969
     - 1.57
   * - Z fall slew, last point (ns)
     - 0.745
     - 0.685
     - 1.09
     - 1.45
     - 1.35
     - 1.07
   * - Z rise energy, middle point (fJ)
     - 48.7
     - 23.3
     - 2.09
     - 39.3
     - 21.0
     - 1.87
   * - Z fall energy, middle point (fJ)
     - 35.6
     - 6.87
     - 5.18
     - 28.9
     - 1.23
     - 23.6
   * - Leakage, mean of the states (pW)
     - 8.02
     - 4.76
     - 1.68
     - 1.29
     - 0.844
     - 1.53

Energy of a cycle
-----------------

One cycle raises the inputs A, B one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th22r1_1 holds its input edges that move no output; the two output edges of a21bo_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th22r1_1, cycle (fJ)
     - a21bo_1, two edges (fJ)
     - Ratio
     - a21bo_1, cycle (fJ)
     - Ratio
   * - tt
     - 78.9
     - 30.2
     - 2.62
     - 27.7
     - 2.85
   * - ss
     - 64.8
     - 22.3
     - 2.91
     - 20.5
     - 3.17

Margins
-------

The worst value of each specification row over the corners of the sign-off, on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 22 16

   * - Row
     - Worst
     - At
     - Limit
     - Status
   * - hysteresis
     - 0 steps
     - tt
     - at most 0
     - pass
   * - hold
     - 0.000188 % of vdd
     - tt temp=125
     - at most 10
     - pass
   * - overpower
     - 0.631 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.734 % of vdd
     - ss
     - at most 40
     - pass

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 28 40 14 18

   * - Figures
     - Command
     - Commit
     - Date
   * - th22r1_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - a21bo_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__a21bo_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th22r1_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th22r1_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - a21bo_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__a21bo_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th22r1_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th22r1_1.gds)
     - 2f4c9f7
     - 2026-12-21
