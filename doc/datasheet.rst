=====================================
alabulk-lowpass datasheet
=====================================

alabulk-lowpass is a fully differential second-order Butterworth low-pass
filter for a 0.6 V supply, drawing 78 nW, on SKY130 (sky130A). It
band-limits the vibration channel of a harvester-powered sensor chip ahead
of its sampling ADC. The RANGE pin selects a cutoff of 300 Hz or 75 Hz.

Two identical bulk-driven OTAs form a two-integrator Gm-C loop with unity DC
gain. Each OTA's input pair is linearised by a half-size auxiliary pair
("0.5-V High Linear Fully Differential Multiple-Input Bulk-Driven OTA With
Effective Self-Embedded CMFB", Section II.A), and its output common mode is
held by the self-embedded CMFB: the triode halves of its self-cascode mirrors
sense the outputs through their bulks. There is no trim.

1 Pins
======

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 0.54 to 0.66 V
   * - INP, INN
     - input
     - Differential input around VCM, from a 100 kohm source per pin
   * - OUTP, OUTN
     - output
     - Differential output into the 2 pF sampling capacitor (section 2)
   * - VCM
     - input
     - Common-mode reference, VDD/2. It drives bulks only and draws up to
       10.9 nA (below).
   * - IREF
     - input
     - 5 nA reference current, sourced into the pin from VDD
   * - RANGE
     - input
     - Static CMOS level. 0 selects the 300 Hz range, VDD the 75 Hz range.

VCM carries the net current of the CMFB halves' wells and junctions. The
current from the VCM source into the pin, positive into the filter, is given
below for both ranges. It is read at the end of the ``cm`` bench's 50 ms run
(``signoff sim signoff/lowpass.toml cm --corner tt,ss_cold,ff_hot`` at commit
a477649, OTA drawn and extracted). A VCM source with 1 Mohm of output
resistance would move by 10.9 mV at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 300 Hz range (nA)
     - 75 Hz range (nA)
   * - tt
     - 0.137
     - 0.140
   * - ss_cold
     - 0.0031
     - 0.0032
   * - ff_hot
     - 10.78
     - 10.94

2 Operating conditions
======================

The filter is specified under the conditions below. The three sign-off
corners are tt (tt models, 0.60 V, 27 C), ss_cold (ss models, 0.54 V, 0 C,
high resistors and capacitors) and ff_hot (ff models, 0.66 V, 70 C, low
resistors and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Value
     - Note
   * - Supply
     - 0.54 to 0.66 V
     -
   * - Temperature
     - 0 to 70 C
     - Every row holds up to the working temperature only (section 5)
   * - VCM
     - VDD/2
     - Drives bulks and wells only
   * - IREF
     - 5 nA
     - Sourced from VDD
   * - RANGE
     - 0 or VDD
     - Static while the filter runs
   * - Source resistance
     - 100 kohm per input pin
     -
   * - Sampling capacitor
     - 2 pF differential
     - Reset to zero differential before each connection
   * - Tracking window
     - at least 3.5 ms (300 Hz range), 10.5 ms (75 Hz range)
     - Held value within 1 mV of the settled output

3 Electrical characteristics
============================

The table gives the least, typical and greatest value over the three
corners. Typical is tt. Each figure names the bench that measured it. The
transistor figures come from ``signoff run signoff/lowpass.toml`` at commit
74ffec2, with the OTA drawn and extracted (capacitance only) in both
positions and the bias block and the top level as schematic. The model
figures come from the ``model`` bench of the same run, whose fits are taken
from that run's own block simulations at each corner. A mismatch figure is
the sigma of 30 fixed-seed samples. The supply power at ss_cold and ff_hot,
which the power row does not hold, comes from ``signoff sim
signoff/lowpass.toml power --corner ss_cold,ff_hot`` at commit 259ed65,
whose circuits are the same.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Unit
     - Run
   * - -3 dB frequency, 300 Hz range
     - 269.3
     - 303.5
     - 314.2
     - Hz
     - ``ac``, transistors
   * - -3 dB frequency, 75 Hz range
     - 72.26
     - 79.18
     - 130.6
     - Hz
     - ``ac``, transistors
   * - Ratio of the -3 dB frequencies
     - 2.41
     - 3.83
     - 3.83
     -
     - ``ac``, transistors
   * - Gain at 60 Hz, 300 Hz range
     - -8.76
     - -0.41
     - -0.28
     - dB
     - ``function``, transistors
   * - Gain at 1 Hz, 75 Hz range
     - -21.45
     - -0.81
     - -0.28
     - dB
     - ``ac``, transistors
   * - Rejection at 3 kHz against 60 Hz
     - 30.4
     - 39.1
     - 41.0
     - dB
     - ``function``, transistors
   * - THD, 200 mV peak at 60 Hz, 300 Hz range
     - 0.48
     - 0.63
     - 2.57
     - %
     - ``thd60``, transistors
   * - THD, 200 mV peak at 15 Hz, 75 Hz range
     - 0.33
     - 1.40
     - 1.40
     - %
     - ``thd15``, transistors
   * - Output peak at 1% THD, 60 Hz
     - 47.0
     - 219.3
     - 248.1
     - mV
     - ``model``, model
   * - Output noise, 1 Hz to 1 kHz, 300 Hz range
     - 142.9
     - 236.6
     - 236.6
     - uV rms
     - ``model``, transistors (.noise)
   * - Dynamic range, 300 Hz range
     - 47.33
     - 56.33
     - 58.09
     - dB
     - ``model``, model
   * - Output common mode from VCM
     - 2.69
     - 11.16
     - 11.16
     - mV
     - ``cm``, transistors
   * - Output common-mode sigma (tt)
     -
     - 5.22
     -
     - mV
     - ``mismatch``, transistors
   * - Output offset sigma (tt, ff_hot)
     - 12.3
     - 26.5
     - 26.5
     - mV
     - ``mismatch``, transistors
   * - Common-mode loop phase margin
     - 90.6
     - 91.3
     - 91.3
     - deg
     - ``cmloop``, transistors
   * - Start-up to settled outputs
     - 1.30
     - 1.37
     - 2.37
     - ms
     - ``startup``, transistors
   * - Pseudo-resistor corner
     - 0.0021
     - 0.026
     - 3.13
     - Hz
     - ``pseudo``, transistors
   * - Supply power, 300 Hz range
     - 65.4
     - 78.4
     - 96.8
     - nW
     - ``power``, transistors
   * - Held error on the sampling capacitor
     - 0.044
     - 0.220
     - 0.726
     - mV
     - ``sampler``, transistors
   * - Model -3 dB frequency against transistors
     - 0.71
     - 0.79
     - 1.01
     - %
     - ``model``, model

The output noise is least at ff_hot, where the lossy integrators also lower
the gain (section 6). The phase margin at ff_hot is not measured, because in
the 75 Hz range the common-mode loop gain stays below one at every frequency
(-11.6 dB at 0.1 Hz, "Design review", section 5). At tt the model puts the
THD at 200 mV and 60 Hz at 0.641%, and a transient of the transistors in the
same bench gives 0.628%.

3.1 Power-up
------------

The outputs settle within 2.37 ms of power-up (``startup``, above), but the
four input bulks settle through the pseudo-resistors, far more slowly. The
``powerup`` bench ramps VDD and VCM together from zero in 100 us, in the
300 Hz range with both inputs at VCM, and runs for 20000 s with steps of at
most 2 s. The last point of that run is taken as each bulk's final value,
and the settling time is the last entry of a bulk into 1 mV of it, read from
the transient. A second run from zero carries a 60 Hz tone of 25 mV peak on
each input pin, and its gain is taken over one period from 10 ms and from
1 s. The settled gain comes from the same tone in a run from the operating
point that the other benches use. The figures below come from ``signoff sim
signoff/lowpass.toml powerup --corner ss_cold,tt`` at commit 0ccb0ee, with
the OTA drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - ss_cold
     - tt
     - Unit
   * - Slowest bulk within 1 mV of its final value
     - 671
     - 28.5
     - s
   * - Bulks' final DC above VCM
     - 57.6 to 58.0
     - 15.7 to 19.5
     - mV
   * - Largest distance of a bulk from its final value at 10 ms
     - 70.9
     - 120.3
     - mV
   * - Largest distance of a bulk from its final value at 1 s
     - 59.5
     - 102.7
     - mV
   * - Gain at 60 Hz, 300 Hz range, from 10 ms
     - -0.296
     - -0.447
     - dB
   * - Gain at 60 Hz, 300 Hz range, from 1 s
     - -0.293
     - -0.434
     - dB
   * - Gain at 60 Hz, 300 Hz range, settled
     - -0.278
     - -0.410
     - dB

A node that powers the filter for one short measurement therefore sees the
input bulks up to 71 mV (ss_cold) and 120 mV (tt) away from their DC, while
the 60 Hz gain stays within 0.04 dB of its settled value. The cutoff and the
THD during the bulks' settling were not measured.

At ss_cold the bulks are held by junction currents near 1e-18 A, and the
simulated settling depends on the simulator's step and tolerance. The same
netlist, with the deck that signoff wrote edited and run by ngspice alone,
gave the figures below. A tighter current tolerance (abstol 1e-15) moved
none of them by more than 0.5 mV or 50 s. The settling time at ss_cold is
therefore known only to lie between about 11 and 28 minutes, and the
bench's figure is the least of those found. The other benches take their
operating point at ss_cold from a 10000 s transient of the same kind, so
their bulks can be a few mV off in the same way.

.. list-table::
   :header-rows: 1
   :widths: 20 24 30 26

   * - Largest step
     - Relative tolerance
     - Final DC above VCM (mV)
     - Within 1 mV (s)
   * - 2 s (bench)
     - 1e-3
     - 57.6 to 58.0
     - 671
   * - 0.5 s
     - 1e-3
     - 60.8 to 61.9
     - 943
   * - 10 s
     - 1e-3
     - 63.0 to 64.0
     - 721
   * - 2 s
     - 1e-4
     - 58.3 to 59.1
     - 748
   * - 10 s
     - 1e-4
     - 55.7 to 57.6
     - 1693

4 Curves
========

Every plot below is written by ``model/plots.py`` from the runs of the
``model`` bench at the three corners. The committed plots come from
``make datasheet`` at commit 259ed65, whose circuits are those of the
``signoff run`` above. The response of
both ranges is shown in Figure 1, transistors solid and model dashed, from
the ``model`` bench's ac runs.

.. figure:: response.png

   Figure 1. Gain of both ranges at tt, ss_cold and ff_hot (``model``
   bench, transistors and model).

The THD at 60 Hz against the output amplitude is shown in Figure 2. The
lines are the model, and the points are transient runs of the transistors
(``filter_thd`` deck of the model, 300 Hz range). The model holds only while
the bulks' differential voltage stays within the swept 40 mV; at ff_hot with
200 mV in it does not, and its figure there is no figure. The tones are
compared in the table below (``make datasheet``). No tone was run at
ss_cold, where the deck's 10000 s operating-point transient with trapezoidal
steps did not finish in ten minutes; the ``thd60`` bench gives 0.48% there.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Input peak
     - Output, transistors
     - THD, transistors
     - Output, model
     - THD, model
   * - tt
     - 100 mV
     - 95.3 mV
     - 0.144%
     - 95.3 mV
     - 0.140%
   * - tt
     - 200 mV
     - 189.4 mV
     - 0.628%
     - 189.5 mV
     - 0.641%
   * - tt
     - 300 mV
     - 277.0 mV
     - 2.349%
     - 277.2 mV
     - 2.295%
   * - ff_hot
     - 75 mV
     - 27.2 mV
     - 0.288%
     - 27.4 mV
     - 0.302%
   * - ff_hot
     - 200 mV
     - 68.3 mV
     - 2.564%
     - 57.0 mV
     - 12.33% (bulks beyond the fit)

At ff_hot the model puts the 1% THD point at 47.0 mV of output. The
transistors give 0.288% at 27.2 mV and 2.564% at 68.3 mV; a straight line
through the two on log axes crosses 1% at 45.9 mV, which puts the dynamic
range at ff_hot near 47.1 dB against the model's 47.33 dB.

.. figure:: thd_amplitude.png

   Figure 2. THD at 60 Hz against output peak, 300 Hz range (``model``
   bench, model; transistor points from ``filter_thd`` runs).

The output noise density of the 300 Hz range and its integral from 1 Hz are
shown in Figure 3.

.. figure:: noise.png

   Figure 3. Output noise density and its integral, 300 Hz range
   (``model`` bench, transistors, .noise).

The drawn OTA is shown in Figure 4 ("OTA layout").

.. figure:: ota_layout.png

   Figure 4. Layout of one OTA with its input capacitors, 80.0 x 338.8 um
   (``layout/ota.py``, drawn by ``layout/render.py``).

5 Working temperature
=====================

Every CMFB half is forward biased by about VDD/2, so its junction current on
the outputs about doubles for every 8 C of temperature. The integrators
become lossy as it grows, and the gain, the cutoffs and the THD move with it.
The working temperature is the highest step at which every row of the
``ac``, ``thd60`` and ``thd15`` benches holds at tt process and 0.60 V, with
the rows also held at every colder step. ``make temperature`` runs those
benches through ``signoff sim signoff/lowpass.toml`` at the tt corner with
the temperature set to 0 to 70 C in 10 C steps and to 27 C, with the OTA
drawn and extracted (capacitance only) in both positions and the bias block
and the top level as schematic. It then writes Figure 5 and the part of
this section below anew, whose first sentence names the commit of the
design that was run. After a change to the circuit, the same command
brings the section up to date.

.. begin of the part written by model/temperature.py (make temperature)

The figures below come from ``make temperature`` at commit 346b8dc, whose
circuits, layout, benches and sign-off configurations were last changed at
commit a690cb2. It ran the ``ac``, ``thd60`` and ``thd15`` benches at the tt
corner with the OTA extracted by Magic (capacitance only), and the bias
block and the top level as schematic. The ``thd60`` run at 0 C gave no
result (ngspice had not finished after 30 minutes), so ``thd_60hz`` is not
known there. No working temperature can be given, because it needs every row
held at every step from 0 C. From 10 C, every row holds at every step up to
30 C. The first row missed is ``thd_15hz``, above 31.3 C. At 30 C it is
0.9341%, against a limit of at most 1%.

The earlier runs of the same command are given below, with the design of
"Attempts: distortion at 15 Hz" that each ran.

.. list-table::
   :header-rows: 1

   * - Commit
     - Design
     - Working temperature
     - First row missed
   * - f4a9a08
     - Before attempt 4
     - 10 C
     - ``thd_15hz``, above 17.6 C
   * - 2e09eef
     - Attempt 4
     - 20 C
     - ``thd_15hz``, above 20.8 C
   * - eb1264d
     - Attempt 5, each vcm half modelled as one device ("Failures", section 26)
     - 27 C
     - ``thd_15hz``, above 27.2 C

The aim of 45 C is not reached.

The figures of the three benches at each temperature are given below.
A figure that misses its row's limit is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 0 C
     - 10 C
     - 20 C
     - 27 C
     - 30 C
     - 40 C
     - 50 C
     - 60 C
     - 70 C
   * - Gain at 1 Hz, 300 Hz range (dB)
     - -1 to 1 dB
     - -0.2585
     - -0.2653
     - -0.2898
     - -0.3285
     - -0.3549
     - -0.5201
     - -0.8976
     - -1.72\*
     - -3.342\*
   * - Gain at 60 Hz, 300 Hz range (dB)
     -
     - -0.3068
     - -0.315
     - -0.3433
     - -0.3875
     - -0.4166
     - -0.588
     - -0.961
     - -1.72
     - -3.145
   * - Greatest gain, 300 Hz range (dB)
     -
     - -0.2585
     - -0.2653
     - -0.2898
     - -0.3285
     - -0.3549
     - -0.5171
     - -0.8711
     - -1.597
     - -2.99
   * - -3 dB frequency, 300 Hz range (Hz)
     - 240 to 360 Hz
     - 300.5
     - 297.4
     - 293.8
     - 290.7
     - 289.3
     - 283.3
     - 275.6
     - 268
     - 267.1
   * - Gain at 1 Hz, 75 Hz range (dB)
     - -1 to 1 dB
     - -0.2952
     - -0.3356
     - -0.4556
     - -0.6366
     - -0.7546
     - -1.424\*
     - -2.769\*
     - -5.126\*
     - -8.828\*
   * - Gain at 15 Hz, 75 Hz range (dB)
     - -1 to 1 dB
     - -0.3394
     - -0.3832
     - -0.5104
     - -0.6989
     - -0.821
     - -1.518\*
     - -2.932\*
     - -5.41\*
     - -9.111\*
   * - Greatest gain, 75 Hz range (dB)
     -
     - -0.2952
     - -0.3356
     - -0.4555
     - -0.635
     - -0.752
     - -1.424
     - -2.769
     - -5.126
     - -8.828
   * - -3 dB frequency, 75 Hz range (Hz)
     - 60 to 90 Hz
     - 80.75
     - 79.57
     - 77.99
     - 76.52
     - 75.76
     - 72.49
     - 68.59
     - 66.23
     - 70.29
   * - Ratio of the -3 dB frequencies
     - 3.68 to 4.32
     - 3.721
     - 3.738
     - 3.767
     - 3.8
     - 3.818
     - 3.909
     - 4.018
     - 4.046
     - 3.8
   * - Peaking above the 1 Hz gain (dB)
     - at most 1 dB
     - 0
     - 0
     - 0.0001063
     - 0.001533
     - 0.002586
     - 0.003037
     - 0.02653
     - 0.1228
     - 0.3515
   * - Output peak, 200 mV at 60 Hz (mV)
     -
     - no result
     - 193.1
     - 192.2
     - 190.9
     - 190
     - 185.2
     - 175.6
     - 158.7
     - 133.1
   * - THD, 200 mV peak at 60 Hz (%)
     - at most 1%
     - no result
     - 0.3142
     - 0.3579
     - 0.4295
     - 0.4767
     - 0.735
     - 1.168\*
     - 1.69\*
     - 2.085\*
   * - Output peak, 200 mV at 15 Hz (mV)
     -
     - 192.6
     - 191.2
     - 187.7
     - 182.7
     - 179.7
     - 163.8
     - 137.7
     - 103.4
     - 67.6
   * - THD, 200 mV peak at 15 Hz (%)
     - at most 1%
     - 0.3409
     - 0.4017
     - 0.5742
     - 0.8044
     - 0.9341
     - 1.453\*
     - 1.89\*
     - 2\*
     - 1.821\*

The temperature at which each row crosses its limit is given below,
interpolated linearly between the steps with a result.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Crossing
   * - ``gain_1hz_300``
     - -1 to 1 dB
     - missed above 51.2 C
   * - ``gain_1hz_75``
     - -1 to 1 dB
     - missed above 33.7 C
   * - ``gain_15hz_75``
     - -1 to 1 dB
     - missed above 32.6 C
   * - ``thd_60hz``
     - at most 1%
     - missed above 46.1 C, no result at 0 C
   * - ``thd_15hz``
     - at most 1%
     - missed above 31.3 C
   * - ``f3db_300``
     - 240 to 360 Hz
     - not crossed
   * - ``f3db_75``
     - 60 to 90 Hz
     - not crossed
   * - ``f3db_ratio``
     - 3.68 to 4.32
     - not crossed
   * - ``loop_peaking``
     - at most 1 dB
     - not crossed

The gain at 60 Hz in the 300 Hz range and at 15 Hz in the 75 Hz range, and
the THD of the two tones, are shown against temperature in Figure 5. The
dashed line marks 30 C, the highest step held from 10 C. A step without a
result is left out of its curve. The 60 Hz gain of the ``ac`` bench is the
small-signal counterpart of the ``function`` bench's passband gain and is
drawn against the same -1 dB limit, but it holds no row and is not counted
in the working temperature.

.. figure:: temperature.png

   Figure 5. Gain and THD against temperature at tt process and 0.60 V
   (``ac``, ``thd60`` and ``thd15`` benches, tt corner, OTA extracted, bias
   schematic, ``make temperature`` at commit 346b8dc, design of commit
   a690cb2).

.. end of the part written by model/temperature.py

6 Departures from the specification
===================================

The input pair is pfet_01v8_lvt, not pfet_01v8, because a pfet_01v8 of
W/L = 15 needs a source-gate voltage above the supply to carry 5 nA (README,
section 6). The pseudo-resistors keep pfet_01v8.

At ff_hot the forward-biased junctions of the NMOS CMFB halves load each
output with about as much conductance as the OTA's transconductance, so the
integrators are lossy. The rows below are missed there, and each has three
recorded attempts with its best figure ("Attempts: junction rows at the hot
corner", "Attempts: pseudo-resistor corner"). THD at 15 Hz is missed at tt;
it has four attempts ("Attempts: distortion at 15 Hz"). The present figures
come from the ``signoff run`` of section 3.

.. list-table::
   :header-rows: 1
   :widths: 36 22 22 20

   * - Row
     - Limit
     - Present
     - Best attempt
   * - Gain at 60 Hz, every corner
     - -1 to 1 dB
     - -8.76 dB at ff_hot
     - -6.51 dB
   * - Ratio of the -3 dB frequencies
     - 3.68 to 4.32
     - 2.41 at ff_hot
     - 2.90
   * - THD at 60 Hz
     - at most 1%
     - 2.57% at ff_hot
     - 2.57%
   * - THD at 15 Hz
     - at most 1%
     - 1.40% at tt; met at ff_hot (0.33%)
     - 1.28% at tt (attempt 3, which misses the offset sigma)
   * - Gain at 1 Hz, 300 Hz range
     - -1 to 1 dB
     - -8.34 dB at ff_hot
     - -5.78 dB
   * - Gain at 1 Hz and 15 Hz, 75 Hz range
     - -1 to 1 dB
     - -21.45 and -22.67 dB at ff_hot
     - -17.83 and -19.42 dB
   * - Pseudo-resistor corner
     - at most 0.1 Hz
     - 3.13 Hz at ff_hot
     - 0.33 Hz
   * - Common-mode loop phase margin
     - at least 45 deg
     - no crossing at ff_hot, 75 Hz range
     -

The dynamic range at ff_hot (47.33 dB, ``model`` bench of the ``signoff
run`` of section 3) meets the specification's 40 dB. It is set by the 1% THD
amplitude of the lossy loop, which the model puts at 47.0 mV of output
(section 4).
