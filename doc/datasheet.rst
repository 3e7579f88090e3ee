=====================================
alabulk-lowpass datasheet
=====================================

alabulk-lowpass is a fully differential second-order Butterworth low-pass
filter for a 0.6 V supply, drawing under 100 nW at tt (section 3), on SKY130
(sky130A). It band-limits the vibration channel of a harvester-powered sensor chip ahead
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
       16.8 nA (below).
   * - IREF
     - input
     - 5 nA reference current, sourced into the pin from VDD
   * - RANGE
     - input
     - Static CMOS level. 0 selects the 300 Hz range, VDD the 75 Hz range.

VCM carries the net current of the CMFB halves' wells and junctions. The
current from the VCM source into the pin, positive into the filter, is given
below for both ranges. It is read at the end of the ``cm`` bench's 50 ms run
(``signoff run signoff/lowpass.toml`` at commit a690cb2, OTA drawn and
extracted). A VCM source with 1 Mohm of output resistance would move by
16.8 mV at ff_hot (16.8 nA x 1 Mohm).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 300 Hz range (nA)
     - 75 Hz range (nA)
   * - tt
     - 0.211
     - 0.216
   * - ss_cold
     - 0.0048
     - 0.0049
   * - ff_hot
     - 16.59
     - 16.83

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
     - The junction rows are missed at 70 C at every process (section 5)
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

.. begin of section 3, written by model/datasheet.py (make datasheet)

