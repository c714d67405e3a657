# Design failures

Each entry is a failure met while building this release, with its cause and the fix that went in.

## Bleed carried 5 uA instead of 300 uA
The first operating point showed the bleed PMOS at 4.6 uA and the IF common mode 0.12 V low. The PMOS reference
diode in `sutmix_bias` sat on an internal net (`nbp`), so the `vbp` port floated. The diode now sits on `vbp`.

## Conversion gain of 40 dB
The first `conv` run printed 40.6 dB at 100 MHz and 8.2 dB at 200 MHz. An ngspice source takes one `sin()`, and
the second tone written on the same line silently replaced the first, so the 2.45 GHz stimulus was absent. Each
tone now has its own source in series (`bench/sutmix_tb.inc`).

## Trim step 10% below 2 I RL
With 13 reference units (1.54 uA a unit) the `dac` bench gave 1.253 mV a step at typical and a reach of 19.3 mV,
against the 20 mV row. With the LO on, the quad's short switches (L = 0.13 um) have a low output resistance, and
the effective load is near 410 ohm, not 450. Moving the switches to L = 0.2 um changed the step by less than 1%,
so the switches stay short for speed and the DAC unit was raised instead. With 12 units the slow corner still
gave 19.88 mV (1.29 mV a step), so the reference is now 40 uA over 23 units (1.74 uA a unit), which gave
1.345 mV at ss_1v08_m40c and 1.460 mV at ff_1v32_105c in `sutmix/post.py dac` runs of the schematic.

## Included files did not see $ROOT
`.include $ROOT/...` inside `bench/sutmix_tb.inc` stopped ngspice with "Cannot read environmental variable
ROOT", because `$ROOT` is replaced only in the deck itself. Includes inside included files are now written
relative to the project root, which ngspice finds on its `sourcepath`.

## Temperature lost on reset
In the trim deck, `option temp=-40` followed by `reset` ran the next transient at 27 C, because `reset` reloads
the circuit with its own `.temp`. The option is now set after `reset`.

## ">" in a control expression
`let x = v(c4)[n] > 0.6` failed with "ambiguous output redirect", since `>` redirects output in the ngspice
control language. The comparison is written with `gt`.

## Code 00000 at the operating point
d_cosim drives every output low until the first time step, so the DAC saw code 00000 at the operating point,
against the preset 10000. Bit 4 leaves the cosimulated wrapper inverted and is inverted back by a kit
`sg13g2_inv_1`, so the DAC sees 10000 from t = 0.

## Missing compiled logic went unnoticed
When `build/rtl/sutmix_trim.vvp` was missing, ngspice only printed "Unable to open input file" and ran on with
every logic output low. `sutmix.ngspice.run` now treats that message as a failed run, and `sutmix.trim` checks
for the file before it starts.

## LO swing spread across corners
The first LO buffer (330 ohm loads, input bias at vdd - 0.12 V) gave 497, 528 and 447 mV peak differential at
tt, ss and ff with an ideal 20 uA tail reference. The full rppd corner showed in the swing and 105 C cost another
5%. The loads went to 380 ohm, the tail to 94 units, and the input bias to vdd - 0.24 V. The tail then runs short
of headroom at ss_1v08_m40c (about 15% low in current), which holds the slow swing below 600 mV.

## The plan's 1:50 replica
A 2.4 um replica of the 120 um transconductor, built to check the second review's case S2, carried 3.24 mA
against 2.10 mA with the 1:5 replica at ss_1v08_m40c, because its single narrow finger does not match the
12 um fingers. Its mismatch was also five times larger. The replica is 24 um in two 12 um fingers.

## Comparator: slow, wrong first decision
With latch devices at L = 1.5 um and a strong tail, the StrongARM regenerated so slowly that outp and outn
drooped together to about 0.5 V, so set and clear were both asserted and the NOR latch resolved the wrong way.
The latch devices are now at L = 0.5 um and the set and clear inverters are skewed low.

## Comparator: latch offset referred almost 1:1
With 60 um2 inputs, 6 um2 latch NMOS and a strong tail, the gain before the latch engages was only 1 to 3, and
the threshold sigma was about 1.7 mV on eight samples. The tail is now weak (2.5/1 um), the latch NMOS are
18 um2 and the inputs 120 um2 at L = 2 um, which gave 0.875 mV sigma over eight samples at typical
(`bench/comp_ramp.sp`).

