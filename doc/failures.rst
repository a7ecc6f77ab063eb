Design failures
===============

Each failure met on the way to the first cut, with its cause and the fix taken. Figures are from
schematic simulations at the corner named, run with ``signoff sim`` on the bench named.

Starving chain
--------------

**Fixed part of the stage delay too large.** The part of a stage delay that does not scale with the
starving current came out near 50 ps, not the 20 to 30 ps of the plan, so the DAC needed a wider
current range. N0 was cut from about 20 to 14 units. The cost is half an LSB of about 2.85 ps at
the fast end of the range (line_range bench).

**Starving PMOS in triode.** With L = 0.5 um the starving devices ran so dense that vsp sat at 0.2
to 0.35 V and the delay hardly followed the code. A small series switch PMOS also limited the
current. The starving PMOS went to L = 0.18 um with more width, and the switch to W = 2.5 um.

**vsp time constant against matching.** The time constant grows with L squared, which set
L = 0.18 um for the starving devices and the vsp diode. The dac_settle bench gives 2.9 to 3.05 ns
against 4 ns.

**Glitch too wide.** Weak gates in the first glitch generator gave 150 to 190 ps. Tapered
inverter chains and larger output gates brought it to 94 to 126 ps (glitch bench).

**pulse_n collapsing at ss.** A NOR output stage with slow edges narrowed pulse_n to 61 ps at
ss, -40 C. Both outputs now come from the same NAND3 with sharp edges.

Calibration loop
----------------

**Comparator too slow at ss.** With nfet_01v8 inputs at vdda/2 the aperture was 139 ps at tt and
537 ps at ss, -40 C, and a 10 mV input did not resolve at ss. An lvt input pair and a smaller
latch brought the aperture to 41 and 105 ps (comparator bench).

**Inverter delay could not follow the aperture.** The aperture grows 2.5 times from tt to ss,
inverters only 1.2 to 1.4 times, so a fixed inverter delay in the launch path left skews of -51 ps
at tt and -133 ps at ss. The launch delay is now a copy of the comparator core deciding on a fixed
input step (gate_skew bench: +0.1 ps at tt).

**Unknown band in the input bridge.** Between the two thresholds of adc_bridge Icarus saw x, and
0 to x to 1 on clk counted as two rising edges. The bridge now has one threshold at vdda/2.

**Analysis run twice.** A ``.tran`` card plus ``run`` in the control block ran the transient twice,
and the second run could not reuse the Icarus image. The logic benches run their transient only
from the control block.

Output and bias
---------------

**Model limit at ff.** nfet_01v8 with two fingers of 2.75 to 3 um stopped ngspice at ff, 85 C with
a negative mobility. The NMOS switches use W = 5 um in two fingers.

**Switch leakage into the line.** PMOS switches at L = 0.15 um leaked about 6 uA into the line at
ff, 85 C. They use L = 0.18 um.

**Boosted branches kicking the plain ones.** At the hand-over the drains of the boosted twins
collapsed, pulled the reference node and moved vbn_u by 5%. The twins now have their own gate node
behind a pass gate.

**Pass gates at ss, -40 C.** Regular pass gates did not conduct with the reference near 0.75 V
from a 1.71 V rail. They are low-threshold devices, each a single device with a half-size dummy so
that the open gate sees a reverse gate voltage and does not leak at ff.

**Plain follower pair for vmid.** A complementary follower pair at 1 uA cannot source or sink
6 uA within 50 mV, because weak inversion needs about 100 mV for that current step. The followers
are now boosted by small mirrors.

**vmid step at ss, -40 C (unmet, pending).** While 6 uA is sunk and sourced after calibration,
the boosted followers hold vmid within 29 mV at ff and 45 mV at tt against the 50 mV of the output
configuration's vmid_step row, but move it 72 mV at ss, 1.71 V, -40 C (CI run of commit f24b7a1),
where the follower mirrors need more gate swing before they wake. Three variants were tried on
the vmid_hold bench at that corner (signoff sim, 2026-12-20): a higher mirror gain with a larger bypass capacitor (about 58 mV), a diode stack that starts the
mirrors earlier (54 to 58 mV), and class-AB clamps (49.7 mV, but at ff, 85 C the clamps fought
each other and the quiescent current broke its 1 uA row). None held both rows, so the row stands
in signoff/pending with its figure, and the first cut keeps the boosted followers.

**Positive taps silent at ss, -40 C.** In the tx bench at ss the PMOS units sent almost nothing:
the spectral peak fell to 0.3 GHz and the in-band energy to 52%. The current source's single input
inverter, a W=8 hvt pull-up, lifted pulse_p only to 0.65 V within the 120 ps glitch, into about
50 fF of NAND input. The NMOS side reached 1.25 V on its largest switch gate. The scs_peak bench
had not shown it, because its pulses came from kit gates that widen at ss. Its pulses are now
100 ps wide at every corner, straight from the sources, and each input path is three inverters.
The taper took three tries on that bench and the tx bench (2026-12-20):

- Strong leading edges with weak trailing ones stretched the current pulses to 170 to 200 ps. At
  tt the spectral peak fell to 3.84 GHz with 74% in band, and at ss the NMOS pulses were 198 ps
  against 114 ps for the PMOS ones, which left one zero crossing in the output.
- Equal rise and fall at tt with a fan-out near 3 lost the pulse inside the chain at ss, -40 C,
  where the PMOS lose 35% of their drive and the NMOS 11% (sizing/leakage.py). The first stage
  shortened 100 ps to 66 ps and the third never switched.
- A fan-out near 2 with stronger first stages keeps every edge well under 100 ps. The scs_peak deck gives
  2.70 mA (PMOS) and 4.32 mA (NMOS) at ss and 3.60 and 4.03 mA at tt.

With the third chain the tx bench at tt gives 4.15 GHz, 83.0% in band and 202 mV (CI run of commit
f24b7a1). At ss both polarities now fire, but the PMOS units still give about 60% of the NMOS
current, so the alternating pattern leaves charge on the line each pulse (vmid moves 20 mV over
three pulses), and the spectrum peaks at 0.31 GHz with 51.3% in band. Balancing the two unit
currents at ss, -40 C is left for the corner work, and both rows stand in signoff/pending.

**Leakage in power-down.** The first powerdown run drew 13 uA at ff, 1.89 V, 85 C. Short
pfet_01v8 devices that sit off with the supply across them in the glitch generators and current
sources leak about 40 nA/um there (sizing/leakage.py). Those devices are now hvt, L = 0.18 um or
stacked under an off device.

Whole transmitter
-----------------

