.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th22_1
======

Two-input C-element with a cross-coupled keeper, set beside sky130_fd_sc_hd__and2_1, with which it shares set A & B.

.. image:: th22_1.png
   :alt: layout of th22_1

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
     - ``A & B``
     - ``A | B``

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
     - 3.21 / 3.20
     - 2.90 / 2.91
   * - B
     - input
     - signal
     - 2.90 / 2.97
     - 2.65 / 2.72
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

th22_1 is 11 sites of 0.46 um, 5.06 um by 2.72 um, and 13.76 um2, 2.20 times and2_1 (5 sites, 6.26 um2).

Beside and2_1
-------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B of th22_1 and A, B of and2_1 at that point, and the ratio is th22_1 over and2_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th22_1
     - tt, and2_1
     - tt, ratio
     - ss, th22_1
     - ss, and2_1
     - ss, ratio
   * - Area (um2)
     - 13.76
     - 6.26
     - 2.20
     - 13.76
     - 6.26
     - 2.20
   * - Input capacitance, largest (fF)
     - 3.21
     - 1.36
     - 2.35
     - 2.91
     - 1.27
     - 2.29
   * - Z rise delay, first point (ns)
     - 0.141
     - 0.0867
     - 1.62
     - 0.220
     - 0.142
     - 1.54
   * - Z rise delay, middle point (ns)
     - 0.253
     - 0.187
     - 1.35
     - 0.474
     - 0.390
     - 1.22
   * - Z rise delay, last point (ns)
     - 1.74
     - 1.40
     - 1.24
     - 5.39
     - 4.80
     - 1.12
   * - Z fall delay, first point (ns)
     - 0.165
     - 0.127
     - 1.30
     - 0.438
     - 0.233
     - 1.88
   * - Z fall delay, middle point (ns)
     - 0.254
     - 0.220
     - 1.15
     - 0.611
     - 0.425
     - 1.44
   * - Z fall delay, last point (ns)
     - 1.37
     - 1.19
     - 1.16
     - 5.07
     - 3.84
     - 1.32
   * - Z rise slew, first point (ns)
     - 0.0933
     - 0.0297
     - 3.14
     - 0.156
     - 0.0498
     - 3.13
   * - Z rise slew, middle point (ns)
     - 0.181
     - 0.114
     - 1.59
     - 0.361
     - 0.251
     - 1.44
   * - Z rise slew, last point (ns)
     - 1.76
     - 1.68
     - 1.05
     - 5.00
     - 4.88
     - 1.02
   * - Z fall slew, first point (ns)
     - 0.0512
     - 0.0260
     - 1.97
     - 0.0790
     - 0.0376
     - 2.10
   * - Z fall slew, middle point (ns)
     - 0.0873
     - 0.0611
     - 1.43
     - 0.135
     - 0.0933
     - 1.45
   * - Z fall slew, last point (ns)
     - 0.738
     - 0.686
     - 1.08
     - 1.44
     - 1.36
     - 1.07
   * - Z rise energy, middle point (fJ)
     - 44.3
     - 21.6
     - 2.05
     - 36.3
     - 20.2
     - 1.80
   * - Z fall energy, middle point (fJ)
     - 26.7
     - -0.111
     -
     - 25.3
     - -3.51
     -
   * - Leakage, mean of the states (pW)
     - 4.78
     - 4.16
     - 1.15
     - 0.783
     - 0.789
     - 0.992

Energy of a cycle
-----------------

One cycle raises the inputs A, B one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th22_1 holds its input edges that move no output; the two output edges of and2_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th22_1, cycle (fJ)
     - and2_1, two edges (fJ)
     - Ratio
     - and2_1, cycle (fJ)
     - Ratio
   * - tt
     - 67.7
     - 21.5
     - 3.15
     - 20.2
     - 3.36
   * - ss
     - 59.5
     - 16.7
     - 3.57
     - 15.7
     - 3.79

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
     - 0.000128 % of vdd
     - tt temp=125
     - at most 10
     - pass
   * - overpower
     - 0.522 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.760 % of vdd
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
   * - th22_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - and2_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__and2_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th22_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th22_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - and2_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__and2_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th22_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th22_1.gds)
     - 2f4c9f7
     - 2026-12-21
