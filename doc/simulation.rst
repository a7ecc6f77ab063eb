Simulation notes
================

Every figure of the transmitter comes from ngspice 45 on the kit's transistor models, run by
``signoff`` at the corner named. These notes explain the settings that the benches rely on.

Solver settings
---------------

The configurations in ``signoff/`` set ``.option klu`` and ``set xtrtol=7``. ngspice lowers the
truncation tolerance trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is
present, and the SAR logic runs through XSPICE's d_cosim; the analog default is restored because
the time points that trtol 1 adds fall where they do not help (below). KLU factors the 9,000
equations of the whole circuit about four times faster than the sparse solver.

KLU does not suit every deck. The block benches of the output configuration, which hold eight
current sources on the line with their bias, took about 40 Newton iterations a time point on KLU
and 2 on the default sparse solver, so that configuration leaves KLU out, and so does the vmid
configuration.

The whole-circuit configuration also integrates with gear. Under the trapezoidal rule the
calibrated code followed the solver's step (Design failures, calibration decided by the time
step): at tt the cal deck gave codes 11, 13, 14 and 15 under different step controls, and 12, with
a mean tap delay of 125.27 ps, when every step was held to 10 ps. The gate_skew bench, run at 5 ps
steps, puts the launch and the strobe within 0.1 ps of each other, which is what code 12 means.

Whole-circuit benches
---------------------

Four benches simulate more than one block with the logic or its sequence, and they hold most of the
sign-off's time, so each simulates only what its figures need.

The cal bench runs the calibration core (``spice/core.spice``): the logic and its clock gate, bias,
the DAC, the timing gate, the delay line, the comparator, line_bias and each tap's front end
(glitch_input) as the tap's load on the line and on vsp. The glitch generators' later stages, the
current sources and the combining line are left out, since nothing of them reaches the line during
calibration. The transmitter (``spice/pudpulser.spice``) is the same core with the taps and the line
around it, so both benches see the same line. The bench is a command, ``benches/cal_run.py``, that
includes the sign-off's header and netlist in its own decks. At each corner it runs the closed loop
with the logic (``benches/cal.sp``) and prints ``closed_loop = 1``. In a mismatch sample it finds the
code by a trim search of the same blocks instead (``benches/cal_trim.sp``): each trial starts from the
settled state of a SAR step at a trial code set by the bench, launches the line and strobes the
comparator once, and reads early; the search walks from the typical code to the largest code that is
not early, which is the code that the SAR keeps as long as early rises with the code, and a last
trial with the half unit on gives the tap delays. It prints ``closed_loop = 0``. At tt without
mismatch the trim search gave the closed loop's code (12) and a mean tap delay 0.7 ps longer (hand run
of 2026-12-20 on the schematic).

The tx bench ends after its second trigger, 500 ns after the first. The supply current at 2 MHz is
the charge drawn over a 40 ns window around the second pulse plus the mean current of the last whole
clk period before that window over the rest of the 500 ns period, iref included. The taps bench
runs the output blocks and the line without the logic: the bench plays the wake-up sequence and holds
the DAC at code 12 with the half unit, the typical calibrated code, since its rows are typical ones.
The powerdown bench calibrates, sends two pulses, lowers en with both clocks running, and measures
from 100 to 200 ns after the fall; calibration is not paced there, because the code found does not
matter, only the state that operation leaves.

Time-step pacing and clocks
---------------------------

The errors sit in the regeneration of the launch replica and the comparator, which ngspice's
truncation-error estimate does not bound, so the whole-circuit decks pace the solver where those
latches decide and where a pulse is measured. The harness ``pacer`` is a chirped sine on 100 pF
that touches nothing else: its frequency rises from nil to a value that makes the solver take
about 7.5 ps steps under gear, holds over the window and falls back, so the window costs about a
time point every 7.5 ps and the rest of the run is left alone. The chirp's ramp is 1 ns or more,
several times the deck's largest step, because a sine switched on at full frequency aliased
against 100 to 300 ps steps and went unseen. The windows are 2 to 7 ns after the falling clk edge
of each of the five calibration steps (the harness ``calibration_pacer``), 2.6 to 5.6 ns in each
trial of the trim search, and the first 4 ns of each measured pulse; each post script
(through ``benches/pacing.py``) fails a run whose step inside a window exceeds 20 ps, so a run
whose pacing failed gives no figure.

