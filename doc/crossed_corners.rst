Crossed corners
===============

The locked corners pair the slow process with the low supply and the cold end, and the fast
process with the high supply and the hot end. The specification's ranges (1.71 to 1.89 V, -40 to
85 C) allow the other pairings too, and they can hurt a block whose weak side changes with
temperature. Before the corners count as closed, the block benches are therefore run once at
five crossed corners, outside CI, and the whole transmitter runs once with vdda and vddtx 90 mV
apart. The locked corners are not changed.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_1v71_85C
     - ss
     - 1.71
     - 85
     - high
   * - ff_1v89_m40C
     - ff
     - 1.89
     - -40
     - low
   * - ff_1v71_85C
     - ff
     - 1.71
     - 85
     - low
   * - tt_1v80_27C_rc_high
     - tt
     - 1.80
     - 27
     - high
   * - tt_1v80_27C_rc_low
     - tt
     - 1.80
     - 27
     - low
   * - tt_1v80_27C_vddtx_1v71
     - tt
     - vdda 1.80, vddtx 1.71
     - 27
     - typical
   * - tt_1v80_27C_vddtx_1v89
     - tt
     - vdda 1.80, vddtx 1.89
     - 27
     - typical

The corners live in three configurations under ``signoff/sweep/``: ``crossed_timing.toml`` (the
benches of the delay and strobe configurations and of the two drawn blocks), ``crossed_output.toml``
(the benches of the output and vmid configurations) and ``crossed_supply.toml`` (the tx bench). Their
rows are copies of the block rows, so a figure is met or missed against the same limit as at the
locked corners. ``make sweep-crossed`` runs all of them, two runs at a time, each bench in its own
folder under ``build/crossed/``. In the timing configuration the delay line and the comparator are
simulated from their extracted layouts, as in CI. The output side is all schematic.

The tx bench takes vddtx from the parameter ``supply_tx``, which defaults to vdd. The supply
configuration sets it per corner (``params = {supply_tx = 1.71}``), and signoff writes its own
``.param`` lines after the deck's, so they win. vdd stays the vdda and bench rail, so the clocks,
the drivers and the thresholds in the post script follow vdda.

Timing side
-----------

The delay, strobe and drawn-core benches first ran on the tree of 2026-12-21 before the DAC, the
launch replica and the strobe path were re-trimmed on the extracted core (commit ed3d54a). The
glitch, gate_skew, comparator, line_range and dac_settle benches were run again after that re-trim
(commit df48d28), and their rows in the table below are from those runs; the others (glitch_leak,
the wrapper, stage match and offset) are from the first runs, with the earlier DAC of 13 fixed
units, and do not depend on the DAC's sizes.

.. list-table:: Timing side
   :header-rows: 1

   * - Row
     - Limit
     - ss, 1.71 V, 85 C
     - ff, 1.89 V, -40 C
     - ff, 1.71 V, 85 C
     - tt, RC high
     - tt, RC low
   * - vsp_tau
     - at most 4 ns
     - 4.21 (missed)
     - 3.34
     - 3.81
     - 3.73
     - 3.74
   * - dac_static
     - at most 16 uA
     - 15.8
     - 14.8
     - 15.0
     - 15.4
     - 15.4
   * - range_slow_end
     - at least 125 ps
     - 187.8
     - 217.8
     - 196.9
     - 195.6
     - 195.6
   * - range_fast_end
     - at most 125 ps
     - 105.4
     - 90.3
     - 94.9
     - 93.9
     - 93.9
   * - glitch_width_calibrated
     - 80 to 140 ps
     - 82.7
     - 91.5
     - 84.6
     - 103.4
     - 103.3
   * - glitch_lag
     - -5 to 5 ps
     - 2.21
     - 6.79 (missed)
     - 5.68 (missed)
     - 1.52
     - 1.55
   * - glitch_leak
     - at most 15 nA
     - 0.0767
     - 0.0565
     - 0.471
     - 0.0484
     - 0.0484
   * - launch_strobe_skew
     - -16 to 16 ps
     - -32.8 (missed)
     - 14.0
     - 9.7
     - -8.7
     - -10.9
   * - comparator_resolves
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wrapper_sequence
     - at most 500 ns
     - 411.4
     - 411.3
     - 411.4
     - 411.4
     - 411.4
   * - wrapper_code
     - exactly 23
     - 23
     - 23
     - 23
     - 23
     - 23
   * - adjacent_stages
     - at most 4 ps
     - 2.79
     - 2.82
     - 2.23
     - 3.24
     - 2.24
   * - input_offset
     - -10 to 10 mV
     - 1.85
     - 0.142
     - -0.542
     - -0.532
     - -0.532


