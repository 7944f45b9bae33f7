.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th33_1
======

Three-input C-element with a cross-coupled keeper, set beside sky130_fd_sc_hd__and3_1, with which it shares set A & B & C.

.. image:: th33_1.png
   :alt: layout of th33_1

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
     - ``A & B & C``
     - ``A | B | C``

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
     - 4.30 / 4.36
     - 3.88 / 3.92
   * - B
     - input
     - signal
     - 4.25 / 4.30
     - 3.84 / 3.88
   * - C
     - input
     - signal
     - 3.92 / 4.00
     - 3.56 / 3.63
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

th33_1 is 16 sites of 0.46 um, 7.36 um by 2.72 um, and 20.02 um2, 3.20 times and3_1 (5 sites, 6.26 um2).

Beside and3_1
-------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B, C of th33_1 and A, B, C of and3_1 at that point, and the ratio is th33_1 over and3_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th33_1
     - tt, and3_1
     - tt, ratio
     - ss, th33_1
     - ss, and3_1
     - ss, ratio
   * - Area (um2)
     - 20.02
     - 6.26
     - 3.20
     - 20.02
     - 6.26
     - 3.20
   * - Input capacitance, largest (fF)
     - 4.33
     - 1.46
     - 2.96
     - 3.90
     - 1.37
     - 2.84
   * - Z rise delay, first point (ns)
     - 0.199
     - 0.122
     - 1.63
     - 0.312
     - 0.202
     - 1.54
   * - Z rise delay, middle point (ns)
     - 0.310
     - 0.224
     - 1.39
     - 0.564
     - 0.449
     - 1.26
   * - Z rise delay, last point (ns)
     - 1.91
     - 1.48
     - 1.29
     - 5.72
     - 4.95
     - 1.15
   * - Z fall delay, first point (ns)
     - 0.201
     - 0.147
     - 1.37
     - 0.447
     - 0.273
     - 1.63
   * - Z fall delay, middle point (ns)
     - 0.289
     - 0.245
     - 1.18
     - 0.626
     - 0.473
     - 1.32
   * - Z fall delay, last point (ns)
     - 1.26
     - 1.25
     - 1.01
     - 4.65
     - 3.98
     - 1.17
   * - Z rise slew, first point (ns)
     - 0.124
     - 0.0334
     - 3.70
     - 0.203
     - 0.0529
     - 3.83
   * - Z rise slew, middle point (ns)
     - 0.211
     - 0.116
     - 1.81
     - 0.408
     - 0.250
     - 1.63
   * - Z rise slew, last point (ns)
     - 1.80
     - 1.68
     - 1.07
     - 5.05
     - 4.88
     - 1.04
   * - Z fall slew, first point (ns)
     - 0.0615
     - 0.0271
     - 2.26
     - 0.0893
     - 0.0388
     - 2.30
   * - Z fall slew, middle point (ns)
     - 0.0983
     - 0.0634
     - 1.55
     - 0.148
     - 0.0966
     - 1.53
   * - Z fall slew, last point (ns)
     - 0.745
     - 0.685
     - 1.09
     - 1.45
     - 1.35
     - 1.07
   * - Z rise energy, middle point (fJ)
     - 49.0
     - 22.1
     - 2.22
     - 39.6
     - 20.6
     - 1.92
   * - Z fall energy, middle point (fJ)
     - 38.3
     - 1.49
     - 25.7
     - 28.5
     - -2.44
     -
   * - Leakage, mean of the states (pW)
     - 5.30
     - 3.95
     - 1.34
     - 0.865
     - 0.723
     - 1.20

Energy of a cycle
-----------------

One cycle raises the inputs A, B, C one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th33_1 holds its input edges that move no output; the two output edges of and3_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th33_1, cycle (fJ)
     - and3_1, two edges (fJ)
     - Ratio
     - and3_1, cycle (fJ)
     - Ratio
   * - tt
     - 75.4
     - 23.6
     - 3.19
     - 20.7
     - 3.64
   * - ss
     - 61.0
     - 18.1
     - 3.36
     - 16.1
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
     - 0.000219 % of vdd
     - tt temp=125
     - at most 10
     - pass
   * - overpower
     - 0.524 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.796 % of vdd
     - tt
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
   * - th33_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - and3_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__and3_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th33_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th33_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - and3_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__and3_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th33_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th33_1.gds)
     - 2f4c9f7
     - 2026-12-21
