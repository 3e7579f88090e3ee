================
Corner crossings
================

The filter is signed off at three corners: tt (tt, 0.60 V, 27 C), ss_cold
(ss, 0.54 V, 0 C, res and cap high) and ff_hot (ff, 0.66 V, 70 C, res and cap
low), with VCM at half the supply. The specification allows any supply from
0.54 to 0.66 V and any temperature from 0 to 70 C, so the shortest bench of
each block is also run once at the crossings of these ranges before the
corners are closed. These runs stay outside CI. Their configurations are
``crossings/lowpass.toml`` and ``crossings/ota.toml``, which include the
sign-off configurations unchanged and add the corners of
``crossings/corners.toml``.

Every figure below comes from the record run ``make crossings`` at commit
346b8dc, whose circuits, layout, benches and configurations are those of
commit a690cb2, the final OTA of "Attempt 5: output gain four, narrow PMOS"
of "Attempts: distortion at 15 Hz" with every two-finger device modelled by
nf=2 ("Failures", section 26). The work tree was clean, and the design files
had the same fingerprint before and after the runs. In every filter run the
OTA is the extracted netlist (capacitance only) in both positions, and the
bias block and the top level are schematic (signoff reports "schematic of
bias"). The ``ota_cm`` runs use the extracted OTA with the bias schematic
that the deck includes. A section that quotes another run names it.

1 Crossing corners
==================

The four crossing corners are listed below. VCM is half the supply in each.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 14 36

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Res and cap
     - Crossing
   * - ss_cold_rc_typ
     - ss
     - 0.54
     - 0
     - typical
     - Slow and cold
   * - ff_hot_low_vdd
     - ff
     - 0.54
     - 70
     - typical
     - Fast and hot at low supply
   * - ff_hot_rc_high
     - ff
     - 0.66
     - 70
     - high
     - Fast transistors, slow passives
   * - ss_hot_rc_low
     - ss
     - 0.66
     - 70
     - low
     - Slow transistors, fast passives

The slow and cold crossing has typical passives, because with high passives
it would be ss_cold itself. The filter contains no resistor, so the passive
corner acts through the MIM capacitors only.

Both passive crossings are placed at 70 C and 0.66 V. At 70 C the
forward-biased CMFB halves and the pair's junctions load the filter at either
process, and 0.66 V raises the halves' forward bias to 0.33 V. The cold ends
(0 C, 0.54 V) were run separately on the same design and met every row
(section 5).

2 Benches
=========

Each block is covered by its shortest bench that judges a row. The filter is
covered by cm, ac and power. Startup is added because it is the only bench
that starts the bias block from zero supply, and it does so in the 75 Hz
range, which power does not use. The benches are listed below with their CPU
time at tt, user and system, of one ``signoff sim signoff/lowpass.toml BENCH
--corner tt`` call (``signoff/ota.toml`` for ota_cm) with extraction
included, run three at a time at commit 346b8dc.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 44 16

   * - Block
     - Bench
     - Configuration
     - Rows
     - CPU at tt (s)
   * - ota
     - ota_cm
     - crossings/ota.toml
     - ota_cm
     - 5.2
   * - bias
     - power
     - crossings/lowpass.toml
     - power
     - 5.6
   * - lowpass
     - cm
     - crossings/lowpass.toml
     - cm_error
     - 7.0
   * - lowpass
     - ac
     - crossings/lowpass.toml
     - f3db_300, f3db_75, f3db_ratio, loop_peaking, gain_1hz_300,
       gain_1hz_75, gain_15hz_75
     - 7.6
   * - bias, lowpass
     - startup
     - crossings/lowpass.toml
     - startup
     - 7.3

The other benches took longer at tt in the same runs: sampler 11.5 s, cmloop
13.7 s, thd15 14.8 s, pseudo 15.7 s, thd60 17.5 s and function 46.8 s. The
mismatch bench judges its rows over 30 samples. The review bench ``ota_op``
judges no row and is not used.

The rows f3db_300, f3db_75 and power are held at tt only. Because
``--corner`` replaces each row's corners, signoff still judges them at a
crossing against their tt limits. They are reported as "tt only" and decide
no verdict.

3 Running
=========

``make crossings`` builds the OTA layout, which the extracted runs need, and
runs ``crossings/run.sh``. The script makes one ``signoff sim`` call for each
bench and corner, three at a time, and writes each call's log under
``build/crossings/all/``. It then prints a table of every row with its figure
and verdict, which is also kept as ``summary.txt`` and ``summary.csv``. Other
corners of ``crossings/corners.toml`` can be named as arguments to the
script, and their logs go to a folder named after them.

A run counts as having no result when signoff reports a row as not measured,
prints no row, or exits with a status that its rows do not explain. Such a
run never counts as met. A run that hangs is stopped by signoff's 30-minute
time-out and has no result. The exit status of the script is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - Every run judged all its rows and met every row that holds at its
       corner.
   * - 1
     - Every run judged all its rows, and at least one row was missed.
   * - 2
     - At least one run gave no result, or the circuits, benches or
       configurations changed while the runs went on.

The record run took 67 s of wall time on 3 cores and ended with status 2,
because one run gave no result (section 4.2). Its 20 runs took 198 s between
them, and none reached the time-out.

4 Results
=========

The figures of the record run are listed below. A verdict in parentheses
belongs to a row held at tt only.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 15 15 15 15

   * - Bench
     - Row
     - Limit
     - ss_cold_rc_typ
     - ff_hot_low_vdd
     - ff_hot_rc_high
     - ss_hot_rc_low
   * - startup
     - startup
     - at most 50 ms
     - 2.92 ms, met
     - no result
     - 2.18 ms, met
     - 3.78 ms, met
   * - power
     - power
     - at most 100 nW
     - 76.7 nW (met)
     - 91.4 nW (met)
     - 114.5 nW (outside)
     - 104.1 nW (outside)
   * - ac
     - f3db_300
     - 240 to 360 Hz
     - 282.5 Hz (met)
     - 228.4 Hz (outside)
     - 223.4 Hz (outside)
     - 323.4 Hz (met)
   * - ac
     - f3db_75
     - 60 to 90 Hz
     - 76.3 Hz (met)
     - 50.1 Hz (outside)
     - 83.3 Hz (met)
     - 103.2 Hz (outside)
   * - ac
     - f3db_ratio
     - 3.68 to 4.32
     - 3.701, met
     - 4.561, missed
     - 2.682, missed
     - 3.133, missed
   * - ac
     - loop_peaking
     - at most 1 dB
     - 0 dB, met
     - 0 dB, met
     - 0 dB, met
     - 0.826 dB, met
   * - ac
     - gain_1hz_300
     - -1 to 1 dB
     - -0.24 dB, met
     - -1.89 dB, missed
     - -6.00 dB, missed
     - -5.71 dB, missed
   * - ac
     - gain_1hz_75
     - -1 to 1 dB
     - -0.27 dB, met
     - -8.97 dB, missed
     - -17.48 dB, missed
     - -13.49 dB, missed
   * - ac
     - gain_15hz_75
     - -1 to 1 dB
     - -0.32 dB, met
     - -10.44 dB, missed
     - -18.46 dB, missed
     - -13.13 dB, missed
   * - cm
     - cm_error
     - at most 25 mV
     - 10.15 mV, met
     - 34.07 mV, missed
     - 7.27 mV, met
     - 22.14 mV, met
   * - ota_cm
     - ota_cm
     - at most 25 mV
     - 10.15 mV, met
     - 34.06 mV, missed
     - 7.27 mV, met
     - 22.11 mV, met

Of the 20 runs, 14 met every row that holds at their corner, 5 missed at
least one row and 1 gave no result. The ac run misses the range ratio and
the three gain rows at each of the three crossings at 70 C, which ff_hot
misses as well and for the same cause, the junctions at 70 C ("Attempts:
junction rows at the hot corner"). At ff_hot_low_vdd the common-mode rows
are missed too, and the start-up run there gave no result. These rows and
the run without a result are listed in ``signoff/pending`` under
``crossings``.

For comparison, the same benches at ff_hot give a range ratio of 2.872,
gains of -6.00 dB (1 Hz, 300 Hz range), -17.45 dB (1 Hz, 75 Hz range) and
-18.72 dB (15 Hz, 75 Hz range), cm_error 7.27 mV and a start-up time of
1.81 ms (``signoff sim signoff/lowpass.toml ac cm startup --corner ff_hot``,
extracted, commit 346b8dc).

4.1 ss_cold_rc_typ
------------------

Every row is met. Newton's iteration, gmin stepping and source stepping fail
in the cm, power and ac runs, and the transient fallback of the operating
point, now stepped by 5 s ("Failures", section 27), finishes in each. The cm
and power runs took 39 and 18 s. In the record at commit eb1264d both were
stopped by the 30-minute time-out (section 6). The range ratio, 3.701, lies
0.021 above its lower limit.

4.2 ff_hot_low_vdd
------------------

The range ratio, the three gain rows and both common-mode rows are missed,
and the start-up run gave no result.

At 0.54 V the CMFB halves are forward biased by 0.27 V instead of 0.33 V, so
their junctions conduct less than at ff_hot. The 1 Hz gain falls by 1.89 dB
in the 300 Hz range and by 8.97 dB in the 75 Hz range, against 6.00 and
17.45 dB at ff_hot. The cutoff of the 75 Hz range falls to 50.1 Hz and that
of the 300 Hz range only to 228.4 Hz, so the ratio, 4.561, is missed on its
high side. At the other two crossings at 70 C it is missed on its low side.

The output common mode sits 21.9 mV above VCM in the 300 Hz range and
34.0 mV above it in the 75 Hz range (cm log), so cm_error is missed at
34.07 mV against 25 mV, and ota_cm at 34.06 mV. On the OTA's schematic the
same cm run gives 31.47 mV, with the common mode 18.7 and 31.4 mV above VCM
(``signoff sim crossings/lowpass.toml cm startup --corner ff_hot_low_vdd
--schematic``, commit 346b8dc), so the miss does not come from the drawing.
At ff the output common mode rises as the supply falls. It lies 7.3 mV above
VCM at 0.66 V and 70 C (ff_hot), 34.0 mV at 0.54 V and 70 C, and 20.8 mV at
0.54 V and 0 C (ff_cold_rc_high, section 5). At tt the final OTA sets it
15.3 mV above VCM, on the extracted netlist and on the schematic alike
(``cm``, tt, commit 346b8dc), where the OTA of commit eb1264d set it 10.9 mV
below ("Failures", section 26). The record at commit eb1264d gave a
cm_error of 15.34 mV at this crossing.

The start-up run gave no result, because at the end of its 100 ms the
outputs were still outside its settling window. The window holds the common
mode within 25 mV of VCM, which the 75 Hz range's common mode found by the
cm run exceeds. The schematic run above ends the same way.

4.3 ff_hot_rc_high
------------------

The range ratio and the three gain rows are missed, as at ff_hot. The
common-mode error equals that of ff_hot (7.27 mV), and the 1 Hz gains agree
with those of ff_hot within 0.03 dB, because the capacitors carry no DC
current and the high capacitors move only the cutoffs. The power, 114.5 nW, is above the tt limit of 100 nW, which
holds at tt only.

4.4 ss_hot_rc_low
-----------------

The ratio and the gain rows are missed as at ff_hot. The common-mode rows
are met, cm_error at 22.14 mV and ota_cm at 22.11 mV, with the output common
mode 5.7 mV below VCM in the 300 Hz range and 22.1 mV below it in the 75 Hz
range (cm log). In the record at commit eb1264d both rows were missed here,
at 35.01 and 34.98 mV. The start-up run settles in 3.78 ms.

loop_peaking is met at 0.826 dB. It is set by the 300 Hz range, whose
greatest gain is -4.88 dB against -5.71 dB at 1 Hz, so the row follows the
droop of the 1 Hz gain from the output junctions rather than a resonance
near the cutoff.

5 Cold ends of the passive crossings
====================================

The cold ends of the passive crossings, ff_cold_rc_high and ss_cold_rc_low
(0 C, 0.54 V), are not part of the record run. They were run on the same
design by ``bash crossings/run.sh ff_cold_rc_high ss_cold_rc_low`` at
commit 346b8dc, with a clean tree and the same fingerprint before and after.
All 10 runs met every row that holds at their corner, in 90 s of wall time.
Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 27 27

   * - Bench
     - Row
     - Limit
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - startup
     - startup
     - at most 50 ms
     - 1.65 ms, met
     - 2.97 ms, met
   * - power
     - power
     - at most 100 nW
     - 83.1 nW (met)
     - 76.7 nW (met)
   * - ac
     - f3db_300
     - 240 to 360 Hz
     - 262.4 Hz (met)
     - 318.4 Hz (met)
   * - ac
     - f3db_75
     - 60 to 90 Hz
     - 70.8 Hz (met)
     - 85.9 Hz (met)
   * - ac
     - f3db_ratio
     - 3.68 to 4.32
     - 3.706, met
     - 3.705, met
   * - ac
     - loop_peaking
     - at most 1 dB
     - 0 dB, met
     - 0 dB, met
   * - ac
     - gain_1hz_300
     - -1 to 1 dB
     - -0.28 dB, met
     - -0.25 dB, met
   * - ac
     - gain_1hz_75
     - -1 to 1 dB
     - -0.30 dB, met
     - -0.27 dB, met
   * - ac
     - gain_15hz_75
     - -1 to 1 dB
     - -0.37 dB, met
     - -0.30 dB, met
   * - cm
     - cm_error
     - at most 25 mV
     - 20.76 mV, met
     - 10.14 mV, met
   * - ota_cm
     - ota_cm
     - at most 25 mV
     - 20.76 mV, met
     - 10.15 mV, met

The hot ends of the passive crossings are therefore the harder ones on this
design. The common mode of ff at 0.54 V (section 4.2) is already 20.8 mV
above VCM at 0 C, which leaves 4.2 mV to its limit.

6 Earlier records
=================

The record before this one was made at commit eb1264d, on the OTA of
attempt 5 with each vcm half modelled as one device ("Failures", section
26). Of its 20 runs, 12 met every row, 5 missed at least one row and 3 gave
no result. It missed the range ratio and the three gain rows at the three
crossings at 70 C, with the ratio at 4.715, 3.053 and 3.063. At
ss_hot_rc_low cm_error and ota_cm were missed at 35.01 and 34.98 mV, and the
start-up run ended with the outputs outside its window. At ss_cold_rc_typ
the cm and power runs were stopped by the 30-minute time-out while the
transient fallback of the operating point was still running. Its cold ends
were not run.

The record before that was made at commit 2f95f7b, on the design of
"Attempt 2: output gain without more junction" of "Attempts: junction rows at
the hot corner". Every run gave a result there. It missed the same ac rows at
the three crossings at 70 C, except the range ratio at ff_hot_low_vdd (4.055,
met), and loop_peaking at ss_hot_rc_low (1.233 dB). cm_error was met at every
crossing, with 23.48 mV at ss_hot_rc_low. Its cold ends
(``bash crossings/run.sh ff_cold_rc_high ss_cold_rc_low``) met every row in
all 10 runs.

The first record run (``make crossings`` at commit 3ba9323, circuits and
benches of commit 1366564) differed as follows. At ss_cold_rc_typ the cm and
power benches found no operating point in the 300 Hz range, because Newton's
iteration was then given too few iterations and the transient operating point
stopped with "timestep too small". The operating-point options of every bench
were changed since ("Failures", section 13). At ss_hot_rc_low cm_error and
ota_cm were missed at 31.8 mV and the start-up run ended with the outputs
outside its window. Attempt 2 raised the output mirrors' gain to three without
more CMFB halves, which brought both rows within their limits at every
crossing.