**Simulation too slow.** The first cal run took 18.5 minutes for 450 ns. ngspice lowers trtol to 1
for the whole circuit when XSPICE devices are present, which doubled the time points, and the
sparse solver spent a third of the time in factoring 8,500 equations. KLU and ``set xtrtol=7`` (the
analog default) brought it to 6.3 minutes with the same calibrated code.

**KLU stalling the block benches.** With the whole output configuration on KLU, the scs_peak bench
timed out after 30 minutes at tt and ss. A 5 ns run showed the cause: 40 Newton iterations a time
point from the very start, against 2 without KLU, for the same netlist. The tx bench on KLU takes
4.5 a point, so the whole-circuit configurations keep KLU and the output configuration uses the
default sparse solver. scs_peak now runs in about 3 minutes.

**Time limits under full load.** In the CI run of commit f24b7a1 the tx runs at tt and ss took
59 minutes with eight runs sharing the cores, and the one at ff hit the 60-minute limit and gave no
figure. Alone, tx takes about 20 minutes. The tx and taps benches now allow 150 minutes, cal and
powerdown 60.

**Tap crossings interpolated across coarse steps.** The solver's own steps reached 60 to 100 ps on
the tap ramps, so the interpolated 50% crossings scattered stage delays from 102 to 125 ps in one
run. A grid of breakpoints every 10 ps while the taps fire gives 119 to 122 ps in the same run.
That grid was later replaced by the pacer of the next entry: its 10 fs pulses each forced the
solver down to femtosecond steps, about 24 time points for every 10 ps of grid.

**Calibration decided by the time step.** The cal bench at tt gave code 14 and a mean tap delay
of 119.0 ps in the CI run of commit f24b7a1. Hand runs of the deck that ``signoff sim`` wrote, at
tt on 2026-12-20, showed that the code came from the solver's step, not from the circuit:

- clock sources with smooth 50 ps edges in place of pulse sources: code 11, 128.8 ps;
- the same with trtol 3: code 15, 116.3 ps; with trtol 1: code 13, 122.1 ps;
- every step held to 10 ps, with either kind of clock source: code 12, 125.27 ps.

The last is the design's 125 ps and agrees with the gate_skew bench (+0.08 ps at tt), which runs
at 5 ps steps. Between two coarse runs the launch edge through the replica moved 97 ps while the
reset edges agreed within 0.5 ps, so the error sits in the regeneration of the launch replica and
the comparator, which the truncation-error control does not bound; a tighter trtol did not cure
it. Fix, in two parts:

- A harness pacer, a chirped sine on a capacitor that touches nothing else, holds the step near
  10 ps over each calibration step's launch and strobe and over each measured pulse, and the
  clocks come from sources without breakpoints. With the trapezoidal rule and a largest step of
  100 ps this gave code 12 and 125.27 ps. At 200 and 300 ps it gave codes 17 and 15, but there the
  chirp, switched on within 300 ps, had aliased against the coarse step in most windows and gone
  unseen (mean steps of 21 to 109 ps inside them); at 100 ps it had failed in the first window.
  The ramp is now 1 ns or more, and each post script fails a run whose step inside a window
  exceeds 20 ps.
- Gear integration, whose stricter error estimate caught the chirp in every window. The paced
  deck gives code 12 and 125.28 ps at a largest step of 100 ps and 125.29 ps at 300 ps, in 8,576 and 7,717 time points, against 13,675 for the wrong result and
  44,348 for 10 ps steps throughout.

Every figure of earlier runs that follows the calibrated code is superseded by the CI run that the
README names.


**Calibration a clk cycle later with the clock gate.** With clk AND en as the logic's clock, en
rising while clk was high made an edge of its own, so the first calibration step began one cycle
early. Through the kit's clock gate the enable only passes while clk is low, so cal_done now rises
near 418 ns instead of 386 ns (enable to calibrated 408 ns against 500 ns, cal bench at tt on
2026-12-20). The first whole-circuit runs after the change still triggered at 418 ns, before
cal_done, and paced windows 32 ns early; the triggers moved to 450 ns and the windows with them.

**Power-down current drifting after operation.** The first powerdown run after calibration and two
pulses drew 6.9 uA from vdda 50 ns after en fell at ff, 1.89 V, 85 C, and still 4.6 uA 400 ns later
(signoff sim on 2026-12-20), against 0.89 uA from an operating point. In power-down the strong
arms of line_bias are off and vmid floats, so the leakage of the wide top switch charged vmid's
30 pF and the 10 pF DC block from 0.9 V towards the 1.87 V where leakage balances, for some
microseconds. vmid is now pulled to vdda while en is low, which is where it would end anyway, and
the same run gives 1.62 uA between 100 and 200 ns after the fall. Starting from vdda instead of
the leakage level made vmid settle 169 ns after en at ss, -40 C against 160 ns, so the arms went
from 840 to 580 ohm: 126 to 135 ns at the three corners (vmid_hold bench).

**Where the whole-circuit time goes.** After calibration the tx bench at tt takes about 15 time
points a nanosecond, although its largest step is 100 ps. The supply current rings at the
package's resonance after every ref1g edge, but damping the delay line's decoupling with 40 ohm
left the count within 2% over the first 150 ns, and the trapezoidal rule took 10% fewer points
there at the same run time. Neither was kept. The count comes from the 1 GHz edges themselves and
the activity that follows them.

Drawing the core
----------------

Met on the way to the drawn delay line and comparator (``layout/core.py``), with Magic's full
DRC, the kit's KLayout deck, ``signoff extract`` and the blocks' own rows.

**Poly contacts too near P diffusion.** Magic's licon.9 and psdm.5a want 0.235 um from a poly
contact to P diffusion, not the 0.19 um that holds for N diffusion. Every gate contact now sits
0.235 um from its diffusion, and its poly was widened to keep the 0.05 um around the contact.

**Small met3 in the supply stacks.** The met3 landing of a via2 is under met3's minimum area of
0.24 um2, so each stack from the vdda rail up to the met4 plates got a 0.5 um met3 pad.

**NPC gap between the inn contacts.** The two inn gate contacts of the input pair sit 0.58 um
apart, and their NPC pieces left 0.21 um between them against 0.27 in the KLayout deck. One NPC
piece now covers both.