Command: ``signoff sim signoff/sweep/crossed_timing.toml BENCH -j 1 --out build/crossed/timing/BENCH``
for each bench, on 2026-12-21.

The DAC, the line's range, the stage match and the comparator's offset hold at every crossing with
room to spare, and the re-trimmed DAC leaves 19.6 ps below 125 ps at code 29 at ss, 1.71 V, 85 C.
After the re-trim three rows are missed at crossings: glitch_lag at both fast crossings,
launch_strobe_skew at ss, 85 C, and vsp_tau at ss, 85 C (4.21 ns against 4). The narrower vsp
diode of the re-trim raised the time constant at every corner, and ss, 85 C, with the least
current a unit and the most junction capacitance, takes it over the limit; the MSB trial still has
its 14 ns, 3.3 time constants, to settle there.

**launch_strobe_skew.** Before the re-trim the launch path was longer than the strobe path and the
aperture together at every crossing, by 42 ps (ff, -40 C) to 120 ps (ss, 85 C), and by 78 ps at tt,
the same figure as at the locked tt corner on the extracted core then. The table gives those runs.
After the re-trim (the replica's output inverters with twice the pull-up, a smaller step, and a trim
load on strobe_q) the skew is -10.9 to +14.0 ps at four crossings and -32.8 ps at ss, 1.71 V, 85 C,
where the aperture is 224 ps (``signoff sim signoff/sweep/crossed_timing.toml gate_skew -j 5`` on
2026-12-21, commit df48d28). The calibration sweep puts the mean tap delay at 120.9 ps at that
corner (code 16, Calibration sweep), so the miss costs tap-delay margin and is listed in
signoff/pending as crossed_gate_skew.

.. list-table:: gate_skew on the extracted core before the re-trim (ps)
   :header-rows: 1

   * - Corner
     - Launch less strobe path
     - Aperture
     - Skew
   * - ff, 1.89 V, -40 C
     - 94
     - 51
     - -42
   * - ff, 1.71 V, 85 C
     - 127
     - 75
     - -52
   * - ff, 1.89 V, 85 C (locked)
     - 108
     - 55
     - -53
   * - tt, RC high
     - 168
     - 90
     - -78
   * - ss, 1.71 V, -40 C (locked)
     - 429
     - 336
     - -94
   * - ss, 1.71 V, 85 C
     - 343
     - 224
     - -120

The excess of the launch path over the aperture grows from 42 to 120 ps as the corner slows, and
ss, 85 C is worse than the locked slow corner although its aperture is shorter. The spread is
78 ps over the crossings against 41 ps over the locked corners, so a fixed offset of the launch
replica cannot hold 16 ps everywhere. The replica must follow the aperture in scale as well as in
offset, and we propose that its re-trim is checked at ss, 85 C and ff, -40 C as well as at the
locked corners.

**comparator_resolves.** Before the re-trim the bench gave one wrong decision at every crossing and
at the locked corners, in the memory test (a 0.1 mV input right after a 30 mV decision of the other
sign), and at ss, 85 C no total, because one end of its search bracket did not give its own
decision. The drawn comparator's own offset (-0.53 mV at tt) was larger than the test's 0.1 mV, and
at ss the decision was read before the comparator had settled. The bench now steps 0.1 mV about the
offset that the second strobe finds and reads the memory decision 6 ns after the strobe, and it
gives no wrong decision at any crossing (run of commit df48d28, 2026-12-21).

