# Sutmix

Sutmix is a double-balanced Gilbert-cell downconversion mixer for the 2.4 GHz receiver of a wireless
microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V. It mixes a 2.45 GHz RF input with a 2.35 GHz LO
down to a 100 MHz IF and drives the 250 fF input of the next stage's ADC on each side. A 5-bit current DAC on the
loads nulls the IF offset at production test, found by a successive-approximation search through a StrongARM
comparator. It holds from 1.08 V to 1.32 V and from -40 C to 105 C.

```
 lop/lon ─AC─► sutmix_lobuf (CML) ─AC─► quad gates, biased at vgsw
 rfp/rfn ─AC─► sutmix_gm ─► sutmix_quad ─► sutmix_load (rppd) ─► ifp/ifn ─► ADC, 250 fF each
                  ▲ vg     bleed ▲   vgsw ▲          ▲ sutmix_dac (5 bit, code and ~code, half-step cell)
 ibias ─► sutmix_bias (replica mirror) ─┴─────────┴──────────┘
 ifp/ifn ─[trim_en]─► sutmix_lpf (RC) ─► sutmix_comp (StrongARM) ─► cmp ─► sutmix_trim (SAR) ─► code
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, operating conditions, trim procedure,
every result and the curves.

## Results

Sign-off figures come from the clean-clone `.ci/run` of this release (commit 9518cc0), on the extracted core with the bias, LO
buffer, low-pass and comparator as schematics. Model figures come from the sign-off's `model` bench, whose
parameters are taken from block benches around the extracted core at the same corner. The trim rows take six
mismatch samples at 27 C and 1.2 V, and the held figure covers 1.08 V and 1.32 V at -40 C and 105 C.

| Figure (specification limit) | tt_1v20_27c | ss_1v08_m40c | ff_1v32_105c |
|---|---|---|---|
| Conversion gain, 100 MHz IF (at least 7 dB typical, 5 dB every corner) | 8.32 dB | 9.85 dB | 6.44 dB |
| Gain at 200 MHz IF against 100 MHz (at most 3 dB) | 0.71 dB | 0.93 dB | 0.54 dB |
| Gain change at 100 mV peak differential at the pins (at most 1 dB) | 0.11 dB | 0.14 dB | 0.09 dB |
| Gain change at 100 mV, four samples (own row, at most 1 dB) | | 0.143 to 0.152 dB | |
| Power with the LO buffer (at most 6 mW, typical) | 5.51 mW | | |
| LO at the IF output, 16 samples (at most 10 mV peak differential) | 0.11 to 1.96 mV | | |
| Trim reach from mid-scale, 6 samples (at least 20 mV) | 21.52 to 21.85 mV | 21.13 to 21.53 mV | 21.84 to 22.11 mV |
| Trim step, 6 samples (at most 1.5 mV) | 1.389 to 1.410 mV | 1.363 to 1.389 mV | 1.410 to 1.427 mV |
| Trim reach at 105 C, 6 samples (own row, at least 20 mV) | | 20.53 to 20.79 mV | |
| Trim step at 105 C, 6 samples (own row, at most 1.5 mV) | | 1.324 to 1.341 mV | |
| Trim reach at -40 C, 6 samples (own row, at least 20 mV) | | | 22.41 to 22.82 mV |
| Trim step at -40 C, 6 samples (own row, at most 1.5 mV) | | | 1.446 to 1.472 mV |
| IF offset before trim, 6 samples (reported) | 0.32 to 3.93 mV | 0.27 to 4.19 mV | 0.35 to 3.61 mV |
| Offset after the search, 6 samples (at most 5 mV) | 0.26 to 1.73 mV | 0.06 to 1.67 mV | 0.10 to 1.85 mV |
| Offset with the code held, 6 samples (at most 8 mV) | 0.35 to 1.98 mV | 0.49 to 2.05 mV | 0.20 to 2.07 mV |
| Start-up: every bias line within 1% after a 1 us supply ramp (own row, at most 2 us) | 1.37 us | 1.49 us | 1.35 us |
| Model gain less transistor gain (at most 0.5 dB) | 0.105 dB | 0.133 dB | 0.069 dB |
| Model gain (own row, at least 7 dB typical) | 8.43 dB | | |
| Model gain change at 100 mV and 300 mV against `compress`, signed (own row, within 25%) | 1.6% | 1.4% | 0.5% |
| Model two-tone products against the whole mixer, 40 mV a tone (own row, within 1.5 dB) | 0.82 dB | | |
| IIP3 in 100 ohm differential, model (stretch, at least 0 dBm) | 4.0 dBm | 2.8 dBm | 6.5 dBm |
| DSB noise figure, estimate from .noise (stretch, at most 14 dB) | 6.9 dB | 5.5 dB | 8.5 dB |
| Trim logic testbench failures, unknown outputs after reset (0, 0) | 0, 0 | | |
| Trim logic flow: setup slack at slow, hold slack at fast, routing violations (5% derate) | 8.98 ns, 0.12 ns, 0 | | |
| Conversion gain around the extracted core, drawn-core configuration (at least 5 dB) | 8.32 dB | 9.85 dB | 6.44 dB |

The transistors' IIP3 from the linearity record is 3.71 dBm at tt, 1.93 dBm at ss and 6.22 dBm at ff, 0.30 dB,
0.94 dB and 0.24 dB below the model's stretch figures (Linearity record).

## Commands

| Command | What it does |
|---|---|
| `make typ` | the whole mixer at typical around the extracted core: IF spectrum (doc/typ_spectrum.png), gain against (2/pi) gm RL |
| `make test` | pytest, the kit-rule scripts on the drawn core, then `signoff run` on `signoff/sutmix.toml` and `signoff/sutmix_core.toml` |
| `make core.gds` | draws `sutmix_core`, runs sign-off's DRC, LVS and extraction and the kit-rule scripts, renders doc/core_layout.png |
| `make trim` | the tester procedure at typical: start the search, read back the 5-bit code |
| `make model` | fits the model at the three corners from its block benches, then the long records: two-tone and compression sweeps, the trim over 1000 parts, LO feedthrough from the quad-source mismatch (build/model, doc/gain_vs_if.png, doc/gain_vs_amplitude.png, doc/model_two_tone.png) |
| `make flow` | `rtl/sutmix_trim.sv` through OpenROAD-flow-scripts for ihp-sg13g2 at 50 MHz (build/flow), then prints its slack and routing figures |
| `make code-sweep` | IF offset at every trim code at typical around the extracted core (doc/offset_vs_code.png) |
| `make crossings` | `conv`, `compress`, `dac`, `lo_leak`, `headroom` and `startup` once at each crossing of process, passives, supply and temperature |
| `make mc` | `lo_leak` on 100 seeds at typical and `dac` on 24 seeds at each of the two trim crossings, with mean plus or less 4 sigma against the limits (`--only dac` for the DAC alone) |
| `make linearity` | outside CI: two-tone and one-tone runs of the whole mixer at reltol 1e-6 and a 1 ps step at the three corners, with the IM3 slope, IIP3 and input 1 dB point beside the model's (build/linearity) |
| `make review` | the review runs without a locked row (R2 without mismatch, R5/R6 at the corners, R7); `make review-r2` runs R2 on 24 samples a corner, `make review-r1` the R1 step sweep |
| `make cputime` | CPU time of each sign-off bench on the extracted core, and the whole sign-off's estimate |
| `make gmid` | sg13_lv swept into gm/ID tables (build/gmid/*.csv, doc/gmid.png) |

`make typ` and `make test` do all set-up on a fresh machine from a clone. They need the tools of the machine
image (ngspice 45, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, Magic,
Netgen, the IHP SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command, which is a tool the
project needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything failing is on the list in `signoff/pending`. `.ci/run` makes the Python venv (numpy, scipy,
matplotlib, gdstk, pytest) and calls `make test`. The sign-off and the make targets above simulate the core from
its extracted netlist, which they draw and extract first. `make review-r1` runs the trim on the schematic core,
and R2 simulates only the low-pass and the comparator. Every figure here says which netlist it came from.

## Design

Every current is a mirror of `ibias`, which the chip makes as a reference voltage over an rppd, and every level
that sets performance is such a current through an rppd. The replica mirror in `sutmix_bias` puts the quad's
sources at V_X = 0.28 V at the LO crossings (a diode-connected switch replica on an rppd makes `vgsw`, decoupled
by a 2.4 pF MIM capacitor against the 2LO current from the quad's gates) and copies the transconductor current
1:5 through a cascode. That cascode has its own line, `vcas`, made by the same
switch replica on a larger resistor, so the replica's drain sits at the quad sources' average with the LO on
(about 1.45 V_X) and the copy is 5 within 1.2% over the corners and crossings. PMOS bleeds of 0.3 mA a side feed
the quad's sources, so the loads carry 0.7 mA. The DAC has its own chain from `ibias`, with both mirror pairs in
strong inversion (gm/ID at most 5.8 at every corner and crossing): a 10/17 um NMOS reference whose drain sits
0.15 V below its gate, its copy, and a PMOS pair (18.8/6 um and 36.3/6 um) whose ratio centres the trim step
between the two crossings. There is no room for a cascode over the NMOS copy at 1.08 V and 105 C, so a small
PMOS-input amplifier drives the PMOS gates and holds the copy's drain at the reference's drain, with a Miller RC
(9.9 kohm, 3 pF) from that drain. The other NMOS mirror outputs need a lower gate voltage for their drain room, so
they take the pin's current through a 1:1 copy into a weak-inversion 24/17 um unit. Dump switches steer each bit's idle
units to vdd, so every unit stays in saturation and a code step settles without a tail. The LO buffer's tail is
four times the first design's width, with a reference whose drain is matched by a resistor shift, so it keeps
saturation at every corner and crossing.

The transconductor, quad, loads, bleeds and DAC form `sutmix_core`, which is drawn (`layout/sutmix_core.py`) and
simulated from its extracted netlist. The bias, LO buffer, low-pass and comparator stay schematics, and the
code complement comes from five kit inverters (sg13g2_inv_1) at the top level.

## Notes on the results

The own rows at 105 C run on the slow corner's devices, resistors and 1.08 V supply, and those at -40 C on the
fast corner's at 1.32 V. They are the two crossings where the trim step sat closest to its window.

The six trim seeds give raw offsets from 0.27 mV to 4.19 mV, the search left at most 1.85 mV and the held code
at most 2.07 mV. The same seeds gave at most 1.34 mV and 1.59 mV before the regulated DAC chain, but they are not
the same parts. The chain added devices ahead of the comparator and the DAC in the netlist, so each seed now draws
other values for them (the trim's witness device moved from -0.24 mV to 2.99 mV of threshold shift on seed 1).
On seed 1 the search ends on code 17 at every corner, 1.7 mV to 1.8 mV from zero, where code 16 would leave
about 0.4 mV. That fits a comparator threshold near 1 mV through the low-pass on that draw (0.656 mV sigma in the
review runs), but the comparator's threshold on seed 1 was not read on its own.

The noise figure is an estimate. ngspice has no periodic noise analysis, so `bench/noise.sp` holds the quad one way and then the other at half the LO swing measured at its gates, takes `.noise` at 100 MHz, and scales the held circuit's excess noise by G_held^2 / (2 G_conv^2), with the conversion gain G_conv measured in the same bench (pi^2/8 for an ideal commutator), and the gate-bias resistors counted at 2.45 GHz rather than at the IF. A check in `tests/test_kit.py` shows that the kit's rppd makes its
thermal noise in `.noise`. Sign-off's notes call the two stretch rows (raw offset and noise figure) measured on
the schematic, but their run folders show the extracted core in the netlist they simulated.

One item stays open in `signoff/pending`: the low-pass row reads its time constant with the comparator in reset,
and with the comparator latched it is 7.43 ns at ss against 6 ns (Drawn blocks). The trim step and reach have thin
margins at two crossings, so they are held on their 24-sample spread as well (Mismatch record).

`make typ` at tt_1v20_27c around the extracted core gave 8.33 dB against 10.84 dB for (2/pi) gm RL, with
gm = 12.22 mS of one transconductor device at 0.961 mA (on the transconductor's own bench, its drains held at the
quad sources' level) and RL = 448 ohm from the kit's rppd. The 2.5 dB difference is the RF coupler and pin loss (1.0 dB from `make review`), the LO slope and the
capacitance at the quad's sources, the output conductance of the short switches (the LO-on load is near
410 ohm), and the IF pole.

![IF spectrum](doc/typ_spectrum.png)

## The drawn core

`layout/sutmix_core.py` draws `sutmix_core` as one cell of 225.38 um by 135.87 um (30,622 um2) from the kit's
PCells, which KLayout writes one at a time into build/layout/pcells. The cell is mirror-symmetric about a
vertical axis with the P side on the left. From the supply rail down it holds the load resistors, the IF filter
capacitors, the quad, the bleed PMOS in their own n-well, the transconductor pair and the trim DAC, with the RF
couplers at the outer edges beside the pins.

| Group | Arrangement |
|---|---|
| transconductor pair | each device in two halves, A B B A, dummies at the ends |
| quad | the two pairs that share a source interleaved, the pairs mirrored about the axis |
| load resistors | two parallel segments a side, interdigitated A B B A between dummy segments |
| bleed PMOS | halves A B B A, between the transconductor and the quad so that `xp` and `xn` stay short |
| trim DAC | 86 units in an array with the reference at the centre, each bit symmetric about it, P and N interleaved, bit 0 on the pair of sites nearest the centre; a row of dump switches above the bit switches |
| LO lines | `gp` and `gn` as a pair, entering from the same edge with equal coupling to `ifp` and `ifn` |

Substrate ties ring the transconductor, the quad and the DAC, and every ring and both IF filter capacitor
bottom plates reach the vss rail through metal. After writing the GDS the script traces metal alone, with the
substrate left out, and stops unless every ptap and both plates are on vss and every ntap on vdd (18 ptap
shapes, 2 plates and 7 ntap shapes on this drawing).

Extraction here gives capacitance only, so the script also prints the resistance of every path that carries
signal or supply current, from the kit's typical sheet and via resistances
(`libs.tech/parasitics/itf/sg13g2_typ.itf`, RPSQ and RPV), and stops at 1 ohm. Each path is one half of the
mirror-symmetric cell, with both halves in parallel. Every run is counted as carrying its whole current over its
full length, so the figures are upper bounds.

| Path | Squares of one half | Ohm |
|---|---|---|
| `ifp`, quad drains to the loads | TopMetal1 6.6, Metal1 0.9 | 0.495 |
| `ifn`, quad drains to the loads | Metal3 4.5, Metal1 1.0 | 0.478 |
| `xp`, transconductor sources to vss | Metal1 5.4, TopMetal1 1.7 | 0.537 |
| `xn`, transconductor sources to vss | Metal1 5.4, TopMetal1 0.8 | 0.573 |
| vdd to the `ifp` loads | TopMetal1 0.9, Metal1 0.6 | 0.320 |
| vdd to the `ifn` loads | TopMetal1 0.4, Metal1 0.6 | 0.282 |
| vdd to the `xp` bleed | TopMetal1 14.7, Metal1 2.2 | 0.593 |
| vdd to the `xn` bleed | TopMetal1 16.1, Metal1 2.2 | 0.681 |

The table comes from `make core.gds` (the script prints the via counts too). The transconductor rows include the
source straps inside the device, about 0.27 ohm of each. The DAC's source rails and the vdd trunk to its dump
switches are not in the table. The script also prints each DAC bit's centroid: bit 0's two units sit
13.68 um apart, on either side of the centre (75.2 um apart before), and bits 1 to 4 are centred.

Running `gp` and `gn` as a pair took the LO at the IF without mismatch from 0.676 mV to 0.074 mV
(`signoff sim signoff/sutmix.toml lo_leak --samples 0` at tt, before and after the redraw, before the bias
changes below), and the extracted gp/gn coupling imbalance onto the IF from 2.34 fF to -0.25 fF. The wider IF
wiring raised the IF nodes to 93.6 fF (ifp) and 84.7 fF (ifn) from about 63 fF, which cost about 0.08 dB of gain at
tt in the capacitance-only extraction.

`make core.gds` gave DRC clean in the kit's KLayout
deck, LVS matched, the largest distance from an N+ area to a substrate tie 9.90 um (LU.b allows 20 um) and no
wide-metal spacing violation (smallest wide-line space 0.40 um on Metal4 against 0.24 um). The two kit-rule
scripts (`layout/kit_rules.py`) fail on a violation, and `tests/test_kit_rules.py` draws small cells with known
violations for each.

Magic writes one device a finger (306 in the core). The kit's sg13_lv model divides its outer fringe capacitance by
`ng`, so sixteen one-finger devices carry more gate and drain capacitance than the one sixteen-finger device that
the schematic and the kit's PCells describe. When the core was first drawn, Magic's netlist read 0.54 dB low in
`conv` against the same netlist with the fingers of each device merged, and ran 1.9 times slower than the
schematic. Sign-off therefore simulates `build/extracted/sutmix_core_merged.spice`, which `layout/merge_fingers.py`
makes from Magic's netlist with every wiring capacitor kept, and which sign-off holds to the schematic and to
Magic's capacitance. The DAC's 10 um units and their reference units stay one device a finger, so that each unit
draws its own mismatch as in the schematic, which leaves 115 devices in the merged netlist and makes every
whole-mixer run about 1.6 times slower than with each bit lumped (see CPU time). The planted layout fault
(`tests/faults/core_bleed_via_missing.patch`, a Via2 left out between the N-side bleed drains and `xn`) is caught
by LVS.

![Core layout](doc/core_layout.png)

## Drawn blocks

The LO buffer and the low-pass are drawn as well, each by a short gdstk script in `layout/` on the core's grid and
PCell rules, sharing the primitives of `layout/drawing.py` (PCell placement, vias, rings, the path-resistance table
and the metal tie check). Each has its own configuration of kind analog (`signoff/sutmix_lobuf.toml`,
`signoff/sutmix_lpf.toml`) with a limits file of the project's own, one row at the three corners, and a LEF
abstract from Magic that sign-off's `lef` check judges. `make sutmix_lobuf.gds` and `make sutmix_lpf.gds` draw,
check and extract them and render `doc/sutmix_lobuf_layout.png` and `doc/sutmix_lpf_layout.png`. The whole-mixer
benches still run these two blocks from their schematics, because they have no `layout` key in
`signoff/sutmix.toml` yet. The comparator and the bias are not drawn yet.

| Block | Size | Matching | Row (limit) | tt | ss | ff |
|---|---|---|---|---|---|---|
| sutmix_lobuf | 146.0 x 124.7 um | input pair and loads A B B A with dummies, tail halves about the reference | LO at the core's gates (at least 420 mV peak differential) | 501.0 mV | 452.1 mV | 501.7 mV |
| sutmix_lpf | 203.1 x 45.1 um | RC halves mirrored about the axis, switches side by side | time constant, switches closed, comparator in reset (at most 6 ns) | 3.66 ns | 5.18 ns | 2.89 ns |

The buffer's row bench holds the schematic bias and the extracted core, with the LO from its 50 ohm source. On the
schematic buffer with the mixer's 20 fF gate wiring estimate it reads `headroom`'s swing within 0.01% at every
corner. The extracted buffer reads 7.5%, 9.2% and 5.2% below `headroom` (tt, ss, ff), because its outputs are past
their RC pole and the drawn wiring adds about 40 fF to each. The issue's 2% agreement will be judged once the
mixer runs the extracted buffer, where `headroom` sees the same wiring, and the estimate in `spice/sutmix.sp` must
go at the same time. The low-pass row runs in the whole mixer around the extracted core. Its PMOS switches were
widened from 8 um to 16 um, because at 1.08 V and -40 C the NMOS has about 0.32 V of drive and the gate was 980 ohm
on, which gave 6.74 ns at ss. The figures are from the clean-clone CI run of this release (CPU time).

| Path (one side) | Ohm |
|---|---|
| buffer: pair sources to the tail | 0.703 |
| buffer: tail sources to vss | 0.102 |
| buffer: vdd to the outp, outn loads | 0.278, 0.401 |
| buffer: loads to the pair drains | 0.783 |
| buffer: pair drains to the coupler, outp, outn | 0.798, 0.729 |
| buffer: coupler plate to the gp, gn pin | 0.088 |
| low-pass: ifp pin to the switch | 0.218 |
| low-pass: switch to the series resistor | 0.455 |
| low-pass: series resistor to the capacitor plate | 0.500 |
| low-pass: ring to the capacitor plate (vss) | 0.107 |

`xschem/sutmix.sym` and `xschem/sutmix_core.sym` place the mixer and the core in a schematic. Their pins are the
subcircuits' ports in order (`tests/test_symbols.py`), and each is a primitive whose netlist line calls the
subcircuit, so the including netlist must read `spice/sutmix.sp` or the core's netlist.

## Crossings

`make crossings` runs the short benches once, without mismatch, around the extracted core at five crossings of
process, passives, supply and temperature. The tables are from that command on commit 78d59c4, the code of
this release. The power is at each crossing's own supply.

| Crossing | Gain | 200 MHz flatness | Power | Gain change at 100 mV | Reach | Step | 15 to 16 step | LO at IF | IF offset |
|---|---|---|---|---|---|---|---|---|---|
| ss, wcs passives, 1.08 V, 105 C | 6.14 dB | 0.94 dB | 4.14 mW | 0.101 dB | 20.64 mV | 1.332 mV | 1.337 mV | 0.050 mV | -0.67 mV |
| ff, bcs passives, 1.32 V, -40 C | 10.14 dB | 0.51 dB | 7.34 mW | 0.115 dB | 22.54 mV | 1.455 mV | 1.463 mV | 0.099 mV | -0.73 mV |
| ff, bcs passives, 1.08 V, 105 C | 5.83 dB | 0.53 dB | 5.21 mW | 0.108 dB | 21.17 mV | 1.366 mV | 1.373 mV | 0.076 mV | -0.69 mV |
| ss, bcs passives, 1.08 V, -40 C | 9.31 dB | 0.52 dB | 5.10 mW | 0.133 dB | 21.55 mV | 1.391 mV | 1.399 mV | 0.072 mV | -0.70 mV |
| ff, wcs passives, 1.32 V, 105 C | 6.94 dB | 0.95 dB | 5.83 mW | 0.096 dB | 21.69 mV | 1.400 mV | 1.405 mV | 0.064 mV | -0.71 mV |

The gain keeps at least 0.83 dB over its 5 dB limit at every crossing (5.83 dB at fast, 1.08 V, 105 C). It fell
by 0.4 dB to 0.8 dB against the previous release, because the transconductor now copies its replica 5 to 1 as
designed instead of 5.5 to 1. The regulated DAC chain moved it by at most 0.14 dB, because the other mirror
outputs now take `ibias` through a 1:1 copy whose ratio runs from 0.986 to 1.027 over the corners.

`headroom` reads VDS - VDSAT of every mirror and cascode in the bias and the LO buffer, the transconductor's bias
current over its replica's (from sense copies in the testbench), and the LO at the quad's gates.

| Crossing | Copy ratio | Least VDS - VDSAT | On | Least on-switch Vds | LO at the gates |
|---|---|---|---|---|---|
| ss, wcs passives, 1.08 V, 105 C | 4.952 | 35 mV | DAC amplifier tail (xpta) | 0.242 V | 487 mV |
| ff, bcs passives, 1.32 V, -40 C | 5.042 | 108 mV | DAC reference (xnref) | 0.269 V | 598 mV |
| ff, bcs passives, 1.08 V, 105 C | 4.951 | 26 mV | vg shift sink (xnvs) | 0.232 V | 495 mV |
| ss, bcs passives, 1.08 V, -40 C | 5.002 | 37 mV | LO buffer tail | 0.185 V | 512 mV |
| ff, wcs passives, 1.32 V, 105 C | 4.990 | 9 mV | DAC amplifier input (xpib) | 0.365 V | 525 mV |

Every device keeps saturation at every crossing, and the copy stays within 1% of 5. The thinnest margin is the
DAC amplifier's input pair at fast, 1.32 V, 105 C with slow passives (9.5 mV). It is not a mirror, and there it
only lowers the amplifier's gain, which the regulated drain's 1.3 mV to 4.1 mV error in a 5% `ibias` step run
leaves room for. A 16 um input pair would give it about 20 mV for about 10 mV less on the amplifier's tail at
slow, 105 C, 1.08 V, and was not tried. On the bias branch before the
layout merge, `headroom` at the three corners read copy ratios of 5.014 (tt), 5.004 (ss) and 5.001 (ff), the LO
buffer tail at least 51 mV from triode at ss, and 554 mV, 517 mV and 536 mV at the gates.

`headroom` also prints the gm/ID of the DAC chain's two mirror pairs from each device's own operating point. The
corners are from `headroom` runs on commit 4ce6e6c, the crossings from `make crossings` above.

| Point | NMOS pair (xnref, xnd) | PMOS pair (xpdr, xpdac) |
|---|---|---|
| tt_1v20_27c | 4.47 | 4.87, 4.87 |
| ss_1v08_m40c | 5.79 | 5.82, 5.81 |
| ff_1v32_105c | 3.35 | 4.09, 4.08 |
| ss, wcs passives, 1.08 V, 105 C | 3.64 | 4.45, 4.36 |
| ff, bcs passives, 1.32 V, -40 C | 5.42 | 5.19, 5.19 |
| ff, bcs passives, 1.08 V, 105 C | 3.35 | 4.06, 4.00 |
| ss, bcs passives, 1.08 V, -40 C | 5.25 | 5.24, 5.22 |
| ff, wcs passives, 1.32 V, 105 C | 3.68, 3.69 | 4.54, 4.54 |

## Start-up

`bench/startup.sp` first takes the operating point at full supply with the LO off as the target. It then ramps
the supply, the trim code's high levels and `ibias` together from zero in 1 us, and starts the LO at 2.4 us. It
prints the time at which each of 14 lines (`ibias`, `vg`, `vgsw`, `vbp`, `itail`, `idac`, `gp`, `gn` and the
bias block's and LO buffer's inner lines) enters and stays within 1% of its target, and the 2LO ripple on `vgsw`
with the LO on. The own row `startup` holds the settling within
2 us at every corner.

| Point | Settled | Last line | 2LO ripple on `vgsw`, peak to peak |
|---|---|---|---|
| ss, wcs passives, 1.08 V, 105 C | 1.74 us | `idac` | 0.64 mV |
| ff, bcs passives, 1.32 V, -40 C | 1.18 us | `gp` | 0.77 mV |
| ff, bcs passives, 1.08 V, 105 C | 1.54 us | `vcd` (DAC amplifier) | 0.62 mV |
| ss, bcs passives, 1.08 V, -40 C | 1.42 us | `idac` | 1.05 mV |
| ff, wcs passives, 1.32 V, 105 C | 1.39 us | `gp` | 0.53 mV |

No line failed to settle and no run found a stuck state. The 2.4 pF on `vgsw` took its ripple from 35.6 mV to
about 0.5 mV at tt (bias branch). The three corners are in the Results table.

## Mismatch record

`make mc` runs the long mismatch records around the extracted core. Every seed ran, and the worst is the value
nearest the limit. The trim step and reach have thin margins at the two crossings where they sit closest to
their limits, so they are held on the spread: the step's mean plus 4 sigma at most 1.5 mV at fast, -40 C,
1.32 V, and the reach's mean less 4 sigma at least 20 mV at slow, 105 C, 1.08 V.

| Bench, point, seeds | Figure | Mean | Sigma | Worst | Mean and 4 sigma |
|---|---|---|---|---|---|
| `dac`, ff, bcs passives, 1.32 V, -40 C, 24 | trim step | 1.456 mV | 0.0074 mV | 1.472 mV | 1.486 mV (at most 1.5 mV) |
| | trim reach | 22.56 mV | 0.114 mV | 22.33 mV | 22.10 mV (at least 20 mV) |
| | 15 to 16 step | 1.460 mV | 0.067 mV | 1.587 mV | (reported) |
| `dac`, ss, wcs passives, 1.08 V, 105 C, 24 | trim reach | 20.66 mV | 0.083 mV | 20.48 mV | 20.33 mV (at least 20 mV) |
| | trim step | 1.333 mV | 0.0054 mV | 1.341 mV | 1.355 mV (at most 1.5 mV) |
| | 15 to 16 step | 1.338 mV | 0.053 mV | 1.448 mV | (reported) |

The DAC rows are from `make mc` (`python -m sutmix.mc --only dac --jobs 3`) on commit 4ce6e6c, which brought the
regulated DAC chain. The 15 to 16 step is reported only. Its worst sample (1.587 mV) is wider than the 1.5 mV step
limit, which applies to the average step. Before the regulated chain the step's mean plus 4 sigma was 1.488 mV
and the reach's mean less 4 sigma 20.25 mV.

The `lo_leak` record on 100 seeds (`python -m sutmix.mc --only lo_leak --jobs 2`, on commit 29ae766) gave
0.88 mV mean, 0.60 mV sigma and 2.48 mV worst of LO at the IF output (at most 10 mV), so a mean plus 4 sigma of
3.29 mV, and a raw IF offset of -0.97 mV mean, 2.63 mV sigma and -7.58 mV worst. The previous release's drawn core
gave 1.29 mV mean, 0.65 mV sigma and 3.75 mV worst of LO.

## Model

`sutmix/model.py` carries the mixer as its equations. The conversion gain is (2/pi) gm times the input network's
transfer at RF, the switching efficiency and the IF load impedance:

    G = (2/pi) gm |H_in(f_RF)| eta |Z_IF(f_IF)|,   Z_IF(f) = 1 / (G_IF + j 2 pi f C_IF)

Each term comes from a bench of its own block at the same corner, run by `sutmix/model_bench.py` through
sign-off's header and netlist, so around the extracted core. No term is read from a whole-mixer run, and a test
shows that the model's gain moves by 20 log k when gm is scaled by k.

| Term | Bench |
|---|---|
| gm, differential drain current over gate voltage at 2.45 GHz, and H_in from the pins to the gates | `bench/model_gm.sp`: the transconductor with its bias and couplers, drains held at the quad sources' level |
| LO swing A at the quad's gates and its slope S at the crossings | `bench/model_lo.sp`: the LO buffer loaded by the core |
| quad overdrive V_ov from the steering slope at the crossing, the RF current that reaches the quad, and the IF load G_IF, C_IF with the quad's output capacitance | `bench/model_quad.sp`: the quad and loads with the gates held at the LO peak and at the crossing |
| gain against amplitude | `bench/model_am.sp`: bias, LO buffer and core as in the mixer, one tone from 5 mV to 400 mV |

The switching efficiency is a stated formula. The pair steers the signal current linearly inside 2 V_ov about
the crossing and wholly outside it, and the LO is taken as the sine with the measured crossing slope, limited at
the measured swing. With k = S / (2 V_ov w_LO), L = min(1, A / 2 V_ov) and sin(beta) = L / k, the fundamental of
the steering over that of a square wave is (k beta + L cos(beta)) / 2. A square LO gives 1, and a slow sine of
swing A gives (beta / r + cos(beta)) / 2 with r = 2 V_ov / A; `tests/test_model.py` checks both.

Large-signal behaviour comes from the `model_am` curve, and the mixer is treated as a memoryless band-pass
nonlinearity. The bench reads the IF phasor against the pins' phase at each amplitude, and the model fits an odd
polynomial with complex coefficients, because the gain turns as well as falls (0.77 degrees at 100 mV and 11.5
degrees at 390 mV at tt). Compression and the 1 dB point come from the curve's magnitude, and the two-tone products
from the coefficients it implies for two tones. A one-tone gain change sees only the part of the cubic term in
phase with the linear one, while a two-tone product follows its whole size. At tt the cubic term sits at 133 degrees,
which puts the products 3.3 dB above what the magnitude alone gives, and the first fit, on magnitudes, missed
`model_im3` by that much. The noise estimate holds the quad one way and then the other at half the LO swing measured at its gates, takes `.noise` at 100 MHz, and scales the held circuit's excess noise by G_held^2 / (2 G_conv^2), with the conversion gain G_conv measured in the same bench (pi^2/8 for an ideal commutator), and the gate-bias resistors counted at 2.45 GHz.

The `model` bench in sign-off runs the block benches, then its own `conv`, `compress` and two-tone transients of
the whole mixer, and prints every term beside the transistors' figures. Own rows hold the model: `model_gain` (at
most 0.5 dB from `conv`), `model_compression` (the signed gain change at 100 mV and 300 mV within 25% of
`compress`, at every corner) and `model_im3` (the two-tone products at 50 MHz and 200 MHz within 1.5 dB, at tt).

`make model` (`python -m sutmix.model_records --jobs 2`, in the work tree on the commit that brought the complex
fit) gave:

| Corner | Model gain | Transistors (`conv`) | Error | IIP3, model | Gain change at 100 mV, model / transistors | At 300 mV | Input 1 dB point, model |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 8.41 dB | 8.31 dB | 0.105 dB | 4.0 dBm | -0.105 / -0.105 dB | -1.112 / -1.095 dB | 287 mV (-3.9 dBm) |
| ss_1v08_m40c | 10.04 dB | 9.91 dB | 0.126 dB | 2.9 dBm | -0.148 / -0.146 dB | -2.868 / -2.832 dB | 206 mV (-6.7 dBm) |
| ff_1v32_105c | 6.45 dB | 6.37 dB | 0.077 dB | 6.5 dBm | -0.091 / -0.091 dB | -0.628 / -0.625 dB | 371 mV (-1.6 dBm) |

At tt the terms were gm = 12.63 mS, H_in = -0.58 dB, an LO of 512 mV at the gates with a 9.54 V/ns slope at the
crossings, V_ov = 120 mV, so a switching efficiency of -0.21 dB, the RF current reaching the quad at -1.20 dB, and
an IF load of 412 ohm (424 ohm with 906 fF) at 100 MHz (the sign-off `model` bench at tt). The model's gain
now rests on its own terms and still agrees within 0.13 dB at every corner.

`model_im3` runs its two-tone transient with 100 ns of settling, because the quarter-period shift that separates
the products starts the first tone at its peak and the couplers take 53 ns to settle that step. At tt the model
gave 302.9 uV and 274.6 uV where the whole mixer read 320.8 uV and 302.0 uV, 0.82 dB apart (the model run above).
With magnitudes alone the model had given 201 uV and 182 uV (doc/failures.md, "The model's third-order products
read low"). The planted fault
`tests/faults/model_first_curve.patch` gives the model the first model's curve, the transconductor's drain current
alone, which expands where the transistors compress; `model_compression` must fail it. The fault
`tests/faults/replica_two_fifths.patch` sizes the transconductor replica at two fifths, so the pair runs at about
half its current, and is aimed at `model_gain_typ`.

`make model` also runs the long records on the model. The trim over 1000 parts, drawn with a fixed seed from the
measured raw offset, comparator threshold, step and 15 to 16 carry, left a residual of 0.759 mV sigma, worst
2.73 mV, with all 1000 parts within 5 mV and codes from 8 to 20 (`python -m sutmix.model_records --read` after the
`lo_leak` record above). The spreads it draws from are those of `sutmix/mismatch.toml`, which names the runs that
gave them. The raw offset is this release's, and the threshold and step were measured on the previous release's
circuit and were not repeated. The quad-source DC current difference
over 40 seeds (schematic core, tt) has 10.64 uA sigma, which through the IF load at the LO frequency gives
1.00 mV sigma of LO at the output, worst 2.01 mV.

## Linearity record

`make linearity` runs the whole mixer around the extracted core outside CI, at reltol 1e-6 with a 1 ps maximum
step and 400 ns of settling before a 100 ns window: two tones at 2.45 GHz and 2.46 GHz at 10, 20 and 40 mV a
tone at the sources (9.5, 19.1 and 38.2 mV at the pins), and one tone at 5, 200, 300 and 400 mV, at the three
corners. The one-tone points bracket the 1 dB point that `compress` and the model put between 200 mV and 400 mV.
Each run took 1000 to 1700 CPU seconds. It reads an IIP3 only where the IM3 slope is 3 within 0.3, from the
lowest level. The table is from `python -m sutmix.linearity --read` after the runs of this release's circuit
(three processes of two jobs, one a corner), against the parameters of the `make model` run above.

| Corner | IM3 slope | IIP3, transistors | IIP3, model | Input 1 dB point, transistors | Input 1 dB point, model |
|---|---|---|---|---|---|
| tt_1v20_27c | 2.97 | 3.71 dBm | 4.00 dBm (+0.30 dB) | -3.83 dBm (288 mV) | -3.87 dBm (-0.03 dB) |
| ss_1v08_m40c | 2.97 | 1.93 dBm | 2.87 dBm (+0.94 dB) | -7.00 dBm (200 mV) | -6.73 dBm (+0.27 dB) |
| ff_1v32_105c | 2.98 | 6.22 dBm | 6.46 dBm (+0.24 dB) | -1.57 dBm (373 mV) | -1.62 dBm (-0.04 dB) |

The model's 1 dB point agrees within 0.3 dB and its IIP3 within 1 dB at every corner, against the 1.5 dB aimed
at. The model reads high by 0.24 dB to 0.94 dB, and the transistors' own IIP3 is above its 0 dBm goal at every
corner (1.93 dBm at ss). With the earlier fit on magnitudes the model read 1.94 dB high at tt and 3.47 dB at ss.

## Trim logic flow

`make flow` runs `rtl/sutmix_trim.sv` through the stock OpenROAD-flow-scripts for ihp-sg13g2 from
`flow/config.mk`, at 50 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in every repair, and a
5% derate (`set_timing_derate -early 0.95 -late 1.05`) in `flow/constraint.sdc`. The inputs and outputs have 4 ns
budgets, and `rst_n` is bounded by a 10 ns max delay. `sutmix/flow.py` reads the worst setup path at the slow
corner and the worst hold path at the fast corner from the flow's `6_finish.rpt`, and the detailed router's
violations from its metrics, and fails on a report that is missing or can't be parsed.

| Figure | Value | Path |
|---|---|---|
| worst setup slack, slow corner | 8.98 ns | the `rst_n` release into the flip-flops' reset, against its 10 ns bound; the worst clocked path (`start` to `code[2]`) keeps 13.69 ns |
| worst hold slack, fast corner | 0.12 ns | `load` to `code[3]`, after the flow's hold repair (0.1 ns margin) |
| violations after detailed routing | 0 | three router passes |

One flow run from an empty build/flow took 71 CPU seconds in `make cputime`. The flow's own KLayout DRC of the block was
also run once outside sign-off: it reports only density and coverage rules, since a lone block has no metal fill.
`rst_n` reaches the flip-flops without a synchroniser, so `start` and `load` must be quiet when reset is
released.

## Review runs

| Run | Figure |
|---|---|
| `make review-r1`: trim on the schematic core at typical, no mismatch, a bench current into ifp moving the raw offset in 0.2 mV steps | raw offset from -0.70 mV to +2.10 mV: every residual within 0.71 mV, and the code moves from 15 to 16 between -0.70 and -0.50 mV, to 17 between +0.50 and +0.70 mV and to 18 between +1.90 and +2.10 mV, so at half steps |
| `make review-r2`: comparator threshold through `sutmix_lpf`, 24 samples a corner | sigma 0.656 mV tt, 0.644 mV ss, 0.779 mV ff; worst +1.70, +1.57, +1.84 mV |
| `make review` R2: the same without mismatch | -0.022 mV tt, -0.018 mV ss, +0.106 mV ff |
| `make review` R7: source EMF to transconductor gate at 2.45 GHz | -1.00 dB tt, -0.95 dB ss, -1.07 dB ff (coupler 0.66 dB of it at tt) |

R5 and R6 come from `bench/headroom.sp` around the extracted core, at the corners (`make review`) and at the
crossings (`make crossings`). The feed margin is the VSD of the PMOS that feeds the `vgsw` replica less its
Vdsat. The switch Vds is the least Vds of an on switch over an LO cycle with 100 mV peak differential at the pins.

| Point | V_X | Feed margin | Least on-switch Vds | LO at the quad's gates |
|---|---|---|---|---|
| tt_1v20_27c | 0.287 V | 0.251 V | 0.232 V | 504 mV |
| ss_1v08_m40c | 0.263 V | 0.107 V | 0.144 V | 467 mV |
| ff_1v32_105c | 0.303 V | 0.410 V | 0.346 V | 510 mV |
| ss, wcs passives, 1.08 V, 105 C | 0.275 V | 0.120 V | 0.218 V | 445 mV |
| ff, bcs passives, 1.32 V, -40 C | 0.303 V | 0.378 V | 0.248 V | 557 mV |
| ff, bcs passives, 1.08 V, 105 C | 0.286 V | 0.193 V | 0.192 V | 468 mV |
| ss, bcs passives, 1.08 V, -40 C | 0.260 V | 0.094 V | 0.167 V | 481 mV |
| ff, wcs passives, 1.32 V, 105 C | 0.307 V | 0.425 V | 0.322 V | 501 mV |

The LO swing at the quad's gates is least (445 mV peak differential) at the slow, hot, low-supply crossing, where
the first circuit's LO buffer tail was seen in triode (1.35 mA against 1.76 mA at typical). The gain there is
6.78 dB, 1.78 dB over its limit.

Block benches run while the blocks were designed, on the schematic:

| Run | Figure |
|---|---|
| `bench/comp_ramp.sp`, eight samples at typical | 0.875 mV sigma, worst 1.44 mV, decision 3.2 ns after the strobe |
| `bench/lobuf.sp` with the 64 um quad as load, ideal 20 uA tail reference | 514 mV tt, 527 mV ss, 475 mV ff peak differential at the gates, 1.65 to 1.91 mA |

## CPU time

`make cputime` runs each sign-off bench once at tt_1v20_27c around the extracted core and counts the runs that
each configuration needs. The table is from that command in the work tree on commit 78d59c4, while the clean-clone
CI run below shared the machine. The trim runs as two ngspice sessions a sample: the
search with the logic, which ends at `done`, and the residual and the four held points without the logic.

| Bench | CPU seconds a run | Runs | CPU minutes |
|---|---|---|---|
| conv | 23 | 3, 1 for the quad-gate fault, 3 in the drawn-core configuration | 2.8 |
| compress | 66 | 7 | 7.7 |
| lo_leak | 18 | 16 | 4.8 |
| dac | 41 | 30 | 20.3 |
| noise | 65 | 3 | 3.2 |
| trim | 316 | 18 | 94.8 |
| model | 379 | 3, 1 for the replica fault, 3 for the first-curve fault | 44.3 |
| startup | 33 | 3 | 1.7 |
| flow | 48 | 1 | 0.8 |
| logic | under 1 | 1, 1 for its fault | 0.0 |
| drawn checks (`make core.gds`) | 21 | 1 a configuration, 1 for the layout fault | 1.1 |

That estimates 181 CPU minutes for the whole sign-off, against the 200 allowed, up from 165 in the previous
measurement. The model's longer two-tone transient adds about 7.5 of that, and most of the rest is the trim, which
ran 10% slower on the busier machine. The buffer's and the low-pass's own configurations add about 1.0 and
1.6 CPU minutes (a whole `signoff run -j 2` of each, in the block branches' work trees). The model's cost is taken at tt, where it adds that transient of
120 ns twice, so the estimate is high for its other corners. Keeping the DAC's units one device a finger makes
every whole-mixer run about 1.6 times slower (`dac` 27.8 s to 43.6 s, `conv` 11.9 s to 20.7 s at tt on the bias
branch, lumped against unmerged), and the trim carries most of that.

The whole `.ci/run` ran on this release's code (commit 9518cc0, before these figures were filled in) in a clean
clone, with an empty HOME and `CI=true`, timed by GNU time, on the eight-core work machine. It ended with exit code
0 after 31 min 44 s wall, with 9,343 s user and 77 s system CPU time (157 CPU minutes). That includes making the
venv, pytest (339 passed), the drawn blocks' checks and every configuration in `signoff/`, each ending in
`SIGNOFF PASS`: `signoff/sutmix.toml` (25 of 25 rows, 4 of 4 faults), `signoff/sutmix_core.toml` (lock, LEF, DRC,
LVS, extraction, the gain row at three corners and the layout fault), `signoff/sutmix_lobuf.toml` and
`signoff/sutmix_lpf.toml` (lock, LEF, DRC, LVS, extraction and their row at three corners). An earlier run of
commit 78d59c4, before the drawn buffer and low-pass, took 169 CPU minutes while other runs shared the machine.
It was not run on two cores. At 157 CPU minutes, two cores would need about 80 minutes, within the 120 minutes
allowed, but that is an estimate.

## Release run

`signoff run --release` ran on both configurations in the clean clone of commit 78d59c4 after its CI run, with an
empty HOME and `CI=true`. Both ended in `SIGNOFF PASS`: `signoff/sutmix_core.toml` (lock, DRC, LVS, extraction, the
gain row at three corners and the layout fault) and `signoff/sutmix.toml` (25 of 25 rows and 4 of 4 faults, with
nothing on the pending list). The previous release's run (commit 62ba6c3)
passed `signoff/sutmix.toml` and failed the drawn-core configuration on its `gain` row, because that
configuration listed the bias, LO buffer, low-pass and comparator with `layout = ""`, which makes sign-off refuse
every row whose deck holds them. That was a fault of our configuration, not of the command. The configuration now
lists only `sutmix_core` and its four children, and `bench/conv.sp` includes the four other blocks from `spice/`
as the bench's surroundings, which sign-off and our own runner (`sutmix/ngspice.py`) drop where a configuration
supplies the blocks itself.

`make linearity` was run in the work tree on commit 2362531, whose signal path and bias lines are this release's
(the later commits changed the model's fit and the DAC chain only), and its table is read again against this
release's model. `make model` ran on commit 70a8e94, before the regulated DAC chain, and rewrote
`doc/gain_vs_amplitude.png`, `doc/model_two_tone.png` and `doc/gain_vs_if.png` with the linearity points beside
the model. `make typ` remade `doc/typ_spectrum.png`, and `make gmid` wrote `doc/gmid.png` again unchanged. `doc/offset_vs_code.png` was not remade on this release.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; `sutmix_dac.sp` is typed out by `sutmix_dac.py` |
| bench/ | ngspice testbenches; `sutmix_tb.inc` holds the sources and loads they share |
| rtl/ | `sutmix_trim.sv`, its d_cosim wrapper and its Icarus testbench |
| sutmix/ | Python: ngspice runs, measurements, the trim procedure, the model and its benches, the flow's report reader, gm/ID sweep, review runs |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and track hook of the trim logic |
| layout/ | the drawing script of `sutmix_core`, the kit-rule scripts, the finger merge, Magic's extraction configuration and the PNG render |
| signoff/ | the two sign-off configurations (the mixer and the drawn core), the copies of the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review table, design failures, plots |
