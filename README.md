# alabulk-lowpass

## 1 Design

alabulk-lowpass is a 0.6 V, nanowatt, fully differential second-order Butterworth anti-alias low-pass filter on SKY130 (sky130A PDK). It serves the vibration channel of a harvester-powered condition-monitoring sensor chip. The RANGE pin selects a cutoff of 300 Hz or 75 Hz, and the main figure is the dynamic range at 1% THD.

Two identical fully differential two-input OTAs form a two-integrator Gm-C loop. OTA1 integrates the input minus the output onto C1, and OTA2 integrates the OTA1 output (X) minus its own output onto C2, which gives unity DC gain, w0 = Gm/sqrt(C1 C2) and Q = sqrt(C2/C1). Each OTA is a current-mirror OTA whose bulk-driven pfet_01v8_lvt pair is linearised by a half-size auxiliary pair between its sources ("0.5-V High Linear Fully Differential Multiple-Input Bulk-Driven OTA With Effective Self-Embedded CMFB", Section II.A, eq. 2 to 5). Each input bulk is fed by two equal 2 pF MIM capacitors, each with a cut-off pfet_01v8 pseudo-resistor across it, so the bulk sees the mean of its two inputs at every frequency.

The output common mode is set by the self-embedded CMFB. The triode bottom device of every self-cascode mirror, NMOS and PMOS, is split into two halves. At the outputs one half has its bulk on OUTP and the other on OUTN; on the reference side both halves sit on VCM. A common-mode shift of the outputs changes the output mirrors' gain against the reference and pulls the common mode back, with no extra device or current. The NMOS halves sit in deep n-well with a p-well for each bulk net. The bias block mirrors IREF by 1 or 1/4 into both OTAs and makes the pair's gate bias vbg from a replica pair device.

```
                                X                                OUT
  INP/INN ----> [in1]  OTA1  [out] ---+---> [in1]  OTA2  [out] ---+---> OUTP/OUTN
           +--> [in2]                 |  +-> [in2]                |     (2 pF across)
           |                          C1 |                        C2
           |                         VSS |                       VSS
           |                             |                        |
           +-----------------------------+------------------------+
                                  OUT, crossed

  INP -||- OUTP, INN -||- OUTN: neutralising dividers
  IREF, RANGE ----> bias ----> ib1, ib2, vbg
```

The blocks are hand-written SPICE subcircuits, listed below.

| Block         | File                  | Contents |
|---------------|-----------------------|----------|
| ota           | `circuits/ota.sp`     | Two-input OTA with its four input capacitors, pseudo-resistors and CMFB halves |
| bias          | `circuits/bias.sp`    | IREF mirror switched by RANGE, replica for vbg |
| lowpass       | `circuits/lowpass.sp` | Top level: two OTAs, bias, C1 and C2 arrays, neutralising dividers |
| lowpass_core  | `circuits/lowpass.sp` | The same filter with the OTAs' CMFB sense taps on pins, for the common-mode loop bench |

## 2 Ports

The top-level ports are listed below.

| Port       | Direction | Description |
|------------|-----------|-------------|
| VDD, VSS   | supply    | 0.54 to 0.66 V |
| INP, INN   | input     | Differential input around VCM, from a 100 kohm source per pin |
| OUTP, OUTN | output    | Differential output into the 2 pF sampling capacitor, as defined below |
| VCM        | input     | Common-mode reference, VDD/2; it drives bulks only and draws 0.22 nA at tt, 0.0049 nA at ss_cold and 16.8 nA at ff_hot |
| IREF       | input     | 5 nA reference current, sourced into the pin from VDD |
| RANGE      | input     | Static CMOS level: 0 selects the 300 Hz range, VDD the 75 Hz range |

OUTP and OUTN drive the 2 pF differential sampling capacitor of the next stage through its switches. Before each connection the capacitor is reset to zero differential by a switch across its plates, which opens before the track switches close. The track switches then hold it across OUTP and OUTN for the tracking window, at least 3.5 ms in the 300 Hz range and 10.5 ms in the 75 Hz range, and open to hold the sample. The held value is then within 1 mV of the settled output (`sampler` bench, all three corners). The other benches load the outputs with 2 pF across the pins at all times.