## Low-pass too small for the comparator
The first low-pass (10 kohm, 400 fF) met an input of about 0.8 pF while the comparator evaluates. Kickback then
reached 285 mV common mode and 35 mV differential, the time constant grew to about 14 ns, and the kick did not
settle within the 20 ns reset cycle. `sutmix_lpf` now has 2.6 pF a side (three times the evaluating input) and
600 ohm, for a 3.9 ns time constant with the 410 ohm IF source.

## Kit trap: mm_ok=0 moves every later draw
A device given `mm_ok=0` takes no random draw, so every device after it in the netlist gets a different sample.
Switching devices off one at a time therefore does not split a sample's offset into parts. Series gate sources on
a copy of the cell do.

## d_cosim lost its logic after the first analysis
The first trim bench ran the search, then `reset` and two held transients in one ngspice session. After the
first analysis ivlng reported "mismatched XSPICE/co-simulator input counts: 10/0", the logic stopped, and the
held runs saw code 10000 instead of the found code. On some samples ngspice hung in a futex wait instead. A second
`tran` without `reset` behaves the same. Each transient of the trim bench is now its own ngspice session on the
same netlist and seed, and every session prints the threshold shift of one transconductor device, which must be
equal in all three.

## Trim step followed the supply
At the crossings the first circuit's `dac` bench gave a reach of 19.85 mV (slow, 105 C, 1.08 V) and a step of
1.531 mV (fast, -40 C, 1.32 V). An operating point split the cause: from 1.08 V to 1.32 V at typical, the DAC
unit moved from -3.6% to +3.1% of its nominal copy of `ibias`. The NMOS mirror out of the `ibias` diode gave
about -2% and +1.3% (its drain is on the PMOS diode, so it follows the supply), the 1 um PMOS pair about -1% and
+0.6%, and the DAC unit itself about -0.9% and +0.8%. The DAC now has its own chain in `sutmix_bias`: the
reference and its copy each sit under the same switch-replica cascode on `vgsw`, so both drains are at V_X, and
the PMOS pair is 4 um long. The unit then copies -1.7% and +1.4% at typical, and the step at the two crossings
came to 1.322 mV and 1.473 mV (schematic, `make crossings`) after the step was centred between them. On the
drawn core the fast, cold crossing read 1.486 mV, so the copy was lowered by another 1% (`xpdac` 37.2 um), which
gave a reach of 20.43 mV and a step of 1.471 mV at the two crossings in `dac` runs of the extracted core.

What is left is the DAC unit's own output conductance (about 7.5% per volt at 10 um) and the quad's share of the
IF load, which falls from about 4.9 kohm at -40 C to 3.7 kohm at 105 C. Two further tries, cascodes of 0.2 um
with a 6 um PMOS pair, and DAC switches three times wider, moved no figure by more than 0.3% in an operating
point. A cascoded DAC unit does not fit 1.08 V at the slow, cold corner, since its switch gate would need about
1.07 V. The reach and step keep about 2% of margin at those two crossings, not the 3% that was aimed at.

## A measure's result vanished after linearize
In `bench/compress.sp` the pin amplitude from `meas` was read after `linearize`, which makes a new plot, so the
vector was gone and `alterparam rf_amp=` was left empty. The source amplitude is now computed and copied into a
shell variable (`set emf = "$&source_v"`) before `linearize`. `alterparam` takes no `$&` expression itself.

## A shorter dac bench read the 15 to 16 step 4% low
Windows of 10 ns in place of 20 ns would have cut the `dac` bench from 46 to 30 CPU seconds, but on one
mismatch sample at ss_1v08_m40c the 15 to 16 step moved from 1.330 mV to 1.279 mV and the reach by 0.8%, since
the IF offset still drifts with the RF gate bias (13 kohm into 4 pF) in the first 50 ns. The bench keeps its
20 ns windows.

## The drawn core lost 1.2 dB of gain
The first layout gave 7.84 dB at typical in `conv` against 8.99 dB for the schematic. Taking the wiring
capacitors of one group of nets out of the extracted netlist at a time gave back 0.65 dB for the quad's sources
(`xp`, `xn`, 101 fF each against a 20 fF estimate), 0.26 dB for the LO gate lines, 0.19 dB for the IF nodes and
0.15 dB for the transconductor gates. The `xp`/`xn` trunks ran from the transconductor past the quad and the
filter capacitors up to the bleed PMOS beside the loads. The bleed PMOS now sits between the transconductor and
the quad in its own n-well, `xp`/`xn` are short Metal3 risers (49 fF each), and the LO and IF lines are spaced and
lifted to higher metal. The finger-merged netlist of the second layout gives 8.92 dB at typical.