The table gives the least, typical and greatest value over the three
corners. Typical is tt. Each figure names the bench that measured it, and a
parameter given at fewer corners names them. A figure that misses its row's
limit at a corner where the row holds is marked (missed). The transistor
figures come from ``signoff run signoff/lowpass.toml --only spec`` at commit
c27bc3f in ngspice 45, with the OTA extracted by Magic (capacitance only),
and the bias block and the top level as schematic. The OTA alone comes from
``signoff run signoff/ota.toml`` with the OTA extracted by Magic
(capacitance only), and the supply power at ss_cold and ff_hot, which the
power row does not hold, from ``signoff sim signoff/lowpass.toml power
--corner ss_cold,ff_hot`` on the same netlists, both at the same commit. The
filter run ends SIGNOFF PARTIAL, because ``--only`` leaves the other checks
out, and the OTA run ends SIGNOFF PASS. ``make datasheet`` made every run
named here and wrote this table and the paragraphs around it from them. The
model figures come from the ``model`` bench of the same run, whose fits are
taken from that run's own block simulations at each corner. A mismatch
figure is the sigma of 30 fixed-seed samples.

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
     - 252.4
     - 290.7
     - 290.7
     - Hz
     - ``ac``, transistors
   * - -3 dB frequency, 75 Hz range
     - 68.26
     - 76.52
     - 94.73
     - Hz
     - ``ac``, transistors
   * - Ratio of the -3 dB frequencies
     - 2.87 (missed)
     - 3.80
     - 3.80
     -
     - ``ac``, transistors
   * - Peaking above the 1 Hz gain
     - 0
     - 0.002
     - 0.002
     - dB
     - ``ac``, transistors
   * - Gain at 1 Hz, 300 Hz range
     - -6.00 (missed)
     - -0.33
     - -0.24
     - dB
     - ``ac``, transistors
   * - Gain at 1 Hz, 75 Hz range
     - -17.45 (missed)
     - -0.64
     - -0.25
     - dB
     - ``ac``, transistors
   * - Gain at 15 Hz, 75 Hz range
     - -18.72 (missed)
     - -0.70
     - -0.33
     - dB
     - ``ac``, transistors
   * - THD, 200 mV peak at 60 Hz, 300 Hz range
     - 0.38
     - 0.43
     - 1.71 (missed)
     - %
     - ``thd60``, transistors
   * - THD, 200 mV peak at 15 Hz, 75 Hz range
     - 0.40
     - 0.80
     - 0.80
     - %
     - ``thd15``, transistors
   * - Output common mode from VCM
     - 7.27
     - 15.34
     - 15.34
     - mV
     - ``cm``, transistors
   * - Output common-mode sigma (tt)
     -
     - 3.15
     -
     - mV
     - ``mismatch``, transistors
   * - Output offset sigma (tt, ff_hot)
     - 10.2
     - 20.5
     - 20.5
     - mV
     - ``mismatch``, transistors
   * - Supply power, 300 Hz range
     - 76.7
     - 92.6
     - 114.5
     - nW
     - ``power``, transistors
   * - Passband gain at 60 Hz, 300 Hz range
     - -6.52 (missed)
     - -0.39
     - -0.32
     - dB
     - ``function``, transistors
   * - Rejection at 3 kHz against 60 Hz
     - 33.8
     - 40.4
     - 42.5
     - dB
     - ``function``, transistors
   * - Common-mode loop phase margin (tt, ss_cold)
     - 90.3
     - 90.7
     - 90.7
     - deg
     - ``cmloop``, transistors
   * - Start-up to settled outputs
     - 2.05
     - 5.94
     - 8.32
     - ms
     - ``startup``, transistors
   * - Pseudo-resistor corner
     - 0.00174
     - 0.0263
     - 3.16 (missed)
     - Hz
     - ``pseudo``, transistors
   * - Output common mode of the OTA alone
     - 7.27
     - 15.34
     - 15.34
     - mV
     - ``ota_cm`` of ``signoff/ota.toml``, transistors
   * - Held error on the sampling capacitor
     - 0.035
     - 0.231
     - 0.671
     - mV
     - ``sampler``, transistors
   * - Output peak at 1% THD, 60 Hz
     - 74.1
     - 258.9
     - 261.7
     - mV
     - ``model``, model
   * - Output noise, 1 Hz to 1 kHz, 300 Hz range
     - 162.8
     - 234.3
     - 234.3
     - uV rms
     - ``model``, transistors (.noise)
   * - Output noise of the model, 1 Hz to 1 kHz, 300 Hz range
     - 161.9
     - 234.0
     - 234.0
     - uV rms
     - ``model``, model
   * - Model output noise against .noise
     - 0.02
     - 0.15
     - 0.57
     - %
     - ``model``, model
   * - Dynamic range, 300 Hz range
     - 50.16
     - 57.86
     - 58.82
     - dB
     - ``model``, model
   * - Model -3 dB frequency against transistors, worst range
     - 0.57
     - 0.57
     - 1.09
     - %
     - ``model``, model
   * - Model THD at its 1% THD input, 60 Hz, against transistors
     - 0.04
     - 3.13
     - 3.13
     - %
     - ``model``, model

The output noise is least at ff_hot, where the lossy integrators also lower
the gain (section 6). The common-mode loop phase margin at ff_hot is not
measured, because in the 75 Hz range the common-mode loop gain does not
cross one (-6.02 dB at 0.1 Hz, "Design review", section 5.1). The model puts
the THD of the ``model`` bench's tone (at the model's own 1% THD input, 60
Hz) at 0.989% (tt), 0.971% (ss_cold) and 1.000% (ff_hot), and a transient of
the transistors in the same bench gives 1.021% (tt), 0.971% (ss_cold) and
1.031% (ff_hot). At ff_hot these figures lie outside limits that the
specification holds at tt only: "-3 dB frequency, 75 Hz range" at 94.73 Hz
against 60 to 90 Hz, "Supply power, 300 Hz range" at 114.5 nW against at
most 100 nW and "Rejection at 3 kHz against 60 Hz" at 33.8 dB against at
least 36 dB. The drawn OTA with its input capacitors covers 34435 um2
(``lvs`` check of the OTA run).

.. end of section 3, written by model/datasheet.py

3.1 Power-up
------------

