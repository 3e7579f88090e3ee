================
Corner crossings
================

The filter is signed off at three corners: tt (tt, 0.60 V, 27 C), ss_cold
(ss, 0.54 V, 0 C, res and cap high) and ff_hot (ff, 0.66 V, 70 C, res and cap
low), with VCM at half the supply. The specification allows any supply from
0.54 to 0.66 V and any temperature from 0 to 70 C, so the shortest bench of
each block and both THD benches are also run at the crossings of these
ranges. These runs stay outside CI. Their configurations are
``crossings/lowpass.toml`` and ``crossings/ota.toml``, which include the
sign-off configurations unchanged and add the corners of
``crossings/corners.toml``.

Every figure below comes from the record run ``JOBS=6 make crossings`` at
commit 0dacdf1, whose circuits and layout are those of commit a690cb2, the
final OTA of "Attempt 5: output gain four, narrow PMOS" of "Attempts:
distortion at 15 Hz". The work tree was clean, and the design files had the
same fingerprint before and after the runs. In every filter run the OTA is
the extracted netlist (capacitance only) in both positions, and the bias
block and the top level are schematic (signoff reports "schematic of
bias"). The ``ota_cm`` runs use the extracted OTA with the bias schematic
that the deck includes. A section that quotes another run names it.

1 Crossing corners
==================

The eight crossing corners are listed below. VCM is half the supply in each.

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
   * - tt_hot_low_vdd
     - tt
     - 0.54
     - 70
     - typical
     - Typical and hot at low supply
   * - tt_hot_high_vdd
     - tt
     - 0.66
     - 70
     - typical
     - Typical and hot at high supply
   * - ss_hot_low_vdd
     - ss
     - 0.54
     - 70
     - typical
     - Slow and hot at low supply
   * - ss_hot_high_vdd
     - ss
     - 0.66
     - 70
     - typical
     - Slow and hot at high supply

The slow and cold crossing has typical passives, because with high passives
it would be ss_cold itself. The filter contains no resistor, so the passive
corner acts through the MIM capacitors only.

Both passive crossings are placed at 70 C and 0.66 V. At 70 C the
forward-biased CMFB halves and the pair's junctions load the filter at either
process, and 0.66 V raises the halves' forward bias to 0.33 V. The cold ends
(0 C, 0.54 V) were run separately on the same design and met every row
(section 5). The four crossings at 70 C with typical passives, tt and ss at
both supply ends, show that the junction rows are missed at 70 C at every
process, not at ff alone.

2 Benches
=========

Each block is covered by its shortest bench that judges a row. The filter is
covered by cm, ac and power, and both THD benches are run with them, because
the junctions at 70 C set THD as they set the gains. Startup is added
because it is the only bench that starts the bias block from zero supply,
and it does so in the 75 Hz range, which power does not use. The benches are
listed below with their CPU time at tt, user and system, of one ``signoff
sim signoff/lowpass.toml BENCH --corner tt`` call (``signoff/ota.toml`` for
ota_cm) with extraction included, run three at a time at commit 346b8dc.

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
   * - lowpass
     - thd15
     - crossings/lowpass.toml
     - thd_15hz
     - 14.8
   * - lowpass
     - thd60
     - crossings/lowpass.toml
     - thd_60hz
     - 17.5

The other benches took longer at tt in the same runs: sampler 11.5 s, cmloop
13.7 s, pseudo 15.7 s and function 46.8 s. The passband gain of
``function`` is also given at every crossing, from one run outside the
script (section 4). The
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
bench and corner, three at a time unless ``JOBS`` sets another number, and writes each call's log under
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

The record run took 1804 s of wall time on 6 cores and ended with status 2,
because two runs gave no result (sections 4.1 and 4.2). The ``thd60`` run at
ss_cold_rc_typ was stopped by the 30-minute time-out, and the other 55 runs
took 483 s between them.

4 Results
=========

The figures of the record run are listed below, the four earlier crossings
first. A verdict in parentheses belongs to a row held at tt only. The
passband gain of ``function`` (60 Hz, 300 Hz range) comes from ``signoff sim
crossings/lowpass.toml function`` at the eight crossings at commit 0dacdf1,
a run outside ``crossings/run.sh`` on the same netlists. The start-up times
come from ``signoff sim crossings/lowpass.toml startup`` at the ten
crossings at commit a471010, whose start-up bench powers up from zero. The
record's own start-up runs started with X, the outputs and the input bulks
at VCM and gave shorter times.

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
     - 7.62 ms, met
     - no result
     - 2.55 ms, met
     - 5.29 ms, met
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
   * - thd60
     - thd_60hz
     - at most 1%
     - no result
     - 1.64%, missed
     - 1.78%, missed
     - 2.88%, missed
   * - thd15
     - thd_15hz
     - at most 1%
     - 0.35%, met
     - 1.22%, missed
     - 0.70%, met
     - 2.61%, missed
   * - function
     - function
     - -1 to 1 dB
     - -0.30 dB, met
     - -2.29 dB, missed
     - -6.46 dB, missed
     - -5.02 dB, missed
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

The figures at the four crossings at 70 C with typical passives are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 15 15 15 15

   * - Bench
     - Row
     - Limit
     - tt_hot_low_vdd
     - tt_hot_high_vdd
     - ss_hot_low_vdd
     - ss_hot_high_vdd
   * - startup
     - startup
     - at most 50 ms
     - 4.29 ms, met
     - 4.24 ms, met
     - 5.08 ms, met
     - 5.85 ms, met
   * - power
     - power
     - at most 100 nW
     - 86.1 nW (met)
     - 108.1 nW (outside)
     - 82.7 nW (met)
     - 104.1 nW (outside)
   * - ac
     - f3db_300
     - 240 to 360 Hz
     - 266.2 Hz (met)
     - 273.5 Hz (met)
     - 274.1 Hz (met)
     - 289.4 Hz (met)
   * - ac
     - f3db_75
     - 60 to 90 Hz
     - 62.3 Hz (met)
     - 87.2 Hz (met)
     - 68.5 Hz (met)
     - 93.7 Hz (outside)
   * - ac
     - f3db_ratio
     - 3.68 to 4.32
     - 4.271, met
     - 3.135, missed
     - 4.002, met
     - 3.089, missed
   * - ac
     - loop_peaking
     - at most 1 dB
     - 0.416 dB, met
     - 0.335 dB, met
     - 0.747 dB, met
     - 0.861 dB, met
   * - ac
     - gain_1hz_300
     - -1 to 1 dB
     - -2.11 dB, missed
     - -5.68 dB, missed
     - -2.25 dB, missed
     - -5.68 dB, missed
   * - ac
     - gain_1hz_75
     - -1 to 1 dB
     - -5.36 dB, missed
     - -13.64 dB, missed
     - -5.17 dB, missed
     - -13.46 dB, missed
   * - ac
     - gain_15hz_75
     - -1 to 1 dB
     - -5.69 dB, missed
     - -13.80 dB, missed
     - -4.91 dB, missed
     - -13.02 dB, missed
   * - thd60
     - thd_60hz
     - at most 1%
     - 1.66%, missed
     - 2.35%, missed
     - 1.76%, missed
     - 2.84%, missed
   * - thd15
     - thd_15hz
     - at most 1%
     - 1.83%, missed
     - 2.00%, missed
     - 2.35%, missed
     - 2.60%, missed
   * - function
     - function
     - -1 to 1 dB
     - -1.84 dB, missed
     - -5.52 dB, missed
     - -1.65 dB, missed
     - -4.99 dB, missed
   * - cm
     - cm_error
     - at most 25 mV
     - 13.39 mV, met
     - 17.36 mV, met
     - 6.08 mV, met
     - 22.14 mV, met
   * - ota_cm
     - ota_cm
     - at most 25 mV
     - 13.39 mV, met
     - 17.33 mV, met
     - 6.08 mV, met
     - 22.11 mV, met

Of the 56 runs, 32 met every row that holds at their corner, 22 missed at
least one row and 2 gave no result. At every crossing at 70 C, at tt and ss
as at ff and at either supply, the three gain rows, ``function`` and
``thd_60hz`` are missed, and ``thd_15hz`` is missed everywhere except at
ff_hot_rc_high. The range ratio is missed at 0.66 V and at ff and 0.54 V,
and met at tt and ss at 0.54 V. The cause is the one of ff_hot: the
forward-biased junctions of the CMFB halves load each output with about as
much conductance as the OTA's transconductance, at any process once the
filter is hot ("Attempts: junction rows at 70 C", section 1). Three
attempts to cancel that load did not hold the other rows, and the design is
unchanged. Every row missed here and each run without a result is listed in
``signoff/pending`` under keys beginning ``crossings``, row by row.

For comparison, the same benches at ff_hot give a range ratio of 2.872,
gains of -6.00 dB (1 Hz, 300 Hz range), -17.45 dB (1 Hz, 75 Hz range) and
-18.72 dB (15 Hz, 75 Hz range), THD of 1.71% at 60 Hz and 0.65% at 15 Hz,
and cm_error 7.27 mV (``signoff run signoff/lowpass.toml --only spec`` at
commit e369794, extracted), and a start-up time of 2.05 ms (``signoff sim
signoff/lowpass.toml startup --corner ff_hot`` at commit a471010,
extracted).

4.1 ss_cold_rc_typ
------------------

Every row that gave a figure is met. The ``thd60`` run gave no result. Its
operating point falls back to a transient stepped by 2 s, which had not
finished after 30 minutes. The same deck with the fallback stepped by 1, 5
or 10 s finishes there and gives 0.336%, 0.328% and 0.329% (``signoff sim
crossings/lowpass.toml thd60 --corner ss_cold_rc_typ`` on copies of commit
0dacdf1 with the step changed, extracted; "Failures", section 31). The
range ratio, 3.701, lies 0.021 above its lower limit.

4.2 ff_hot_low_vdd
------------------

The range ratio, the three gain rows, ``function``, both THD rows and both
common-mode rows are missed, and the start-up run gave no result.

At 0.54 V the CMFB halves are forward biased by 0.27 V instead of 0.33 V, so
their junctions conduct less than at ff_hot. The 1 Hz gain falls by 1.89 dB
in the 300 Hz range and by 8.97 dB in the 75 Hz range, against 6.00 and
17.45 dB at ff_hot. The cutoff of the 75 Hz range falls to 50.1 Hz and that
of the 300 Hz range only to 228.4 Hz, so the ratio, 4.561, is missed on its
high side. At the crossings at 0.66 V it is missed on its low side.

The output common mode sits 21.9 mV above VCM in the 300 Hz range and
34.0 mV above it in the 75 Hz range (cm log), so cm_error is missed at
34.07 mV against 25 mV, and ota_cm at 34.06 mV. On the OTA's schematic the
same cm run gives 31.47 mV, with the common mode 18.7 and 31.4 mV above VCM
(``signoff sim crossings/lowpass.toml cm startup --corner ff_hot_low_vdd
--schematic``, commit 346b8dc), so the miss does not come from the drawing.
At ff the output common mode rises as the supply falls. It lies 7.3 mV above
VCM at 0.66 V and 70 C (ff_hot), 34.0 mV at 0.54 V and 70 C, and 20.8 mV at
0.54 V and 0 C (ff_cold_rc_high, section 5). At tt and 70 C it stays within
17.4 mV of VCM at both supplies.

The start-up run gave no result, because at the end of its 100 ms the
outputs were still outside its settling window. The window holds the common
mode within 25 mV of VCM, which the 75 Hz range's common mode found by the
cm run exceeds.

4.3 ff_hot_rc_high
------------------

The range ratio, the three gain rows, ``function`` and ``thd_60hz`` are
missed, as at ff_hot. THD at 15 Hz is met at 0.70% only because the output
at 15 Hz has fallen to 24.4 mV peak, against 182.7 mV at tt and 27 C
(amplitude of the thd15 log; datasheet, section 5), as at ff_hot. The
common-mode error equals that of ff_hot (7.27 mV), and the 1 Hz gains agree
with those of ff_hot within 0.03 dB, because the capacitors carry no DC
current and the high capacitors move only the cutoffs. The power, 114.5 nW,
is above the tt limit of 100 nW, which holds at tt only.

4.4 ss_hot_rc_low and ss_hot_high_vdd
-------------------------------------

The ratio, the gain rows, ``function`` and both THD rows are missed as at
ff_hot. The two corners differ only in their capacitors, so their DC
figures are equal. The common-mode rows are met, cm_error at 22.14 mV and
ota_cm at 22.11 mV, with the output common mode 5.7 mV below VCM in the
300 Hz range and 22.1 mV below it in the 75 Hz range (cm log).

loop_peaking is met at 0.826 and 0.861 dB. It is set by the 300 Hz range,
whose greatest gain lies about 0.8 dB above its gain at 1 Hz, so the row
follows the droop of the 1 Hz gain from the output junctions rather than a
resonance near the cutoff.

4.5 tt_hot_low_vdd, tt_hot_high_vdd and ss_hot_low_vdd
------------------------------------------------------

At tt the misses are those of ff_hot, at a lower level: the 1 Hz gain of the
75 Hz range is -5.36 dB at 0.54 V and -13.64 dB at 0.66 V, against
-17.45 dB at ff_hot. At 0.54 V the range ratio is met at tt and ss (4.271
and 4.002), because both ranges lose gain and the cutoff of the 75 Hz range
falls with it. At 0.66 V the 75 Hz range loses more, and the ratio falls
to 3.135. THD at 15 Hz is missed at 1.83 to 2.35%, although the output at
15 Hz has fallen to 38.7 to 107.2 mV peak (thd15 logs). At tt and 0.60 V the same
rows are missed from 31 to 51 C upward (datasheet, section 5). Start-up and
both common-mode rows are met.

5 Cold ends of the passive crossings
====================================

The cold ends of the passive crossings, ff_cold_rc_high and ss_cold_rc_low
(0 C, 0.54 V), are not part of the record run. They were run on the same
design by ``bash crossings/run.sh ff_cold_rc_high ss_cold_rc_low`` at
commit 346b8dc, with a clean tree and the same fingerprint before and after.
All 10 runs met every row that holds at their corner, in 90 s of wall time.
The THD benches were not part of that run and have not been run at these
two corners. The figures are listed below, the start-up times from the run
at commit a471010 named in section 4.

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
     - 6.63 ms, met
     - 7.00 ms, met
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

The record before this one was made at commit 346b8dc on the same design,
with the four earlier crossings only and without the THD benches. Its 20
runs gave the figures of the first table of section 4 for the benches they
share, and its start-up run at ff_hot_low_vdd gave no result as here.

The record before that was made at commit eb1264d, on the OTA of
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