VCM's current is the net current of the CMFB halves' wells and junctions. It is the current from the VCM source into the pin, positive into the filter, in the range that draws more, from the `cm` bench at the end of its 50 ms run (`signoff run signoff/lowpass.toml` at commit a690cb2, OTA extracted). The 75 Hz range draws more at every corner. A VCM source with 1 Mohm of output resistance would therefore move by 16.8 mV at ff_hot (16.8 nA x 1 Mohm).

## 3 Results

<!-- begin of the results, written by model/datasheet.py (make datasheet) -->

Every figure below comes from `signoff run signoff/lowpass.toml --only spec` at commit c27bc3f in ngspice 45, with the OTA extracted by Magic (capacitance only), and the bias block and the top level as schematic. The OTA alone comes from `signoff run signoff/ota.toml` with the OTA extracted by Magic (capacitance only), and the supply power at ss_cold and ff_hot, which the power row does not hold, from `signoff sim signoff/lowpass.toml power --corner ss_cold,ff_hot` on the same netlists, both at the same commit. The filter run ends SIGNOFF PARTIAL, because `--only` leaves the other checks out, and the OTA run ends SIGNOFF PASS. `make datasheet` made every run named here and wrote this paragraph and the table from them. The well diodes of `circuits/wells.sp` sit on the OTA's well pins. The rows marked (model) are computed by the Python model of `model/` from the `model` bench's own block runs at the same corner. A figure marked (missed) misses its row's limit, and a blank cell is a corner at which no row holds the figure. A mismatch figure is the sigma of 30 fixed-seed samples. The drawn OTA with its input capacitors covers 34435 um2 (`lvs` check of the OTA run). The datasheet ("alabulk-lowpass datasheet", sections 3 and 6) gives the same figures as least, typical and greatest, with the main curves. The corners are tt (0.60 V, 27 C), ss_cold (ss, 0.54 V, 0 C, high R and C) and ff_hot (ff, 0.66 V, 70 C, low R and C).

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
| ------ | ----- | -- | ------- | ------ | ----- |
| -3 dB frequency, 300 Hz range | `ac` | 290.7 Hz | 252.4 Hz | 272.1 Hz | 240 to 360 Hz at tt |
| -3 dB frequency, 75 Hz range | `ac` | 76.52 Hz | 68.26 Hz | 94.73 Hz | 60 to 90 Hz at tt |
| Ratio of the -3 dB frequencies | `ac` | 3.80 | 3.70 | 2.87 (missed) | 3.68 to 4.32 |
| Peaking above the 1 Hz gain | `ac` | 0.002 dB | 0 dB | 0 dB | at most 1 dB |
| Gain at 1 Hz, 300 Hz range | `ac` | -0.33 dB | -0.24 dB | -6.00 dB (missed) | -1 to 1 dB |
| Gain at 1 Hz, 75 Hz range | `ac` | -0.64 dB | -0.25 dB | -17.45 dB (missed) | -1 to 1 dB |
| Gain at 15 Hz, 75 Hz range | `ac` | -0.70 dB | -0.33 dB | -18.72 dB (missed) | -1 to 1 dB |
| THD, 200 mV peak at 60 Hz, 300 Hz range | `thd60` | 0.43% | 0.38% | 1.71% (missed) | at most 1% |
| THD, 200 mV peak at 15 Hz, 75 Hz range | `thd15` | 0.80% | 0.40% | 0.65% | at most 1% |
| Output common mode from VCM | `cm` | 15.34 mV | 10.14 mV | 7.27 mV | at most 25 mV |
| Output common-mode sigma | `mismatch` | 3.15 mV | | | at most 10 mV at tt |
| Output offset sigma | `mismatch` | 20.5 mV | | 10.2 mV | at most 30 mV at tt and ff_hot |
| Supply power, 300 Hz range | `power` | 92.6 nW | 76.7 nW | 114.5 nW | at most 100 nW at tt |
| Passband gain at 60 Hz, 300 Hz range | `function` | -0.39 dB | -0.32 dB | -6.52 dB (missed) | -1 to 1 dB |
| Rejection at 3 kHz against 60 Hz | `function` | 40.4 dB | 42.5 dB | 33.8 dB | at least 36 dB at tt |
| Common-mode loop phase margin | `cmloop` | 90.7 deg | 90.3 deg | no crossing in the 75 Hz range (not measured); 121.3 deg in the 300 Hz range | at least 45 deg |
| Start-up to settled outputs | `startup` | 5.94 ms | 8.32 ms | 2.05 ms | at most 50 ms |
| Pseudo-resistor corner | `pseudo` | 0.0263 Hz | 0.00174 Hz | 3.16 Hz (missed) | at most 0.1 Hz |
| Output common mode of the OTA alone | `ota_cm` (`signoff/ota.toml`) | 15.34 mV | 10.15 mV | 7.27 mV | at most 25 mV |
| Held error on the sampling capacitor | `sampler` | 0.231 mV | 0.671 mV | 0.035 mV | at most 1 mV |
| Output peak at 1% THD, 60 Hz (model) | `model` | 258.9 mV | 261.7 mV | 74.1 mV | |
| Output noise, 1 Hz to 1 kHz, 300 Hz range (.noise) | `model` | 234.3 uV rms | 211.9 uV rms | 162.8 uV rms | |
| Output noise of the model, 1 Hz to 1 kHz, 300 Hz range (model) | `model` | 234.0 uV rms | 211.9 uV rms | 161.9 uV rms | |
| Model output noise against .noise (model) | `model` | 0.15% | 0.02% | 0.57% | at most 20% |
| Dynamic range, 300 Hz range (model) | `model` | 57.86 dB | 58.82 dB | 50.16 dB | at least 40 dB (46 dB stretch at tt) |
| Model -3 dB frequency against transistors, worst range (model) | `model` | 0.57% | 0.99% | 1.09% | at most 8% |
| Model THD at its 1% THD input, 60 Hz, against transistors (model) | `model` | 3.13% | 0.04% | 2.99% | at most 10% |

