pudpulser datasheet
===================

pudpulser sends 1 ns impulse-radio UWB pulses centred near 4 GHz into a 50 ohm antenna. A trigger
edge runs down an eight-stage current-starved delay line. Each tap fires a glitch generator that
switches a dual-polarity current source onto a lumped 50 ohm combining line, so the antenna sees
the sum of eight weighted, time-shifted pulses. Alternating tap signs make the carrier and the
magnitudes shape the envelope. At wake-up a 5-bit SAR sets the starving current so that eight
stage delays equal one period of the 1 GHz reference.

Every figure on this page is a simulation on the kit's transistor models. The delay line and the
timing comparator are drawn (Layout of the core) and simulated from their extracted netlists
inside the circuit; the other blocks are schematics. The behavioural model does not exist yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Description
   * - vdda, vddtx, vss
     - supply
     - 1.71 to 1.89 V. vddtx feeds the current sources and their 160 pF of decoupling, vdda the rest
   * - en
     - in
     - Must be low while the supplies come up. Low is power-down and resets the logic; high runs
       the IP
   * - clk
     - in
     - 31.25 MHz logic clock, rising edges aligned with rising edges of ref1g
   * - ref1g
     - in
     - 1 GHz calibration reference, may keep running at any time
   * - trig
     - in
     - A rising edge sends one pulse, 2 MHz nominal, ignored until cal_done
   * - iref
     - in
     - 2 uA reference current sourced into the IP
   * - sign7 .. sign0
     - in
     - Tap sign, 1 is positive. sign0 belongs to tap 1
   * - mag23 .. mag0
     - in
     - Tap magnitude, 3 bits a tap, 0 is off. mag2 .. mag0 belong to tap 1
   * - rfout
     - out
     - Antenna pin, AC coupled, 50 ohm
   * - cal_done
     - out
     - Calibration finished, bias settled, taps armed
   * - cal_code4 .. cal_code0
     - out
     - Calibrated DAC code, for observation

Operation
---------

While en is low the IP draws only leakage. The iref pin floats up behind an open switch, clk
stops at the kit's clock-gate cell ahead of the logic and ref1g stops at a NAND that is enabled
only during calibration.

When en rises, the logic counts two clk cycles through its synchroniser and then runs the
calibration:

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Phase
     - Cycles
     - Outputs
   * - Bias, DAC and vmid settle, MSB trial loaded
     - 3
     - fast and boost high
   * - Hand-over from the boosted bias
     - 2
     - boost low, fast high
   * - Successive approximation, MSB first
     - 5
     - arm for one cycle a step
   * - Half unit on
     - 1
     - half high
   * - Done
     - 1
     - done, tx_en high, fast low

Each step sets the trial bit on a rising clk edge and raises arm on the falling edge. The timing
gate launches one ref1g edge down the line and strobes the comparator with the next, through a
copy of stage 0 and of the comparator core, so both paths move alike with the code. A line whose
eighth tap rose before the strobe is early, so its bit is cleared. With clk at 32 ns, cal_done
rises about 408 ns after en. The code is then held, so the tap delay follows later changes of
temperature and supply; take en low and high again to calibrate anew. The first trigger may follow
one clk cycle later. From done on, the clock gate holds the logic's clock low, so the flops draw
nothing while pulses are sent.

After cal_done, each trig edge passes the launch mux into the line. A tap whose magnitude is not
zero fires its PMOS units (sign 1) or NMOS units (sign 0) for the width of its glitch, about 120 ps
once calibrated, and the eight currents add on the line.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - bias
     - iref diode behind a series switch, gates for the DAC unit (vbn_u) and the current sources
       (vbn, vbp). Boosted branches, 20 times the current, settle the gates at wake-up and hand
       over through a unity-gain buffer, whose output (sink_gate) and inverting input
       (buffer_sense) are ports that the level above ties together
   * - starve_dac
     - NMOS mirror DAC of 10 fixed units plus a binary-weighted 1 to 16, and a half unit switched on
       at the end. Its PMOS diode gives vsp to every starving PMOS
   * - delay_line
     - Stage 0 and eight taps, each an inverter and a PMOS-starved inverter, and in the same row
       the strobe path's copy of stage 0 and its buffer. Drawn (Layout of the core)
   * - timing_gate
     - ref1g entry NAND, synchroniser, launch and strobe flops, the trig mux and its twin in the
       strobe path, and the replica's input step
   * - timing_comparator
     - StrongARM latch with lvt inputs and an SR latch, t8 against vmid, and beside it the
       replica of the core that delays the launch by its aperture. Drawn (Layout of the core)
   * - glitch_gen
     - NAND glitch on the rising tap edge, its width from a starved stage on vsp, steered by sign
   * - scs
     - PMOS and NMOS units weighted 1, 2 and 4 with their gate logic and three tapered input
       inverters a polarity
   * - line_bias
     - vmid for the line and the comparator, strong during calibration, then an error amplifier
       against vdda/2 with a class-AB output, biased from the ibias sink of bias. The hold takes
       the pulses' net charge, up to 6 uA either way, and keeps its phase margin while doing so
   * - combining_line
     - Eight-section LC ladder at 50 ohm with Q = 10, back termination at tap 1, DC block and
       rfout at tap 8
   * - sar_cal
     - Synthesisable SAR logic, run through d_cosim on Icarus behind kit buffers, its clock
       through the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1) at transistor level