**glitch_lag.** pulse_n lags pulse_p_n by 5.7 to 6.6 ps at ff, 1.89 V, -40 C and by 4.8 to 5.5 ps
at ff, 1.71 V, 85 C, against 5 ps (6.5 to 6.8 and 5.4 to 5.7 ps after the DAC re-trim). We traced both outputs from their own taps in the glitch bench
at code 16 and plotted them:

.. list-table:: Delay of each stage of glitch_gen from its tap (ps), glitch bench at code 16
   :header-rows: 1

   * - Corner
     - lead2 falls
     - ts_n rises
     - pulse_n_b falls
     - pulse_n rises
     - ts_p rises
     - pulse_p_n falls
     - Lag
   * - ff, 1.89 V, -40 C
     - 110
     - 149
     - 170
     - 195
     - 165
     - 189
     - 5.7
   * - ss, 1.71 V, 85 C
     - 194
     - 243
     - 280
     - 316
     - 269
     - 316
     - 0.5

Both paths start at lead2. The negative one then has three stages (an inverter with an hvt pull-up,
the NAND and an output inverter with an hvt pull-up), the positive one two (a weaker inverter with
an hvt pull-up and the NAND). The two only match while the slow ts_p stage is worth exactly two
stages of the other path, and that ratio moves with temperature and supply: ts_p takes 69% of its
path at ff, -40 C and 62% at ss, 85 C. At the locked fast corner (1.89 V, 85 C) the same bench
gives 3.0 ps (``signoff sim signoff/delay.toml glitch --corner ff_1v89_85C`` on 2026-12-21), so it is
the cold end, or the low supply, that takes the fast process over the limit. We propose that both outputs come through
the same number of stages of the same threshold type, as the current source's two driver paths
do, so that the lag no longer rests on one stage balancing two.

Output side
-----------

.. list-table:: Output side
   :header-rows: 1

   * - Row
     - Limit
     - ss, 1.71 V, 85 C
     - ff, 1.89 V, -40 C
     - ff, 1.71 V, 85 C
     - tt, RC high
     - tt, RC low
   * - bias_buffer_overshoot
     - at most 15 %
     - 5.09
     - 5.41
     - 6.33
     - 4.32
     - 6.01
   * - bias_buffer_ring
     - at most 2 %
     - 0.285
     - 0.313
     - 0.426
     - 0.203
     - 0.388
   * - bias_current
     - at most 6 uA
     - 4.57
     - 4.53
     - 4.61
     - 4.55
     - 4.54
   * - bias_handover_corners
     - at most 1 %
     - 0.237
     - 0.045
     - 0.0557
     - 0.0804
     - 0.044
   * - bias_settle_vbn
     - at most 160 ns
     - 382.1 (missed)
     - 289.9 (missed)
     - 274.5 (missed)
     - 314.2 (missed)
     - 301.0 (missed)
   * - bias_settle_vbp
     - at most 160 ns
     - 624.9 (missed)
     - 470.4 (missed)
     - 590.9 (missed)
     - 580.7 (missed)
     - 560.8 (missed)
   * - scs_leak
     - at most 15 nA
     - 0.318
     - 0.132
     - 1.25
     - 0.0802
     - 0.0802
   * - line_leak
     - at most 0.5 uA
     - 0.000803
     - 3.76e-07
     - 0.0251
     - 1.13e-05
     - 1.13e-05
   * - balance
     - at most 5 %
     - 200 (missed)
     - 6.7 (missed)
     - 53.7 (missed)
     - 9.6 (missed)
     - 10.1 (missed)
   * - vmid_step
     - at most 50 mV
     - 33.5
     - 23.8
     - 41.1
     - 29.2
     - 30.6
   * - vmid_quiescent
     - at most 1 uA
     - 0.640
     - 0.823
     - 0.854
     - 0.728
     - 0.717
   * - vmid_settle
     - at most 160 ns
     - 154.0
     - 105.8
     - 120.5
     - 144.3
     - 112.3
   * - vmid_hold_stability
     - at most 1 mV
     - 0.375
     - 0.429
     - 0.111
     - 0.264
     - 0.228


