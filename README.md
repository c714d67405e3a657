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

Every current is a mirror of `ibias`, which the chip makes as a reference voltage over an rppd, and every level
that sets performance is such a current through an rppd. The replica mirror in `sutmix_bias` puts the quad's
sources at V_X = 0.28 V at the LO crossings (a diode-connected switch replica on an rppd makes `vgsw`) and copies
the transconductor current 1:5 through a switch-replica cascode, so the transconductor keeps its headroom at
1.08 V. PMOS bleeds of 0.3 mA a side feed the quad's sources, so the loads carry 0.7 mA and the IF common mode
sits near VDD - 0.34 V.

## Commands

| Command | What it does |
|---|---|
| `make typ` | the whole mixer at typical: IF spectrum (doc/typ_spectrum.png), gain against (2/pi) gm RL |
| `make test` | pytest, then `signoff run signoff/sutmix.toml` whole |
| `make gmid` | sg13_lv swept into gm/ID tables (build/gmid/*.csv, doc/gmid.png) |
| `make trim` | the tester procedure at typical: start the search, read back the 5-bit code |
| `make review` | the review runs without a locked row (R2 and R7); `make review-r1` runs the R1 step sweep |

`make typ` and `make test` do all set-up on a fresh machine from a clone. They need the tools of the machine
image (ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's
sign-off command, which is a tool the project needs and does not ship. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is on the list in `signoff/pending`.
`.ci/run` makes the Python venv (numpy, scipy, matplotlib, gdstk, pytest) and calls `make test`.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | one supply |
| rfp, rfn | in | 2.45 GHz, up to 100 mV peak differential | AC-coupled inside, 4 pF a side |
| lop, lon | in | 2.35 GHz, 0.4 V peak differential EMF from 50 ohm a side | AC-coupled inside, 3.5 pF a side |
| ifp, ifn | out | common mode near VDD - 0.34 V | each loaded by the ADC's 250 fF |
| ibias | in | 20 uA into the pin | reference voltage over rppd |
| c4..c0 | in | CMOS | trim code; the P-side DAC takes the code, the N side its complement |
| trim_en | in | CMOS | high during the search: connects the low-pass, adds the half-step cell |
| cmp_clk | in | CMOS, 50 MHz | comparator strobe from the trim logic |
| cmp | out | CMOS | 1 when the filtered ifp is above ifn |

The trim logic `sutmix_trim` (rtl/) has `clk`, `rst_n`, `start`, `cmp`, `load`, `code_in[4:0]` in and `code[4:0]`,
`trim_en`, `cmp_clk`, `busy`, `done` out. A rising edge of `start` runs the search from 10000, two clock cycles a
bit. A one-clock `load` pulse while idle restores a stored code, which is kept after `load` falls.

## Results

Every figure below is from the schematic (the core is not drawn yet, so nothing here is extracted). The rows
come from one whole `signoff run signoff/sutmix.toml` of this release, on 7 cores, which ended `SIGNOFF OPEN`
with every failing item on the pending list. Samples are mismatch draws with fixed seeds.

| Row (specification limit) | tt_1v20_27c | ss_1v08_m40c | ff_1v32_105c |
|---|---|---|---|
| Conversion gain, 100 MHz IF (at least 7 dB typical, 5 dB every corner) | 8.89 dB | 10.21 dB | 7.16 dB |
| Gain at 200 MHz IF against 100 MHz (at most 3 dB) | 0.59 dB | 0.81 dB | 0.43 dB |
| Gain change at 100 mV peak differential (at most 1 dB) | 0.11 dB | 0.15 dB | 0.08 dB |
| Gain change at 100 mV, four samples (own row, at most 1 dB) | | 0.150 to 0.158 dB | |
| Power with the LO buffer (at most 6 mW, typical) | 5.30 mW | | |
| LO at the IF output, 16 samples (at most 10 mV peak differential) | 0.16 to 3.27 mV | | |
| Trim reach from mid-scale, 6 samples (at least 20 mV) | 21.39 to 21.84 mV | 20.33 to 20.84 mV | 22.10 to 22.52 mV |
| Trim step, 6 samples (at most 1.5 mV) | 1.388 to 1.416 mV | 1.318 to 1.351 mV | 1.435 to 1.461 mV |
| IF offset before trim, 6 samples (reported) | 0.23 to 5.31 mV | 0.13 to 5.35 mV | 0.29 to 5.31 mV |
| Offset after the search at 27 C and 1.2 V, 6 samples (at most 5 mV) | 0.04 to 1.22 mV | 0.06 to 1.04 mV | 0.05 to 1.19 mV |
| Offset with the code held, 1.08 V and 1.32 V at -40 C and 105 C (at most 8 mV) | 0.08 to 1.40 mV | 0.17 to 1.22 mV | 0.09 to 1.32 mV |
| DSB noise figure, estimate from .noise (stretch, at most 14 dB) | 5.9 dB | 4.7 dB | 7.3 dB |
| Trim logic testbench failures, unknown outputs after reset (0, 0) | 0, 0 | | |

The noise figure is an estimate. ngspice has no periodic noise analysis, so `bench/noise.sp` holds the quad one
way and then the other, takes `.noise` at 100 MHz, and scales the excess noise of the held circuit by pi^2/8 for
commutation with both sidebands. A check in `tests/test_kit.py` shows that the kit's rppd makes its thermal noise
in `.noise`.

Not met or not built yet, and listed in `signoff/pending`: the Python model and its gain agreement (`make model`),
the IIP3 stretch figure from it, the OpenROAD flow of the trim logic and its slack rows, the drawn and extracted
core, the two kit-rule scripts, the faults that come with the model and the layout, the crossing runs, and the
24-sample comparator run.

`make typ` at tt_1v20_27c gave 8.93 dB against 11.27 dB for (2/pi) gm RL, with gm = 12.8 mS of one
transconductor device at 1.04 mA and RL = 449 ohm from the kit's rppd. The 2.3 dB difference is the RF coupler and
pin loss (1.1 dB from `make review`), the LO slope and the capacitance at the quad's sources, the output
conductance of the short switches (the LO-on load is near 410 ohm), and the IF pole.

![IF spectrum](doc/typ_spectrum.png)

### Review runs and block benches

| Run | Figure |
|---|---|
| `make review-r1`: trim at typical, no mismatch, a bench current into ifp moving the raw offset from -0.71 mV to +2.09 mV in 0.2 mV steps | every residual within 0.73 mV; the code moves 15, 16, 17 at the half-step points |
| `make review` R7: source EMF to transconductor gate at 2.45 GHz | -1.06 dB tt, -1.01 dB ss, -1.12 dB ff (coupler 0.68 dB of it at tt) |
| `make review` R2: comparator threshold through `sutmix_lpf`, no mismatch | -0.013 mV tt, -0.010 mV ss, +0.082 mV ff |
| `bench/comp_ramp.sp`, eight samples at typical, run while the comparator was designed | 0.875 mV sigma, worst 1.44 mV, decision 3.2 ns after the strobe |
| `bench/lobuf.sp` with the 64 um quad as load, ideal 20 uA tail reference, run while the buffer was designed | 514 mV tt, 527 mV ss, 475 mV ff peak differential at the gates, 1.65 to 1.91 mA |
| operating point at ss_1v08_m40c | vgsw 0.848 V, V_X 0.258 V, replica feed PMOS VSD 0.232 V against Vdsat 0.118 V |

### CPU time at typical

`make cputime` runs each sign-off bench once at tt_1v20_27c on an idle core.

| Bench | CPU seconds | Runs in sign-off |
|---|---|---|
| conv | 24 | 3 |
| compress | 44 | 7 |
| lo_leak | 21 | 16, and 16 more for its fault |
| dac | 46 | 18 |
| noise | 1 | 3 |
| trim (three ngspice sessions a sample) | 583 | 18 |

That is about 3.3 CPU hours for a whole sign-off, most of it the trim. The whole run above took 53 minutes of
wall time on 7 cores while other work shared the machine. `.ci/run` on a clean clone with an empty HOME took
37 minutes on 8 cores, ended `SIGNOFF OPEN` and printed the same figures. A whole `signoff run -j 2` has not been
run yet.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; `sutmix_dac.sp` is typed out by `sutmix_dac.py` |
| bench/ | ngspice testbenches; `sutmix_tb.inc` holds the sources and loads they share |
| rtl/ | `sutmix_trim.sv`, its d_cosim wrapper and its Icarus testbench |
| sutmix/ | Python: ngspice runs, measurements, the trim procedure, gm/ID sweep, review runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | the design review table, design failures, plots |