The outputs settle within 8.32 ms of a power-up from zero (ss_cold; 5.94 ms
at tt and 2.05 ms at ff_hot, ``startup``, above), but the four input bulks
settle through the pseudo-resistors, far more slowly. The
``powerup`` bench ramps VDD and VCM together from zero in 100 us, in the
300 Hz range with both inputs at VCM, and runs for 20000 s with steps of at
most 2 s. The last point of that run is taken as each bulk's final value,
and the settling time is the last entry of a bulk into 1 mV of it, read from
the transient. A second run from zero carries a 60 Hz tone of 25 mV peak on
each input pin, and its gain is taken over one period from 10 ms and from
1 s. The settled gain comes from the same tone in a run from the operating
point, found as in the other benches but with the transient fallback
stepped by 1 s instead of 5 s. The figures below come from ``signoff sim
signoff/lowpass.toml powerup --corner ss_cold,tt -j 2`` at commit 346b8dc,
whose circuits, layout and benches are those of commit a690cb2, with the
OTA drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - ss_cold
     - tt
     - Unit
   * - Slowest bulk within 1 mV of its final value
     - 662
     - 28.9
     - s
   * - Bulks' final DC above VCM
     - 58.0 to 58.7
     - 16.8 to 21.3
     - mV
   * - Largest distance of a bulk from its final value at 10 ms
     - 68.9
     - 119.8
     - mV
   * - Largest distance of a bulk from its final value at 1 s
     - 57.4
     - 102.4
     - mV
   * - Largest change of a bulk over the second half of the run
     - 0.014
     - 0.022
     - mV
   * - Gain at 60 Hz, 300 Hz range, from 10 ms
     - -0.317
     - -0.413
     - dB
   * - Gain at 60 Hz, 300 Hz range, from 1 s
     - -0.315
     - -0.400
     - dB
   * - Gain at 60 Hz, 300 Hz range, settled
     - -0.318
     - -0.388
     - dB

At both corners OTA1's bulks settle last (OTA2's within 438 s at ss_cold
and 8.2 s at tt). A node that powers the filter for one short measurement
therefore sees the input bulks up to 69 mV (ss_cold) and 120 mV (tt) away
from their DC, while the 60 Hz gain stays within 0.03 dB of its settled
value. The cutoff and the THD during the bulks' settling were not measured.

At ss_cold the bulks are held by junction currents near 1e-18 A, and the
simulated settling depends on the simulator's step and tolerance. The deck
that signoff wrote for ss_cold in the run above was edited and run by
ngspice alone, with one thread, and gave the figures below. The bench's row
holds the figures of the signoff run.

.. list-table::
   :header-rows: 1
   :widths: 20 24 30 26

   * - Largest step
     - Relative tolerance
     - Final DC above VCM (mV)
     - Within 1 mV (s)
   * - 2 s (bench)
     - 1e-3
     - 58.0 to 58.7
     - 662
   * - 0.5 s
     - 1e-3
     - 59.2 to 60.5
     - 674
   * - 10 s
     - 1e-3
     - 64.2 to 65.9
     - 653
   * - 2 s
     - 1e-4
     - 58.0 to 58.1
     - 759
   * - 10 s
     - 1e-4
     - 57.6 to 58.1
     - 762

Unedited and run alone, the deck gave 57.9 to 58.7 mV and 666 s. A tighter
current tolerance (abstol 1e-15) at the bench's step and relative tolerance
gave 57.9 to 59.2 mV and 649 s. With a relative tolerance of 1e-4 the bulks
still moved by 0.13 and 0.14 mV over the second half of the run, above the
bench's 0.1 mV check, and the run from the operating point that follows
found none (the transient fallback stopped with a timestep too small), so
those two runs gave no gain. The settling time at ss_cold is therefore
known only to lie between about 11 and 13 minutes. The other benches take
their operating point at ss_cold from a 10000 s transient of the same kind,
so their bulks can be a few mV off in the same way.

4 Model and curves
==================

The Python model of ``model/`` is built from the loop's equations. Its
small-signal part takes each OTA from block runs of the OTA alone, and its
large-signal part runs the loop in time with the OTA's output currents as
fitted from a DC sweep of the OTA alone. The part of this section up to the
figures is written by ``model/datasheet.py``, and the figures are drawn by
``model/plots.py``, both from the ``model`` bench's runs of the filter run
of section 3.