Command: ``signoff sim signoff/sweep/crossed_output.toml BENCH -j 1 --out build/crossed/output/BENCH``
for each bench, on 2026-12-21. The balance bench needed a one-line fix first (below).

The bias buffer, the leakage rows and the vmid hold pass at every crossing. The vmid rows come from
``signoff sim signoff/sweep/crossed_output.toml vmid_hold -j 5`` on 2026-12-21, on the hold as it
now stands. vmid settles in 154 ns at ss, 85 C, 6 ns inside its limit; the strong arms alone set
that figure. The loop's margin under a DC load, from the vmid_loop bench and the same rows as the
vmid configuration (run the same way):

.. list-table:: vmid_loop, phase margin (degrees, at least 60)
   :header-rows: 1

   * - Load on vmid
     - ss, 1.71 V, 85 C
     - ff, 1.89 V, -40 C
     - ff, 1.71 V, 85 C
     - tt, RC high
     - tt, RC low
   * - 1 uA pushed in
     - 72.4
     - 62.9
     - 74.5
     - 73.8
     - 67.1
   * - 2 uA pushed in
     - 72.2
     - 61.5
     - 72.6
     - 73.8
     - 65.8
   * - 3 uA pushed in
     - 73.3
     - 62.0
     - 73.2
     - 74.9
     - 66.5
   * - 4 uA pushed in
     - 74.9
     - 63.0
     - 74.4
     - 76.3
     - 67.8
   * - 5 uA pushed in
     - 76.5
     - 64.2
     - 75.8
     - 77.7
     - 69.3
   * - 6 uA pushed in
     - 78.3
     - 65.6
     - 77.4
     - 79.1
     - 70.9
   * - 1 uA drawn out
     - 70.9
     - 78.5
     - 78.8
     - 75.7
     - 73.6
   * - 2 uA drawn out
     - 66.7
     - 74.3
     - 74.7
     - 71.9
     - 69.0
   * - 3 uA drawn out
     - 64.7
     - 71.4
     - 72.3
     - 69.5
     - 66.2
   * - 4 uA drawn out
     - 64.2
     - 69.3
     - 70.6
     - 68.0
     - 64.4
   * - 5 uA drawn out
     - 65.4
     - 67.8
     - 69.5
     - 67.0
     - 63.3
   * - 6 uA drawn out
     - 71.0
     - 66.5
     - 68.8
     - 66.5
     - 62.8

The worst crossing is ff, 1.89 V, -40 C with 2 uA pushed in, 61.5 degrees, where the weak-inversion
gains of the amplifier and of sink_gate are highest. The 6 uA step moves vmid most at ff, 1.71 V,
85 C (41.1 mV), where the pushed side runs short of room at the top of source_gate (design
failures, vmid hold loop).

The two
bias settling rows are missed at every crossing, as they are at the locked corners (signoff/pending,
bias_settle_vbn and bias_settle_vbp), and by similar amounts.

**balance.** The table gives the balance bench as it now stands: from the settled bias, with the
extracted delay line, so the glitch has its calibrated width at each crossing (codes 15, 14, 14,
13 and 13; ``signoff sim signoff/sweep/crossed_output.toml balance --samples 0 -j 5`` on
2026-12-21, commit 36e8d34). At ss, 1.71 V, 85 C one polarity gives no pulse at all (200%), and at
ff, 1.71 V, 85 C the two differ by 54%. The rest of this section reads the first runs, on the
bench that fired its pulses while vbp was still settling and calibrated the schematic line, with
the same source. There the charges of the code-7 pair differed by 24% at ss, 1.71 V, 85 C and by
20% at ff, 1.89 V, -40 C, against 5%. ff at 1.71 V and 85 C gives 3.2%, and tt with either RC corner 6.3 and
7.7%. The tt figures are not a crossing effect. On this tree the locked corners give
2.9% at ss, 1.71 V, -40 C, 7.5% at tt and 10.5% at ff, 1.89 V, 85 C (``signoff sim
signoff/output.toml balance --samples 0 --corner CORNER`` on 2026-12-21), where signoff/pending
still gives 3.1% at tt and 3.3% at ff from runs before the merge of the current sources and the
vmid hold. The two crossings are still the worst by a factor of two.

