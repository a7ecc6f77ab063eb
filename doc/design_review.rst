Design review
=============

The plan was reviewed before any circuit existed. Each finding below has its failing case, its
severity, the fix that the design took and the test or run that covers it, with the result at tt.
Results are schematic figures from the CI run named at the end of this page. Findings 1 to 8 come
from the first review. Finding 9 comes from a second reading of the plan, and its other cases are
in the closing note of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 28 16 16

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Result at tt
   * - 1
     - ref1g keeps the timing gate's four flops toggling at 1 GHz after calibration, 51 to 102 uA
       against 55 uA
     - breaks supply_current
     - ref1g enters through one NAND enabled by fast, on the input next to vss, with nothing
       clocked ahead of it
     - tx bench, supply current with ref1g and clk running after cal_done (row supply_current)
     - 31.5 uA against 55 uA
   * - 2
     - clocks and the iref clamp draw current in power-down, 12 to 66 uA
     - breaks powerdown_current
     - clk enters the logic through an AND with en, en resets every flop, ref1g is blocked as in 1,
       and the iref diode sits behind a series switch so the pin floats up
     - powerdown bench at ff, 1.89 V, 85 C with clk and ref1g running (row powerdown_current)
     - 0.89 uA against 2 uA at ff, 1.89 V, 85 C
   * - 3
     - current-source bias still slewing at cal_done at ss, -40 C, first pulse at 34 to 70% of its
       current
     - breaks the function
     - boosted bias branches during the settle phase, first trigger one clk cycle after cal_done
     - tx bench, output on the first pulse after cal_done against a later one
     - first pulse 194.1 mV against 194.2 mV for a later one (122.8 and 122.5 mV at ss, 169.3 and
       169.6 mV at ff)
   * - 4
     - the SAR result lands 0 to 1 LSB long and one LSB is 4.5 to 5 ps at the fast end
     - breaks tap_delay
     - a half unit switched on at the end centres the result, and the range rows hold the DAC
       range with two codes to spare
     - cal bench at every corner, line_range bench, make sweep-corners
     - 125.2 ps at code 12 (125.1 ps at ss, code 14, and 121.8 ps at ff, code 10); in the sweep
       124.1 ps at code 13 at ss, 85 C and 123.5 ps at code 15 at ff, -40 C
   * - 5
     - the trig mux and a fast edge sat in the launch path only, so the calibrated tau came out
       near 111 ps
     - breaks tap_delay
     - a starved stage 0 feeds stage 1, the strobe path repeats the mux and stage 0, and a copy of
       the comparator core deciding on a fixed step stands for the comparator's aperture in the
       launch path
     - gate_skew bench (row launch_strobe_skew) and the cal bench
     - +0.08 ps against 16 ps (-5.75 ps at ff), from the strobe sign-off run of 2026-12-20
   * - 6
     - vsp settles with 5 to 9 ns against a 14 ns launch, 3 ps on every tap
     - breaks tap_delay
     - DAC current up to 16 uA, quarter-size starving PMOS in the glitch generators, MSB trial
       loaded at the start of the settle phase
     - dac_settle bench with the whole vsp load (row vsp_tau)
     - vsp time constant 2.98 ns against 4 ns (3.08 ns at ss)
   * - 7
     - a pattern that is not DC-free pumps vmid about 65 mV a pulse
     - breaks the function
     - line_bias holds vmid with boosted complementary followers at under 1 uA quiescent
     - taps bench, all taps positive at code 7 for ten pulses (vmid_drift_mv), and the vmid_hold
       bench
     - vmid drift 0.5 mV over the tx bench's three pulses, 45.5 mV on the 6 uA step, and
       3.9 mV over ten pulses with every tap at +7 (taps bench)
   * - 8
     - each line section adds its delay, so the tap spacing at the antenna is tau minus t_s
     - costs margin
     - rfout at the tap-8 end, switch drains at most 60 fF a node
     - tx bench spacing at rfout, node_capacitance row; the model row is pending
     - spacing at rfout 125.4 ps for a tap delay of 125.2 ps, 56.6 fF a node at most
   * - 9
     - the search ran with the boosted bias and the pulses with the plain one, so a 5 mV
       mismatch between them moves every stage 5 ps after the search
     - breaks tap_delay under mismatch
     - boost has its own output of the logic and falls two cycles before the first decision,
       the DAC diode carries iref itself, and a unity-gain buffer drives the boosted nodes
     - bias_settle bench over 30 mismatch samples (row bias_handover) and the bias_step bench
     - at most 0.43% against 1% over 30 samples, 0.09% without mismatch, overshoot 7.6% and
       ring 0.6% on the iref step

The results are schematic figures from the CI run of commit 34a2d3b on 2026-12-20, read from its
tables and post logs, except where a row names another run; the sweep figures are from
``make sweep-corners`` of the same day (doc/sweep_corners.rst).
