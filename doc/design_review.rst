Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan.
They worked concrete cases through it and reported only faults they could show. The table keeps each finding,
what was changed, and which test or run now covers it. A second round of cases, also found by reading the plan,
follows as S1 to S3. The review of the drawn core, the model and the CI cost added N1 to N5, and the first
circuit's crossing runs added X1 and X2. Every run named in the last column exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A sign-only search stops up to a whole step (1.40 mV) from zero. A raw offset of +0.6 mV ends at code 15
       with +1.3 mV left, which leaves 4.1 mV of residual before the comparator is counted.
     - risks trim_residual, trim_held
     - One extra DAC unit on the N side while ``trim_en`` is high moves the decision point by half a step
       (``sutmix_dac``, cell ``xhu0``).
     - Now: ``make review-r1``, the trim at typical without mismatch, with a bench current into ifp moving the raw
       offset over two steps in 0.2 mV increments; every residual is printed. Results are in the README.
   * - R2
     - The comparator budget counted the input pair only. Small latch devices and kickback onto a small low-pass
       capacitance push the residual to 5.7 mV to 7.2 mV.
     - risks trim_residual, trim_held
     - The comparator as a whole is held to 1.0 mV sigma: inputs of 120 um2, latch NMOS of 18 um2 and PMOS of
       6 um2, a weak tail so the inputs integrate before the latch engages. The low-pass has 2.6 pF a side, three
       times the comparator's 0.8 pF input while it evaluates.
     - ``make review-r2`` runs the comparator through the real ``sutmix_lpf`` on a slow ramp, 24 samples at each
       corner: 0.656 mV, 0.644 mV and 0.779 mV sigma at tt, ss and ff, worst 1.84 mV (README).
   * - R3
     - The DAC's 15 to 16 carry and the mirror chain from ``ibias`` to the unit had no mismatch share. Weak-inversion
       mirrors at -40 C give 3.5% to 5% a stage, outside the step window.
     - risks trim_lsb, trim_range
     - Every mirror of the chain is in strong inversion with long L (the DAC unit is 0.6/10 um at gm/ID near 5).
       Each DAC unit is its own instance, so each draws its own mismatch.
     - Now: the ``dac`` bench prints ``step_15_16_mv`` with ``range_mv`` and ``lsb_mv``, six samples at every
       corner in sign-off.
   * - R4
     - A trim run did not fit the CI time, and the held points were extra transients.
     - blocks landing on a 2-core machine
     - The low-pass is switched in by ``trim_en`` only during the search, so tau can be 4 ns. The held points run in
       the same ngspice session, one transient a temperature with a stepped supply. Trim rows take six samples.
     - ``make cputime`` gives each bench's CPU time on the drawn core and the whole sign-off's total (README).
       The held points now run in one logic-free session (N1).
   * - R5
     - The ``vgsw`` replica is the tallest stack. At slow, cold and 1.08 V the PMOS that feeds it keeps 0.07 V and
       V_X sags. The LO buffer at 1.5 mA gives too little swing at the gates.
     - risks gain, compression at ss_1v08_m40c
     - Wide switches (64 um, 5.5 uA/um at the crossing) keep ``vgsw`` low, and the PMOS that feeds the replica runs
       at gm/ID near 15 from its own gate line. The LO buffer has up to 2.0 mA.
     - ``bench/headroom.sp`` prints the feed PMOS's VSD less Vdsat, V_X and the LO swing at the quad gates, at
       the corners (``make review``) and at the crossings (``make crossings``). The least feed margin is 0.094 V,
       at slow transistors with fast passives, 1.08 V and -40 C (README).
   * - R6
     - At 1.08 V the on switch is in triode through much of the LO peak at 100 mV input, costing 0.65 dB of gain,
       0.2 dB of compression and 7% of the trim step.
     - risks compression, trim_range at ss_1v08_m40c
     - PMOS bleed of 0.3 mA a side into the quad's sources lowers the load drop to 0.32 V.
     - ``compress``, ``conv`` and ``dac`` at ss_1v08_m40c in sign-off, the same at the crossings, and the least
       on-switch Vds over an LO cycle at 100 mV input from ``bench/headroom.sp`` (README).
   * - R7
     - A 2 pF RF coupler against the 0.35 pF gate costs 1.4 dB and puts the typical gain near the 7 dB limit.
     - risks gain_typ
     - The coupler is 4.0 pF (cap_cmim 52 x 52 um), W comes from the gm/ID table.
     - Now: ``make review`` runs ``bench/rf_input.sp`` (an ``.ac`` of the input network) at each corner, and
       ``conv`` runs at tt and ff_1v32_105c in sign-off.
   * - R8
     - After the operating point the switch pairs sit as DC pairs and the quad-gate couplers shift when the LO
       starts, so early decisions can come before the circuit settles.
     - risks trim_residual
     - The search starts after 50 ns of settling, the quad-gate bias RC is at most 5 ns (3.3 ns as built), and the
       code is 10000 from the operating point on.
     - Now: the ``trim`` bench prints the low-pass output just before the first strobe (``before_strobe_mv``) and
       the residual after the search.
   * - S1
     - Gain and flatness are binding on the extracted core, but the plan had no kind analog configuration and no
       extraction, so a schematic ``conv`` could pass while the drawn core misses 5 dB at the fast, hot corner.
     - risks gain, if_flatness
     - The core is drawn (``layout/sutmix_core.py``) and judged in ``signoff/sutmix_core.toml`` (kind analog) with
       DRC, LVS and ``conv`` around the extracted core at the three corners.
     - ``signoff run signoff/sutmix_core.toml`` in ``make test``. Every bench of ``signoff/sutmix.toml`` also
       simulates the extracted core.
   * - S2
     - The plan's 1:50 replica is so small that its own mismatch moves every quad and load current together, and
       the headroom at slow, cold and 1.08 V goes with it. No mismatch row looked at compression.
     - risks compression at ss_1v08_m40c
     - The replica runs at 1:5 (24 um, 200 uA). An operating point at ss_1v08_m40c, quad held, on eight mismatch
       samples gave 2.088 mA mean, 0.027 mA sigma of transconductor current at 1:5, against 3.229 mA mean and
       0.140 mA sigma with a 2.4 um replica at 1:50. The 1:50 replica also carries a 55% systematic error from its
       narrow finger, which drops the IF common mode to 0.41 V.
     - Now: the own row ``compression_mismatch`` (compress on four samples at ss_1v08_m40c) in sign-off.
   * - S3
     - ``load`` and ``start`` were not defined as pulses or levels. A one-clock load pulse could be lost when load
       falls, and a start held high could restart the search.
     - risks trim_held in the field
     - ``load`` is sampled on clk and its code is kept afterwards. Only a rising edge of ``start`` begins a search,
       and ``done`` stays high until the next start.
     - Now: the logic testbench checks a one-cycle load, a start held for 40 cycles and ``done`` (row
       ``logic_bench``), and the ``trim`` bench restores the found code with a one-cycle load pulse before the held
       runs.
   * - N1
     - One trim sample cost about one CPU second per ns of LO-on transient, and with an extracted core the whole
       sign-off would pass 200 CPU minutes, about 125 minutes of CI on two cores.
     - blocks landing on a 2-core machine
     - The search session ends at ``done``. The residual and the four held points run in one session without the
       logic, with the found code on the code pins. The quad-gate fault is aimed at ``gain_typ``. The core is
       simulated from our own finger-merged netlist, since Magic's one device a finger made ``conv`` 1.9 times
       slower.
     - ``make cputime`` on the drawn core (README).
   * - N2
     - With the core drawn, the trim bench still included the schematic core through ``bench/sutmix_tb.inc``, and
       its threshold-shift probe sat in a device that extraction renames.
     - risks offset_raw, trim_residual, trim_held
     - The trim bench lists ``sutmix_core`` in ``cell``, takes the core only from ``$SIGNOFF_NETLIST``, prints
       which netlist it ran, and probes a device in ``sutmix_lobuf``.
     - The trim rows in ``signoff run signoff/sutmix.toml``, whose run folders show the printed netlist.
   * - N3
     - A model gain of (2/pi) gm RL with the resistor's 449 ohm reads 0.8 dB high, because the load with the quad
       switching is near 410 ohm, and a transconductor polynomial alone makes IIP3 optimistic at the slow corner.
     - risks model_gain, iip3
     - The model takes the IF load measured at ``ifp`` and ``ifn`` with the quad switching (399 ohm at tt), the
       switching efficiency from a bench of the transconductor and quad at 2.45 GHz with the IF held, the wiring
       capacitance from the extracted netlist, and a large-signal curve taken through the quad held at the LO
       peak with the IF swinging as in the mixer, so the on switch's resistance and headroom bend it.
     - The ``model`` bench at three corners in sign-off prints every term, ``gain_error_db`` (0.006, 0.004 and
       0.007 dB in ``make model``) and the model's gain change at 100 mV beside the transistors'. The model
       still reads no compression at 100 mV where the transistors compress by 0.10 to 0.17 dB, so its IIP3 is
       likely optimistic (doc/failures.md).
   * - N4
     - Each load split into two series segments adds two contact heads, so RL rises 3.9% and the fast corner's
       step passes 1.5 mV. LVS merges series resistors and passes it.
     - risks trim_lsb at ff_1v32_105c
     - The loads are two parallel segments of w = 2 um a side, interdigitated with dummies.
     - ``dac`` at every corner on the drawn core with six samples in sign-off.
   * - N5
     - The kind analog configuration had no locked limits file, its LVS could not find the core's children, and
       its ``conv`` deck could not find the bias, LO buffer, low-pass and comparator.
     - blocks the DRC and LVS sign-off of the core
     - ``signoff/sutmix_core.toml`` includes the copy of the locked ``sutmix_core.limits.toml`` and lists the
       other leaf blocks with ``layout = ""``. The layout fault is a via left out, which LVS catches.
     - ``signoff run signoff/sutmix_core.toml`` in ``make test``, with its fault.
   * - N5b
     - Listing the bias, LO buffer, low-pass and comparator with ``layout = ""`` in the drawn-core configuration
       made sign-off refuse the ``gain`` row (a block without a layout in an analog configuration), although its
       figure was met. The row was kept open as if the command were at fault.
     - blocks the drawn core's sign-off
     - ``signoff/sutmix_core.toml`` lists only ``sutmix_core`` and its four children. ``bench/conv.sp`` includes
       the four other blocks from ``spice/`` itself as the bench's surroundings, and sign-off and our own runner
       drop those includes where a configuration supplies the blocks.
     - ``signoff run signoff/sutmix_core.toml`` in ``make test`` (DRC, LVS, extraction, ``gain`` at three corners,
       the layout fault), and the ``without_supplied`` tests in ``tests/test_netlists.py``.
   * - X1
     - At slow process, 105 C and 1.08 V the trim reach was 19.85 mV, because the mirrors from ``ibias`` to the
       DAC unit copied 6.6% low at 1.08 V.
     - risks trim_range over the specified range
     - The DAC has its own chain: reference and copy under one switch-replica cascode, a 4 um PMOS pair, and
       dump switches that keep each unit's drain up. The step is centred between the two crossings.
     - Own rows ``trim_range_slow_hot`` and ``trim_lsb_slow_hot`` (six samples) in sign-off, and ``make
       crossings``.
   * - X2
     - At fast process, -40 C and 1.32 V the step was 1.531 mV, from the same mirrors copying 5% high.
     - risks trim_lsb over the specified range
     - As X1.
     - Own rows ``trim_lsb_fast_cold`` and ``trim_range_fast_cold`` (six samples) in sign-off, and ``make
       crossings``.