Results
-------

Figures from the clean-clone run of ``bash .ci/run`` on commit effd5b1 on 2026-12-21 (tables and
post logs of ``signoff run``). The whole-circuit benches simulate the extracted delay line and
comparator inside the circuit; the other blocks are schematics with junctions and estimated wire
loads. The reference pattern is sign +,-,+,-,+,-,+,- and magnitude 2,4,6,7,7,6,4,2 on taps 1 to 8,
triggered at 2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 14 12

   * - Figure
     - Limit
     - tt, 1.8 V, 27 C
     - ss, 1.71 V, -40 C
     - ff, 1.89 V, 85 C
   * - Spectral centre (GHz)
     - 3.5 to 4.5
     - 4.02
     - 0.37 (missed)
     - 4.10
   * - In-band energy (%)
     - at least 60
     - 86.9
     - 34.7 (missed)
     - 82.3
   * - Output, peak to peak (mV)
     - at least 60
     - 204
     - 83
     - 220
   * - Mean tap delay (ps)
     - 117 to 133
     - 121.8
     - 125.7
     - 123.5
   * - Enable to cal_done (ns)
     - at most 500
     - 408
     - 408
     - 408
   * - Supply current at 2 MHz (uA)
     - at most 55
     - 33.3
     -
     -
   * - Power-down current (uA)
     - at most 2
     -
     -
     - 1.54
   * - Energy per pulse (pJ)
     - 20 (stretch)
     - 30.0
     -
     -
   * - vmid hold phase margin, 6 uA pushed in to 6 uA drawn out (degrees)
     - at least 60
     - 64.8
     - 64.7
     - 65.9
   * - vmid movement on a 6 uA step either way (mV)
     - at most 50
     - 29.6
     - 33.2
     - 39.2
   * - vmid hold quiescent current, ibias included (uA)
     - at most 1
     - 0.73
     - 0.56
     - 0.89

At ss, 1.71 V, -40 C the PMOS half of each current source passes no pulse at the calibrated
glitch width (96 ps), so only the NMOS taps reach the antenna and the spectrum peaks at 0.37 GHz
(doc/pulse_ss_1v71_m40C.png). The power-down current comes from the powerdown bench at ff,
1.89 V, 85 C, 200 to 328 ns after en falls with both clocks running. It does not include the SAR
logic's own leakage, because the logic runs in Icarus through d_cosim, which draws no supply
current; the clock gate and the logic's input buffers are transistors and are counted. The plan
estimates the logic's leakage at 0.4 uA against the 2 uA limit.

The vmid hold takes the pulses' net charge, about 47 fC a unit of the signed magnitudes' sum, as a
DC current through vmid: up to 5.3 uA at 2 MHz with every tap negative at magnitude 7. Its phase
margin falls as that current grows, because the output device that carries it gains gm, and it is
lowest with 3 to 6 uA drawn. The vmid rows come from the vmid configuration's benches on the
schematic. The plot (``make vmid-loop-plot``) adds the five crossed corners (``signoff sim
signoff/sweep/crossed_output.toml vmid_loop``, 2026-12-21), where the lowest margin is 61.5
degrees, at ff, 1.89 V, -40 C with 2 uA pushed in.

.. image:: vmid_loop_margin.png

Departures from the plan
------------------------

**Boost has its own output.** The plan kept the boosted bias branches on while fast was high, so
the search ran with them and the pulses without them. A small mismatch between the two moves
every stage after the search. boost now falls two cycles before the first decision, the DAC diode
carries iref itself and a unity-gain buffer holds the boosted nodes during the settle phase.
Calibration takes two more cycles than the plan's eleven.

**Launch delay.** The plan placed a fixed delay ahead of stage 0. No inverter delay follows the
comparator's aperture over the corners, so the launch path now runs through a copy of the
comparator core deciding on a fixed step.

**DAC offset.** The fixed part of a stage delay came out near 50 ps, and the drawn line is slower
still at a given current, so the DAC has 10 fixed units rather than about 20 and its vsp diode is
the kit's narrowest PMOS. That keeps two codes to spare at each end of the range on the extracted
line.

**Leakage devices.** Every PMOS that sits off with the supply across it in power-down is
pfet_01v8_hvt, or at least L = 0.18 um, or stacked under an off device. A pfet_01v8 at
L = 0.15 um leaks about 40 nA/um at ff, 1.89 V, 85 C.

**Current-source inputs.** Each polarity enters the current source through three inverters and
a gate rather than one inverter, with the same stage count and threshold type on both sides, so
that a 100 ps glitch still turns the switches on. The drivers sit behind an en-gated header. The
PMOS side's second inverter has a weak pull-up that lengthens its pulse, which balances the two
polarities' charge only near one glitch width (design failures notes).

Not yet built
-------------

The behavioural model, the logic's self-checking bench and its flow, and two of the four planted
faults (the model's and the logic's). Each stands in signoff/pending.
