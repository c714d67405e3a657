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
loads, bleeds and DAC are drawn as one cell, `sutmix_core` (232.48 um by 141.20 um).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | one supply |
| rfp, rfn | in | 2.45 GHz, up to 100 mV peak differential | AC-coupled inside, 4 pF a side |
| lop, lon | in | 2.35 GHz sinusoid, 0.4 V peak differential EMF from 50 ohm a side | AC-coupled inside |
| ifp, ifn | out | common mode near VDD - 0.34 V | each loaded by the ADC's 250 fF |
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
low-pass and comparator as schematics. "Model" means the Python model (`sutmix/model.py`) with its parameters
taken from block benches around the extracted core at the same corner. Sign-off figures come from the clean-clone
`.ci/run` of this release; the model's long records come from `make model` on the same commit.

| Figure (specification limit) | Source | tt | ss | ff |
|---|---|---|---|---|
| Conversion gain, 100 MHz IF (at least 7 dB at tt, 5 dB at every corner) | extracted | 8.92 dB | 10.25 dB | 7.21 dB |
| Gain at 200 MHz IF against 100 MHz (at most 3 dB) | extracted | 0.65 dB | 0.86 dB | 0.50 dB |
| Gain change at 100 mV peak differential (at most 1 dB) | extracted | 0.12 dB | 0.17 dB | 0.10 dB |
| Power with the LO buffer (at most 6 mW at tt) | extracted | 5.40 mW | | |
| LO at the IF output, 16 mismatch samples (at most 10 mV peak differential) | extracted | 0.63 to 3.75 mV | | |
| Trim reach from mid-scale, 6 samples (at least 20 mV) | extracted | 21.55 to 21.83 mV | 21.03 to 21.38 mV | 22.03 to 22.25 mV |
| Trim step, 6 samples (at most 1.5 mV) | extracted | 1.391 to 1.409 mV | 1.357 to 1.380 mV | 1.422 to 1.436 mV |
| IF offset before trim, 6 samples (reported) | extracted | 0.22 to 1.52 mV | 0.21 to 1.54 mV | 0.23 to 1.49 mV |
| Offset after the search at 27 C, 1.2 V, 6 samples (at most 5 mV) | extracted | 0.07 to 1.82 mV | 0.02 to 1.93 mV | 0.03 to 1.75 mV |
| Offset with the code held over supply and temperature, 6 samples (at most 8 mV) | extracted | 0.26 to 1.95 mV | 0.23 to 2.08 mV | 0.17 to 1.85 mV |
| Model gain less transistor gain (at most 0.5 dB) | model and extracted | 0.006 dB | 0.004 dB | 0.007 dB |
| IIP3 in 100 ohm differential (stretch, at least 0 dBm) | model | 5.9 dBm | 5.7 dBm | 16.7 dBm |
| DSB noise figure (stretch, at most 14 dB) | estimate from .noise, extracted | 5.9 dB | 4.7 dB | 7.3 dB |
| Trim logic at 50 MHz, worst setup slack at the slow corner, 5% derate | OpenROAD flow | 8.98 ns | | |
| Trim logic, worst hold slack at the fast corner, 5% derate | OpenROAD flow | 0.12 ns | | |
| Trim logic, violations after detailed routing | OpenROAD flow | 0 | | |

The noise figure is an estimate. ngspice has no periodic noise analysis, so `bench/noise.sp` holds the quad one
way and then the other, takes `.noise` at 100 MHz, and scales the excess noise of the held circuit by pi^2/8.

The model's IIP3 is a stretch figure and the model is not checked against a two-tone run of the transistors. At
100 mV the model gives a small gain rise (+0.08 dB at tt, +0.06 dB at ss, +0.01 dB at ff) where the transistors
compress by 0.12, 0.17 and 0.10 dB. The model's large-signal curve is taken with the quad held at the LO peak,
which misses the LO transitions, so its IIP3 is likely optimistic.

Sign-off status (README, "Release run"): the drawn core's own configuration ended in `SIGNOFF FAIL` at the
earlier release because it listed the four schematic blocks in its library, which made sign-off refuse the gain
row. It now lists only the core and its children, and `signoff run signoff/sutmix_core.toml` ends in
`SIGNOFF PASS`.

### Long records from the model

`make model` on this release. The trim record draws 1000 parts from the mismatch measured on the transistors
(raw offset mean -0.43 mV and sigma 2.63 mV from `make mc`, comparator threshold sigma 0.656 mV from
`make review-r2`, step 1.374 mV with sigma 0.014 mV and the 15 to 16 carry from `make mc`) with a fixed seed.

| Record | Result |
|---|---|
| Offset after the search, 1000 parts | sigma 0.78 mV, worst 3.02 mV, 1000 of 1000 within 5 mV, codes 8 to 20 |
| Input 1 dB compression point | 254 mV peak differential at ss; past 323 mV at tt and 326 mV at ff, where the fitted curve ends |
| LO at the IF output from the quad-source current difference (40 seeds, 10.8 uA sigma) | 1.03 mV sigma, worst 3.11 mV (transistors over 100 seeds: 0.65 mV sigma about a 1.29 mV mean, worst 3.75 mV) |

## Curves

Conversion gain against IF frequency, from the model at each corner, with the extracted core's `conv` runs at
100 MHz and 200 MHz (`make model`).

![Gain against IF](gain_vs_if.png)

Conversion gain against RF amplitude at the pins, from the model, with the extracted core's gains at 5 mV and
100 mV (`make model`).

![Gain against amplitude](gain_vs_amplitude.png)

Two-tone records of the model and IM3 against input level (`make model`).

![Two tones](model_two_tone.png)

IF offset against trim code, extracted core at tt with the LO on and no mismatch (`make code-sweep`). The step is
1.398 mV over the 31 codes and every code step lies between 1.388 mV and 1.403 mV.

![Offset against code](offset_vs_code.png)

IF spectrum at tt around the extracted core, two RF tones of 1 mV at 2.45 GHz and 2.55 GHz (`make typ`).

![IF spectrum](typ_spectrum.png)

The drawn core (`make core.gds`): load resistors and bleeds at the top, then the IF filter capacitors, the quad,
the transconductor pair and the DAC array, with the RF couplers at the outer edges.

![Core layout](core_layout.png)
