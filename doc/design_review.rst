Design review
=============

The plan was reviewed before any circuit existed. Each finding below has its failing case, its
severity, the fix that the design took and the test or run that covers it, with the result at tt.
Findings 1 to 8 come from the first review of the plan, and finding A from a second reading of it.
Findings 9 to 21 come from the review of the first whole-circuit cut, further down, and 22 from
a later reading of the vmid hold.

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
   * - A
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

Review of the first whole-circuit cut
-------------------------------------

The first cut was read block by block and its whole-circuit benches were rerun at the three corners.
At ss, 1.71 V, -40 C the spectrum peaked at 0.30 GHz with 52.6% in band. Findings 9 to 15 are the
design's and 16 is the benches' cost. The revised plan was then worked through case by case, which
gave 17 to 21. The results below are from the clean-clone run of .ci/run on commit 36e8d34 on
2026-12-21 unless a row names another run; "ext." marks a figure on the extracted delay line and
comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Result
   * - 9
     - the PMOS half of the current source is starved by its hvt drive at ss, 0.147 pC against
       0.290 pC a pulse at code 7
     - breaks pulse_centre_corners and inband_energy
     - both driver paths with the same stage count and threshold type, no hvt in the signal path,
       an en-gated header, PMOS units at L = 0.25 um and switches at L = 0.18 um
     - balance bench (row balance), tx at every corner
     - not met. balance 10.0% at tt, 200% at ss (the PMOS pulse lost) and 7.9% at ff against
       5%, bench on the ext. line; tx at ss 0.37 GHz and 34.7% in band with 82.9 mV (tt 4.02
       GHz, 86.9%; ff 4.10 GHz, 82.3%; tx ext.). Pending, with the attempts in the design
       failures notes
   * - 10
     - scs_peak judged the peak current of ideal pulses, so it passed at ss while the charge
       ratio was 0.51
     - a figure the circuit did not earn
     - a balance bench that drives one tap's scs from a real glitch_gen at the calibrated width,
       starting from the settled bias, and judges the charge of each polarity
     - balance bench and its rows
     - the bench exists and showed that the earlier passes at tt and ff came from pulses fired
       while vbp was still settling
   * - 11
     - the vmid hold has no loop gain, 72 mV on the 6 uA step at ss
     - breaks vmid_step
     - an error amplifier against vdda/2 with a class-AB output, biased from iref
     - vmid_hold at every corner, stability bench
     - met at every corner: 29.6, 33.2 and 39.2 mV on the 6 uA step at tt, ss and ff,
       settled in 127 to 135 ns, 0.56 to 0.89 uA quiescent; phase margin 83.8, 84.1 and 88.4
       degrees
   * - 12
     - vbp is referenced to vdda while the PMOS units sit on vddtx, and the source gates carry
       only wire
     - costs margin
     - vbp from a diode stack on vddtx, 2 pF of MIM from each source gate to its own rail
     - tx with vdda at 1.80 V and vddtx at 1.71 and 1.89 V (Crossed corners)
     - 4.36 and 4.35 GHz, 75.2 and 72.0% in band, 186 and 215 mV (signoff sim on 2026-12-21,
       ext., before the DAC re-trim)
   * - 13
     - power-down was measured from an operating point, never after operation
     - coverage gap
     - the powerdown bench calibrates, sends two pulses, lowers en with both clocks running and
       measures 100 to 200 ns after the fall
     - powerdown bench at ff, 1.89 V, 85 C (row powerdown_current)
     - 1.51 uA against 2 uA at ff, 1.89 V, 85 C (ext.), 200 to 328 ns after en falls
   * - 14
     - the sources sit in triode at ss, 0.23 V across the NMOS unit during a pulse
     - costs margin
     - wider units at lower overdrive, diode stacks of the units' own L
     - balance bench, the table of VDS against VDSAT (Current-source headroom)
     - at ss, -40 C the PMOS unit keeps 0.15 V and the NMOS unit 0.19 V beyond saturation
       (signoff sim on 2026-12-21)
   * - 15
     - the comparator's inner nodes are not precharged, so a decision remembers the last
     - costs accuracy
     - precharge PMOS on xa and xb
     - comparator bench, 0.1 mV steps after opposite decisions about the drawn offset
     - no wrong decision at any corner (ext.), nor at the five crossed corners
   * - 16
     - make check used 788 core-minutes, 6,490 s on 8 cores
     - blocks every later issue
     - the calibration core for the cal bench, the trim search for mismatch samples, tx ending
       after its second trigger, m-lumped units where no mismatch row reads them, a settled start
       for the balance bench, the whole transmitter's configuration run beside the others
     - Bench run times, CI log
     - not met: make check took 2,335 s on eight cores against about 30 minutes and 279
       core-minutes of processor time against 220 (Bench run times)
   * - 17
     - a single ratioed diode cannot feed 500 uA units from 1 uA
     - breaks the bias budget
     - 1 uA diodes built as series stacks of the units' own fingers, the vbp stack on vddtx
     - bias_settle at every corner, balance row
     - bias current within budget and the hand-over within 1% over 30 samples, but the gates
       settle in 299 to 600 ns against 160 ns. Pending
   * - 18
     - the logic's clock runs on after done, 12 to 15 uA that d_cosim does not show
     - supply_current not earned
     - clk reaches the flops through the kit's clock-gate cell, at transistor level, enabled by en
       and not done
     - tx supply current at 2 MHz (row supply_current)
     - 33.3 uA at tt with the clock gate and ref1g running, against 55 uA (tx ext.)
   * - 19
     - a plain L = 0.15 um PMOS switch leaks 3 to 5 uA into the line at ff
     - breaks the vmid hold at ff
     - PMOS switches at L = 0.18 um, the whole line's switch leakage measured
     - scs_leak at ff (row line_leak), vmid_hold
     - 0.029 uA into vmid at ff, 1.89 V, 85 C against 0.5 uA, and 1.35 nA a source
   * - 20
     - the listed levers leave about 560 core-minutes
     - breaks the CI budget
     - budget of 220 core-minutes and the further levers of 16
     - Bench run times
     - not met: make check took 2,335 s on eight cores against about 30 minutes and 279
       core-minutes of processor time against 220 (Bench run times)
   * - 21
     - only the launch twins are drawn, the strobe twins keep their estimates
     - costs tap_delay margin
     - the stage 0 copy and the strobe buffer are drawn in delay_line's row, the comparator
       replica in timing_comparator
     - cal at every corner on the extracted core, gate_skew
     - 121.8, 125.7 and 123.5 ps at codes 14, 19 and 10 at tt, ss and ff (ext.); skew -10.0,
       +6.2 and -1.1 ps; stage 5 delay sigma (t4 to t5) 4.35 ps, 30 mismatch samples at tt,
       codes from a trim search; one sample of 30 at 116.0 ps against the project's own 117 ps
       (pending)
   * - 22
     - with 1 to 6 uA of the pulses' charge on vmid the hold keeps 41 to 58 degrees
     - breaks loop_stability
     - one L=0.5 sourcing unit, own tail mirror, poly sink degeneration
     - vmid_loop bench
     - at least 64.7 degrees at every corner