.. begin of the model's part of section 4, written by model/datasheet.py (make datasheet)

The figures below come from the ``model`` bench's runs at tt, ss_cold and
ff_hot in the filter run of section 3, at commit c27bc3f, and from two more
transient tones of the transistors at each corner through the model's
``filter_thd`` deck in the same ``make datasheet``. The loop equations take
each OTA's transconductance from an ac run of the OTA alone, fitted over
0.01 Hz to ten times the range's cutoff as a mid-band Gm with the bulks'
shelf, one pole and a delay, and the capacitance and conductance of X and
OUT from the filter with both nodes held, at the range's nominal cutoff. f0
and Q are those of the loop's denominator with the mid-band Gm and the node
losses, and the -3 dB frequencies compare the equations' response, pole and
delay included, with the transistors' ac run. They are given below.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 9 17 17

   * - Corner and range
     - Gm (nS)
     - Pole (Hz)
     - f0 (Hz)
     - Q
     - -3 dB, model (Hz)
     - -3 dB, transistors (Hz)
   * - tt, 300 Hz range
     - 43.66
     - 5092
     - 299.1
     - 0.629
     - 289.05
     - 290.70
   * - tt, 75 Hz range
     - 11.75
     - 1459
     - 82.0
     - 0.613
     - 76.12
     - 76.51
   * - ss_cold, 300 Hz range
     - 42.85
     - 4969
     - 262.8
     - 0.629
     - 251.13
     - 252.44
   * - ss_cold, 75 Hz range
     - 11.59
     - 1563
     - 71.5
     - 0.627
     - 67.57
     - 68.25
   * - ff_hot, 300 Hz range
     - 40.45
     - 5118
     - 437.5
     - 0.490
     - 270.51
     - 272.00
   * - ff_hot, 75 Hz range
     - 10.43
     - 2121
     - 229.0
     - 0.449
     - 93.68
     - 94.71

