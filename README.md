# pudpulser

pudpulser is a low-band impulse-radio UWB pulse generator, hard IP for a wireless sensor
microcontroller on SKY130. It sends 1 ns pulses centred near 4 GHz into a 50 ohm antenna, from a
1.71 to 1.89 V supply between -40 and 85 C, and calibrates its own tap delay each time it is
enabled.

It is a distributed waveform generator. A trigger edge runs down an eight-stage current-starved
delay line with taps 125 ps apart. Each tap fires a sign-steered glitch generator, which switches a
dual-polarity current source (3-bit magnitude) onto a lumped 50 ohm combining line, so the antenna
sees the sum of the eight weighted taps. Alternating signs make the 4 GHz carrier and the
magnitudes shape the envelope. At wake-up a 5-bit SAR sets the starving current so that eight stage
delays equal one period of the 1 GHz reference.

```
 ref1g ─► NAND(fast) ─► sync ─► launch flop ─► comparator copy ─► mux ─► stage 0 ─► t1 ─► ... ─► t8 ─► comparator inp
                             └► strobe flop ─► mux ─► stage 0 copy ─► buffer ───────────────────────► comparator clk
 trig ────────────────────────────────────────────────► mux (tx_en)               vmid ─► comparator inn ─► early
 sar_cal (clk AND en) ◄── early     code[4:0], half ─► starve_dac ─► vsp (every starving PMOS)
 iref ─► bias (boost during settle) ─► vbn_u (DAC unit), vbn, vbp (current sources)
 tap k: t_k ─► glitch_gen (sign_k, tx_en) ─► scs (mag_k) ─► line node k
 line: node 1 ─► 50 ohm ─► vmid (line_bias) ... node 8 ─► pad ─► DC block ─► rfout, 50 ohm antenna
```

## Results

Figures on the kit's transistor models from the clean-clone run of `bash .ci/run` named below
(commit effd5b1 on 2026-12-21, 2,335 s on eight cores, every configuration SIGNOFF PASS or
SIGNOFF OPEN), read from each configuration's spec/table.md, values.csv and post logs. "ext." marks a
figure whose bench simulates the extracted delay line and comparator inside the circuit; the
other blocks are schematics with junctions and estimated wire loads everywhere.

| Row | Limit | tt, 1.8 V, 27 C | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C | Netlist | Status |
|---|---|---|---|---|---|---|
| Spectral centre of the pulse | 3.5 to 4.5 GHz | 4.02 | 0.37 | 4.10 | ext. | missed at ss (pending) |
| In-band energy, 3.1 to 4.8 GHz | at least 60% | 86.9 | 34.7 | 82.3 | ext. | missed at ss (pending) |
| Output into 50 ohm, peak to peak, smaller of first and later pulse | at least 60 mV | 204 | 83 | 220 | ext. | met |
| Mean tap delay after calibration | 117 to 133 ps | 121.8 | 125.7 | 123.5 | ext. | met |
| Mean tap delay, each of 30 mismatch samples at tt (own row) | 117 to 133 ps | 116.0 to 131.5 | | | ext. | one sample missed (pending) |
| Stage 5 delay sigma (t4 to t5), 30 mismatch samples at tt, codes from a trim search | at most 6 ps | 4.35 | | | ext. | met |
| Enable to calibrated | at most 500 ns | 408 | 408 | 408 | ext. | met |
| Supply current at 2 MHz, iref included | at most 55 uA | 33.3 | | | ext. | met |
| Power-down current after operation, clocks running | at most 2 uA | | | 1.54 | ext. | met |
| Phase margin, vmid loop and bias buffer | at least 60 degrees | 83.8, 67.5 | 84.1, 72.2 | 88.4, 64.0 | schematic | met |
| Phase margin, vmid loop with 1 to 6 uA drawn from or pushed into vmid, worst of twelve loads | at least 60 degrees | 64.8 | 64.7 | 65.9 | schematic | met |
| Energy per pulse at 2 MHz (stretch) | at most 20 pJ | 30.0 | | | ext. | missed, stretch |
| Magnitude span of one tap, codes 1 to 7 (stretch) | at least 14 dB | 15.6 | | | schematic | met, stretch |
| Magnitude steps that fall, codes 1 to 7 (stretch) | none | 0 | | | schematic | met, stretch |
| Charge balance of one tap, code 7 (own row) | at most 5% | 10.0 | 200 | 7.8 | ext. | missed (pending) |
| Calibrated code (tx bench) | | 13 | 19 | 10 | ext. | |
| Tap spacing at rfout | | 124.7 ps | 132.7 ps | 121.7 ps | ext. | |
| vmid step at 6 uA after calibration | at most 50 mV | 29.6 | 33.2 | 39.2 | schematic | met |
| vmid hold quiescent current, ibias included | at most 1 uA | 0.73 | 0.56 | 0.89 | schematic | met |
| vsp time constant | at most 4 ns | 3.73 | 3.60 | 3.79 | ext. | met |
| Launch against strobe skew | -16 to 16 ps | -10.0 | +6.2 | -1.1 | ext. | met |

