.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th22r0_1
========

Two-input C-element with an active-low reset to 0, set beside sky130_fd_sc_hd__and3_1, with which it shares set A & B & RESET_B.

.. image:: th22r0_1.png
   :alt: layout of th22r0_1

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
     - ``A & B & RESET_B``
     - ``(A | B) & RESET_B``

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
     - 3.19 / 3.19
     - 2.89 / 2.89
   * - B
     - input
     - signal
     - 2.81 / 2.91
     - 2.57 / 2.65
   * - RESET_B
     - input
     - signal
     - 2.09 / 2.08
     - 1.92 / 1.90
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

th22r0_1 is 12 sites of 0.46 um, 5.52 um by 2.72 um, and 15.01 um2, 2.40 times and3_1 (5 sites, 6.26 um2).

Beside and3_1
-------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B of th22r0_1 and A, B of and3_1 at that point, and the ratio is th22r0_1 over and3_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th22r0_1
     - tt, and3_1
     - tt, ratio
     - ss, th22r0_1
     - ss, and3_1
     - ss, ratio
   * - Area (um2)
     - 15.01
     - 6.26
     - 2.40
     - 15.01
     - 6.26
     - 2.40
   * - Input capacitance, largest (fF)
     - 3.19
     - 1.46
     - 2.18
     - 2.89
     - 1.37
     - 2.11
   * - Z rise delay, first point (ns)
     - 0.194
     - 0.115
     - 1.68
     - 0.304
     - 0.193
     - 1.57
   * - Z rise delay, middle point (ns)
     - 0.305
     - 0.223
     - 1.37
     - 0.553
     - 0.447
     - 1.24
   * - Z rise delay, last point (ns)
     - 1.90
     - 1.48
     - 1.29
     - 5.71
     - 4.95
     - 1.15
   * - Z fall delay, first point (ns)
     - 0.169
     - 0.131
     - 1.29
     - 0.379
     - 0.244
     - 1.56
   * - Z fall delay, middle point (ns)
     - 0.254
     - 0.228
     - 1.11
     - 0.556
     - 0.443
     - 1.26
   * - Z fall delay, last point (ns)
     - 1.30
     - 1.21
     - 1.08
     - 4.72
     - 3.90
     - 1.21
   * - Z rise slew, first point (ns)
     - 0.123
     - 0.0334
     - 3.68
     - 0.202
     - 0.0529
     - 3.82
   * - Z rise slew, middle point (ns)
     - 0.210
     - 0.116
     - 1.81
     - 0.408
     - 0.250
     - 1.63
   * - Z rise slew, last point (ns)
     - 1.79
     - 1.68
     - 1.07
     - 5.05
     - 4.88
     - 1.04
   * - Z fall slew, first point (ns)
     - 0.0578
     - 0.0259
     - 2.23
     - 0.0857
     - 0.0379
     - 2.26
   * - Z fall slew, middle point (ns)
     - 0.0932
     - 0.0623
     - 1.50
     - 0.141
     - 0.0955
     - 1.47
   * - Z fall slew, last point (ns)
     - 0.741
     - 0.685
     - 1.08
     - 1.44
     - 1.35
     - 1.06
   * - Z rise energy, middle point (fJ)
     - 51.1
     - 22.0
     - 2.32
     - 41.4
     - 20.5
     - 2.02
   * - Z fall energy, middle point (fJ)
     - 26.1
     - 0.145
     - 180
     - 20.7
     - -3.36
     -
   * - Leakage, mean of the states (pW)
     - 4.86
     - 3.95
     - 1.23
     - 0.762
     - 0.723
     - 1.05

Energy of a cycle
-----------------

One cycle raises the inputs A, B one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th22r0_1 holds its input edges that move no output; the two output edges of and3_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th22r0_1, cycle (fJ)
     - and3_1, two edges (fJ)
     - Ratio
     - and3_1, cycle (fJ)
     - Ratio
   * - tt
     - 74.1
     - 22.1
     - 3.35
     - 20.2
     - 3.66
   * - ss
     - 60.2
     - 17.1
     - 3.51
     - 15.7
     - 3.83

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
     - 0.000187 % of vdd
     - tt temp=125
     - at most 10
     - pass
   * - overpower
     - 0.486 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.797 % of vdd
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
   * - th22r0_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - and3_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__and3_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th22r0_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th22r0_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - and3_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__and3_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th22r0_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th22r0_1.gds)
     - 2f4c9f7
     - 2026-12-21
