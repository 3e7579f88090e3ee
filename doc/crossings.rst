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
eb1264d, which holds the design of "Attempt 5: output gain four, narrow PMOS"
of "Attempts: distortion at 15 Hz". The work tree was clean, and the design
files had the same fingerprint before and after the runs. In every filter
run the OTA is the extracted netlist (capacitance only) in both positions,
and the bias block and the top level are schematic (signoff reports
"schematic of bias"). The ``ota_cm`` runs use the extracted OTA with the bias
schematic that the deck includes. A section that quotes another run names
it.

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
(0 C, 0.54 V) have not been run on this design (section 5).

2 Benches
=========

Each block is covered by its shortest bench that judges a row. The filter is
covered by cm, ac and power. Startup is added because it is the only bench
that starts the bias block from zero supply, and it does so in the 75 Hz
range, which power does not use. The benches are listed below with their CPU
time at tt (``signoff sim signoff/lowpass.toml BENCH --corner tt``, and
``signoff/ota.toml`` for ota_cm, at commit eb1264d, extraction included).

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
     - 4.5
   * - bias
     - power
     - crossings/lowpass.toml
     - power
     - 6.2
   * - lowpass
     - cm
     - crossings/lowpass.toml
     - cm_error
     - 7.6
   * - lowpass
     - ac
     - crossings/lowpass.toml
     - f3db_300, f3db_75, f3db_ratio, loop_peaking, gain_1hz_300,
       gain_1hz_75, gain_15hz_75
     - 6.9
   * - bias, lowpass
     - startup
     - crossings/lowpass.toml
     - startup
     - 6.9

The other benches took longer at tt in the same runs: cmloop 11.8 s, thd60
13.4 s, thd15 14.0 s, pseudo 15.4 s and function 46.5 s. The mismatch bench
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
and verdict, which is also kept as ``summary.txt`` and ``summary.csv``. Other
corners of ``crossings/corners.toml`` can be named as arguments to the
script, and their logs go to a folder named after them.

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

The record run took 1810 s of wall time on 3 cores and ended with status 2.
Two of its runs were stopped by signoff's 30-minute time-out (section 4.1),
and the other 18 took 114 s between them.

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
     - 4.12 ms, met
     - 1.72 ms, met
     - 2.73 ms, met
     - no result
   * - power
     - power
     - at most 100 nW
     - no result
     - 90.5 nW (met)
     - 113.6 nW (outside)
     - 105.0 nW (outside)
   * - ac
     - f3db_300
     - 240 to 360 Hz
     - 283.4 Hz (met)
     - 230.6 Hz (outside)
     - 234.0 Hz (outside)
     - 322.2 Hz (met)
   * - ac
     - f3db_75
     - 60 to 90 Hz
     - 76.0 Hz (met)
     - 48.9 Hz (outside)
     - 76.7 Hz (met)
     - 105.2 Hz (outside)
   * - ac
     - f3db_ratio
     - 3.68 to 4.32
     - 3.728, met
     - 4.715, missed
     - 3.053, missed
     - 3.063, missed
   * - ac
     - loop_peaking
     - at most 1 dB
     - 0 dB, met
     - 0.142 dB, met
     - 0.280 dB, met
     - 0.793 dB, met
   * - ac
     - gain_1hz_300
     - -1 to 1 dB
     - -0.23 dB, met
     - -1.49 dB, missed
     - -4.46 dB, missed
     - -4.11 dB, missed
   * - ac
     - gain_1hz_75
     - -1 to 1 dB
     - -0.24 dB, met
     - -6.45 dB, missed
     - -14.83 dB, missed
     - -11.96 dB, missed
   * - ac
     - gain_15hz_75
     - -1 to 1 dB
     - -0.29 dB, met
     - -7.41 dB, missed
     - -15.50 dB, missed
     - -11.19 dB, missed
   * - cm
     - cm_error
     - at most 25 mV
     - no result
     - 15.34 mV, met
     - 11.96 mV, met
     - 35.01 mV, missed
   * - ota_cm
     - ota_cm
     - at most 25 mV
     - 15.74 mV, met
     - 15.34 mV, met
     - 11.95 mV, met
     - 34.98 mV, missed