The mixer as built was then read block by block and run on the extracted core. The findings on the drawn core's
wiring (L1 to L5), the model's compression row (P2) and the circuit (D1 to D6) follow. Where a run was made on the
wiring, bias or model branch of this work before the three were merged, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - About 11.5 ohm of Metal4 and Metal2 lay in each IF trunk between the quad's drains and the loads, in
       series with the 450 ohm load, which capacitance-only extraction hides.
     - trim_lsb at the fast cold crossing, gain
     - IF trunks widened and stacked, with via arrays at every layer change. The layout script prints each
       path's squares, cuts and resistance from the kit's typical sheet and via resistances and stops the build
       at 1 ohm.
     - The path table of ``layout/sutmix_core.py`` (ifp 0.495 ohm, ifn 0.478 ohm) and
       ``tests/test_layout_paths.py``.
   * - L2
     - About 7.8 ohm from each transconductor source to vss degenerated the pair.
     - gain at every corner
     - As L1.
     - The same table (xp 0.537 ohm, xn 0.573 ohm, the source straps inside the device included), and the drawn
       core's ``gain`` row at three corners.
   * - L3
     - The quad's substrate ring and the IF filter capacitors' bottom plates reached vss only through the
       substrate, which LVS merges with vss.
     - LO return and substrate coupling on silicon
     - Metal links from every ring and both plates to the vss rail.
     - After writing the GDS, the layout script traces metal alone (no substrate) and fails the build unless
       every ptap and both plates are on vss and every ntap on vdd. On the old drawing it put the quad ring and
       both plates on an unnamed net. Known-answer tests on small cells in ``tests/test_layout_paths.py``.
   * - L4
     - ``gp`` ran beside ``ifp`` alone, and ``gp`` and ``gn`` entered from opposite edges, so about 2.3 fF of
       one-sided coupling put LO at the IF with no mismatch.
     - lo_feedthrough margin
     - ``gp`` and ``gn`` run as a pair with equal coupling to ``ifp`` and ``ifn``.
     - ``signoff sim signoff/sutmix.toml lo_leak --samples 0`` at tt on the extracted core: 0.676 mV before,
       0.074 mV after (wiring branch, before the bias work). The extracted gp/gn coupling imbalance onto the IF
       went from 2.34 fF to -0.25 fF.
   * - L5
     - DAC bit 0's two units sat 75.2 um apart, because sites were paired by index.
     - 15 to 16 step under gradients
     - Each bit takes the free pair of sites nearest the array's centre, bit 0 first.
     - The layout script prints each bit's centroid offset (bit 0 P to N 13.68 um, bits 1 to 4 centred), a test
       of the pairing, and the ``dac`` rows.
   * - L6
     - The datasheet did not say that extracted figures hold for finger-merged netlists; Magic's one-finger
       devices read about 0.5 dB less gain.
     - integrators' post-layout gain
     - The datasheet's Results and the README name the form and why.
     - None: documents only.
   * - P2
     - A compression row on magnitudes within 0.1 dB passed the first model, which expanded where the
       transistors compress, at every corner.
     - the model's IIP3 and records unguarded
     - The model takes its curve from the ``model_am`` block bench. Own rows ``model_compression`` (signed
       changes at 100 mV and 300 mV within 25% of ``compress``, every corner) and ``model_im3`` (one two-tone
       transient at typical, 40 mV a tone, within 1.5 dB).
     - The planted copy ``tests/faults/model_first_curve.patch`` must fail ``model_compression``. ``make
       linearity`` prints the IM3 slope. ``model_im3`` first missed by 5.3 dB, because the curve was fitted
       on magnitudes and lost the gain's turn with amplitude. Fitted on phasors, the model reads 0.82 dB from
       the transistors at tt, and its IIP3 is within 0.94 dB of ``make linearity`` at every corner.
   * - D1
     - With 24 samples at fast, -40 C, 1.32 V the step passed 1.5 mV on two. The DAC reference pair ran at
       gm/ID 13, and the finger merge lumped each bit's units into one device.
     - trim_lsb over the specified range
     - Both pairs of the DAC chain in strong inversion (NMOS 10/17 um, PMOS 18.8/6 um and 36.3/6 um, gm/ID at
       most 5.8 at every corner and crossing), with the copy's drain held at the reference's by a small
       amplifier in place of a cascode, which does not fit at 1.08 V and 105 C. The step re-centred, and the DAC
       units kept one device a finger in the merged netlist.
     - ``make mc`` (``dac`` on 24 samples at both crossings, mean and sigma against the limits, see the README),
       the six-sample own rows, ``tests/test_merge_fingers.py``, and ``headroom``, which prints the chain's
       gm/ID and margins.
   * - D2
     - The model's gain could not fail: its efficiency and load came from whole-mixer runs, so gm cancelled.
     - model_gain passes by construction
     - Every term from its own block's bench: gm from ``model_gm``, the LO swing and crossing slope at the gates
       from ``model_lo``, the quad's overdrive and output from ``model_quad``, the input network from the pins
       to the gates, and the IF impedance from the load with the quad's output capacitance.
     - Tests that the model gain moves by 20 log of a factor on gm and that the efficiency formula gives its
       known values on a square and a slow sinusoidal LO; the ``model`` bench at three corners in sign-off.
   * - D3
     - The mirror cascodes biased from ``vgsw`` sat at or past the edge of saturation, and the transconductor
       copied 5.5 instead of 5 with the LO on.
     - headroom, power margin
     - Own cascode line ``vcas`` from a switch replica on a larger resistor, at the quad sources' average with
       the LO on, and the replica's drain matched to it.
     - ``bench/headroom.sp`` prints VDS - VDSAT of every bias and buffer mirror and cascode and the copy ratio
       (4.958 to 5.058 over the corners and crossings, least margin 26 mV; bias branch, before the layout merge).
   * - D4
     - The LO buffer's tail was in triode at the slow points, so the gates saw 468 mV at ss.
     - gain and compression at the slow end
     - Tail four times wider with a drain-matched reference, and the input common mode moved down.
     - ``headroom``: tail margin at least 34 mV everywhere, LO at the gates 554 mV tt, 517 mV ss, 536 mV ff and
       505 mV to 602 mV at the crossings (bias branch).
   * - D5
     - No start-up run existed, and ``vgsw`` carried 18 mV to 23 mV of 2LO ripple with no decoupling.
     - start-up, bias ripple
     - A 2.4 pF MIM capacitor on ``vgsw``; a ``startup`` bench that ramps the supply, the code and ``ibias``
       from zero in 1 us.
     - Own row ``startup`` (settled within 2 us at every corner) in sign-off, ``make crossings`` (1.29 us to
       1.60 us), and ``tests/test_startup.py``.
   * - D6
     - The noise estimate scaled by pi^2/8 from a gain 1.8 dB above the measured one, and counted the gate-bias
       resistors at 100 MHz.
     - stretch row only
     - The quad held at half the LO swing measured at its gates, the held circuit's excess noise scaled by the
       held gain over the conversion gain measured in the same bench, and the gate-bias resistors counted at
       2.45 GHz.
     - ``noise`` at three corners in sign-off, with the post-processing tests in ``tests/test_post.py``.
   * - P1
     - Extraction renames every device of a drawn block, so the trim's mismatch witness in the LO buffer and
       ``headroom``'s device probes in the bias and the buffer stop working once those blocks are drawn.
     - every trim run; the headroom record
     - The trim's witness is a tied-off kit device of the testbench (``xwitness``), which both sessions print.
       ``make typ`` reads gm on the transconductor's own bench. ``headroom`` still probes devices in the bias and
       the buffer, and that is open until it reads node voltages.
     - ``tests/test_probes.py`` resolves every ``@`` probe in ``bench/`` and ``sutmix/`` against the deck it runs
       in and fails on one that enters a block with a layout in ``signoff/sutmix.toml``. The trim at tt on seed 1
       gave the same code and residual with the new witness as in the CI run before it.
   * - P4
     - ``bench/lobuf.sp`` fed the buffer's tail and ``vgsw`` from ideal sources and loaded it with ideal sinks,
       and read 13% more swing at the slow corner than the whole mixer.
     - the buffer's own row
     - Each drawn block's row bench holds its real neighbours: the bias and the extracted core around the
       buffer, the whole mixer around the low-pass.
     - ``tests/test_block_sources.py`` fails a block bench with a bench element on a net between blocks or an
       ideal source on an RF or LO pin, and flags ``bench/lobuf.sp``. The buffer's row bench on the schematic
       buffer with the mixer's 20 fF gate wiring read ``headroom``'s swing within 0.01% at every corner.
