=============================
Attempts: distortion at 15 Hz
=============================

THD at 15 Hz (``thd15``: 200 mV peak at the output, 75 Hz range) was missed at
tt, limit 1%, until attempt 5, which meets it at the three sign-off corners.
It is missed at tt above 31.3 C and at 70 C at most crossings ("Attempts:
junction rows at 70 C"). Attempts 1 to 3
are those of "Attempts: junction rows at the hot corner", and the design as
drawn after them gave 1.63% at tt (``thd15``, tt, extracted). Attempt 4 aimed
at 0.8% at tt with every other row at tt and ss_cold still met, and attempt 5
aimed at 0.9% at tt. Each attempt has a record of its own beside this one.
Every figure comes from ``signoff sim`` on ``signoff/lowpass.toml``, one run
per bench and corner. "Schematic" means the OTA's schematic netlist in both
positions (``--schematic``), "extracted" the drawn OTA extracted. The mismatch
figures are sigmas over the 30 fixed seeds at tt.

1 Analysis
==========

This is the analysis that attempts 1 to 4 worked from. Attempt 5 measured
how the junction term splits between the NMOS and the PMOS halves and redid
it ("Attempt 5: output gain four, narrow PMOS", sections 2 and 3): the p+
strips of the PMOS halves weigh far more than their current suggests, so
fewer and narrower PMOS halves, and Gm raised by the output mirrors' gain,
do reduce the junction term, against the conclusion below.

The third harmonic at 15 Hz has two terms, and both reach the output through
1/Gm of the 75 Hz range's OTAs:

- the junction term: every n+ strip of an NMOS half on an output p-well (and
  every p+ strip of a PMOS half on an output n-well) is forward biased by
  about VDD/2, and its current is exponential in the output;
- the channel term: the halves' triode channels set the CMFB's common-mode
  gain, and with both mirrors sensing, the common-mode loop sets the NMOS and
  PMOS mirrors' gains equal, which leaves a modulation of the output current
  that grows with the smaller of the two sides' shares ("alabulk-lowpass
  architecture", section 3.8).

A diagnostic run splits them: each sense pin is driven by an ideal copy of
its output, so that the halves' channels still follow the outputs while
their junctions and the sense wells' diodes no longer load them (run "R17" of
``review/run.sh``). On the landed design THD at 15 Hz falls from 1.58% to
0.94% (``thd15``, tt, schematic, as designed and with the sense pins
buffered), so the channel term was the larger. Attempt 4 therefore first
weighed the PMOS share: PMOS halves of L = 1 um instead of 3 um take 1.58% to
1.52%, and with the diffusion order of "OTA layout", section 3, the adopted
design falls from 1.37% to 0.40% with the sense pins buffered. The junction
term is now the larger by far.

The junction per output cannot be made smaller within the specification:

- A strip carries the same junction whether it ends a diffusion or lies
  between two gates (Magic gives both 0.3654 um2 and 3.1 um for a 1.26 um
  finger). A diffusion of n halves has n + 1 strips, and each output
  well must hold the halves of both output mirrors. Dummy gates at the ends
  tie the outer strip to the well but leave the halves' strips as they were
  ("Attempt 4: the redrawn OTA", section 2, variants 8 and 9).
- The halves' width sets the strips' size. The offset sigma is 26.5 mV at tt
  (extracted) against 30 mV: the NMOS halves' area is what holds it, and
  narrower halves at the same W/L raise it as the square root of the area
  ratio (attempt 3 reached 69 mV).
- The forward bias is VCM, which the specification sets to VDD/2.

What can move is where the junction current goes. A drain strip of the
mirror that sinks from the same output lowers that output's sink current by
about the current the output gives to the well, so the two partly cancel.
Section 3 of "OTA layout" puts those strips at the ends of each sense well's
diffusion.

The last lever is Gm. Raising the bias units' width by 12.5% and 25%, with C1
and C2 raised by the same factor to hold the cutoffs, takes THD at 15 Hz from
1.37% to 1.26% and 1.16% at tt, but the range ratio at ss_cold falls to
3.64 and 3.56 (limit 3.68). At ss and 0.54 V the 300 Hz range's OTAs, which
carry four times the current, run out of headroom first: their Gm rises
less than the capacitors, and the 300 Hz range's cutoff falls to 264 and
255 Hz while the 75 Hz range's stays at 72.6 and 71.6 Hz (275 and 73.5 Hz
for variant 3 of attempt 4; ``ac``, ss_cold, schematic). The power at
ff_hot is also 96.8 nW already (``power``, ff_hot, extracted), against
100 nW held at tt only, so it leaves little room either.

Which of matching, headroom and power binds: matching binds the NMOS halves'
width and with it the junction term; headroom at ss_cold binds Gm through
the range ratio; power at tt has room (78.4 nW against 100 nW) and binds
nothing before headroom does.

2 Attempts
==========

The attempts are listed below with their THD at 15 Hz (``thd15``,
extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 40

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - Outcome
   * - "Attempt 1: the first landing, as drawn"
     - 2.09%
     - 0.83%
     - 1.72%
     - replaced by attempt 2
   * - "Attempt 2: output gain without more junction"
     - 1.63%
     - 0.78%
     - 1.80%
     - built, and the base of attempt 4
   * - "Attempt 3: minimum-width NMOS halves"
     - 1.28%
     - 0.72%
     - 1.56%
     - not kept (offset sigma 69.2 mV at tt)
   * - "Attempt 4: the redrawn OTA"
     - 1.40%
     - 0.51%
     - 0.33%
     - replaced by attempt 5
   * - "Attempt 5: output gain four, narrow PMOS"
     - 0.80%
     - 0.40%
     - 0.65%
     - the design as built

3 Best figure
=============

THD at 15 Hz is met at the three sign-off corners with attempt 5, the design
as built:
0.804% at tt, 0.404% at ss_cold and 0.654% at ff_hot (``thd15``, ``signoff
run signoff/lowpass.toml``, extracted, commit a690cb2), under the 0.9%
target at tt. Its pending row for tt was removed. Above 31.3 C at tt and at
70 C at the crossings it is missed and listed under ``crossings.thd_15hz``. The junction split that attempt
5 measured, and the analysis redone with it, are in "Attempt 5: output gain
four, narrow PMOS", sections 2 and 3.