Calibration at the outer corners
================================

``make sweep-corners`` runs the cal bench at ss, 1.71 V, 85 C and at ff, 1.89 V, -40 C, the two
corners that push the DAC range hardest, and benches/sweep_record.py writes its table here. The
run of 2026-12-20 did not complete, so this page is written by hand from its log.

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_code
     - Codes to the nearer end
     - Mean tap delay (ps)
     - Stage delays (ps)
   * - ss_1v71_85C
     - 16
     - 15
     - 116.3
     - 115.1 to 117.1
   * - ff_1v89_m40C
     - no result
     - no result
     - no result
     - no result

At ss, 85 C the code sits mid-range, so the range has codes to spare. The mean tap delay is
0.7 ps under the 117 ps floor of the tap_delay row, which is locked only at the three sign-off
corners. It stands in signoff/pending for the corner work. The run at ff, -40 C shared eight cores
with ten simulations and hit the bench's 30-minute limit before it finished, so it gave no figure.
The sweep configuration now allows 60 minutes, and the corner is listed in signoff/pending until a
run completes.