## Magic's netlist was slow and read low
Magic writes one device a finger, 306 in the core. `conv` took 48 CPU seconds around it against 26 for the
schematic, and gave 0.54 dB less gain than the same netlist with the fingers of each device merged (0.34 dB of it
in the quad, 0.16 dB in the transconductor), since the model treats sixteen one-finger devices differently from one
sixteen-finger device. `layout/merge_fingers.py` merges the fingers of each device, adds up their junction areas
and keeps every wiring capacitor. Sign-off simulates that netlist (`extracted`), checks it against the schematic
and against Magic's capacitance, and `conv` runs in 14 CPU seconds around it.

## signoff extract copied the merged netlist back
With `extracted` set in `signoff/sutmix_core.toml`, `signoff extract` on that configuration copies the named
netlist instead of extracting the layout, so the merged netlist was made from itself and went stale after a
layout change (4.0 dB in `conv`). Magic's extraction now runs from `layout/magic.toml`, which names no extracted
netlist.

## The DAC settled with a 4 ns tail
On the drawn core the `dac` bench read the 15 to 16 step at 0.43 mV to 1.17 mV at the crossings against a step
near 1.4 mV, and the trim search on the schematic core (seed 3, typical) stopped at code 16 with 2.5 mV left.
After each code step the IF level crept for about 20 ns, and more slowly on the drawn core. A unit whose switch opens pulls its drain down to vss and its long channel into
triode, and when the switch closes again the channel charge is taken from the `idac` gate line, which carries
0.33 pF of wiring in the layout and settles through the reference's 1/gm. Each bit now has a dump switch that
steers its idle units to vdd, so no unit leaves saturation. The step and the 15 to 16 step then agreed within
0.5% on the drawn core, and the same sample's search on the schematic core ended at code 18 with 0.35 mV left.

## The held points read before the low-pass had settled
The logic-free held session first averaged each point over 40 ns to 50.64 ns. Against the three-session bench
it replaced, on the schematic core at typical with seed 3, the held level at 105 C and 1.32 V differed by
0.11 mV (-0.079 mV against -0.189 mV), where every other figure agreed within 0.075 mV. Reading the same session
at three windows showed every point still creeping by about 0.03 mV between 40 ns and 150 ns, as the low-pass
hold capacitors pull on the IF nodes through their 100 kohm paths. The window now starts at 90 ns, where the
largest difference to the old bench is 0.084 mV (at the same point). It costs the trim bench 82 CPU seconds a
sample on the drawn core (233 s against 151 s).

## The model's gain tracked, its compression did not

The first large-signal curve was taken with the IF held at its DC level and the quad held at the LO peak. It
gave 0.003 dB of gain change at 100 mV at tt and 0.016 dB at ss, where the transistors' `compress` bench reads
0.12 dB and 0.17 dB, because the on switch never saw the IF swing. We now hold the IF through an outer resistor
to its level, chosen so that the IF swings by (2/pi) eta |Z| times the RF current, as in the mixer. The sweep
also went from 10 MHz to 2 MHz, because at 10 MHz the rising and falling halves of the curve parted by about
1 ns and the fit's residual was 25 mV. The model now gives +0.08 dB at tt, +0.06 dB at ss and +0.01 dB at ff
(`make model`), still a small rise where the transistors compress. The curve at the LO peak is the switch's best
case and misses the crossings, where both switches of a pair share the current. The model's gain, which does not
depend on the curve, agrees within 0.007 dB at every corner. The model's compression is reported beside the
transistors' and judged nowhere, and the compression row is held on the transistors.

## The drawn core's gain row was refused, and we blamed the command

The drawn-core configuration listed the bias, LO buffer, low-pass and comparator with `layout = ""` so that the
`conv` deck could find them. Sign-off refuses every row of an analog configuration whose deck holds a block
without a layout, so the `gain` row stood open for a release under a 'tool:' reason, although its figure was met.
The fault was ours. The configuration now lists only the core and its four children, and `bench/conv.sp`
includes the other four blocks from `spice/` as its surroundings. Sign-off and `sutmix/ngspice.py` drop those
includes where a configuration supplies the blocks, and the drawn core's sign-off passes with the gain row at
all three corners.