**Slow line after extraction.** With met1 over every contact column, the first extraction gave
3.6 fF on each tap, 2.5 fF on a and 2.5 fF on x, and at the code-16 current a stage took 139.6 ps
against 99.7 ps for the schematic without wire loads (stage_match, tt). Removing one net's
capacitors at a time showed the taps to be the cause. The columns are now joined on li alone,
sources reach the taps on li, and met1 starts where a net leaves the diffusion: taps 3.19 fF,
x 1.25 fF, but the stage still 139.3 ps. vsp then moved from the gap to a track above the
starving pairs, which took 0.4 fF of coupling off each tap and each a, and the gap lost a track:
taps 2.78 fF, a 1.57 fF, 138.3 ps. Most of what is left is the strips, tracks and gate contacts
that a tap needs. The line stays slower than the schematic assumed, and its range rows miss on
the extracted line (Layout of the core, extracted wiring).

**Stage 8 faster than the others.** Without the dummy comparator input, t8 had 0.5 fF less
wiring than the other taps and stage 8 ran 5.2 ps faster than stage 7 at tt (stage_match). Stage
8 now carries that device's gate contact and strip alone, and the step is 3.2 ps (2.8 ps after
the vsp move).

**Comparator offset from its wiring.** The first drawing put the clk track beside the out b track
only, so clk coupled 0.65 fF into out b and 0.29 fF into out a, and the comparator_offset bench
found -19.4 mV at tt on the extracted netlist (0.005 mV on the schematic). With clk between the
two output tracks it was -3.1 mV. The latch NMOS row then moved 0.6 um up from the xa and xb
tracks, which had coupled the outputs unequally to the two inner nodes: -1.0 mV at tt but
-8.4 mV at ss, 1.71 V, -40 C. Taking the coupling capacitors of one net pair at a time out of
the netlist showed set and clear to be the larger part there. The whole NOR latch had sat left of
the core, so clear crossed the core on met3 while set stayed short (2.5 against 3.1 fF). Each
NOR gate now sits beside its own inverter, the latch is a mirror image, and only early and
early_n cross, on met3 above the vdda rail: -0.45 mV at tt, -6.2 mV at ss and -0.40 mV at ff.
What is left comes from the track order in the channel and from the common-centroid pair
(Layout of the core, rows on the blocks).
**Lighter outputs that broke the balance.** To cut the outputs' wiring, clk was once contacted
above the PMOS row, out of the channel, with the two output tracks a track apart, and the
cross-coupled gate contacts moved 0.22 um away from the other output's drain strip. out a and
out b fell from 3.57 to 3.29 fF, but the offset went to -8.9 mV at tt and -12.8 mV at ff,
because the two outputs then met different neighbours. clk went back between them and the moved
gate contacts stayed: -0.54 mV at tt, -5.8 mV at ss.

**Launch path slowed by the drawn comparator.** With the extracted comparator the gate_skew bench
gives a launch path 154 ps longer and an aperture 45 ps wider than the schematic at tt, a skew
of -100.5 ps against 16 ps. The replica resolves a 20 mV step, and its regeneration time grows
with the outputs' 3.5 fF of wiring far more than the core's aperture does. Not fixed in the
drawing (Layout of the core, effect on the calibration loop).

vmid hold loop
--------------

The boosted followers gave way to an error amplifier against vdda/2 with a class-AB output, biased
from the ibias sink of the bias block. Figures are from ``signoff sim`` on the vmid_hold bench, or
on an AC copy of the loop with ideal bias and load where the entry says so, all on 2026-12-20.

**Two integrators in the loop.** vmid, with its 30 pF and no DC load, is an integrator, so the
output gates must stay a fast node. In the first version their impedance was the output resistance
of L=1 devices at 0.1 uA. With the sink carrying 6 uA the loop crossed near 3 MHz with 3 to 6
degrees of margin, because the pole on sink_gate had fallen to about 300 kHz (AC copy, all three
corners), and vmid rang at 2.5 MHz after each step at tt. The NMOS units went to L=0.15, whose lower
output resistance puts sink_gate near 12 Mohm, and each output device was put on a switch of about
25 kohm that curbs its gm under load. With a 6 uA load that cut gave 33 to 56 degrees while
sourcing and 53 to 71 degrees while sinking, which the entry on the margin under a DC load takes up.

**Short devices against long masters.** A floating-pair source of pfet_01v8_lvt at L=0.35 mirrored
from an L=0.5 diode carried 0.37 uA instead of 0.1, and the amplifier's L=0.35 loads leaked 170 nA
with no gate drive at ff, 85 C. Both pushed source_gate to the rail, and the operating point settled
with vmid near 0 V. A short NMOS source under an L=0.5 master gave 29 nA instead of 0.1 uA at tt and
2.7 nA at ss, and the amplifier absorbed the difference as 42 to 62 mV of offset (AC copy). Every
mirror now matches its master's length: L=1 for the PMOS, L=0.15 for the NMOS.

**No headroom above source_gate at ff.** lvt PMOS units of L=0.5 rest at a source-gate voltage of
0.14 V at ff, 85 C, so the PMOS sources into source_gate ran out of drain voltage while the sink
took its load and vmid moved 60 mV on the 6 uA step at ff. L=1 units rest about 0.1 V lower.

**Output pair against the strong arms.** With the output pair live during fast, sink_gate overshot
to 1.4 V while the NMOS reference came up and pulled vmid 80 mV low at ss. Clamping both output
gates while fast was high was no better, because the floating pair then conducted between the clamps
and held source_gate at 0.38 V, so vmid sat 8 mV high. The pair now sits on series switches that
open while fast is high (the same switches that degenerate it).

**Quiescent current at ff.** The ibias sink gives 0.27 uA at ff, 85 C against 0.21 uA at tt, and
everything mirrored from it grows with it. The first version drew 1.02 uA there against the 1 uA of
vmid_quiescent. The PMOS mirror reference went from four units to six, which scales every mirrored
current and the resting output current by two thirds, for 0.82 uA at ff. A vdda/2 divider of lvt
diodes at L=20 drew 93 nA at tt and 197 nA at ff. Regular PMOS of L=20 draw 3 and 16 nA, and half is
held to vmid while fast is high, so that a slow half node does not matter. The control inverters'
L=0.15 PMOS, off in hold with the whole supply across them, leaked 31 and 80 nA at ff and are now
hvt.

**vmid_settle at ff.** In power-down at ff, 85 C the line's leakage lifts vmid to 1.87 V. The
followers pulled it down to 1.01 V between en and fast, so the strong arms settled it 111 ns after
en. The new output pair, on its degenerating switches and waiting for the NMOS reference, moves vmid
only 13 mV in that time, and the arms then take until 146 ns against the 160 ns of vmid_settle. This
cut leaves it there.

