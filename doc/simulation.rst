Simulation notes
================

Every figure of the transmitter comes from ngspice 45 on the kit's transistor models, run by
``signoff`` at the corner named. These notes explain the settings that the benches rely on.

Solver settings
---------------

The configurations in ``signoff/`` set ``.option klu`` and ``set xtrtol=7``. ngspice lowers the
truncation tolerance trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is
present, and the SAR logic runs through XSPICE's d_cosim. That doubled the time points of the cal
bench with no change to its result, so we restore the analog default. KLU factors the 8,500
equations of the whole circuit about four times faster than the sparse solver. With both, a cal
run at tt takes about 6 minutes against 18.5.

KLU does not suit every deck. The block benches of the output configuration, which hold eight
current sources on the line with their bias, took about 40 Newton iterations a time point on KLU
and 2 on the default sparse solver, so that configuration leaves KLU out.

Sampling grids
--------------

The solver's own steps reach 60 to 100 ps on the tap ramps, which is too coarse to interpolate a
50% crossing to better than a few ps. Where a bench measures tap crossings or the output pulse it
adds a pulse source on an unconnected node whose corners fall every 10 ps (a sampling grid), so
that the solver lands a time point there. The grid covers 0.2 to 2 ns after the trigger in the
cal bench and 0.2 to 3 ns after the first two triggers in the tx bench. The same cal run gave
stage delays scattered from 102 to 125 ps without the grid and 119 to 122 ps with it.

We also tried grids around every strobe of the search. They did not change the calibrated code at
tt and cost 4.5 minutes a run, so the benches do not use them.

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