The output noise of the 300 Hz range is modelled from each OTA's
input-referred noise, fitted from a .noise run of the OTA alone as a thermal
floor and a flicker term in 1/f^alpha over 1 Hz to 1 kHz, and carried to OUT
through the loop's noise gain from each OTA's input. Its integral over 1 Hz
to 1 kHz is compared with the transistors' .noise below, with OTA1's fit
(OTA2's lies within 1% of it).

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 8 14 14 14

   * - Corner
     - OTA1 thermal (nV/sqrt(Hz))
     - OTA1 flicker at 1 Hz (uV/sqrt(Hz))
     - alpha
     - Model (uV rms)
     - .noise (uV rms)
     - Difference (%)
   * - tt
     - 7668
     - 31.7
     - 1.17
     - 234.0
     - 234.3
     - -0.15
   * - ss_cold
     - 7180
     - 31.6
     - 1.17
     - 211.9
     - 211.9
     - +0.02
   * - ff_hot
     - 8604
     - 37.5
     - 1.14
     - 161.9
     - 162.8
     - -0.57

The model's 1% THD amplitude comes from a time-domain run of the loop with
the OTA's output currents, fitted from a DC sweep of the OTA alone on OTA2's
bias unit over the bulks', the outputs' and the output common mode's range,
for both integrators. The HD3 at that amplitude is split below into the
pair's own terms (those of the bulk voltage alone) and the output terms
(every term with the output voltage, which holds the junction and channel
currents of the CMFB halves). A transient of the transistors runs at the
model's 1% input and at two more inputs around it, and the transistors' 1%
point is interpolated between the two tones around it on log axes. Both
dynamic ranges take the transistors' .noise output noise over 1 Hz to 1 kHz.
Where the two 1% points differ, the transistors' dynamic range is the
filter's, and the ``dr`` row judges the model's.

.. list-table::
   :header-rows: 1
   :widths: 10 11 12 13 13 14 12 13

   * - Corner
     - HD3, pair (%)
     - HD3, output terms (%)
     - Sets the 1% point
     - 1% peak, model (mV)
     - 1% peak, transistors (mV)
     - DR, model (dB)
     - DR, transistors (dB)
   * - tt
     - 0.0118
     - 0.983
     - output terms
     - 258.9
     - 257.4
     - 57.86
     - 57.81
   * - ss_cold
     - 0.0206
     - 0.963
     - output terms
     - 261.7
     - 263.4
     - 58.82
     - 58.88
   * - ff_hot
     - 0.0151
     - 1.009
     - output terms
     - 74.1
     - 72.9
     - 50.16
     - 50.01

The tones are compared with the model in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 13 15 14 22 26

   * - Corner
     - Input peak
     - Output, transistors
     - THD, transistors
     - Model
     - Run
   * - tt
     - 218.6 mV
     - 208.4 mV
     - 0.528%
     - 208.2 mV, 0.518%
     - filter_thd deck, tt
   * - tt
     - 273.2 mV
     - 259.2 mV
     - 1.021%
     - 259.0 mV, 0.989%
     - model bench, tt
   * - tt
     - 341.5 mV
     - 316.3 mV
     - 2.862%
     - beyond the fit
     - filter_thd deck, tt
   * - ss_cold
     - 217.9 mV
     - 210.5 mV
     - 0.459%
     - 210.1 mV, 0.484%
     - filter_thd deck, ss_cold
   * - ss_cold
     - 272.4 mV
     - 262.4 mV
     - 0.971%
     - 261.9 mV, 0.971%
     - model bench, ss_cold
   * - ss_cold
     - 340.4 mV
     - 316.7 mV
     - 3.943%
     - beyond the fit
     - filter_thd deck, ss_cold
   * - ff_hot
     - 127.0 mV
     - 59.7 mV
     - 0.674%
     - 59.7 mV, 0.657%
     - filter_thd deck, ff_hot
   * - ff_hot
     - 158.8 mV
     - 74.1 mV
     - 1.031%
     - 74.1 mV, 1.000%
     - model bench, ff_hot
   * - ff_hot
     - 198.5 mV
     - 91.1 mV
     - 1.676%
     - 91.2 mV, 1.624%
     - filter_thd deck, ff_hot

.. end of the model's part of section 4, written by model/datasheet.py

The response of both ranges is shown in Figure 1, transistors solid and
model dashed, from the ``model`` bench's ac runs and the loop equations.

.. figure:: response.png

   Figure 1. Gain of both ranges at tt, ss_cold and ff_hot (``model``
   bench, transistors and model).

The THD at 60 Hz against the output amplitude is shown in Figure 2. The
lines are the model, up to the largest amplitude at which the OTA's fit
still holds, and the points are the transient tones of the table above.

.. figure:: thd_amplitude.png

   Figure 2. THD at 60 Hz against output peak, 300 Hz range (``model``
   bench, model; transistor points from the model's ``filter_thd`` deck).

The output noise density of the 300 Hz range is shown in Figure 3, the
transistors' .noise against the model and its four parts.

.. figure:: noise.png

   Figure 3. Output noise density, 300 Hz range, at each corner (``model``
   bench, transistors from .noise; model split into each OTA's thermal and
   flicker noise).

The drawn OTA is shown in Figure 4 ("OTA layout").

.. figure:: ota_layout.png

   Figure 4. Layout of one OTA with its input capacitors, 93.6 x 367.9 um,
   34,435 um2
   (``layout/ota.py``, drawn by ``layout/render.py``).

5 Temperature
=============

Every CMFB half is forward biased by about VDD/2, so its junction current on
the outputs about doubles for every 8 C of temperature, at every process.
The integrators become lossy as it grows, and the gain, the cutoffs and the
THD move with it. At 70 C the 1 Hz and 15 Hz gains, the passband gain at
60 Hz and THD at 60 Hz are missed at tt, ss and ff at both ends of the
supply, THD at 15 Hz at every crossing at 70 C except ff_hot_rc_high, and
the range ratio at 0.66 V and at ff and 0.54 V ("Corner crossings",
section 4, ``make crossings`` at commit 0dacdf1, OTA extracted). Each of
these misses is listed in ``signoff/pending`` with its figures, and three
attempts to cancel the junctions' load are recorded in "Attempts: junction
rows at 70 C". The rest of this section follows the rows at tt and 0.60 V
from 0 to 70 C.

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

The figures below come from ``make temperature`` at commit d631dcf, whose
circuits, layout, benches and sign-off configurations were last changed at
commit d631dcf. It ran the ``ac``, ``thd60`` and ``thd15`` benches at the tt
corner with the OTA extracted by Magic (capacitance only), and the bias
block and the top level as schematic. The working temperature is 30 C, the
highest step up to which every row holds at every step from 0 C. The first
row missed is ``thd_15hz``, above 31.3 C. At 30 C it is 0.9341%, against a
limit of at most 1%.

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
     - 193.4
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
     - 0.3039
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
interpolated linearly between the steps.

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
     - missed above 46.1 C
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
dashed line marks the working temperature. The 60 Hz gain of the ``ac``
bench is the small-signal counterpart of the ``function`` bench's passband
gain and is drawn against the same -1 dB limit, but it holds no row and is
not counted in the working temperature.

.. figure:: temperature.png

   Figure 5. Gain and THD against temperature at tt process and 0.60 V
   (``ac``, ``thd60`` and ``thd15`` benches, tt corner, OTA extracted, bias
   schematic, ``make temperature`` at commit d631dcf).

.. end of the part written by model/temperature.py

6 Departures from the specification
===================================

The input pair is pfet_01v8_lvt, not pfet_01v8, because a pfet_01v8 of
W/L = 15 needs a source-gate voltage above the supply to carry 5 nA (README,
section 6). The pseudo-resistors keep pfet_01v8.

At 70 C the forward-biased junctions of the NMOS CMFB halves load each
output with about as much conductance as the OTA's transconductance, at
every process, so the integrators are lossy. The rows below are missed at
ff_hot, and each has three recorded attempts with its best figure
("Attempts: junction rows at the hot corner", "Attempts: pseudo-resistor
corner"). The same rows, THD at 15 Hz among them, are missed at 70 C at tt
and ss too, as listed in section 5 ("Attempts: junction rows at 70 C").
THD at 15 Hz is met at the three sign-off corners and missed above 31.3 C
at tt (section 5).

.. begin of section 6, written by model/datasheet.py (make datasheet)

The present figures come from the filter run of section 3, at commit
c27bc3f.

.. list-table::
   :header-rows: 1
   :widths: 36 22 22 20

   * - Row
     - Limit
     - Present
     - Best attempt
   * - Gain at 60 Hz, every corner
     - -1 to 1 dB
     - -6.52 dB at ff_hot
     - -6.51 dB
   * - Ratio of the -3 dB frequencies
     - 3.68 to 4.32
     - 2.87 at ff_hot
     - 2.90
   * - THD at 60 Hz
     - at most 1%
     - 1.71% at ff_hot
     - 1.71%
   * - Gain at 1 Hz, 300 Hz range
     - -1 to 1 dB
     - -6.00 dB at ff_hot
     - -5.78 dB
   * - Gain at 1 Hz and 15 Hz, 75 Hz range
     - -1 to 1 dB
     - -17.45 and -18.72 dB at ff_hot
     - -17.45 and -18.72 dB
   * - Pseudo-resistor corner
     - at most 0.1 Hz
     - 3.16 Hz at ff_hot
     - 0.33 Hz
   * - Common-mode loop phase margin
     - at least 45 deg
     - not measured at ff_hot (no crossing in the 75 Hz range)
     - no crossing in any attempt

The dynamic range at ff_hot (50.16 dB, ``model`` bench of the filter run of
section 3) meets the specification's 40 dB. It is set by the 1% THD
amplitude of the lossy loop, which the model puts at 74.1 mV of output there
(section 4).

.. end of section 6, written by model/datasheet.py