The clocks ref1g and clk come from the harness ``clock``, a tanh-shaped source with 50 ps edges
(10 to 90%) and no breakpoints. A pulse source's four corners a period are breakpoints, and after
each the solver restarts from a step of a few ps; for ref1g that was about 11 time points a
nanosecond for nothing. With both changes the cal deck at tt takes about 8,600 time points where
it took 13,700, and gives the same code as 10 ps steps throughout (44,000 points); these counts
are from hand runs of 2026-12-20 of the deck that ``signoff sim`` wrote (Design failures,
calibration decided by the time step). Read afterwards from the waveforms of the CI run of commit
34a2d3b, no step inside a checked window or across its ends exceeded 15.5 ps in its 37 cal, tx
and taps runs.

The largest step stays at 100 ps in every deck. Outside the paced windows the tx bench's step is set
by ref1g, which keeps running after calibration, not by the largest step: on the extracted core at
tt the tx deck took 1,093 s with a 100 ps largest step and 1,040 s with 300 ps, with the same code
(25) and figures within 0.1% (hand runs of 2026-12-21, one core each, ref1g stopped after cal_done
in both). The trim search's runs are 6 ns long and paced for half of that. A larger step would save
about 5% of the whole-circuit runs, so it is not taken, and the runs at 10 ps steps that it would
need at every corner are not made. The tx run with ref1g running took about 1,500 s (signoff sim of
2026-12-20 under a similar load), so stopping it saves about a quarter, but the tx bench keeps it
running, because the supply current must count what a running reference costs (Design review,
finding 1); it moved the supply current from 32.5 to 32.2 uA.

Before this the decks had sampling grids, pulse sources whose 10 fs pulses every 20 ps made the
solver land a point there. Each such pulse also made it restart from femtosecond steps, about 24
time points for every 10 ps of grid, and the grids did not bound the latch errors.

Wire loads and junctions
------------------------

Every MOS device carries its junction areas and perimeters. Nets longer than a few um inside a
block carry an estimated wire capacitance, 0.1 fF per um of route, named ``cw_NET``. The figure
is Magic's sky130A metal 1 capacitance (25.8 aF/um2 of area and 40.6 aF/um of perimeter) for a
0.14 um wire, rounded up for neighbours. Each file states the route lengths it assumed. A block
loses its estimates once it is drawn and extracted.

Inductors
---------

The kit has no inductor model, so the combining line uses ngspice L elements with a series
resistance that sets Q = 10 at 4 GHz. The line and pad are outside the drawn core. The package
of each supply is 0.2 ohm and 1 nH in the benches.

Loop gain
---------

The stability bench opens each feedback loop in an AC analysis around its operating point, with
the loop's real load, and finds the phase margin where the loop gain falls through 0 dB.

The vmid hold loop is opened at the sense port of line_bias, the error amplifier's input, which
the level above ties to vmid. The bench ties it through 1 TH, so the DC operating point is the
closed loop's, and drives it from the test source through 1 F. The loop gain is then
-v(vmid)/v(sense). Opening at a gate is exact but for the gate's 1 fF, which leaves vmid's 30 pF
for the driven side.

The margin of that loop depends on the DC current on vmid, because the current sets the gm of the
class-AB output device that carries it. The pulses' net charge returns through vmid: about 47 fC
a unit of the signed magnitudes' sum, 5.3 uA at 2 MHz with every tap negative at 7. The vmid_loop
bench (vmid configuration) draws or pushes 1 to 6 uA through kit mirrors, in 1 uA steps, and reads
the margin at each load with a fresh operating point. There the injection is a 0 V source in
series with sense, which gives the same return ratio. The 1 TH and 1 F break returned a noisy
response once a load flowed.

The bias buffer is opened at a pair of ports too: its output sink_gate and its inverting input
buffer_sense, which the level above ties together. Here the input is the
gate of an 80 um device, about 0.5 pF against some 4 pF on the output, so a voltage injection
alone would read the loop a little high. The bench therefore puts a 0 V source between the two
ports, with a current source beside it on the input side, and runs two AC analyses: one with
the voltage source driven, which gives Tv = -v(sink_gate)/v(buffer_sense), and one with the
current source driven, which gives Ti, the current that returns into the output over the current
that flows into the input. Middlebrook's double injection then gives the loop gain
T = (Tv Ti - 1) / (Tv + Ti + 2) whatever the two sides load each other.

Both loops are measured with their bias boosted (boost high). With boost low the start latch of
bias holds whichever state the operating point finds, and plain Newton landed on either one as
the netlist changed. The vmid loop does not see the difference, because ibias is mirrored from
vbn_u, which sits at the reference voltage in both phases. The deck checks that each latch is set
and prints a failing margin if not. The test sources are run one at a time.
