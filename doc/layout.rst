Layout of the core
==================

The drawn core is the delay line and the timing comparator. Both come from one gdstk script,
``layout/core.py``, which draws every device from the kit's layers (the kit's KLayout PCells lack
their Python modules). ``make layout`` writes ``build/layout/delay_line.gds`` and
``build/layout/timing_comparator.gds``, and ``make signoff`` builds them first. The GDS is never
committed. ``make layout-pictures`` redraws the two pictures on this page with KLayout.

Each block has its own configuration of kind analog, ``signoff/delay_line.toml`` and
``signoff/timing_comparator.toml``. They run Magic's full DRC and the kit's KLayout deck on one
thread, netgen's LVS against the schematic in ``spice/``, a capacitance-only extraction, and one
row on the block alone. The whole-circuit configuration names both layouts, so its benches
simulate the extracted netlists. Neither schematic carries estimated wire loads any more.

Delay line
----------

.. image:: layout_delay_line.png

The stages sit in one row at a pitch of 6 um. In each stage the NMOS devices stand on the vss
rail at the bottom and the PMOS devices hang from the vdda rail at the top, with the substrate and
well taps running under both rails along the whole row. Gates are contacted in the gap between
the two halves, where two met2 tracks run: t (to the next stage's input and the loads) and a
(between the stage's two inverters). The starving pair shares its vdda source column and is
contacted above, where vsp runs on met2 past every stage at the same place, away from the taps.
Its drains reach the switch on a short met1 bar (x), and the sources of every device go to the
taps on li. Each tap leaves the stage on a met3 stub of the same length (6.4 um) to the top edge,
where t0 to t8 are labelled.

From left to right the row holds the strobe buffer, the strobe path's copy of stage 0 drawn as a
mirror image beside stage 0, stages 0 to 8, the dummy stage and the input of the stage it feeds.
The copy and stage 0 therefore carry the same loads and the same wiring (copy_out and t0 differ
by 0.02 fF). Every stage reserves the place of the dummy comparator input on its tap, and stage 8,
whose comparator input is outside the block, carries that device's gate contact alone. The row
ends in dummy poly on both sides. The 9.8 pF of supply decoupling is four 35 by 35 um MIM
capacitors under the row, with the met3 plates on vss and the met4 plates brought up the row's
ends to the vdda rail.

Timing comparator
-----------------

.. image:: layout_timing_comparator.png

The comparator and its launch replica are two copies of one StrongARM drawing, side by side
(the replica on the right). Each is drawn about its own vertical axis, the b side as the mirror
image of the a side, in four rows: the tail, split into two fingers about the axis, the input
pair, the latch NMOS, and the PMOS row with the latch and the four precharge devices. The input
pair is common-centroid in one row (A B B A, each input as two 0.5 um fingers) with a shorted
dummy at each end. Between the rows run met2 tracks: tail, inp and inn, then xa and xb, then out
a, clk and out b. clk runs between the two outputs so that both see it alike, and it comes up
the axis on met3 from the tail's gate. The gate contacts of the cross-coupled pair sit 0.55 um
from the axis, away from the other output's drain strip. Each output drives its own inverter (set on the left,
clear on the right) at the same distance from the axis, and each inverter feeds the NOR gate
beside it, so the latch is a mirror image too. The two NOR gates are cross-coupled by early and
early_n on met3 above the vdda rail, well clear of the outputs. The replica has the same core and
inverters; its set output is launch_ready and its clear output drives nothing.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Width x height (um)
     - Area (um2)
     - Devices after merging
   * - delay_line
     - 79.0 x 83.9
     - 6,624
     - 92
   * - timing_comparator
     - 21.8 x 11.6
     - 254
     - 38

The delay line's area is mostly decoupling: the row itself is 79 by 10 um.

Extracted wiring
----------------

Capacitance of each net's wiring to everything else, summed over the coupling capacitors of the
extracted netlist (``signoff extract``, 2026-12-20; the replica outputs from ``signoff run`` on
2026-12-21, after its output inverters were widened). The schematics held 0.1 fF/um estimates
before; those figures are given where there was one.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Former estimate (fF)
   * - t1 to t7, each
     - 2.78
     - 1.5
   * - t0 / copy_out
     - 3.49 / 3.51
     - 1.5 / 1.5
   * - t8
     - 2.47
     - 1.5
   * - tdummy
     - 3.50
     - 1.5
   * - a (inside a stage) / x
     - 1.57 / 1.27
     - none
   * - vsp
     - 16.4
     - 6
   * - strobe
     - 0.76
     - 2
   * - outa / outb
     - 3.54 / 3.52
     - 0.6 / 0.6
   * - xa / xb
     - 2.49 / 2.36
     - none
   * - replica outa / outb
     - 3.34 / 3.32
     - 0.6 / 0.6
   * - clk / launch
     - 3.63 / 3.61
     - 1
   * - set / clear
     - 1.91 / 1.91
     - 0.4 / 0.4
   * - early / early_n
     - 4.19 / 4.13
     - 0.5 / 0.5

Magic puts 594 fF of wiring in the whole delay line and 42 fF in the comparator
(``delay_line.wiring_fF`` and ``timing_comparator.wiring_fF``), most of the former on the
supplies under the decoupling.

The taps carry almost twice their estimate, and the stage delay is steep in them. On the
stage_match bench with the starving current of code 16, the extracted line runs at 138.3 ps a
stage at tt (146.8 at ss, 125.2 at ff) against 99.7 ps for the schematic without wire loads at
tt. The taps' wiring alone, taken to ground, gives 129 ps, about 10.5 ps for each femtofarad;
the rest comes from a, x and the couplings between them. The calibration will therefore settle
at a higher code than the schematic's, and the DAC's range no longer covers a line 30% slower
than typical: the line_range deck on the extracted line gives 112 ps at code 29 at tt against the
96.2 ps of range_spread_fast (221.8 ps at code 2, 139.7 ps at code 16).

Rows on the blocks
------------------

Each row runs on the extracted netlist (``signoff run signoff/delay_line.toml`` and
``signoff run signoff/timing_comparator.toml``, 2026-12-21, both SIGNOFF PASS with DRC and LVS).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 1.8 V, 27 C
     - ss, 1.71 V, -40 C
     - ff, 1.89 V, 85 C
   * - adjacent_stages: largest difference between the rising delays of adjacent stages 1 to 8,
       at the DAC's code-16 current (ps)
     - at most 4
     - 2.82
     - 2.56
     - 3.08
   * - input_offset: comparator input offset from the drawing alone, no mismatch (mV)
     - -10 to 10
     - -0.55
     - -5.85
     - -0.52

The largest step is between stages 7 and 8, because t8's comparator input lies outside the
block. Two asymmetries are left in the comparator. The channel puts out a beside the latch NMOS
and out b beside the PMOS row, and the common-centroid pair has its xa columns at both ends of
the row and its xb columns in the middle (2.49 against 2.36 fF). At ss, -40 C they make
-5.9 mV. At t8's edge 10 mV is under 1 ps.

Effect on the calibration loop
------------------------------

The drawn core changed the balance that the calibration relies on in two ways, and both were
trimmed again on the extracted netlists.

First, the line is slower at a given current (above), so the DAC ran out of range: with the first
DAC, cal at ss, 1.71 V, -40 C ended at code 31 with every decision slow. The DAC now has ten fixed
units of 0.37 uA and a 0.42 / 0.185 um vsp diode, which sets the line's current to about 17 times
the DAC's in each stage. Second, the comparator's outputs carry 3.5 fF of wiring where the
schematic assumed 0.6 fF. That slowed the launch replica, which decides on a small fixed step, far
more than it widened the core's aperture, so the loop settled about 10 ps a stage short. The
replica's output inverters now have 0.84 um pull-ups, so launch_ready rises early in the replica's
regeneration and no longer waits for the slow tail through the output wiring. Its step comes from
a 6 um resistor in the 106 um divider (about 0.1 V), and strobe_q carries the 3.6 fF that launch
has inside the comparator plus a 2 um gate as trim. The design failures notes list the variants
that were tried.

The table gives the figures before and after, with the extracted netlists and no mismatch. The
earlier ones come from ``signoff sim`` on 2026-12-20. The later ones come from ``signoff sim`` on
2026-12-21, and the line_range, dac_settle and glitch rows from ``signoff run signoff/delay.toml``
on the same day, which passed with every row met.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - tt, 1.8 V, 27 C
     - ss, 1.71 V, -40 C
     - ff, 1.89 V, 85 C
   * - gate_skew: launch path, aperture, skew (limit 16 ps)
     - tt: 905, 90.9, -78.1 ps
     - 897, 90.4, -10.0 ps
     - 1429, 346, +6.2 ps
     - 733, 54.6, -1.1 ps
   * - cal: calibrated code, mean tap delay on the trigger
     - tt: 24, 117.2 ps
     - 14, 121.8 ps
     - 19, 125.7 ps
     - 10, 123.5 ps
   * - line_range: stage delay at codes 2 and 29 (range_spread rows at tt: at least 178.6 and
       at most 96.2 ps)
     - tt: 221.8, 112 ps
     - 195.5, 93.9 ps
     - 229.7, 112.6 ps
     - 173.3, 85.2 ps
   * - dac_settle: vsp_tau (at most 4 ns), dac_static (at most 16 uA)
     - not run
     - 3.73 ns, 15.4 uA
     - 3.60 ns, 15.5 uA
     - 3.79 ns, 15.2 uA
   * - glitch: width at the calibrated code (80 to 140 ps), the code the deck finds
     - not run
     - 103.3 ps, 12
     - 96.0 ps, 19
     - 98.0 ps, 9

The corner sweep (``signoff/sweep/corners.toml``) calibrates ss, 1.71 V, 85 C to code 16 with a
mean tap delay of 120.9 ps, and ff, 1.89 V, -40 C to code 14 with 124.4 ps. Every calibrated code
keeps at least two codes from either end of the range.

Under mismatch the trim search of three samples at tt found codes 16, 16 and 11, with mean tap
delays of 123.3, 126.4 and 118.8 ps and a stage 5 delay sigma (t4 to t5) of 3.98 ps
(``signoff sim signoff/pudpulser.toml cal --corner tt_1v80_27C --samples 3``, 2026-12-21). Eight
more samples (``--samples 8 --seed 2``) found codes 11 to 19 and mean tap delays from 117.9 to
127.4 ps, with a stage 5 delay sigma (t4 to t5) of 3.80 ps. Over the eleven samples the mean tap
delay averages 123.4 ps with a standard deviation of 3.1 ps, and the lowest sample sits 0.9 ps
above the 117 ps limit, so a run of 30 samples can miss tap_delay_mismatch at its low end. The nominal tt run
lands 3.2 ps short of 125 ps. The -10 ps skew at tt accounts for about 1.3 ps of that.

The comparator bench places its decisions after opposite ones about the drawn comparator's own
offset, which it finds on the same strobe (-1.45 mV at tt, -0.57 mV at ss, -2.55 mV at ff), and
reads them settled. ``signoff run signoff/strobe.toml`` passed on 2026-12-21 with
comparator_resolves at no wrong decision and launch_strobe_skew at -10.0, +6.2 and -1.1 ps at
tt, ss and ff.

The layout fault ``tests/faults/long_tap.patch`` runs tap 4's stub 20 um further. The stage_match
row then reads 21.3 ps at tt, and signoff's faults check catches it.