Of the 20 runs, 12 met every row that holds at their corner, 5 missed at
least one row and 3 gave no result. The ac run misses the range ratio and the
three gain rows at each of the three crossings at 70 C, which ff_hot misses
as well and for the same cause, the junctions at 70 C ("Attempts: junction
rows at the hot corner"). At ss_hot_rc_low the common-mode rows are missed
too. These rows and the runs without a result are listed in
``signoff/pending`` under ``crossings``.

For comparison, the same benches at ff_hot give a range ratio of 3.243, gains
of -4.49 dB (1 Hz, 300 Hz range), -14.83 dB (1 Hz, 75 Hz range) and
-15.72 dB (15 Hz, 75 Hz range), cm_error 11.96 mV and a start-up time of
2.21 ms (``signoff sim signoff/lowpass.toml ac cm startup --corner ff_hot``,
extracted, commit eb1264d).

4.1 ss_cold_rc_typ
------------------

Every row that was judged is met. The cm and power runs gave no result,
because ngspice had not finished after signoff's 30-minute time-out. In both
runs Newton's iteration, gmin stepping and source stepping had failed, and
the transient fallback of the operating point was still running. At ss_cold,
which differs from this crossing only in the MIM capacitance, the same two
benches finish in 51 and 23 s, with cm_error 16.41 mV and a power of
77.5 nW (``signoff sim signoff/lowpass.toml cm power --corner ss_cold``,
extracted, commit eb1264d). The cause of the stall was not found. The filter's
common-mode error at this crossing is therefore not measured, and ota_cm
(15.74 mV) is the only common-mode figure there.

4.2 ff_hot_low_vdd
------------------

The range ratio and the three gain rows are missed. At 0.54 V the CMFB halves
are forward biased by 0.27 V instead of 0.33 V, so their junctions conduct
less than at ff_hot. The 1 Hz gain falls by 1.49 dB in the 300 Hz range and
by 6.45 dB in the 75 Hz range, against 4.49 and 14.83 dB at ff_hot. The
cutoff of the 75 Hz range falls to 48.9 Hz and that of the 300 Hz range only
to 230.6 Hz, so the ratio, 4.715, is missed on its high side. At the other
two crossings at 70 C it is missed on its low side. The common-mode error,
15.34 mV, is met.

4.3 ff_hot_rc_high
------------------

The range ratio and the three gain rows are missed, as at ff_hot. The
common-mode error equals that of ff_hot (11.96 mV), because the capacitors
carry no DC current. The high capacitors move only the cutoffs. The power,
113.6 nW, is above the tt limit of 100 nW, which holds at tt only.

4.4 ss_hot_rc_low
-----------------

This is the worst crossing, and the sign-off corners do not cover it. The
ratio and the gain rows are missed as at ff_hot. The common-mode error is
missed at 35.01 mV against 25 mV, and ota_cm at 34.98 mV. The output common
mode sits 26.1 mV below VCM in the 300 Hz range and 35.0 mV below it in the
75 Hz range (cm log). The start-up run gave no result, because at the end of
its 100 ms the outputs were still outside its settling window. The window
holds the common mode within 25 mV of VCM, which the output common mode found
by the cm run exceeds.

On the OTA's schematic the same cm run gives 20.78 mV, with the output common
mode 1.3 mV below VCM in the 300 Hz range and 20.8 mV below it in the 75 Hz
range (``signoff sim crossings/lowpass.toml cm --corner ss_hot_rc_low
--schematic``, commit eb1264d). At tt the extracted OTA puts the output
common mode 10.9 mV below VCM, against 11.2 mV above it on the schematic
(``cm``, tt, commit eb1264d). The drawn OTA therefore moves the output
common mode down by about 14 to 25 mV against its schematic, and at this
crossing that takes both common-mode rows past their limit.

loop_peaking is met at 0.793 dB. It is set by the 75 Hz range, whose
greatest gain is -11.17 dB against -11.96 dB at 1 Hz, so the row follows the
droop of the 1 Hz gain from the output junctions rather than a resonance near
the cutoff.

5 Cold ends of the passive crossings
====================================

The cold ends of the passive crossings, ff_cold_rc_high and ss_cold_rc_low
(0 C, 0.54 V), are not part of the record run and have not been run on this
design. On the design of attempt 2 they met every row (section 6). This
record therefore does not show that the hot ends are the harder ones on the
present design.

6 Earlier records
=================

The record before this one was made at commit 2f95f7b, on the design of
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
