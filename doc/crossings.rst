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
3ba9323, whose circuits and benches are those of commit 1366564, unless a
section names another run. In every filter run the OTA is the extracted
netlist in both positions and the bias block is the schematic (signoff reports
"schematic of bias"). The ``ota_cm`` runs use the extracted OTA with the bias
schematic that the deck includes.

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
(0 C, 0.54 V) were run for comparison and meet every row (section 5), while
the hot ends miss several.

2 Benches
=========

Each block is covered by its shortest bench that judges a row. The filter is
covered by cm, ac and power. Startup is added because it is the only bench
that starts the bias block from zero supply, and it does so in the 75 Hz
range, which power does not use. The benches are listed below with their CPU time
at tt (``signoff sim signoff/lowpass.toml BENCH --corner tt``, and
``signoff/ota.toml`` for ota_cm, at commit 3ba9323).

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
     - 2.3
   * - bias
     - power
     - crossings/lowpass.toml
     - power
     - 2.2
   * - lowpass
     - cm
     - crossings/lowpass.toml
     - cm_error
     - 2.6
   * - lowpass
     - ac
     - crossings/lowpass.toml
     - f3db_300, f3db_75, f3db_ratio, loop_peaking, gain_1hz_300,
       gain_1hz_75, gain_15hz_75
     - 2.5
   * - bias, lowpass
     - startup
     - crossings/lowpass.toml
     - startup
     - 4.2

The other benches took longer at tt in the same run: cmloop 3.3 s, pseudo
3.5 s, thd15 7.6 s, thd60 7.7 s and function 31.0 s. The mismatch bench
judges its rows over 30 samples. The review bench ``ota_op`` judges no row and
is not used.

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
and verdict, which is also kept as ``summary.txt`` and ``summary.csv``. The
record run took 36 s of wall time and 106 s of CPU time. Other corners of
``crossings/corners.toml`` can be named as arguments to the script, and their
logs go to a folder named after them.

A run counts as having no result when signoff reports a row as not measured,
prints no row, or exits with a status that its rows do not explain. Such a
run never counts as met. The exit status of the script is listed below.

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

The record run ended with status 2.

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
     - 1.94 ms, met
     - 0.149 ms, met
     - 1.56 ms, met
     - no result, outputs not settled
   * - power
     - power
     - at most 100 nW
     - no result, no operating point
     - 63.9 nW (met)
     - 81.7 nW (met)
     - 76.1 nW (met)
   * - ac
     - f3db_300
     - 240 to 360 Hz
     - 275.1 Hz (met)
     - 239.96 Hz (outside)
     - 274.1 Hz (met)
     - 419.7 Hz (outside)
   * - ac
     - f3db_75
     - 60 to 90 Hz
     - 73.7 Hz (met)
     - 65.0 Hz (met)
     - 133.9 Hz (outside)
     - 190.5 Hz (outside)
   * - ac
     - f3db_ratio
     - 3.68 to 4.32
     - 3.733, met
     - 3.690, met
     - 2.046, missed
     - 2.203, missed
   * - ac
     - loop_peaking
     - at most 1 dB
     - 0.003 dB, met
     - 0.256 dB, met
     - 0.166 dB, met
     - 1.667 dB, missed
   * - ac
     - gain_1hz_300
     - -1 to 1 dB
     - -0.23 dB, met
     - -3.30 dB, missed
     - -10.73 dB, missed
     - -11.76 dB, missed
   * - ac
     - gain_1hz_75
     - -1 to 1 dB
     - -0.26 dB, met
     - -11.49 dB, missed
     - -24.63 dB, missed
     - -24.39 dB, missed
   * - ac
     - gain_15hz_75
     - -1 to 1 dB
     - -0.26 dB, met
     - -12.34 dB, missed
     - -25.32 dB, missed
     - -23.80 dB, missed
   * - cm
     - cm_error
     - at most 25 mV
     - no result, no operating point
     - 5.19 mV, met
     - 19.25 mV, met
     - 31.80 mV, missed
   * - ota_cm
     - ota_cm
     - at most 25 mV
     - 1.97 mV, met
     - 5.18 mV, met
     - 19.21 mV, met
     - 31.77 mV, missed

