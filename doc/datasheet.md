# Sutmix datasheet

Sutmix is a double-balanced Gilbert-cell downconversion mixer for the 2.4 GHz receiver of a wireless
microcontroller on IHP SG13G2, built from sg13_lv devices at 1.2 V. It converts a 2.45 GHz RF input against a
2.35 GHz LO to a 100 MHz IF and drives the 250 fF input of the following ADC on each side directly. A 5-bit
current DAC on the loads nulls the IF offset. The code is found at production test by a successive-approximation
search through a StrongARM comparator, and the microcontroller restores it at every power-up.

```
 lop/lon ─AC─► sutmix_lobuf (CML) ─AC─► quad gates, biased at vgsw
 rfp/rfn ─AC─► sutmix_gm ─► sutmix_quad ─► sutmix_load (rppd) ─► ifp/ifn ─► ADC, 250 fF each
                  ▲ vg     bleed ▲   vgsw ▲          ▲ sutmix_dac (5 bit, code and ~code, half-step cell)
 ibias ─► sutmix_bias (replica mirror) ─┴─────────┴──────────┘
 ifp/ifn ─[trim_en]─► sutmix_lpf (RC) ─► sutmix_comp (StrongARM) ─► cmp ─► sutmix_trim (SAR) ─► code
```

The transconductor is a tail-less NMOS pair. A replica mirror biases it and puts the quad's sources at 0.28 V at
the LO crossings, so the pair keeps its headroom down to 1.08 V. PMOS bleeds take 0.3 mA a side off the quad, so
the 450 ohm rppd loads drop only 0.32 V. Every current is a copy of `ibias`, and every level that sets a figure is
such a current through an rppd, so gain and trim step hold over the resistor corners. The transconductor, quad,
loads, bleeds and DAC are drawn as one cell, `sutmix_core` (225.38 um by 135.87 um).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | one supply |
| rfp, rfn | in | 2.45 GHz, up to 100 mV peak differential | AC-coupled inside, 4 pF a side |
| lop, lon | in | 2.35 GHz sinusoid, 0.4 V peak differential EMF from 50 ohm a side | AC-coupled inside |
| ifp, ifn | out | common mode VDD - 0.31 V to VDD - 0.37 V over the crossings | each loaded by the ADC's 250 fF |
| ibias | in | 20 uA into the pin | a bandgap voltage over an rppd |
| c4..c0 | in | CMOS | trim code, from `sutmix_trim` |
| trim_en | in | CMOS | high during the search |
| cmp_clk | in | CMOS, 50 MHz | comparator strobe |
| cmp | out | CMOS | 1 when the filtered ifp is above ifn |

The trim logic `sutmix_trim` is synthesisable SystemVerilog clocked at 50 MHz.

| Port | Direction | Notes |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous, active low |
| start | in | a rising edge starts a search |
| cmp | in | from the comparator |
| load, code_in[4:0] | in | a one-clock `load` pulse while idle copies `code_in` into the code |
| code[4:0], trim_en, cmp_clk | out | to the mixer |
| busy, done | out | `done` stays high until the next start |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 105 C |
| LO EMF, peak differential, 50 ohm a side | | 0.4 V | |
| RF at the pins, peak differential | | | 100 mV |
| IF load, each side | | 250 fF | |
| Bias current into `ibias` | | 20 uA | |

## Trim procedure

After reset the code is 10000 (mid-scale). The tester applies the LO with the RF input at bias, at 27 C and
1.2 V, and raises `start`. The search presets 10000 and decides one bit every two clocks, MSB first, so `done`
rises 200 ns later. While `trim_en` is high one extra DAC unit on the N side moves the decision point by half a
step, so the search ends on the code nearest zero offset. The tester reads `code` and stores it. At power-up the
microcontroller puts the stored code on `code_in` and pulses `load` for one clock. `make trim` runs this
procedure on the transistors at typical and prints the code it read back.

## Results