The tx bench calibrates to code 13 at tt where the cal bench finds 14; the cause has not been
traced yet. The rows of the behavioural model, the logic bench and the flow are not
measured yet. doc/bench_times.rst gives every run's time, and `make pulse` (the tx bench at tt
alone, with the layout it needs) takes about 25 minutes on one core.

![Output pulse at rfout and its spectrum at tt, extracted core](doc/pulse_tt_1v80_27C.png)
![Output pulse at rfout and its spectrum at ss, 1.71 V, -40 C, extracted core](doc/pulse_ss_1v71_m40C.png)

## Requirements

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: it runs every bench at every corner and holds each figure to the specification. The project needs it, and only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE d_cosim | Every circuit simulation |
| Icarus Verilog 13 | The SAR logic, inside ngspice through d_cosim, and its reset test |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | Device models and the kit's standard cells |
| Python 3 | Measurements, tests and plots; `make` installs NumPy, SciPy, Matplotlib and pytest into `build/venv` |

## Getting started

Two commands do all the set-up on a fresh machine:

```
make pulse    # whole circuit at tt: writes doc/pulse_tt_1v80_27C.png, the output pulse and its spectrum
make check    # pytest, then signoff run on every configuration in signoff/
```

`make sweep-corners` runs the calibration at ss, 85 C and ff, -40 C and writes
doc/sweep_corners.rst. `make sweep-crossed` runs each block's shortest benches at the crossings of
process, supply and temperature that the locked corners leave out, and the transmitter with vdda
and vddtx 90 mV apart (doc/crossed_corners.rst). `bash .ci/run` is what CI runs: it installs
what is missing and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file; tap.spice and pudpulser.spice are the levels above |
| rtl/ | SAR logic and its d_cosim wrapper |
| layout/ | gdstk script that draws the delay line and the timing comparator (`make layout`) |
| benches/ | ngspice decks and their post scripts |
| meas/ | Spectrum, edge, amplitude and current measurements |
| sizing/ | gm/ID, delay and leakage tables built from ngspice sweeps |
| signoff/ | Sign-off configurations and the list of open items, signoff/pending |
| tests/ | pytest tests with their cases |
| doc/ | Datasheet, design review, design failures, layout, simulation notes, run times |

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in
`signoff/pending` with its figure and reason, and CI prints that list. Not built yet: the
behavioural model, the logic benches and flow, and the planted circuit and logic faults. Not met:
the charge balance of the two polarities of the current source, at every corner and over
mismatch, and with it the spectrum at ss, 1.71 V, -40 C; the settling time of the source gates in
bias; and, at crossed corners only, the glitch generator's polarity lag at ff and the launch
against strobe skew at ss, 85 C (doc/crossed_corners.rst).