**Kick at the hand-over (open).** When fast falls, the strong arms' switches and the output pair's
switches kick vmid by 4 to 6 mV, and the loop takes it out with its time constant of about 0.6 us,
so vmid is within 0.5 mV of its held level 1 us after the hand-over. The track switch also left
about 4 mV on half, which recovered over a microsecond at tt and far longer at ss; a half-size dummy
now takes that charge back. A whole-circuit tx run at tt (signoff sim on 2026-12-20, before the
dummy, with sense tied to vmid in the calibration core by hand) calibrated to code 12 and showed the
kick: vmid 0.9003 V during calibration, 0.8963 V just after cal_done, 0.9017 V after the third
pulse, so the tx figure for vmid drift over the pulses is mostly this recovery.

**The handover flop at the operating point.** The stability bench holds each bias in its phase with
en high and a steady clock, so the handover flop keeps whatever state the operating point finds. At
ff, 85 C plain Newton failed, gmin stepping dropped the node sets, and the boosted bias came up
handed over. The deck gives plain Newton 1000 iterations, and prints a failing margin for any loop
whose flop is found in the wrong state.

**Closed-loop formula for the bias buffer.** The stability bench reads the buffer's loop gain
as H / (1 - H) from its closed-loop response H, which assumes that both inputs reach the output
alike. Near the crossing they do not, because the plus input goes through the mirror and the tail
node carries a few pF. On a copy of the bias block with the buffer's inverting input opened, a
double injection (Middlebrook's voltage and current return ratios) gave these margins:

.. list-table::
   :header-rows: 1

   * - Corner
     - H / (1 - H), degrees at MHz
     - Double injection, degrees at MHz
   * - tt, 1.8 V, 27 C
     - 90.9 at 27.6
     - 63.7 at 20.1
   * - ss, 1.71 V, -40 C
     - 94.7 at 22.9
     - 69.7 at 18.1
   * - ff, 1.89 V, 85 C
     - 90.6 at 31.5
     - 60.9 at 20.9

A single voltage injection through a large inductor and capacitor at the opened gate gave 62.3
degrees at tt. The bias_step bench agrees with the lower figures: vbn_u overshoots a 10% step of
iref by 7.5% at tt and 9.6% at ff, which a second-order loop shows near 63 and 60 degrees. A copy
with a probe in it cannot stand in the sign-off, since nothing ideal may sit inside the IP to open a
loop, so the bench printed the closed-loop figure until the buffer's output and inverting input
became ports of bias (sink_gate and buffer_sense), which core.spice and every bench tie together
as line_bias's sense is tied to vmid. The stability bench now opens the buffer there and runs
the double injection itself (Loop gain in the simulation notes). On 2026-12-21 (``signoff sim
signoff/pudpulser.toml stability --corner CORNER``) it gave 67.2 degrees at 14.4 MHz at tt,
71.9 at 12.9 MHz at ss and 63.8 at 15.2 MHz at ff, with 31 to 33 dB of loop gain. The crossings
lie lower than on the copy, whose probe loaded the tail node.

**The stability bench after the merge.** With the hand-over flop replaced by the start latch,
the bench's node sets named nodes of the old flop, so ngspice stopped on a syntax error at every
corner. Node sets on the latch then worked at tt, but at ss plain Newton failed and gmin stepping
left the latch half set (0.29 of vdd), and with 30,000 iterations it converged, at ss, on the
latch cleared. Both biases of the bench now run with boost high, which sets the latch whatever
the operating point. The vmid loop reads the same margin that way (78.4 degrees at tt either
way), because its ibias follows vbn_u, which sits at the reference voltage in both phases.

**Margin under a DC load.** The pulses' net charge returns through vmid as a DC current, up to
about 5.3 uA with every tap negative at 7, and the stability bench applied none. The vmid_loop
bench sweeps the load from 6 uA pushed in to 6 uA drawn out. On the cut above it gave 40.8 to 52.3
degrees with 1 to 6 uA drawn at every corner and 58.7 degrees with 3 uA pushed at ff, 1.89 V, 85 C
(``signoff run signoff/vmid.toml`` on 2026-12-21), and 41 to 44 degrees on both sides at the
crossed corner ff, 1.89 V, -40 C. The sourcing PMOS, three L=1 units, carried the drawn load. Its
gm rose from 2 to 31 uS at tt, and the crossing moved from 0.24 to 1.1 MHz. Its gate is the
amplifier's output node, and its gate capacitance rose from 3 to 7 fF in strong inversion, so the
pole there fell to 1.0 MHz, onto the crossing. On the sinking side an L=3.5 switch set the
degeneration, and its resistance halves from 85 C to -40 C.

These were tried first (vmid_loop and vmid_hold at the three corners, ``signoff sim`` on
2026-12-21), and dropped:

- twice the tail current: 48.6 degrees with 6 uA drawn at tt, the pushed side down to 50 degrees,
  because the amplifier's gain rose with its current, and 0.95 uA quiescent at ff;
- 60 pF on vmid: 50 to 53 degrees with 6 uA drawn at tt and ff, and vmid_settle 175 to 189 ns
  against 160;
- the sourcing PMOS as two L=0.5 units: 49 to 50 degrees; as one L=0.35 unit: 56 degrees, but the
  short lvt device rested at several times the current of its L=1 references, 1.10 and 1.44 uA
  quiescent at tt and ff;
- one L=0.5 unit: 55 to 57 degrees drawn; with the amplifier's loads at L=0.5 as well, 61 to 74
  degrees, but the step at ff reached 45.7 mV against 50;
- twice the floating current, on the final amplifier: at ff, 6 uA pushed took source_gate to the
  rail and vmid rose by 0.2 V.

The fix combines five changes. The sourcing PMOS is one L=0.5 unit, a sixth of the gate area, and
the amplifier's loads are L=0.7, which brings its gain under load to about 27. The tail has its
own L=1 mirror, 110, 150 and 200 nA at ss, tt and ff, where the L=0.15 mirror of nbias gave 56,
116 and 196 nA; the output pole follows the tail. The lower diode of each class-AB reference is
doubled, so the pair rests near 0.1 uA and the hold's quiescent current stays at 0.89 uA at ff.
The sink is degenerated by 56 kohm of poly behind a short switch. With 6 uA drawn at tt the pole
on source_gate now sits at 2.7 MHz and the crossing at 1.2 MHz. The margins are 64.7 to 81.4
degrees over the twelve loads at the three corners (``signoff run signoff/vmid.toml`` on
2026-12-21) and at least 61.5 degrees at the five crossed corners.

The pushed side at ff, 85 C keeps the largest static error. The sourcing lvt PMOS rests there at
a source-gate voltage of 0.15 V, and source_gate has about 60 mV above that before the
amplifier's PMOS loads leave saturation. A pushed load must raise source_gate to drive the
floating PMOS harder, so the 6 uA step moves vmid by 39 mV at ff against 30 to 33 mV at tt and ss.

Current sources and bias at the corners
---------------------------------------

The redesign of scs and bias for equal charge in both polarities at every corner. Unless a run is
named, figures are from ``signoff sim signoff/output.toml BENCH --corner CORNER --samples 0`` on
2026-12-20, or from hand runs of the kit's models on single units (mirror tracking, mismatch).

**Diodes that did not track the units.** The old vbn and vbp stacks used 0.42 um devices against
5 and 12 um units. Unit current at 0.3 V then moved +28% (NMOS) and +13% (PMOS) from tt to ss
against the same 1 uA, because the narrow devices sit in other model bins. Building each unit from
the diode's own 2 um finger, written with m, holds it within 2% over the three corners.

**Channel-length modulation at L = 0.15 and 0.18 um.** A unit's current rises 30 to 35% from 0.2 to
0.6 V across it, and the PMOS switch's drop moves the PMOS unit between 0.30 and 0.57 V over the
corners while the NMOS unit stays between 0.35 and 0.47 V. With identical 130 ps gate pulses on
both switches (output stage alone) the imbalance moved from -9% at tt to -17% at ss and -4% at ff.
PMOS units at L = 0.25 um halve that slope, and their current also rises slightly from tt to ss
where the NMOS units' falls, which together took 8 of the 25 points of spread away.

**PMOS driver losing the pulse at ss.** A first driver chain with a 1 um / 2.4 um input inverter
turned the 110 ps input into a 0.9 V runt on the PMOS switch gates at ss, -40 C, and the PMOS units
gave almost nothing. The input stage is now 1 / 4.5 um and the chain tapers by about 2.

**NMOS driver too light.** With 0.67 / 1.68 um at the input and 0.6 um NAND devices, the NMOS gate
pulse shrank faster than the glitch, so the imbalance moved 5.5 points for 2 DAC codes. Doubling
every stage of the NMOS path made its width follow the glitch (2.8 points for 4 codes).

**Corner compensation in the PMOS path.** Even with matched units and drivers, the PMOS side lost
10 to 20% of its charge at ss against tt, from the switch's drop and its later turn-on. The second
inverter of the PMOS path has a weak pull-up (4.5 um against 3 um of pull-down), which sets the end
of the PMOS pulse: it comes later when PMOS are slow, which gives the charge back. With the real
glitch generator at the calibrated code and twelve pulses 25 ns apart before the code-7 pair, the
balance bench gave +2.8% at tt, +3.2% at ss and -3.4% at ff.

**Balance of the first pulses after calibration.** With the code-7 pair fired first, about
240 ns after the last launch, tt and ff gave +3.1% and -3.3%, but at ss the glitch came out
107 ps instead of 121 ps at the same code (15), and the weak PMOS stage cut the 107 ps pulse to a
runt: 81% imbalance. The 14 ps were the solver's, not the circuit's. The pulses were not paced,
so the first one after an idle stretch started from a 1 ns step. A rerun of that bench at ss on
2026-12-21 (calibrated code 9) gave 141 and 137 ps (positive, negative) on its first six pulses
and 132.5 ps on the next eight, t4 moving 5 ps with them, although nothing that reaches the glitch
generator changed in between. A scratch deck that fired code 15 first, 30 ns after its operating
point, and again 300 ns later, also unpaced, gave 120.8 and 116.5 ps both times. Every judged
pulse of the balance bench is now paced at 10 ps.

**Balance with the bias settled (open).** The passing figures at tt and ff came from pulses fired
430 ns after en, while vbp was still settling (it takes 570 to 600 ns, see below), so the PMOS
units gave more than their settled current. From the settled bias the committed source is short
on the PMOS side at every corner. The balance bench on 2026-12-21 (``signoff sim
signoff/output.toml balance --corner CORNER --samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated code, glitch
     - Imbalance
     - Code 0, glitch, imbalance
     - Code 31, glitch, imbalance
   * - tt, 1.8 V, 27 C
     - 7, 141 ps
     - -10.4%
     - 184 ps, -19.1%
     - 88 ps, +111%
   * - ss, 1.71 V, -40 C
     - 9, 142 ps
     - -11.0%
     - 202 ps, -23.6%
     - 89 ps, both pulses lost
   * - ff, 1.89 V, 85 C
     - 4, 140 ps
     - -13.4%
     - 170 ps, -18.6%
     - 75 ps, NMOS pulse lost

**Balance against glitch width (open).** A scratch deck (glitch_input, glitch_gen and scs on the
real bias and DAC, the tap driven by two kit buffers, vmid held at half supply through 1 kohm,
the other line nodes as 55 fF) fired code-7 pairs at six DAC codes at ss, -40 C, every pulse
paced:

.. list-table::
   :header-rows: 1

   * - Glitch, positive and negative
     - Positive charge
     - Negative charge
     - Imbalance
   * - 88 and 77 ps
     - 0
     - 0
     - both lost
   * - 99 and 96 ps
     - 0
     - 272 fC
     - PMOS pulse lost
   * - 112 and 113 ps
     - 383 fC
     - 398 fC
     - -3.8%
   * - 131 and 132 ps
     - 458 fC
     - 485 fC
     - -5.8%
   * - 160 and 163 ps
     - 534 fC
     - 606 fC
     - -12.6%
   * - 212 and 214 ps
     - 647 fC
     - 788 fC
     - -19.7%

The charge grows by 2.6 fC a ps on the PMOS side and 3.9 fC a ps on the NMOS side, so the PMOS
plateau current is two thirds of the NMOS one and the weak pull-up adds a fixed charge to make up
for it at one width. For a balance that holds at every width both currents must be equal and the
two gate pulses must follow the glitch alike. Tried on that deck:

- PMOS units of 44 fingers, switches of 30 um a unit and a PMOS chain without the weak pull-up:
  the slopes matched at ss (4.1 and 3.7 mA), but the heavier gates lost PMOS pulses up to 113 ps.
- a taper of fan-out 3, then one of 2.2 with six stages on the PMOS side: PMOS pulses lost up to
  131 and 113 ps. The pulse dies where a PMOS pull-up must lift a node of fan-out 3 within the
  pulse, and the glitch generator's pulse_p_n is V-shaped at ss, because its NAND's inputs are
  slowed on purpose to line it up with pulse_n.
- a first PMOS stage with a light load (fan-out below 1) let the first two stages swing fully at
  99 ps; the pulse then died two stages later.
- six stages on both sides, each skewed toward its leading edge: both sides passed down to 76 and
  99 ps at ss, with equal stretch (about 155 ps on each), so the charges followed the width
  alike, but a current pulse of 250 ps for a 100 ps glitch puts the first spectral null of a
  tap near 4 GHz.
- one stretching stage on each side and the others balanced: 35 and 39 ps of stretch, imbalance
  +6 to +13% at ss between 100 and 212 ps (33-finger units) and +20 to -5% at tt between 80 and
  204 ps (31 fingers). The PMOS plateau current was 1.16 times the NMOS one at ss and 1.46 times
  at tt, because the PMOS unit runs out of headroom at ss (Current-source headroom), and the line
  node reached 78 fF against the 60 fF row.
- the committed drivers with 44-finger PMOS units and each PMOS switch in its own well, tied to
  its source so that it loses its body effect: PMOS over NMOS slope 1.04 at ss, 0.94 at tt and
  0.91 at ff, and 20 to 55 ps more stretch on the PMOS side. The tie alone, at 29 fingers,
  changed the slope at ss by 2%, so the units, not the switch, set the PMOS plateau in the
  committed source.
- the committed PMOS path with 42-finger units, and the NMOS path given a stretch of its own
  (the first inverter's pull-up cut from 3.3 to 1.8 um, so both trailing edges come from a weak
  PMOS pull-up): the two slopes then matched at ss (3.75 and 3.79 fC a ps), and by linear fits
  at equal widths the imbalance went from -8 to -5% at ss and from +6 to -1% at tt between 100
  and 200 ps, against -16% of change at ss for the committed source. The corners still sat 9%
  apart at equal width, because from tt to ss the PMOS plateau rose 6% and the NMOS one fell 5%
  against the same 1 uA diodes. PMOS units and their diode stack at L = 0.21 um in place
  of 0.25 um left that unchanged (-9% at ss and 0% at tt at 140 ps), so it lies in how each unit
  follows its stack across the corners, not in the PMOS length. On the balance bench (a scratch
  configuration with that source, 2026-12-21) the variant gave +2.9% at tt and -11.7% at ss at
  141 ps, -5.8% and -13.7% at code 0, and at code 31 +19% at tt while at ss both pulses were lost.

None of these is committed; the source is as before. The last variant shows the way for the
slopes and the fixed charges: equal unit currents, and the same weak-pull-up stretch on both
sides. Two things are left. Each source must follow its diode alike over the corners, which the
bias has to give, for example by biasing the stacks at the units' own drain voltage. And at ss,
-40 C the PMOS path loses pulses below about 112 ps, while the re-trimmed DAC will calibrate near
96 ps there. A narrower pulse reaches the PMOS switch gates only through skewed stages, whose
stretch must then be the same on both sides and small against the pulse, or from a sharper
pulse_p_n. On the scratch deck, whose tap rises faster than a line tap, the glitch generator also
made pulse_p_n 8 to 12 ps wider than pulse_n at tt near 100 ps (3 ps at ss), which alone is 8 to
12% of a tap's charge; the balance bench saw 2 ps at 140 ps.

**Mismatch.** Two samples at tt gave 4.9% and 9.7% (balance_mismatch). Hand Monte Carlo runs of
the code-7 units against their diode, 30 seeds, give 2.0 to 2.4% sigma for the NMOS side (40
devices of 2 x 0.15 um) and 1.4% for a PMOS stack of 20 devices of 2 x 0.18 um; the 8-device stack
at L = 0.25 um now used was not run. By the kit's mismatch coefficients the feed mirrors (pref at
W = 1, L = 1 um, sinks at W = 1, L = 4 um) add about 4%. Meeting 5% over 30 samples needs roughly
four times the diode and feed area, which the settling below cannot afford. From the settled bias
30 samples at tt (``signoff sim signoff/output.toml balance --corner tt_1v80_27C --samples 30
-j 2`` on 2026-12-21) gave a signed imbalance of -9.0% on average with a sigma of 5.5%, from
-21.5% to +0.6%, 21 samples beyond 5%. The calibrated code ran from 3 to 11 over the samples, so
part of that spread is the glitch width moving along the width dependence above, and the
positive and negative charges spread by 5.4% and 6.2% (sigma). The row stands in signoff/pending.

**Bias settling with 2 pF of MIM.** vbn and vbp now carry 2 pF of MIM and 1.5 to 3 pF of unit
gates, and a 1 uA diode settles that with a time constant near 300 ns, so any error left at the
hand-over decays far too slowly for the 160 ns rows. Tried in turn:

- twins at 20 times the diodes, as before: vbp and vbn slewed for 70 to 100 ns and both settled
  only after 660 to 780 ns;
- a pre-charge from en to the rise of boost that pulls vbn up and vbp down past their values: it
  glitched at the hand-over (a NOR of active_b and boost), kicking both by 15%, until a latch set
  by boost took its place;
- twins at 40 and 80 times: their own gate capacitance grows with them, so by its gate capacitance
  and gm a 40-device stack settles no faster than about 10 ns whatever the ratio, and the twin
  sinks load the buffer;
- the buffer's bias doubled: sink_gate slewed in time, but the buffer's offset grew to 3.3 mV at ff,
  4% of current, which the plain diode then carries away slowly;
- transmission-gate passes: the lvt PMOS pass leaked 2.8 uA into vbp at ff. The vbn pass is now a
  PMOS whose well sits on vbn, and the vbp pass a plain NMOS;
- twins at 80 times: 171 and 342 ns at ss, 262 and 289 ns at ff, but bias_step then rang 4 to 17%.

The bias keeps twins at 40 times; bias_settle_vbn and bias_settle_vbp stand in signoff/pending.

**Planted fault.** tests/faults/scs_hvt_pullup.patch makes the pull-ups of the NMOS path's last
stage hvt. Applied to a copy, the balance bench gave 21.9% at ss against 3.2% without it, on the
schedule with twelve pulses before the code-7 pair, and 12.2% at tt against 3.1% on the committed
schedule. At ss the committed schedule already misses without the fault. On the settled bench
(``signoff run signoff/output.toml --only faults -j 2`` on 2026-12-21) it gave +2.9% at tt, +2.1%
at ss and +6.3% at ff, against -10.4, -11.0 and -13.4% without it: the slower NMOS switches give
back the charge that the PMOS side lacks, so the fault fails the row at ff alone, and the faults
check cannot pass while the clean row misses. The clean half of that check was stopped, because
a scratch edit of scs.spice had reached its copy.

**Benches that left vddtx open.** scs_leak and bias_step gave the bias no vddtx, which the new vbp
diode uses: vbp floated to 0 V in power-down and the source leaked 19.4 nA at ff. Both benches now
supply it.

**Solver settings of the balance bench.** reltol = 3e-3 halved the time points but moved the
glitch at ff from 125 to 155 ps and lost the pulses at ss; bypass moved the charges by 12%; the
trapezoidal rule lost the PMOS pulse at ss. The bench keeps gear at the default tolerances. A start
from the operating point with the bias latch set by .nodeset left the bias in the wrong state
(charges two to three times too large), so the bench woke the bias up from power-down.

**The operating point that failed.** That wrong state came from a failed operating point, not from
the latch. The delay line's strobe_in floated in the bench, the matrix was singular, gmin and
source stepping both failed, and ngspice went on from a transient start (at tt the PMOS source
then sat at a VDSAT of 719 mV and the charges came out 1749 and 997 fC). strobe_in is now tied
low, as the glitch bench ties it, and .ic holds started, started_b and handed_over while the
operating point is found.

**A cheaper balance bench.** The bench now starts where calibration leaves the IP: bias handed
over, vmid held, tx_en low. It launches the line at two trial codes, sets the calibrated code and
fires the code-7 pair 200 ns apart; corner runs then fire a pair at code 0 and one at code 31, in
place of codes 1 to 6, which the taps and scs_peak benches already step. The seven idle line
nodes carry a copy of the source's output devices with each polarity merged (4 devices against
55 for a whole source), since no row reads their matching. The line_bias instance had also lost
its sense port in the merge of the vmid hold loop, so the bench had stopped at every corner.