.. image:: crossed_balance.png

The plot shows the code-7 pair at the two worst crossings, from the balance bench with the current
and the 4-unit switch and source nodes written out. The charge of each polarity is the product of
a plateau current and the time the switch is on, and the two polarities get their charge in
different ways:

.. list-table:: Code-7 pair, balance bench
   :header-rows: 1

   * - Corner
     - PMOS switch on (ps)
     - PMOS plateau (mA)
     - Positive charge (fC)
     - NMOS switch on (ps)
     - NMOS plateau (mA)
     - Negative charge (fC)
   * - ss, 1.71 V, 85 C
     - 231
     - 2.38
     - 546
     - 143
     - 3.34
     - 429
   * - ff, 1.89 V, -40 C
     - 177
     - 2.44
     - 475
     - 139
     - 4.17
     - 581

The PMOS side carries about 2.4 mA for a long time, and the NMOS side 3.3 to 4.2 mA for a short
time. Equal charge therefore rests on two ratios that track different things. The PMOS switch's
on-time is set by the weak pull-up in its driver (Design failures, corner compensation in the PMOS
path), which ends the PMOS pulse later where PMOS devices are slow. It gives 231 ps at ss and hot
and 177 ps at ff and cold, while the NMOS driver gives about 140 ps at both. The NMOS plateau
follows the drain voltage of its L = 0.15 um units, which is 0.26 V at ss, 85 C and 0.45 V at ff,
-40 C, while the PMOS units see 0.48 V at both.

The bias itself tracks. In the bias_settle replicas at a fixed 0.35 V the unit currents barely
move: NMOS 483 to 508 uA for ten fingers and PMOS 282 to 288 uA for 29 fingers over the five
crossings, and 478 to 501 uA and 283 to 286 uA at the locked corners. The spread comes from the
pulse. The compensation was set at the locked corners, where process and temperature pull the two
ratios the same way and cancel. At the crossings they pull apart, so it gives the PMOS side too
much at ss, 85 C and too little at ff, -40 C.

The proposed fix in scs is to give each polarity its charge on its own terms: equal switch
on-times from driver chains with the same stages, and equal plateau currents, with NMOS units long
enough (L = 0.25 um like the PMOS units, or cascoded) that their current does not follow a drain
voltage of 0.26 to 0.45 V. The balance bench at these two crossings should then join the rows of
the output configuration.

Whole transmitter with vdda and vddtx apart
-------------------------------------------

The tx bench ran once with vddtx at 1.71 V and once at 1.89 V, vdda at 1.80 V in both, at tt and
27 C, with the delay line and comparator extracted. vddtx at 1.71 V under vdda at 1.80 V is the
split that leaves the current sources the least headroom.

.. list-table:: tx bench, tt, 27 C, vdda 1.80 V
   :header-rows: 1

   * - Row
     - Limit
     - vddtx 1.71 V
     - vddtx 1.89 V
   * - pulse_centre
     - 3.5 to 4.5 GHz
     - 4.36
     - 4.35
   * - inband_energy
     - at least 60 %
     - 75.2
     - 72.0
   * - output_pp
     - at least 60 mV
     - 186
     - 215
   * - supply_current
     - at most 55 uA
     - 32.0
     - 32.9
   * - energy per pulse (not a row here)
     -
     - 28.4 pJ
     - 30.0 pJ
   * - cal_code, tap delay
     -
     - 25, 115.4 ps
     - 25, 115.6 ps
   * - vmid drift over the pulses
     -
     - 8.8 mV
     - 10.1 mV

