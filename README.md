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