## The redrawn core failed DRC at the DAC ring, the IF neck and the quad ring link

The first redraw for the wiring review failed the kit's deck in three places. The kit's tap cell centres its
contacts, so at some ring widths the DAC ring's first contact sat 0.16 um from the side strip (Cnt.b, M1.b), and
the script now widens the ring until the spacing holds. Two via arrays of different pitch overlapped on the IF
neck and left cuts too close (V3.b and V4.b, 288 each), so the neck's cuts now start above the band. The Metal1
link from the quad ring to vss began where the span's Metal1 ended and left a 0.16 um notch (M1.b), so the link
now overlaps the span.

## The wider IF wiring raised the IF capacitance

After the first redraw the ifp to ifn coupling rose to 21.8 fF, mostly where the ifp pads sat 0.5 um from the
ifn neck and where the ifp straps crossed the stacked ifn band. The pads moved out to 1.5 um and the band stays
on Metal3 under the straps, which brought it to 14.0 fF. The IF nodes still carry 93.6 fF (ifp) and 84.7 fF
(ifn) against 63.7 fF and 62.1 fF before, and the drawn core's gain at tt went from 8.915 dB to 8.835 dB on the
layout branch. The series resistance that the wider wiring removes does not show in a capacitance-only
extraction.

## The LO buffer found a second operating point

A reference for the buffer's tail made as a replica of the pair and gated from `vbias` let the buffer settle
with the tail off and `itail` at vdd, because `vbias` comes from the same reference. A resistor shift on the
reference's drain replaced it, and the start-up bench shows no stuck state at any corner or crossing.

## The first cascode line left its feed in triode

A `vcas` line from a 0.13 um switch replica put its PMOS feed at about 0 V of margin at 1.08 V. The line's
replica and the wide-swing cascode now use 0.5 um at the same density, which lowers `vcas` by about 0.1 V.

## The copy fix cost gain

The transconductor had copied 5.5 to 1 because the replica's drain sat below the quad's sources with the LO on.
With the drain matched the copy is 5 within 1.2%, and the conversion gain falls by 0.5 dB to 0.8 dB (8.38 dB at
tt on the bias branch). Every gain row still holds.

## The DAC chain has no room for strong inversion

Both pairs of the DAC chain at gm/ID 6 need about 1.19 V at slow, 105 C (an NMOS at VDSAT 0.45 V under a PMOS at
VSG 0.74 V), more than the 1.08 V supply before any cascode. The chain was made large, long and drain-matched
instead, and the step and reach are held on their 24-sample spread. A level shift between the pairs might make
room. It was tried next (below).

## The noise bench read nothing

`meas` results vanished after `linearize`, because `linearize` makes a new plot. The bench now uses the
measured values before it linearizes.

## The upper third-order product read low

At 50 MHz spacing the 200 MHz product shares its bin with the second harmonic of the first tone's IF, and the
50 MHz product shares its bin with the tones' beat. A second run with the first tone a quarter period later
turns each by a different angle, which separates them (209.4 uV against 166.9 uV for the upper product on the
model branch).

## The model's third-order products read low

`model_im3` at typical (tones at 2.45 GHz and 2.50 GHz, 40 mV a tone) reads the whole mixer's products at
369 uV and 309 uV where the model gives 201 uV and 182 uV, 5.3 dB apart, against 1.5 dB allowed. The row
missed by 2.58 dB before the bias work as well. Four runs narrowed it down. With 100 ns and 200 ns of
settling instead of 20 ns the products are 321 uV and 302 uV, and 317 uV and 301 uV, so about 1 dB of the
miss was settling and the rest is not. A 2.4 pF MIM capacitor on `vg` changed nothing, and taking the 2.4 pF off `vgsw` moved the products by 0.2 dB. The `make linearity`
runs at 10 MHz spacing show the same gap (4.88 uV against 3.13 uV at 9.5 mV a tone), so it is not memory at
the 50 MHz beat. The single-tone curve that the model fits (`model_am`) and the `compress` bench agree within
1.6% at 100 mV and 300 mV, so the one-tone behaviour is right and the two-tone products are not what a
memoryless odd curve implies.