Run times, one ngspice process on one core, wall time on a loaded machine (2026-12-20, the
balance and stability rows 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes a run
   * - balance, corner runs with the range pairs
     - 1.7 to 2.5 (7 to 8.5 before)
   * - balance, code-7 pair only (mismatch sample)
     - 1.0 (2.4 before)
   * - stability
     - 0.9 to 1.7
   * - scs_peak
     - 2.0 to 2.2
   * - scs_leak, with the line's 16 sources
     - 0.5 to 0.9
   * - bias_settle
     - 0.7 to 1.0
   * - bias_step
     - 0.25 to 0.4

Calibration on the drawn core
-----------------------------

Trims of the launch path and the DAC once the delay line and the comparator ran as extracted
netlists. Unless an entry says otherwise, figures come from ``signoff sim`` on the named bench of
``signoff/strobe.toml`` or ``signoff/delay.toml`` at the three corners, without mismatch.

**Launch replica against the strobe.** The starting point was -79, -95 and -54 ps of skew at tt,
ss and ff (launch_strobe_skew, limit 16 ps). A larger replica step trimmed tt but threw ss far
positive (l=48: -10, +162, -23 ps). The variants below were tried on 2026-12-20 as edits of the
extracted gate_skew deck, each with the 3.6 fF that launch carries inside the drawn comparator also
placed on strobe_q (4.6 fF in all). Skew in ps at tt, ss and ff:

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
   * - strobe_q load alone
     - -40.6
     - not run
     - -23.2
   * - an extra inverter pair on the strobe
     - +26.8
     - no sampling instant in the bracket
     - +36.1
   * - replica cross-coupled pair twice as wide
     - -57.3
     - -78.4
     - -29.2
   * - replica step resistor l=6 (smaller step)
     - -50.8
     - -70.6
     - -29.2
   * - replica output pull-ups 0.84 um
     - -21.3
     - +8.5
     - -12.2
   * - replica output pull-ups 1.68 um
     - -13.3
     - +16.9
     - -6.5
   * - kit buffers after launch_ready and strobe_q
     - -62.4
     - -48.3
     - -40.4
   * - pull-ups 2.52 um, step l=5.5
     - -30.2
     - -55.0
     - -17.6
   * - pull-ups 1.68 um, step l=6, 5.6 fF on strobe_q
     - -12.9
     - -7.7
     - -5.4
   * - pull-ups 0.84 um, step l=6, strobe buffer pull-up 1.0 um (from 2)
     - +11.7
     - +58.7
     - +12.2
   * - pull-ups 0.84 um, step l=6, strobe buffer pull-up 1.4 um
     - -13.3
     - +0.8
     - -5.4

The output pull-ups are the lever that tracks. A strong pull-up lets launch_ready rise early in
the replica's regeneration, before its slow tail through the drawn output wiring, while the core's
aperture ends where its own regeneration starts. The strobe buffer is drawn in the delay line's
row, so the remaining trim went into timing_gate, which is not drawn. The design keeps 0.84 um
pull-ups on both replica outputs (drawn in ``layout/core.py``), the step resistor at l=6, and a
2 um gate as extra load on strobe_q. With the whole schematic and layout the gate_skew bench gives -10.0, +6.2 and -1.1 ps
(2026-12-21).

**DAC range on the extracted line.** With N0 = 13 units of 0.335 uA the line gave 221.8, 139.7 and
112 ps at codes 2, 16 and 29 at tt (line_range), where range_spread_fast allows 96.2 ps at code
29. A narrower vsp diode raises the line's current for every code. W = 0.46 um gave
200.0 / 125.6 / 101.2 ps and W = 0.42 um (the kit's narrowest) 189.4 / 120.0 / 97.6 ps, still too
slow at code 29. The offset then went to 9 units of 0.378 uA with a 0.42 / 0.19 um diode:
196.8 / 114.4 / 92.8 ps at tt, but vsp_tau reached 3.93 ns at ff against 4 ns. The design keeps 10
units of 0.37 uA and a 0.42 / 0.185 um diode: 195.5 / 116.0 / 93.9 ps at tt, vsp_tau 3.60 to 3.79 ns
and dac_static 15.2 to 15.5 uA over the corners (2026-12-20).

**Decisions after opposite ones on the drawn comparator.** The comparator bench stepped the
memory comparator's input 0.1 mV either side of zero, and the drawn comparator's offset alone
(-1.57 mV on that bench at tt) made the late step read early: one wrong decision. Placing the
steps about the offset that the first strobe found still gave one wrong decision, because the
first strobe meets the other comparators' and the ramp line's supply currents, and its offset was
0.13 mV away from that of the later strobes. A copy of the comparator alone at tt showed no memory
that matters: the offset on the second strobe was -1.432 mV after an early decision and
-1.444 mV after a late one. The bench now finds the offset on the second strobe after each kind
of first decision and steps 0.1 mV the other way about their mean (tt: 0 wrong decisions, the two
offsets 0.02 mV apart).

At ss, -40 C that version gave three wrong decisions. The drawn comparator resolves 10 mV in
628 ps there (outa falling after the strobe), so the DC comparators' early outputs still sat at
0.80 and 0.83 V when they were read 0.8 ns after the strobe, and with a 2 ns strobe read after
1.5 ns the memory comparator's two offsets came out 10.7 mV apart, an artefact of decisions that
had not settled. The ramp and DC decisions are now read 1.8 ns after the strobe, and the memory
comparator's second strobe stays high and is read 6 ns after its edge. The logic reads early a
quarter of a 32 ns cycle later, so both are still well inside the loop's own timing. Same corner:
0 wrong decisions, offsets equal within the search's 0.02 mV.

**Trim search on a released hand-over latch.** After the bias block gained its hand-over latch
(started set by boost, handed_over a NOR gate of started_b and boost), the trim deck still set
handed_over alone at the operating point. The latch came up reset, handed_over fell within the
first nanosecond, and vsp drifted from 0.68 to 0.80 V during the trial, so the first two mismatch
samples at tt stopped at code 16 with mean tap delays of 153 and 172 ps (signoff sim with
``--samples 3``, 2026-12-21). cal_run.py only checked handed_over at time zero and passed it. The
deck now sets the latch's own nodes (vsp then holds 0.70 to 0.72 V through a trial of sample 1
at code 14), and cal_run.py requires handed_over high through the whole trial.

Crossed corners
---------------

Found by the benches at the crossed corners (doc/crossed_corners.rst), run with ``signoff sim`` on
2026-12-21.

**Balance bench after the merge.** line_bias gained its sense input in the merge of the current
sources and the vmid hold, and the balance bench still placed it with six ports, so every run
stopped at ngspice's netlist check. The bench now ties sense to vmid, as the other benches do.

**Balance held by cancellation.** The code-7 pair misses by 24% at ss, 1.71 V, 85 C and by 20% at
ff, 1.89 V, -40 C. The PMOS side gets its charge from about 2.4 mA over a long switch window and the
NMOS side from 3.3 to 4.2 mA over a short one. The PMOS window follows its driver chain and the
NMOS plateau follows its units' drain voltage, and at the crossings the two no longer cancel. Not
mended here (scs and glitch_gen are being reworked elsewhere); the proposed fix is equal windows
from matched driver chains and NMOS units that do not follow their drain voltage.

**Polarity lag of the glitch generator at ff.** pulse_n lags by 5.7 to 6.6 ps at ff, -40 C and up to
5.5 ps at ff, 1.71 V, 85 C, because its path has one stage more than pulse_p_n's and relies on the
slow ts_p inverter to make up the difference. Not mended here; the proposed fix is the same stage
count and threshold type on both paths.

**Launch against strobe over temperature.** gate_skew ranges from -42 ps (ff, -40 C) to -120 ps
(ss, 85 C) around the -78 ps of tt, so no single offset of the launch replica centres both
crossings within 16 ps. Recorded for the re-trim of the launch replica.

Whole transmitter on the drawn core
-----------------------------------

Met in the first clean-clone run of ``.ci/run`` with every block merged (commit 9257e0f,
2026-12-21, 2,650 s on eight cores, red).

**Power-down measured during its own settling.** The powerdown bench gave 2.005 uA against 2 uA at
ff, 1.89 V, 85 C, where the run before the vmid pull-up of line_bias gave 1.62 uA. Read from the
supply currents in 20 ns steps after en fell, vdda drew 735 uA at 20 ns, 3.5 uA at 100 ns and
1.2 uA at 180 ns, falling with about 25 ns, so the 100 to 200 ns window took in the end of the
charge that pulls vmid and the bias nodes to their power-down levels. The window now opens 200 ns
after the fall and spans four clk periods, so the clock's own charge is counted whole; the deck runs
120 ns longer for it. The bench then gave 1.51 uA (signoff sim at ff, 1.89 V, 85 C on 2026-12-21), with clk-period means
of 1.55, 1.50, 1.43 and 1.44 uA inside the window.

**The balance bench on the schematic line.** The balance bench calibrates its line by its own
search, and the output configuration gave it the schematic delay line, which is faster than the
drawn one. It found codes 3, 6 and 1 where the extracted core calibrates to 13 or 14, 19 and 10, so
its glitches were about 30 ps wider than in operation. The output configurations now give it the
extracted delay line. At tt it then calibrates to code 13 and gives 10.0% (signoff sim on
2026-12-21) against 11.8% before; the row stays missed.

**One mismatch sample short.** The own row tap_delay_mismatch gave 116.2 ps in sample 12 of 30
against 117 ps (mean 123.5 ps, sigma 3.8 ps). Without mismatch tt lands at 121.8 ps, 3.2 ps short of
125, with the -10 ps of skew that the launch replica's re-trim leaves at tt. The row stands in
signoff/pending; centring tt needs a trim that does not push ss past +16 ps of skew.

**The PMOS pulse lost at ss.** With the re-trimmed DAC the calibrated glitch at ss, 1.71 V, -40 C is
96 ps wide, below the width at which the PMOS driver chain still passes a pulse there (about 100
to 112 ps, section on the current sources). The tx bench at ss then shows only the NMOS taps: the
pulse peaks at 0.37 GHz with 34.7% in band and 82.9 mV. The rows stand in signoff/pending with the
balance row.

Datasheet claims
----------------

**en at power-up.** The datasheet said only that en low resets the logic. The SAR logic has no
power-on reset, so with en high while the supplies come up its control flops start wherever they
land: a start with the cycle counter at 11 and done low never reaches done, and a start with done
high closes the clock gate and leaves cal_done and tx_en high over a code that was never
calibrated. These figures come from the session that filed the issue (Icarus, the shipped logic
from each of the 1,024 start states of its control flops, en high for 64 clocks: 32 states never
reach done); its deck is not in the project and was not run again for this note. The en row of the
Ports table now says that en must be low while the supplies come up.

**The held code.** Calibration runs once after en rises and the code is then held, which nothing
said. From the same session, with the code that tt, 1.8 V, 27 C calibrates to held, the mean tap
delay moved by about +10 ps at -40 C, -5 ps at 85 C, +8 ps at 1.71 V and -6 ps at 1.89 V, which can
take it outside 117 to 133 ps; not run again here. The datasheet's Operation section now says that
the code is held and that en low and high again calibrates anew.

**The stage delay sigma row.** The README row read as the sigma of every stage after the shipped
logic's calibration. The figure is the delay from t4 to t5 over 30 mismatch samples at tt whose
codes come from the cal bench's trim search (``stage_delay_ps`` in the cal bench's post-processing).
Every place that gives the figure now says so.
