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

Before "Attempt 4: the redrawn OTA" of "Attempts: distortion at 15 Hz", the
same run at commit f4a9a08 gave a working temperature of 10 C, with
``thd_15hz`` missed above 17.6 C. After it, the run below gives 20 C. The aim
of 45 C is not reached: THD at 15 Hz is missed at 27 C already (1.40%,
``thd15`` at tt, extracted), and its junction term doubles about every 8 C.

.. begin of the part written by model/temperature.py (make temperature)

The figures below come from ``make temperature`` at commit 2e09eef, whose
circuits and layout were last changed at commit 0d5d6d3.
The working temperature is 20 C, the highest step up to which every row
holds at every step from 0 C. The first row missed is ``thd_15hz``, above
20.8 C.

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
     - -0.2832
     - -0.2931
     - -0.3296
     - -0.3873
     - -0.4264
     - -0.6655
     - -1.211\*
     - -2.432\*
     - -4.808\*
   * - Gain at 60 Hz, 300 Hz range (dB)
     -
     - -0.2926
     - -0.3032
     - -0.3432
     - -0.4066
     - -0.4486
     - -0.697
     - -1.24
     - -2.342
     - -4.385
   * - Greatest gain, 300 Hz range (dB)
     -
     - -0.2832
     - -0.2931
     - -0.3296
     - -0.3873
     - -0.4264
     - -0.6615
     - -1.177
     - -2.24
     - -4.255
   * - -3 dB frequency, 300 Hz range (Hz)
     - 240 to 360 Hz
     - 313.8
     - 311
     - 307
     - 303.5
     - 301.8
     - 294.8
     - 285.9
     - 280.5
     - 291.1
   * - Gain at 1 Hz, 75 Hz range (dB)
     - -1 to 1 dB
     - -0.3292
     - -0.3892
     - -0.5557
     - -0.8064
     - -0.97
     - -1.906\*
     - -3.809\*
     - -7.176\*
     - -12.36\*
   * - Gain at 15 Hz, 75 Hz range (dB)
     - -1 to 1 dB
     - -0.3404
     - -0.4043
     - -0.58
     - -0.8418
     - -1.011\*
     - -1.982\*
     - -3.944\*
     - -7.372\*
     - -12.53\*
   * - Greatest gain, 75 Hz range (dB)
     -
     - -0.3292
     - -0.3892
     - -0.5555
     - -0.8046
     - -0.9671
     - -1.906
     - -3.809
     - -7.176
     - -12.36
   * - -3 dB frequency, 75 Hz range (Hz)
     - 60 to 90 Hz
     - 84.06
     - 82.72
     - 80.89
     - 79.18
     - 78.28
     - 74.77
     - 71.84
     - 73.77
     - 87.15
   * - Ratio of the -3 dB frequencies
     - 3.68 to 4.32
     - 3.733
     - 3.76
     - 3.795
     - 3.833
     - 3.855
     - 3.942
     - 3.98
     - 3.802
     - 3.34\*
   * - Peaking above the 1 Hz gain (dB)
     - at most 1 dB
     - 0
     - 0
     - 0.0002317
     - 0.001759
     - 0.002873
     - 0.004005
     - 0.03377
     - 0.1917
     - 0.5526
   * - Output peak, 200 mV at 60 Hz (mV)
     -
     - 193.4
     - 193
     - 191.5
     - 189.4
     - 188.1
     - 180.6
     - 166.3
     - 142.7
     - 110.8
   * - THD, 200 mV peak at 60 Hz (%)
     - at most 1%
     - 0.3732
     - 0.3984
     - 0.4861
     - 0.6285
     - 0.7209
     - 1.201\*
     - 1.928\*
     - 2.682\*
     - 3.098\*
   * - Output peak, 200 mV at 15 Hz (mV)
     -
     - 192.1
     - 189.9
     - 184.4
     - 177
     - 172.4
     - 150.3
     - 117.2
     - 78.81
     - 44.17
   * - THD, 200 mV peak at 15 Hz (%)
     - at most 1%
     - 0.4411
     - 0.5762
     - 0.9452
     - 1.397\*
     - 1.637\*
     - 2.511\*
     - 3.101\*
     - 3.044\*
     - 2.39\*

The temperature at which each row crosses its limit is given below,
interpolated linearly between the steps.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Crossing
   * - ``gain_1hz_300``
     - -1 to 1 dB
     - missed above 46.1 C
   * - ``gain_1hz_75``
     - -1 to 1 dB
     - missed above 30.3 C
   * - ``gain_15hz_75``
     - -1 to 1 dB
     - missed above 29.8 C
   * - ``thd_60hz``
     - at most 1%
     - missed above 35.8 C
   * - ``thd_15hz``
     - at most 1%
     - missed above 20.8 C
   * - ``f3db_300``
     - 240 to 360 Hz
     - not crossed
   * - ``f3db_75``
     - 60 to 90 Hz
     - not crossed
   * - ``f3db_ratio``
     - 3.68 to 4.32
     - missed above 62.6 C
   * - ``loop_peaking``
     - at most 1 dB
     - not crossed

.. end of the part written by model/temperature.py

The gain at 60 Hz in the 300 Hz range and at 15 Hz in the 75 Hz range, and
the THD of the two tones, are shown against temperature in Figure 5. The
dashed line marks the working temperature. The 60 Hz gain of the ``ac``
bench is the small-signal counterpart of the ``function`` bench's passband
gain and is drawn against the same -1 dB limit, but it holds no row and is
not counted in the working temperature.

.. figure:: temperature.png

   Figure 5. Gain and THD against temperature at tt process and 0.60 V
   (``ac``, ``thd60`` and ``thd15`` benches, extracted OTA,
   ``make temperature``).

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