<!-- end of the results, written by model/datasheet.py -->

Every row missed is listed in `signoff/pending` with its cause, row by row and with each corner where it is missed. At 70 C the forward-biased junctions of the CMFB halves load each output with about as much conductance as the OTA's transconductance, at every process and supply. The gain, `function`, range-ratio and THD rows are therefore missed at ff_hot and at the crossings at 70 C, tt and ss included ("Corner crossings", section 4). The ff_hot rows have three recorded attempts and an analysis in "Attempts: junction rows at the hot corner" and "Attempts: pseudo-resistor corner", and the rows at the crossings at 70 C in "Attempts: junction rows at 70 C". THD at 15 Hz, which the same junctions set at tt, took five attempts ("Attempts: distortion at 15 Hz"). It is met at the three sign-off corners and missed above 31.3 C at tt (datasheet, section 5), and at every crossing at 70 C except ff_hot_rc_high, where, as at ff_hot, the output has fallen to about 24 mV peak. Each record is a folder under `doc/attempts/` with an index, which holds the analysis and the best figures, and one file for each attempt. The rows that the specification's lock marks out of reach name their attempts' records in `out_of_reach`, one file each, and signoff reads those files. These rows stay in `signoff/pending` with their best figures and causes. At tt and 0.60 V every row of the `ac`, `thd60` and `thd15` benches holds from 0 C up to 30 C (`make temperature` at commit d631dcf, OTA extracted; datasheet, section 5). The drawn OTA is described in "OTA layout" (`doc/layout.rst`, with `doc/ota_layout.png`), the runs at the crossings of supply, temperature and passives in "Corner crossings" (`doc/crossings.rst`, made by `make crossings` at commit 0dacdf1 on the final OTA of commit a690cb2, extracted), the design failures in "Failures", and the design review, with the run that covers each finding, in "Design review".

## 4 Tools