The corners are typical (tt, 1.2 V, 27 C), slow (ss, worst-case passives, 1.08 V, -40 C) and fast (ff, best-case
passives, 1.32 V, 105 C). "Extracted" means the drawn core from its extracted netlist with the bias, LO buffer,
low-pass and comparator as schematics. Extracted netlists have the fingers of each transistor merged into one
device of `ng` fingers, as in the schematic (`layout/merge_fingers.py`). The kit's sg13_lv model divides its outer
fringe capacitance by `ng`, so a netlist of one device a finger, as Magic writes it, reads more gate and drain
capacitance and about 0.54 dB less gain (README, The drawn core). Post-layout runs of the drawn blocks must merge
their fingers the same way. "Model" means the Python model (`sutmix/model.py`) with its parameters taken from block
benches around the extracted core at the same corner. Sign-off figures come from the clean-clone `.ci/run` of this
release (commit 9518cc0). The model's long records come from `make model` on commit 70a8e94 and the linearity
record from `make linearity` on commit 2362531, whose signal path is this release's.

| Figure (specification limit) | Source | tt | ss | ff |
|---|---|---|---|---|
| Conversion gain, 100 MHz IF (at least 7 dB at tt, 5 dB at every corner) | extracted | 8.32 dB | 9.85 dB | 6.44 dB |
| Gain at 200 MHz IF against 100 MHz (at most 3 dB) | extracted | 0.71 dB | 0.93 dB | 0.54 dB |
| Gain change at 100 mV peak differential (at most 1 dB) | extracted | 0.11 dB | 0.14 dB | 0.09 dB |
| Power with the LO buffer (at most 6 mW at tt) | extracted | 5.51 mW | | |
| LO at the IF output, 16 mismatch samples (at most 10 mV peak differential) | extracted | 0.11 to 1.96 mV | | |
| Trim reach from mid-scale, 6 samples (at least 20 mV) | extracted | 21.52 to 21.85 mV | 21.13 to 21.53 mV | 21.84 to 22.11 mV |
| Trim step, 6 samples (at most 1.5 mV) | extracted | 1.389 to 1.410 mV | 1.363 to 1.389 mV | 1.410 to 1.427 mV |
| IF offset before trim, 6 samples (reported) | extracted | 0.32 to 3.93 mV | 0.27 to 4.19 mV | 0.35 to 3.61 mV |
| Offset after the search at 27 C, 1.2 V, 6 samples (at most 5 mV) | extracted | 0.26 to 1.73 mV | 0.06 to 1.67 mV | 0.10 to 1.85 mV |
| Offset with the code held over supply and temperature, 6 samples (at most 8 mV) | extracted | 0.35 to 1.98 mV | 0.49 to 2.05 mV | 0.20 to 2.07 mV |
| Start-up, every bias line within 1% after a 1 us supply ramp (at most 2 us) | extracted | 1.37 us | 1.49 us | 1.35 us |
| Model gain less transistor gain (at most 0.5 dB) | model and extracted | 0.105 dB | 0.133 dB | 0.069 dB |
| IIP3 in 100 ohm differential (stretch, at least 0 dBm) | extracted, `make linearity` | 3.71 dBm | 1.93 dBm | 6.22 dBm |
| IIP3 in 100 ohm differential | model | 4.0 dBm | 2.8 dBm | 6.5 dBm |
| Input 1 dB compression point | extracted, `make linearity` | 288 mV (-3.8 dBm) | 200 mV (-7.0 dBm) | 373 mV (-1.6 dBm) |
| DSB noise figure (stretch, at most 14 dB) | estimate from .noise, extracted | 6.9 dB | 5.5 dB | 8.5 dB |
| Trim logic at 50 MHz, worst setup slack at the slow corner, 5% derate | OpenROAD flow | 8.98 ns | | |
| Trim logic, worst hold slack at the fast corner, 5% derate | OpenROAD flow | 0.12 ns | | |
| Trim logic, violations after detailed routing | OpenROAD flow | 0 | | |

Over the five crossings of process, passives, supply and temperature (`make crossings`) the gain is at least
5.83 dB, the trim reach at least 20.64 mV and the step at most 1.455 mV without mismatch. With 24 mismatch
samples the step's mean plus 4 sigma is 1.486 mV at fast, -40 C, 1.32 V, and the reach's mean less 4 sigma is
20.33 mV at slow, 105 C, 1.08 V (`make mc`).

