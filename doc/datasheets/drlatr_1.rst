.. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's
   characterisation and the sign-off's report; edit them or the generator, not this page.

drlatr_1
========

Dual-rail half-latch with ki and ko, reset to NULL, set beside sky130_fd_sc_hd__dlrtp_1, with which it shares one rail of storage with reset.

.. image:: drlatr_1.png
   :alt: layout of drlatr_1

Function
--------

Each output follows Z = set + Z- · hold1, where Z- is the value that it holds.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Output
     - set
     - hold1
   * - t_q
     - ``t_d & ki & RESET_B``
     - ``(t_d | ki) & RESET_B``
   * - f_q
     - ``f_d & ki & RESET_B``
     - ``(f_d | ki) & RESET_B``
   * - ko
     - ``!(t_q | f_q)``
     - ``0``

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
   * - t_d
     - input
     - signal
     - 3.21 / 3.22
     - 2.91 / 2.92
   * - f_d
     - input
     - signal
     - 3.21 / 3.22
     - 2.91 / 2.93
   * - ki
     - input
     - signal
     - 7.66 / 7.84
     - 7.20 / 7.33
   * - RESET_B
     - input
     - signal
     - 6.43 / 6.53
     - 6.11 / 6.20
   * - t_q
     - output
     - signal
     -
     -
   * - f_q
     - output
     - signal
     -
     -
   * - ko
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

drlatr_1 is 32 sites of 0.46 um, 14.72 um by 2.72 um, and 40.04 um2, 2.46 times dlrtp_1 (13 sites, 16.27 um2).

Beside dlrtp_1
--------------

The corners are tt at 1.80 V and 27 C and ss at 1.60 V and -40 C. Both cells are characterised by the project's characteriser on the netlist that ``signoff extract`` writes, at the same table points. The points of the table are the input slew and the load, at tt first 10.0 ps and 0.500 fF, middle 122 ps and 8.90 fF, last 1500 ps and 158 fF; at ss first 10.0 ps and 0.500 fF, middle 224 ps and 11.3 fF, last 5000 ps and 255 fF. Each delay, slew and energy is the largest among the inputs t_d, ki of drlatr_1 and D, GATE of dlrtp_1 at that point, and the ratio is drlatr_1 over dlrtp_1. A ratio is left out where a figure is not positive.

.. list-table::
   :header-rows: 1
   :widths: 25 13 12 12 13 12 13

   * - Figure
     - tt, drlatr_1
     - tt, dlrtp_1
     - tt, ratio
     - ss, drlatr_1
     - ss, dlrtp_1
     - ss, ratio
   * - Area (um2)
     - 40.04
     - 16.27
     - 2.46
     - 40.04
     - 16.27
     - 2.46
   * - Input capacitance, largest (fF)
     - 7.75
     - 2.05
     - 3.78
     - 7.26
     - 1.93
     - 3.77
   * - t_q rise delay, first point (ns)
     - 0.260
     - 0.343
     - 0.757
     - 0.401
     - 0.742
     - 0.541
   * - t_q rise delay, middle point (ns)
     - 0.368
     - 0.446
     - 0.824
     - 0.646
     - 0.991
     - 0.652
   * - t_q rise delay, last point (ns)
     - 1.71
     - 1.65
     - 1.04
     - 5.07
     - 5.32
     - 0.954
   * - t_q fall delay, first point (ns)
     - 0.201
     - 0.268
     - 0.749
     - 0.419
     - 0.478
     - 0.878
   * - t_q fall delay, middle point (ns)
     - 0.284
     - 0.347
     - 0.820
     - 0.600
     - 0.640
     - 0.938
   * - t_q fall delay, last point (ns)
     - 1.33
     - 1.12
     - 1.18
     - 4.68
     - 3.67
     - 1.28
   * - t_q rise slew, first point (ns)
     - 0.187
     - 0.0297
     - 6.29
     - 0.305
     - 0.0470
     - 6.50
   * - t_q rise slew, middle point (ns)
     - 0.273
     - 0.112
     - 2.44
     - 0.509
     - 0.246
     - 2.07
   * - t_q rise slew, last point (ns)
     - 1.84
     - 1.67
     - 1.10
     - 5.14
     - 4.87
     - 1.06
   * - t_q fall slew, first point (ns)
     - 0.0854
     - 0.0190
     - 4.48
     - 0.113
     - 0.0273
     - 4.14
   * - t_q fall slew, middle point (ns)
     - 0.121
     - 0.0532
     - 2.28
     - 0.168
     - 0.0811
     - 2.07
   * - t_q fall slew, last point (ns)
     - 0.773
     - 0.679
     - 1.14
     - 1.47
     - 1.34
     - 1.09
   * - t_q rise energy, middle point (fJ)
     - 54.9
     - 44.6
     - 1.23
     - 44.8
     - 38.0
     - 1.18
   * - t_q fall energy, middle point (fJ)
     - 54.9
     - 18.1
     - 3.03
     - 41.4
     - 10.6
     - 3.90
   * - Leakage, mean of the states (pW)
     - 11.3
     - 7.85
     - 1.44
     - 1.77
     - 1.37
     - 1.29

Energy of a cycle
-----------------

One cycle raises the inputs t_d, ki one at a time in that order, each in a window of its own, and lowers them in the same order, with every other input idle, at the middle slew and with the middle load on every output. It is simulated on the extracted netlists of both cells in one session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the load's C V\ :sup:`2` for each output that rises and falls, so that it is comparable with the Liberty's internal energy. The cycle of drlatr_1 holds its input edges that move no output; the two output edges of dlrtp_1 are the sum of its rise and fall energies in the table above.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 12 18 12

   * - Corner
     - drlatr_1, cycle (fJ)
     - dlrtp_1, two edges (fJ)
     - Ratio
     - dlrtp_1, cycle (fJ)
     - Ratio
   * - tt
     - 110
     - 62.7
     - 1.76
     - 80.8
     - 1.37
   * - ss
     - 86.3
     - 48.6
     - 1.77
     - 62.2
     - 1.39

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
     - 0.000618 % of vdd
     - ss temp=125
     - at most 10
     - pass
   * - overpower
     - 0.596 ns
     - ss
     - at most 0.8
     - pass
   * - glitch
     - 0.615 % of vdd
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
   * - drlatr_1, tt table figures
     - make lib, then make views (lib/otkeep_tt.lib)
     - c637afe
     - 2026-12-21
   * - dlrtp_1, tt table figures
     - make datasheets (build/char/tt/sky130_fd_sc_hd__dlrtp_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at tt
     - make datasheets (build/datasheets/drlatr_1_tt.txt)
     - 2f4c9f7
     - 2026-12-21
   * - drlatr_1, ss table figures
     - make lib, then make views (lib/otkeep_ss.lib)
     - c637afe
     - 2026-12-21
   * - dlrtp_1, ss table figures
     - make datasheets (build/char/ss/sky130_fd_sc_hd__dlrtp_1.lib)
     - 2f4c9f7
     - 2026-12-21
   * - cycle energy at ss
     - make datasheets (build/datasheets/drlatr_1_ss.txt)
     - 2f4c9f7
     - 2026-12-21
   * - area and margins
     - signoff run signoff/otkeep.toml
     - 2f4c9f7
     - 2026-12-21
   * - picture
     - make datasheets (block/picture.py on build/gds/drlatr_1.gds)
     - 2f4c9f7
     - 2026-12-21