Commands: ``signoff sim signoff/sweep/crossed_supply.toml tx --corner tt_1v80_27C_vddtx_1v71
--out build/crossed/supply_vddtx_1v71`` and the same with ``tt_1v80_27C_vddtx_1v89``, on
2026-12-21. The first run's post script could not import scipy because the
project's venv was not on PATH, so its figures come from ``benches/tx_post.py`` run by hand on the
same waveforms with the venv's Python and the corner's variables set. The energy per pulse now
takes each supply at its own voltage.

Every row is met in both directions. The output moves 15% between the two vddtx levels, nearly
all of it on the positive lobes (plots below). The PMOS units and their switches sit between vddtx
and the line, so their drain voltage and current rise with vddtx, while the NMOS units sit between
the line, which follows vmid and so vdda, and vss. At 1.89 V the larger positive lobes leave more
charge at low frequency and the in-band share falls by 3 points. The short tap delay (115 ps at code 25) is the extracted
core's calibration, which is being re-trimmed, and it sets the 4.35 GHz centre. It is not caused
by the split supplies, since the delay line runs from vdda.

.. image:: crossed_tx_vddtx_1v71.png

.. image:: crossed_tx_vddtx_1v89.png

What was not run
----------------

Every bench ran once a corner without mismatch. ``make sweep-crossed`` was not run as one command:
the benches ran one signoff sim at a time with ``-j 1``, beside the tx runs, to keep two ngspice
processes at most, but for vmid_hold and vmid_loop, which ran with ``-j 5`` on an idle machine. The output configuration's scs_peak, the whole-circuit cal, taps and powerdown
benches and the stability bench were not run at the crossings (make sweep-corners covers the
calibration at ss, 85 C and ff, -40 C); the vmid loop ran there under load in the vmid_loop bench.
The timing rows were taken before the re-trim of the DAC, the launch replica and the strobe path,
and must be run again after it.

Run times
---------

Each figure is one ngspice run on one core, on a machine shared with other jobs (2026-12-21). A
whole ``make sweep-crossed`` is about 169 core-minutes, 121 of them in the block benches and 48 in
the two tx runs. It is not part of ``make check``.

.. list-table:: Minutes a run
   :header-rows: 1

   * - Configuration
     - Bench
     - ss, 85 C
     - ff, -40 C
     - ff, 1.71 V, 85 C
     - tt, RC high
     - tt, RC low
   * - crossed_timing
     - comparator
     - 2.2
     - 2.4
     - 1.6
     - 1.5
     - 2.3
   * - crossed_timing
     - comparator_offset
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - crossed_timing
     - dac_settle
     - 0.6
     - 0.6
     - 0.7
     - 0.6
     - 0.6
   * - crossed_timing
     - gate_skew
     - 4.7
     - 6.3
     - 5.9
     - 5.7
     - 4.7
   * - crossed_timing
     - glitch
     - 2.8
     - 2.6
     - 3.1
     - 2.9
     - 3.7
   * - crossed_timing
     - glitch_leak
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - crossed_timing
     - line_range
     - 1.1
     - 1.2
     - 1.0
     - 0.9
     - 0.9
   * - crossed_timing
     - sar_smoke
     - 0.7
     - 0.7
     - 0.7
     - 0.7
     - 0.7
   * - crossed_timing
     - stage_match
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - crossed_output
     - balance
     - 5.9
     - 7.0
     - 6.1
     - 7.4
     - 8.0
   * - crossed_output
     - bias_settle
     - 0.6
     - 0.8
     - 0.5
     - 0.8
     - 0.7
   * - crossed_output
     - bias_step
     - 0.4
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - crossed_output
     - scs_leak
     - 0.7
     - 1.1
     - 0.7
     - 1.0
     - 1.0
   * - crossed_output
     - vmid_hold
     - 0.6
     - 0.6
     - 0.7
     - 0.7
     - 0.5
   * - crossed_output
     - vmid_loop
     - 1.1
     - 2.1
     - 1.2
     - 1.3
     - 1.3

The two tx runs took 24.6 and 23.0 minutes.