The noise figure is an estimate. ngspice has no periodic noise analysis, so `bench/noise.sp` holds the quad one way and then the other at half the LO swing measured at its gates, takes `.noise` at 100 MHz, and scales the held circuit's excess noise by G_held^2 / (2 G_conv^2), with the conversion gain G_conv measured in the same bench (pi^2/8 for an ideal commutator), and the gate-bias resistors counted at 2.45 GHz.

The model agrees with the transistors on gain (within 0.13 dB), on compression at 100 mV and 300 mV (within
1.6%), on the 1 dB point (within 0.3 dB), on the two-tone products at tt with tones 50 MHz apart (0.82 dB) and on
IIP3 against `make linearity` (within 0.94 dB, the model reading high). Its gain curve is complex, because the
gain turns by 0.77 degrees at 100 mV, and the two-tone products follow that turn as well as the gain's fall.

Sign-off status: `signoff run` ends in `SIGNOFF PASS` on `signoff/sutmix.toml` and on `signoff/sutmix_core.toml`
(README, "Release run").

### Long records from the model

`make model` on this release. The trim record draws 1000 parts with a fixed seed from the mismatch in
`sutmix/mismatch.toml`: the raw offset of this release (mean -0.97 mV, sigma 2.63 mV, 100 seeds), and the
comparator threshold (sigma 0.656 mV), the step (1.374 mV, sigma 0.014 mV) and the 15 to 16 carry measured on the
previous release's circuit and not repeated.

| Record | Result |
|---|---|
| Offset after the search, 1000 parts | sigma 0.76 mV, worst 2.73 mV, 1000 of 1000 within 5 mV, codes 8 to 20 |
| Input 1 dB compression point | 287 mV at tt, 206 mV at ss, 371 mV at ff, peak differential |
| LO at the IF output from the quad-source current difference (40 seeds, 10.64 uA sigma) | 1.00 mV sigma, worst 2.01 mV |

## Curves

Conversion gain against IF frequency, from the model at each corner, with the extracted core's `conv` runs at
100 MHz and 200 MHz (`make model`).

![Gain against IF](gain_vs_if.png)

Conversion gain against RF amplitude at the pins, from the model, with the extracted core's `compress` gains
and the one-tone points of `make linearity` (`make model`).

![Gain against amplitude](gain_vs_amplitude.png)

Fundamental and IM3 per tone against input level, tones 10 MHz apart, from the model with the two-tone points of
`make linearity` (`make model`). The transistors' products lie up to 1.9 dB above the model's at ss.

![Two tones](model_two_tone.png)

IF offset against trim code, previous release's extracted core at tt with the LO on and no mismatch (`make code-sweep`, not rerun on this release). The step is
1.398 mV over the 31 codes and every code step lies between 1.388 mV and 1.403 mV.

![Offset against code](offset_vs_code.png)

IF spectrum at tt around this release's extracted core (`make typ`), two RF tones of 1 mV at 2.45 GHz and 2.55 GHz.

![IF spectrum](typ_spectrum.png)

## Layout

The core, the LO buffer and the low-pass are drawn, each with a LEF abstract (`build/lef/`, made by `make`). The
comparator and the bias are schematics in this release. The whole mixer is signed off with the core extracted and
the other blocks as schematics. The buffer and the low-pass are signed off on their own, extracted with their
fingers merged.

| Block | Size | Area |
|---|---|---|
| sutmix_core | 225.4 x 135.9 um | 30,620 um2 |
| sutmix_lobuf | 146.0 x 124.7 um | 18,200 um2 |
| sutmix_lpf | 203.1 x 45.1 um | 9,150 um2 |

The drawn core (`make core.gds`): load resistors and bleeds at the top, then the IF filter capacitors, the quad,
the transconductor pair and the DAC array, with the RF couplers at the outer edges.

![Core layout](core_layout.png)

The LO buffer (`make sutmix_lobuf.gds`): couplers at the left and right edges, the input pair and loads A B B A
over the tail row, and `gp`/`gn` leaving the right edge as a pair.

![LO buffer layout](sutmix_lobuf_layout.png)

The low-pass (`make sutmix_lpf.gds`): the two RC halves mirrored about the axis, the switches side by side on it,
and the 100 kohm hold resistors across the whole width.

![Low-pass layout](sutmix_lpf_layout.png)