The project needs `signoff`, which is installed on the machine and is not part of the repository. Only a last line of SIGNOFF PASS is signed off. The other tools are ngspice 45, Magic, Netgen, KLayout, GNU Make and Python 3 with pytest, NumPy, SciPy (the model's fits), spicelib (which reads ngspice raw files for the model), Matplotlib (the datasheet's plots) and the klayout module, which `layout/ota.py` uses to draw the OTA. `.ci/run` installs any of them that is missing, from Debian's packages and PyPI. Note that Debian 13 has no Magic package and serves ngspice 44, so Magic and ngspice 45 must already be on the machine.

The last line of a `signoff run` is its verdict, as listed below.

| Last line      | Meaning |
|----------------|---------|
| SIGNOFF PASS   | Every check passed. Only this verdict is signed off. |
| SIGNOFF OPEN   | Every failure is listed in `signoff/pending`. The run is not signed off. |
| SIGNOFF FAIL   | A check failed that is not listed in `signoff/pending`. |
| SIGNOFF ERROR  | A configuration could not be read. |

## 5 Testing

The test command is `make check`. It draws the OTA (`make layout`, which writes `build/gds/ota.gds`), runs `signoff run` on every configuration in `signoff/` (the filter in `signoff/lowpass.toml`, the drawn OTA with its DRC, LVS and extraction in `signoff/ota.toml`), prints `signoff/pending`, runs the pytest tests of the model's measurements and equations and of the datasheet's generator under `tests/` (their inputs in `tests/cases/`), and fails on a FAIL or ERROR verdict or a failed test. CI runs `.ci/run`, which installs the tools and then runs `make check`.

The make targets are listed below.

| Target        | Action |
|---------------|--------|
| `check`       | Layout, whole sign-off run and model tests |
| `layout`      | Draws the OTA into `build/gds/ota.gds` |
| `layout-png`  | Redraws `doc/ota_layout.png` from the GDS |
| `sim`         | Filter benches and the model at tt, printing their figures, and the response plot in `build/plots/` |
| `datasheet`   | Spec run of the filter, supply power at ss_cold and ff_hot, OTA run, transistor tones at 60 Hz, the plots under `doc/`, and the results of section 3 and the datasheet's sections 3, 4 and 6 written from those runs, outside CI |
| `temperature` | `ac`, `thd60` and `thd15` at tt from 0 to 70 C, outside CI, with the datasheet's section 5 and `doc/temperature.png` |
| `review`      | Diagnostic runs of the design review (`review/run.sh`) |
| `mismatch300` | 300-sample mismatch run at tt, outside CI |
| `crossings`   | Shortest benches and both THD benches at the crossings of supply, temperature and passives, outside CI |
| `clean`       | Removes `build/` |

Every bench finds its operating point by Newton's iteration, gmin stepping and source stepping, and where all of them fail, as at ss_cold with gmin at 1e-18, by a 10000 s transient from zero (ngspice's `optran`). The transient is that long because the input bulks settle with time constants of about 1000 s at ss_cold.

## 6 Departures from the specification

The specification names pfet_01v8 for the input pair. The input pair and every PMOS that carries bias current are pfet_01v8_lvt instead, because a pfet_01v8 of W/L = 15 needs a source-gate voltage above the supply to carry 5 nA. The pseudo-resistors keep pfet_01v8.

The `kit_pfet` bench measured the source-gate voltage at 5 nA given below, for W = 15 um and L = 1 um with the bulk 0.15 V below the source and the drain at VSS.

| Corner  | Supply | Temperature | pfet_01v8 | pfet_01v8_lvt |
|---------|--------|-------------|-----------|---------------|
| tt      | 0.60 V | 27 C        | 666 mV    | 134 mV        |
| ss_cold | 0.54 V | 0 C         | 738 mV    | 287 mV        |
| ff_hot  | 0.66 V | 70 C        | 562 mV    | -54 mV        |

At tt and ss_cold the pfet_01v8 needs more than the supply. At ff_hot the pfet_01v8_lvt carries 5 nA with its gate slightly above its source.

The combined kit library has no n-well to substrate diode, and its p-well to deep n-well diode does not put its current into the circuit ("Failures", section 1). The well diodes therefore use the kit's ngspice parasitic models (`libs.tech/ngspice/parasitics`, the variants without series resistance for ps2nw and pw2dn), with their junction capacitance scales held at one at every corner (`circuits/kit_models.sp`).
