.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th22_2
======

Two-input C-element of drive 2 with a cross-coupled keeper, set beside sky130_fd_sc_hd__and2_2, with which it shares set A & B.

.. image:: th22_2.png
   :alt: layout of th22_2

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
     - 2.91 / 2.91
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

th22_2 is 12 sites of 0.46 um, 5.52 um by 2.72 um, and 15.01 um2, 2.00 times and2_2 (6 sites, 7.51 um2).

Beside and2_2
-------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B of th22_2 and A, B of and2_2 at that point, and the ratio is th22_2 over and2_2. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th22_2
     - tt, and2_2
     - tt, ratio
     - ss, th22_2
     - ss, and2_2
     - ss, ratio
   * - Area (um2)
     - 15.01
     - 7.51
     - 2.00
     - 15.01
     - 7.51
     - 2.00
   * - Input capacitance, largest (fF)
     - 3.20
     - 1.36
     - 2.35
     - 2.91
     - 1.27
     - 2.29
   * - Z rise delay, first point (ns)
     - 0.131
     - 0.103
     - 1.27
     - 0.198
     - 0.168
     - 1.18
   * - Z rise delay, middle point (ns)
     - 0.212
     - 0.178
     - 1.19
     - 0.377
     - 0.347
     - 1.09
   * - Z rise delay, last point (ns)
     - 1.15
     - 0.908
     - 1.27
     - 3.59
     - 3.20
     - 1.12
   * - Z fall delay, first point (ns)
     - 0.168
     - 0.161
     - 1.04
     - 0.457
     - 0.303
     - 1.51
   * - Z fall delay, middle point (ns)
     - 0.243
     - 0.246
     - 0.988
     - 0.624
     - 0.483
     - 1.29
   * - Z fall delay, last point (ns)
     - 1.12
     - 1.05
     - 1.07
     - 4.51
     - 3.59
     - 1.26
   * - Z rise slew, first point (ns)
     - 0.0604
     - 0.0273
     - 2.21
     - 0.0960
     - 0.0421
     - 2.28
   * - Z rise slew, middle point (ns)
     - 0.103
     - 0.0690
     - 1.49
     - 0.198
     - 0.140
     - 1.41
   * - Z rise slew, last point (ns)
     - 0.892
     - 0.847
     - 1.05
     - 2.52
     - 2.45
     - 1.03
   * - Z fall slew, first point (ns)
     - 0.0427
     - 0.0313
     - 1.36
     - 0.0737
     - 0.0476
     - 1.55
   * - Z fall slew, middle point (ns)
     - 0.0616
     - 0.0530
     - 1.16
     - 0.103
     - 0.0814
     - 1.26
   * - Z fall slew, last point (ns)
     - 0.388
     - 0.363
     - 1.07
     - 0.748
     - 0.706
     - 1.06
   * - Z rise energy, middle point (fJ)
     - 48.1
     - 26.7
     - 1.80
     - 39.4
     - 24.0
     - 1.64
   * - Z fall energy, middle point (fJ)
     - 30.1
     - 4.60
     - 6.53
     - 28.9
     - 0.0952
     - 304
   * - Leakage, mean of the states (pW)
     - 6.25
     - 6.25
     - 1.00
     - 0.990
     - 1.10
     - 0.901

Energy of a cycle
-----------------

One cycle raises the inputs A, B one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th22_2 holds its input edges that move no output; the two output edges of and2_2 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th22_2, cycle (fJ)
     - and2_2, two edges (fJ)
     - Ratio
     - and2_2, cycle (fJ)
     - Ratio
   * - tt
     - 75.0
     - 31.3
     - 2.40
     - 30.0
     - 2.50
   * - ss
     - 66.1
     - 24.1
     - 2.75
     - 23.1
     - 2.86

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
     - 0.564 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.710 % of vdd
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
   * - th22_2, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - and2_2, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__and2_2.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th22_2_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th22_2, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - and2_2, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__and2_2.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th22_2_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th22_2.gds)
     - 2f4c9f7
     - 2026-12-21
