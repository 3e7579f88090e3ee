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
2f95f7b ("Attempt 2: output gain without more junction" of "Attempts: junction
rows at the hot corner", clean work tree), unless a section names another run.
A first record, at commit 3ba9323 before attempt 2, is summarised in section
6. In every filter run the OTA is the extracted netlist in both positions and
the bias block is the schematic (signoff reports "schematic of bias"). The
``ota_cm`` runs use the extracted OTA with the bias schematic that the deck
includes.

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

The record run ended with status 1.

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
     - 2.33 ms, met
     - 0.194 ms, met
     - 1.16 ms, met
     - 2.56 ms, met
   * - power
     - power
     - at most 100 nW
     - 65.2 nW (met)
     - 75.3 nW (met)
     - 96.6 nW (met)
     - 89.5 nW (met)
   * - ac
     - f3db_300
     - 240 to 360 Hz
     - 294.6 Hz (met)
     - 249.9 Hz (met)
     - 262.0 Hz (met)
     - 398.7 Hz (outside)
   * - ac
     - f3db_75
     - 60 to 90 Hz
     - 78.9 Hz (met)
     - 61.6 Hz (met)
     - 115.2 Hz (outside)
     - 157.1 Hz (outside)
   * - ac
     - f3db_ratio
     - 3.68 to 4.32
     - 3.734, met
     - 4.055, met
     - 2.275, missed
     - 2.538, missed
   * - ac
     - loop_peaking
     - at most 1 dB
     - 0 dB, met
     - 0.041 dB, met
     - 0 dB, met
     - 1.233 dB, missed
   * - ac
     - gain_1hz_300
     - -1 to 1 dB
     - -0.23 dB, met
     - -2.59 dB, missed
     - -8.90 dB, missed
     - -9.89 dB, missed
   * - ac
     - gain_1hz_75
     - -1 to 1 dB
     - -0.26 dB, met
     - -9.65 dB, missed
     - -21.57 dB, missed
     - -20.82 dB, missed
   * - ac
     - gain_15hz_75
     - -1 to 1 dB
     - -0.27 dB, met
     - -10.71 dB, missed
     - -22.44 dB, missed
     - -20.54 dB, missed
   * - cm
     - cm_error
     - at most 25 mV
     - 9.14 mV, met
     - 14.69 mV, met
     - 9.98 mV, met
     - 23.48 mV, met
   * - ota_cm
     - ota_cm
     - at most 25 mV
     - 9.14 mV, met
     - 14.69 mV, met
     - 9.95 mV, met
     - 23.43 mV, met

Of the 20 runs, 17 met every row, the ac run missed at least one row at
three crossings, and none gave no result. Every bench found its operating
point at every crossing. The only rows missed are those of the ac bench,
which are missed at ff_hot as well and for the same cause, the junctions at
70 C ("Attempts: junction rows at the hot corner"). They are listed in
``signoff/pending`` under ``crossings``.

4.1 ss_cold_rc_typ
------------------

Every row is met. This corner differs from ss_cold only in the MIM
capacitance, so cm_error (9.14 mV) and power (65.2 nW) equal those of
ss_cold, and only the cutoffs move, in proportion to the capacitance.

4.2 ff_hot_low_vdd
------------------

The three gain rows are missed. At 0.54 V the CMFB halves are forward biased
by 0.27 V instead of 0.33 V, so their junctions conduct less than at ff_hot:
the 1 Hz gain falls by 2.59 dB in the 300 Hz range and by 9.65 dB in the 75 Hz
range, against 8.92 and 21.56 dB at ff_hot. The range ratio, 4.055, is met.
The common-mode error, 14.69 mV, is the largest of the ff crossings.

4.3 ff_hot_rc_high
------------------

The range ratio and the three gain rows are missed, as at ff_hot. The
common-mode error and the power equal those of ff_hot (9.98 mV and 96.6 nW),
because the capacitors carry no DC current. The high capacitors move only the
cutoffs.

4.4 ss_hot_rc_low
-----------------

This is the worst crossing, and the sign-off corners do not cover it. The
ratio and the gain rows are missed as at ff_hot. The common-mode error,
23.48 mV, meets its limit with 1.5 mV to spare: the output common mode sits
4.9 mV below VCM in the 300 Hz range and 23.5 mV below it in the 75 Hz range
(cm log), so the error grows as Iset falls to a quarter. loop_peaking is
missed at 1.23 dB: in the 300 Hz range the response's maximum is -8.66 dB
against -9.89 dB at 1 Hz, so the row reflects the droop of the 1 Hz gain from
the output junctions rather than a resonance near the cutoff.

5 Cold ends of the passive crossings
====================================

The passive crossings were also run at 0 C and 0.54 V
(``bash crossings/run.sh ff_cold_rc_high ss_cold_rc_low`` at commit 2f95f7b,
135 s on 3 cores). Every row was met in all 10 runs. The binding rows are
compared with the hot ends of section 4 below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Row
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_cold_rc_low
     - ss_hot_rc_low
   * - cm_error
     - 10.30 mV
     - 9.98 mV
     - 9.14 mV
     - 23.48 mV
   * - ota_cm
     - 10.32 mV
     - 9.95 mV
     - 9.14 mV
     - 23.43 mV
   * - f3db_ratio
     - 3.726
     - 2.275
     - 3.738
     - 2.538
   * - loop_peaking
     - 0 dB
     - 0 dB
     - 0.005 dB
     - 1.233 dB
   * - gain_1hz_300
     - -0.25 dB
     - -8.90 dB
     - -0.24 dB
     - -9.89 dB
   * - gain_15hz_75
     - -0.32 dB
     - -22.44 dB
     - -0.27 dB
     - -20.54 dB
   * - startup
     - 0.67 ms
     - 1.16 ms
     - 2.37 ms
     - 2.56 ms

6 First record, before attempt 2
================================

The first record run (``make crossings`` at commit 3ba9323, circuits and
benches of commit 1366564) differed as follows. At ss_cold_rc_typ the cm and
power benches found no operating point in the 300 Hz range, because Newton's
iteration was then given too few iterations and the transient operating point
stopped with "timestep too small"; the operating-point options of every bench
were changed since ("Failures", section 13). At ss_hot_rc_low cm_error and ota_cm were
missed at 31.8 mV and the start-up run ended with the outputs outside its
window. Attempt 2 raised the output mirrors' gain to three without more CMFB
halves, which brought both rows within their limits at every crossing.