The cause was the fit, not the memory. `model_am` measured only the IF amplitude, while the gain also turns with
the input amplitude (0.77 degrees at 100 mV and 11.5 degrees at 390 mV at typical). The cubic coefficient then
sits at about 133 degrees to the linear one, so a one-tone gain change sees only its part in phase (-1.37 of the
normalised coefficient) where a two-tone product follows its whole size (1.99), 3.3 dB more. Two runs ruled out
the other suspects first. A tank holding the transconductor's gates at baseband moved nothing, and the bias lines
carry no beat once the phasor window drops its end sample (an earlier reading of 0.2 mV on `vg` was the DC of a
window one sample too long). The fit now keeps each IF phasor against the pins' phase and fits complex
coefficients, and the two-tone transient of `model_im3` settles for 100 ns, because its quarter-period shift
starts the first tone at its peak and the couplers take 53 ns to settle that step. At typical the model's
products became 302.9 uV and 274.6 uV against 320.8 uV and 302.0 uV, 0.82 dB apart.

## The level-shifted PMOS diode left no room for the cascode

An NMOS follower from the chain's middle node onto the PMOS gates lifts the NMOS copy's drain by about one VGS.
At slow, 105 C, 1.08 V the NMOS at gm/ID 6 needs 0.45 V, the cascode 0.14 V and the PMOS 0.36 V, which leaves
about 60 mV, and the follower's VGS tracks the PMOS's VSG less VDSAT only within about 50 mV over process and
temperature. The best split held 14 mV on the cascode at slow, 105 C and put the PMOS reference at -6 mV at fast,
-40 C, 1.32 V. The cascode was dropped, and an amplifier now holds the copy's drain at the reference's drain.

## The drain regulator oscillated through its follower

An NMOS-input amplifier driving the PMOS gates through a follower, with a Miller capacitor from the regulated
drain to the amplifier's output, relaxed between 0.05 V and 1.06 V after a 5% step of `ibias`. Start-up never
settled and `dac` read 14.3 mV of reach. The Miller capacitor closed a local loop through the follower, whose
output carries the PMOS gates' pole and can only pull up. A PMOS-input amplifier now drives the gates directly,
with the Miller RC from the drain, and settles a 5% step within about 0.3 us at every corner.

## The supply ramp lifted the PMOS gate line

With a 25/8 um PMOS pair and a 2 uA amplifier tail, `startup` took 2.32 us at ss, because the ramp pushes about
5 uA into `pdr` through the gates' capacitance. A 6 um length, a 4 uA tail and the 3 pF Miller capacitor brought
it to 1.49 us.

## The mirror outputs could not share a strong-inversion gate

`xnp` drains into `vbp`, which sits near 0.39 V at slow, 105 C, below the saturation voltage that the
strong-inversion reference's gate would give it. The other NMOS outputs now take the pin's current through a copy
into the old 24/17 um weak-inversion unit, trimmed to 1:1 at typical (0.986 to 1.027 over the corners).

## The LO buffer lost swing to its drawn wiring

The buffer's outputs sit past their RC pole (380 ohm into about 0.4 pF), so the 40 fF to 45 fF that the drawing
adds to each output cost about 10% of the swing at the gates (499 mV against 567 mV on the schematic block at tt).
Taking the extracted capacitance off those two nets in a test gave 554 mV back, and moving `outn` onto a TopMetal1
bridge gained only 2 mV. The row still holds 420 mV with 32 mV to spare at ss. A tighter drawing of the pair's
drains and shorter coupler feeds is what is left to try.

## The buffer's first heads were several ohms

The kit's stack gives 9 ohm for each cut from Via1 to Via4 and 2.2 ohm for each TopVia1 cut, so load heads stacked
to Metal5 with four cuts a level came to several ohms. Each load now sits over its own pair half on a 24-cut
Metal1 drop, and every TopVia1 array has at least 25 cuts.

## The low-pass was slow at the cold slow corner

At 1.08 V and -40 C the transmission gate's NMOS has about 0.32 V of gate drive, so the 8 um PMOS carried the path
alone at about 980 ohm, and the time constant was 6.74 ns against 6 ns (6.40 ns on the schematic block). The PMOS
switches are now 16 um, which gives 5.18 ns. A first reading of 6.44 ns came from a 30% to 90% fit against a final
level that had not settled. The post function now takes three equally spaced windows on the tail, which need no
final level.

## The comparator's state changes the low-pass

Latched, the comparator loads the low-pass more than in reset, and the time constant rises by about 47% at tt. The
row reads it with the comparator in reset, as in the search's settling cycle, and prints the latched value beside
it.