Of the 20 runs, 12 met every row, 5 missed at least one row and 3 gave no
result. No crossing meets every row.

4.1 ss_cold_rc_typ
------------------

The cm and power benches found no operating point in the 300 Hz range. Newton
iteration, gmin stepping and source stepping failed, and then the 10000 s
transient operating point stopped with "timestep too small" (cm and power
logs). The 75 Hz pass of cm converged after its reset (-1.23 mV), and ac,
startup and ota_cm ran. This corner differs from ss_cold only in the MIM
capacitance, which carries no DC current, and both benches converge at
ss_cold (cm 1.98 mV, power 55.7 nW, run ``signoff sim signoff/lowpass.toml ac
cm power startup --corner ss_cold,ff_hot`` at commit 3ba9323). The failure is
therefore in the operating-point search, but cm_error and power remain
unverified at this crossing until the benches converge here.

4.2 ff_hot_low_vdd
------------------

The three gain rows are missed. At 0.54 V the CMFB halves are forward biased
by 0.27 V instead of 0.33 V, which brings the common-mode error down to
5.19 mV from 19.25 mV at ff_hot (same run as in 4.1). At 70 C their output
conductance still costs 3.3 dB in the 300 Hz range and 11.5 dB in the 75 Hz
range. The range ratio of 3.690 meets its limit by 0.3%.

4.3 ff_hot_rc_high
------------------

The range ratio and the three gain rows are missed, as at ff_hot (2.161 and
-10.77, -24.64 and -25.67 dB in the run of 4.1). The common-mode error and
the power equal those of ff_hot to the last digit, because the capacitors
carry no DC current. The high capacitors move only the cutoffs.

4.4 ss_hot_rc_low
-----------------

This is the worst crossing, and the sign-off corners do not cover it.
cm_error and ota_cm are missed at 31.8 mV, where ff_hot gives 19.2 mV. The
output common mode falls 15.1 mV below VCM in the 300 Hz range and 31.8 mV in
the 75 Hz range (cm log), so the error grows as Iset falls to a quarter. The
startup run ends with the outputs outside its 25 mV window, which follows from
the same common-mode error. The response has its maximum at 27.5 Hz, 1.67 dB
above the gain at 1 Hz, so the missed loop_peaking row reflects the droop of
the 1 Hz gain rather than a resonance near the cutoff. The ratio and the gain
rows are missed as at ff_hot.

5 Cold ends of the passive crossings
====================================

The passive crossings were also run at 0 C and 0.54 V
(``bash crossings/run.sh ff_cold_rc_high ss_cold_rc_low`` at commit 3ba9323).
Every row was met in all 10 runs. The binding rows are compared with the hot
ends of section 4 below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Row
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_cold_rc_low
     - ss_hot_rc_low
   * - cm_error
     - 1.26 mV
     - 19.25 mV
     - 1.98 mV
     - 31.80 mV
   * - ota_cm
     - 1.26 mV
     - 19.21 mV
     - 2.08 mV
     - 31.77 mV
   * - f3db_ratio
     - 3.725
     - 2.046
     - 3.735
     - 2.203
   * - loop_peaking
     - 0 dB
     - 0.166 dB
     - 0.018 dB
     - 1.667 dB
   * - gain_1hz_300
     - -0.25 dB
     - -10.73 dB
     - -0.24 dB
     - -11.76 dB
   * - gain_15hz_75
     - -0.31 dB
     - -25.32 dB
     - -0.26 dB
     - -23.80 dB
   * - startup
     - 0.74 ms
     - 1.56 ms
     - 2.00 ms
     - not settled
