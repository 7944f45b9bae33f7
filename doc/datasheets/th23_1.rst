.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

th23_1
======

Two-of-three threshold gate, set beside sky130_fd_sc_hd__maj3_1, with which it shares set A & B | B & C | A & C.

.. image:: th23_1.png
   :alt: layout of th23_1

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
     - ``A & B | B & C | A & C``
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
     - 5.56 / 5.63
     - 5.15 / 5.20
   * - B
     - input
     - signal
     - 5.18 / 5.16
     - 4.70 / 4.68
   * - C
     - input
     - signal
     - 5.16 / 5.19
     - 4.68 / 4.71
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

th23_1 is 17 sites of 0.46 um, 7.82 um by 2.72 um, and 21.27 um2, 2.12 times maj3_1 (8 sites, 10.01 um2).

Beside maj3_1
-------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs A, B, C of th23_1 and A, B, C of maj3_1 at that point, and the ratio is th23_1 over maj3_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, th23_1
     - tt, maj3_1
     - tt, ratio
     - ss, th23_1
     - ss, maj3_1
     - ss, ratio
   * - Area (um2)
     - 21.27
     - 10.01
     - 2.12
     - 21.27
     - 10.01
     - 2.12
   * - Input capacitance, largest (fF)
     - 5.60
     - 2.88
     - 1.95
     - 5.18
     - 2.77
     - 1.87
   * - Z rise delay, first point (ns)
     - 0.243
     - 0.116
     - 2.10
     - 0.344
     - 0.191
     - 1.80
   * - Z rise delay, middle point (ns)
     - 0.357
     - 0.226
     - 1.58
     - 0.599
     - 0.448
     - 1.34
   * - Z rise delay, last point (ns)
     - 2.06
     - 1.52
     - 1.36
     - 6.03
     - 5.01
     - 1.20
   * - Z fall delay, first point (ns)
     - 0.233
     - 0.338
     - 0.690
     - 0.508
     - 0.701
     - 0.725
   * - Z fall delay, middle point (ns)
     - 0.320
     - 0.442
     - 0.725
     - 0.685
     - 0.911
     - 0.753
   * - Z fall delay, last point (ns)
     - 1.28
     - 1.53
     - 0.839
     - 4.62
     - 4.57
     - 1.01
   * - Z rise slew, first point (ns)
     - 0.130
     - 0.0340
     - 3.83
     - 0.207
     - 0.0560
     - 3.69
   * - Z rise slew, middle point (ns)
     - 0.216
     - 0.118
     - 1.83
     - 0.410
     - 0.251
     - 1.63
   * - Z rise slew, last point (ns)
     - 1.81
     - 1.68
     - 1.08
     - 5.06
     - 4.88
     - 1.04
   * - Z fall slew, first point (ns)
     - 0.0649
     - 0.0515
     - 1.26
     - 0.0960
     - 0.0783
     - 1.23
   * - Z fall slew, middle point (ns)
     - 0.102
     - 0.101
     - 1.01
     - 0.154
     - 0.154
     - 0.999
   * - Z fall slew, last point (ns)
     - 0.745
     - 0.707
     - 1.05
     - 1.45
     - 1.38
     - 1.05
   * - Z rise energy, middle point (fJ)
     - 64.8
     - 22.2
     - 2.92
     - 48.8
     - 20.2
     - 2.41
   * - Z fall energy, middle point (fJ)
     - 45.2
     - 7.28
     - 6.21
     - 33.2
     - 1.99
     - 16.7
   * - Leakage, mean of the states (pW)
     - 6.97
     - 6.15
     - 1.13
     - 1.22
     - 1.29
     - 0.948

Energy of a cycle
-----------------

One cycle raises the inputs A, B, C one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of th23_1 holds its input edges that move no output; the two output edges of maj3_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - th23_1, cycle (fJ)
     - maj3_1, two edges (fJ)
     - Ratio
     - maj3_1, cycle (fJ)
     - Ratio
   * - tt
     - 93.5
     - 29.5
     - 3.17
     - 28.5
     - 3.28
   * - ss
     - 73.1
     - 22.2
     - 3.29
     - 21.5
     - 3.39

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
     - 0.000256 % of vdd
     - tt temp=125
     - at most 10
     - pass
   * - overpower
     - 0.589 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.721 % of vdd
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
   * - th23_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - maj3_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__maj3_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/th23_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - th23_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - maj3_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__maj3_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/th23_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/th23_1.gds)
     - 2f4c9f7
     - 2026-12-21
