.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th24_1
======

Two-of-four threshold gate with a cross-coupled keeper, set beside sky130_fd_sc_hd__o22a_1, with which it shares set (A | B) & (C | D).

.. image:: th24_1.png
   :alt: layout of th24_1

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
     - ``A & B | A & C | A & D | B & C | B & D | C & D``
     - ``A | B | C | D``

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
     - 6.12 / 6.23
     - 5.55 / 5.64
   * - B
     - input
     - signal
     - 6.45 / 6.52
     - 5.84 / 5.89
   * - C
     - input
     - signal
     - 6.53 / 6.51
     - 5.91 / 5.89
   * - D
     - input
     - signal
     - 6.49 / 6.52
     - 5.88 / 5.90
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

th24_1 is 28 sites of 0.46 um, 12.88 um by 2.72 um, and 35.03 um2, 4.00 times o22a_1 (7 sites, 8.76 um2).

Beside o22a_1
-------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B, C, D of th24_1 and A1, A2, B1, B2 of o22a_1 at that point, and the ratio is th24_1 over o22a_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th24_1
     - tt, o22a_1
     - tt, ratio
     - ss, th24_1
     - ss, o22a_1
     - ss, ratio
   * - Area (um2)
     - 35.03
     - 8.76
     - 4.00
     - 35.03
     - 8.76
     - 4.00
   * - Input capacitance, largest (fF)
     - 6.52
     - 2.34
     - 2.79
     - 5.90
     - 2.16
     - 2.73
   * - Z rise delay, first point (ns)
     - 0.275
     - 0.0995
     - 2.76
     - 0.352
     - 0.142
     - 2.49
   * - Z rise delay, middle point (ns)
     - 0.357
     - 0.204
     - 1.75
     - 0.530
     - 0.388
     - 1.37
   * - Z rise delay, last point (ns)
     - 1.38
     - 1.46
     - 0.945
     - 3.93
     - 4.68
     - 0.841
   * - Z fall delay, first point (ns)
     - 0.317
     - 0.184
     - 1.72
     - 0.717
     - 0.364
     - 1.97
   * - Z fall delay, middle point (ns)
     - 0.410
     - 0.278
     - 1.47
     - 0.913
     - 0.562
     - 1.62
   * - Z fall delay, last point (ns)
     - 1.37
     - 1.24
     - 1.10
     - 4.75
     - 3.93
     - 1.21
   * - Z rise slew, first point (ns)
     - 0.0945
     - 0.0268
     - 3.52
     - 0.138
     - 0.0433
     - 3.19
   * - Z rise slew, middle point (ns)
     - 0.134
     - 0.111
     - 1.20
     - 0.236
     - 0.246
     - 0.960
   * - Z rise slew, last point (ns)
     - 0.913
     - 1.68
     - 0.544
     - 2.55
     - 4.87
     - 0.524
   * - Z fall slew, first point (ns)
     - 0.0802
     - 0.0284
     - 2.83
     - 0.119
     - 0.0407
     - 2.92
   * - Z fall slew, middle point (ns)
     - 0.119
     - 0.0740
     - 1.61
     - 0.182
     - 0.113
     - 1.61
   * - Z fall slew, last point (ns)
     - 0.759
     - 0.690
     - 1.10
     - 1.47
     - 1.36
     - 1.08
   * - Z rise energy, middle point (fJ)
     - 71.7
     - 24.9
     - 2.88
     - 53.0
     - 22.3
     - 2.38
   * - Z fall energy, middle point (fJ)
     - 70.2
     - 10.2
     - 6.87
     - 52.7
     - 3.60
     - 14.6
   * - Leakage, mean of the states (pW)
     - 9.13
     - 3.57
     - 2.56
     - 1.64
     - 0.498
     - 3.28

Energy of a cycle
-----------------

One cycle raises the inputs A, B, C, D one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th24_1 holds its input edges that move no output; the two output edges of o22a_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th24_1, cycle (fJ)
     - o22a_1, two edges (fJ)
     - Ratio
     - o22a_1, cycle (fJ)
     - Ratio
   * - tt
     - 117
     - 35.1
     - 3.33
     - 35.6
     - 3.28
   * - ss
     - 93.5
     - 25.9
     - 3.61
     - 26.6
     - 3.52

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
     - 0.000446 % of vdd
     - tt temp=125
     - at most 10
     - pass
   * - overpower
     - 0.782 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.489 % of vdd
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
   * - th24_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - o22a_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__o22a_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th24_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th24_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - o22a_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__o22a_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th24_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th24_1.gds)
     - 2f4c9f7
     - 2026-12-21
