======================================
Plecta design review: faults and cover
======================================

1. Faults found in the plan
===========================

The plan was reviewed before design work for ordinary operation, limits and mode changes, and
budgets. The table below lists each fault that held, the case that fails, its severity, the fix
taken and the test or run that covers it. A cover that is not built yet names its row in
signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M11's body tied to its input with the dummies in the same well. At full scale (vinp
       1.2 V, voutn 0.6 V) the dummy's junction is forward-biased by 0.6 V, and settling,
       feedthrough and THD all fail.
     - serious
     - Body of M11 and both dummies at vss, in the p-well of the deep n-well ring.
     - LVS of plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none, M11's pair inside the deep n-well
       ring, matches both switches and their dummies with the body on p (signoff run
       signoff/plecta_prims.toml, 2026-12-25). THD at ff_hot_high read 50 ns into hold (−76.8
       dBc) and the full-scale settling step (0.00013 mV) on the schematic, in the signoff run of
       signoff/plecta_th.toml that the track-and-hold datasheet cites (section 4).
   * - 2
     - Stress measured in the THD deck. Under th_bootcap_tenth the layout is rebuilt, inner nets
       of subcells cannot be probed and the fault counts as a crash.
     - serious
     - Own deck for stress. The THD deck probes ports only, and the bootstrap nets are labelled
       in the top cell.
     - benches/stress.sp, generated from the block's netlist, probes only ports and the named
       inner nets. The faults check of plecta_th in CI catches th_bootcap_tenth on the
       schematic (THD −24.7 to −8.3 dBc under it).
   * - 3
     - Noise hand check against a fixed 52.4 uV floor. The kit's MiM gives 2.08 pF at tt and
       2.33 pF at the cap-high corner, so a correct block fails.
     - serious
     - Noise is compared with kT/C of the hold node's own capacitance, 0.97 to 1.15 times, at
       each corner. The budget for other noise is 22.0 uV at cap low (Plecta sizing, section
       4.2, from the kit's cap-low unit).
     - benches/noise.sp prints noise_uv and ktc_uv of each side (ktc_uv from a 1 MHz current
       probe on the hold node); checks/noise_band.tcl judges the band in tests/all.tcl, and
       tests/noise_band.test has cases just inside and outside each end. The band is missed at
       0.955 at all three corners (row 41), so plecta:noise_band stands in signoff/pending.
   * - 4
     - Start-up overstress of M3. With C3's top near 0 V the doubler's first pump gives
       1.12·VDD at ss cold and 1.13·VDD at ff hot, past the 1.10 row.
     - moderate
     - M14 precharges C3's top to VDD − Vt.
     - Stress bench from a vdd ramp, once with clk held low and once held high: 1.068·VDD at
       worst (ss_cold_low) on the schematic. M14 alone was not enough at ss cold; rows 30 and
       34 give the rest of the fix.
   * - 5
     - THD read instant "5 ns before the successor edge" reads either late hold or the tracked
       output.
     - moderate
     - Each sample is read 50 ns after its sampling edge. The FFT script refuses a sample read
       while clk is high.
     - tests/fft.test (clk_high and its neighbour just below vdd/2).
   * - 6
     - Slow-clock feedthrough written as Cov/(Cov+Cs)·(VH−VL), which gives 1.8 mV and not the
       lecture's 0.4 mV.
     - serious
     - Cov/(Cov+Cs)·(Vin+Vth−VL) with gain error Cov/Cs; (VH−VL) stays in the fast-clock sum.
     - tests/sizing.test reproduces 0.4 mV and gives 13.14 mV against the lecture's 16.4 mV;
       Plecta sizing, section 2, prints both with the reason for the difference.
   * - 7
     - Switch-pair matching rows at the plan's first sizes. The kit's mismatch gives a 3σ Ron
       mismatch of 9.4 % for an nfet 1/0.15 and 5.4 % for a pfet 2/0.15, against 3 %.
     - serious
     - The benches measure the pairs that the blocks use: nfet 10/0.15 and pfet 6/0.5.
     - Rows switch_match and pswitch_match of plecta_prims, 40 samples, in CI (section 3 of
       the primitive library datasheet gives the figures).
   * - 8
     - MiM units sized from 2 fF/um2, and charge balance against a fixed 1.6 pF. The model adds
       0.15 um a side and moves about ±12 % at the cap corners.
     - serious
     - Unit sides come from the model's ca and dw, read from the kit. The charge front end's
       sensor is 16 kit MiM units of the unit's size, and its LSB is measured in the same run.
     - tests/prims.test (unit side from the model, and the extracted 1 pF unit within 5 %). The
       charge-balance row is not built yet (plecta_cfe:spec:charge_balance).
   * - 9
     - Pending rows written as ``NAME:*``. A row whose check is ``*`` covers nothing, so CI fails from
       the first landing, and an own row outside the lock fails the lock comparison.
     - serious
     - Every row names one check or item, own items go under plecta, and a configuration is
       added with its first runnable bench.
     - signoff/pending, the lock check of every signoff run, and CI printing SIGNOFF OPEN with
       concrete rows.

2. Cases from the second review
===============================

A second reading of the plan gave three more cases. The table below lists each case that
held, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Error figures printed as magnitudes. For a zero-mean normal spread, the magnitudes have
       mean 0.80σ and deviation 0.60σ, so a 3σ row reads 2.61σ and passes a part whose true 3σ
       is about 13 % past the limit.
     - serious
     - Every bench of a row with a 3σ statistic or a negative minimum prints a signed error with
       a fixed subtraction order (side 1 against side 2). Magnitudes are kept only for one-sided
       rows such as settling.
     - benches/mim_match.sp, switch_match.sp, pswitch_match.sp, mirror.sp and res_match.sp
       print signed values. In the run of signoff/plecta_prims.toml that the primitive library
       datasheet cites, the 40 switch_match samples give 2.36 % signed and would have read
       2.01 % as magnitudes. The hold-step bench is not built yet (plecta_th:spec:hold_step) and
       follows the same rule.
   * - 11
     - Power-up with clk held high. M4 is off, so C3 is barely charged by M14, and the first
       falling clk edge gives the discharged-C3 stress of 1.13·VDD at ff, 125 °C, 1.98 V. A ramp
       that starts with clk low hides it.
     - serious
     - The stress bench powers up once with clk held low and once with clk held high and prints
       the larger ratio. The start-up circuit is changed until both meet 1.10.
     - Not built yet (plecta_th:spec:stress, plecta:th_startup_clk_high).
   * - 12
     - A reference code change in the charge front end can step up to 31 unit plates between
       vss and vdd without an excitation edge, which a next stage that is integrating takes as
       signal. The plan gave neither the resting level of an unselected plate nor a safe moment.
     - moderate
     - Unselected bottom plates rest at vss. The code is latched inside the block in the
       half-period in which selected plates are at vss too, so a change moves no plate. The
       block's ports are listed in its datasheet.
     - A code-change bench. Not built yet (plecta:cfe_code_change).

3. Findings of the sizing
=========================

The sizing code (Plecta sizing) recomputed the plan's budgets from the kit's device figures.
The table below lists what it found against the plan, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The excitation pfet at the plan's 6/0.5 has 2017 Ω at the worst corner, and the drive
       plate must settle to 0.1 % in 18 ns into 3 pF, which needs Ron ≤ 869 Ω. The plan's
       switch would fail excite_settle.
     - serious
     - The sizing gives the excitation pair as nfet 1.5/0.15 and pfet 7.69/0.15, each with a
       margin of 1.5 on Ron at every corner (Plecta sizing, section 5).
     - Not built yet (plecta_cfe:spec:excite_settle, plecta:cfe_excitation_size).
   * - 14
     - Gate capacitance read from the model's operating-point output (cgg) is 10.2 fF for M11,
       against 15.1 fF from the gate current of an ac run; sized from the former, C3 would be
       a third too small for C3/(C3 + Cx) ≥ 0.9.
     - moderate
     - The device figures take every capacitance from an ac run.
     - tests/sizing.test compares M11's Ron and Cgg from a second deck, written in the test,
       with the device figures at tt.
   * - 15
     - The plan's noise budget takes 1.84 pF at the cap-low corner (kT/C 54.7 uV, 24 uV left);
       the kit's cap-low unit gives 1.765 pF a side, kT/C 55.8 uV at 125 °C.
     - moderate
     - All other noise is budgeted at 22.0 uV rms.
     - tests/sizing.test (noise budget by hand). The noise bench is not built yet
       (plecta_th:spec:noise).
   * - 16
     - The bootstrapped VGS taken as vdd·C3/(C3 + Cx) at mid-scale. The gate node starts each
       track phase at vss, so its capacitance to ground takes charge from C3 in proportion to
       the input. At tt and 0.9 V in, the form gives 1.633 V against 1.582 V from charge
       conservation and 1.584 V from a transient run, and M11's worst Ron rises from 108 Ω to
       118 Ω.
     - moderate
     - VGS from charge conservation on the gate node (Plecta sizing, section 4.2) for every
       on-resistance, the pedestal and the supply. M11 stays 10/0.15 and C3 0.4 pF.
     - tests/sizing.test (VGS by hand, and against a transient run of the charge sharing).
   * - 17
     - The plan's feedthrough allowance, 2 pF·10^(−55/20) = 3.6 fF, takes Cs at nominal. At the
       cap-low corner Cs is 1.765 pF and the allowance is 3.14 fF.
     - moderate
     - The allowance is taken at cap low, and the off switch's coupling after the dummy is
       estimated beside it (Plecta sizing, section 4.4). The wiring is left to the layout.
     - tests/sizing.test (feedthrough by hand). The feedthrough bench is not built yet
       (plecta_th:spec:feedthrough).

4. Rings around content
=======================

The ring generators were changed to draw each ring around a content cell, so that a ring cell
holds devices and LVS proves the body tie. The change was reviewed against the plan before it
landed. The table below lists each case that held, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Nested tap rings of one type in a ring cell (the content's own ring 0.5 um inside the
       outer one). A check of the flattened tap could let the content's ring hide an erased
       side of the outer ring.
     - moderate
     - The ring check reads only the top cell's own paint, so each cell's rings are checked in
       that cell. The planted fault erases a side of the signed-off p-tap ring cell.
     - Fault ring_segment_deleted in the primitive library's sign-off, and make probe-rings on
       both ring cells (every full-width piece reported open).
   * - 19
     - A ring holds one content cell, so a group of several primitives has no signed-off ring,
       and a ring round each primitive costs 1.82 um a side for no gain.
     - moderate
     - A primitive's own closed tap ring is its group's tap ring. A block places a ring cell
       only where it adds isolation (M11's deep n-well), and every ring cell a block places is
       signed off in the primitive library.
     - LVS of the track-and-hold. Not built yet (plecta_th:lvs).
   * - 20
     - A content port named like a ring port. The resistor array's body port is sub, so a
       p-tap ring around it gave a subcircuit with sub twice.
     - minor
     - The body port is b or sub, and any other content port with a ring port's name is
       refused.
     - tests/prims.test (ring-content-res, ring-content-clash).
   * - 21
     - A pfet pair inside the deep n-well ring. Its n-well lies within 1.27 um of the n-well
       ring, and a trial failed nwell.2a in signoff's DRC.
     - minor
     - Content with an n-well is refused by the deep n-well ring.
     - tests/prims.test (ring-content-dnw-pfet).
   * - 22
     - Neighbours of the deep n-well ring cell. Its LEF does not show the 4.5 um to another
       n-well or the 6.3 um to another deep n-well.
     - minor
     - The spacings are given in the primitive datasheet (section 2.5) for the block layout.
     - DRC of the track-and-hold. Not built yet (plecta_th:drc).
   * - 23
     - A ring cell drawn around stale content in a partial or parallel build.
     - minor
     - The Makefile draws a ring cell after its content, whose stamp depends on its generator.
     - The clean build of CI and the rebuilt entries of the primitive library's sign-off.
   * - 24
     - The pair in the deep n-well ring is not named. The cancellation of slide 61 needs the two
       devices on one hold node to match.
     - minor
     - The pair is M11 and the dummy that shares its hold node (vinn to voutp beside M11 of the
       p side), drawn as one switch pair.
     - Feedthrough and hold-step benches on the extracted block. Not built yet
       (plecta_th:spec:feedthrough, plecta_th:spec:hold_step).

5. Review of the track-and-hold as sized
========================================

Before the schematic was drawn, the plan, the requirements and the sizes of the sizing code were
reviewed for the track-and-hold alone. The table below lists its cases and what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - n-wells of M5 and M8 at vdd, or one well for both sides. In track C3's top is at the
       input plus VGS, so a well at vdd is forward-biased by about 1 V; a shared well by 0.56 V
       on the lower side at full scale.
     - serious
     - Each side's M5 and M8 in wells of their own, tied to that side's C3 top; no pfet cell
       holds devices of both sides.
     - The schematic's connection table and its test (tests/th_schematic.test); the junction
       figure of the stress bench (0.265 V at worst, tt, against the 0.3 V goal, read by
       checks/stress_junction.tcl); THD at ff_hot_high.
   * - 26
     - No complement clock: M4, M12 and the doubler need one, and the doubler node can't serve.
     - moderate
     - A clock generator of library switch cells inside the block (rows 32 and 35), counted in
       supply, area and stress.
     - Supply bench on the schematic (9.09 uA at tt); the schematic test finds no floating
       gate.
   * - 27
     - The worst Ron leaves out the hot slow corners (175 Ω at ss, 125 °C, 1.62 V for
       10/0.15).
     - moderate
     - Device figures at ss and sf, 125 °C, 1.62 V; M11 sized over five corners, now 15/0.15.
     - tests/sizing.test (th_ron_hot_slow). The settling bench at that crossing runs with the
       full grid (plecta_th_pvt, order of work 8).
   * - 28
     - C1, C2 and C3 with dummy rings make the area estimate fail.
     - moderate (stretch row)
     - C1 to C6 are single MiM cells without a ring; the area is the sum of real cell sizes.
     - tests/sizing.test (th_area_hand and the bounding-box case); the area row needs the
       layout (order of work 6).
   * - 29
     - M13's VDS at overrange (1.5 V on one side).
     - none within the specification
     - None; the stack of row 31 also lowers it.
     - Stress bench at ss_cold_low with the THD input.

6. Faults found in drawing the schematic
========================================

Transient runs of the drawn circuit on kit devices, at the three CI corners and from a vdd ramp
with clk held low and high, showed the faults below in the plan's circuit. A fresh review of the
changed topology against the requirements followed and found rows 32 to 36 again or anew. The
stress and junction figures quoted are those of the exploration runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At track start both plates of C3 float while M8 joins C3's top to the gate. The gate
       node's charge and the swing of M8's gate push the whole capacitor down: C3's bottom fell
       to −0.70 V at tt and −0.85 V at ff, also with ideal non-overlapping clocks.
     - serious
     - C4 (0.15 pF MiM) from C3's bottom to vss, sized by a first-order dip bound.
     - Junction figure of the stress bench; tests/sizing.test (th_bottom_dip_hand).
   * - 31
     - M13 with its gate at vdd: its source node settles to VDD − Vt, so its VDS reached
       1.17·VDD at ss cold in track and 1.26 to 1.34·VDD while the gate discharges.
     - serious
     - M25, gate on C3's top, between the switch gate and M13; the gate discharges through
       M25, M13 and M12.
     - Stress bench (no member of the stack among the worst devices at any corner).
   * - 32
     - The doubler's clocks overlap at the track edge (clk and clkb), so M1 conducts backwards
       and M1, M2 reach VGS 1.14 to 1.18·VDD at ss.
     - serious
     - The pump clock is clk AND clkd (a NAND and an inverter of library cells): it rises after
       clkb has fallen. The review measured its fall within 14 ps of clkb's rise at the hold
       edge, with no overstress on the schematic.
     - Stress bench. The edge timing after extraction is open (order of work 6).
   * - 33
     - The NAND's inner node floated at 0 V in hold with the clk nfet at the output, and the
       falling clkd coupled it to −0.22 to −0.35 V (M19 VDS 1.12·VDD at tt).
     - serious
     - The clkd nfet sits at the output, the clk nfet at vss; the node then floats near
       VDD − Vt.
     - Stress bench, which probes the clock generator's inner nets.
   * - 34
     - Start-up: M14 precharges C3's top only to VDD − Vt, and with a pump ratio near 1 the
       first hold pump gave M3 1.22·VDD at ss cold, and M1, M2 1.15·VDD. A pfet precharge in
       a well on C3's top was tried and dropped: its source junction was forward-biased by up
       to 0.56 V in the ramp and by (1 − k)·VDD at every hold start.
     - serious
     - M14 stays the diode; C5 and C6 (80 fF MiM) on the pump nodes hold the pump ratio at
       0.66 to 0.71.
     - Stress bench from both ramps; tests/sizing.test (th_doubler_hand, th_pump_window).
   * - 35
     - M6 (gate on the pump clock) pulled M8's gate to vss for the whole track phase against
       M10: 150 to 260 uA ran from each input through M9, M10, M7 and M6, and THD at ss cold
       was −73.5 dBc.
     - moderate
     - M6's source sits on C3's bottom, as M10's does, so both pull M8's gate to one node; M4
       grew to 2 um so that C3's top still falls fast enough at the sampling edge (M8's VGD
       1.11·VDD at ss with 1 um).
     - THD bench at ss_cold_low (−98.9 dBc on the schematic).
   * - 36
     - The library's switch views carried no junction geometry, so the schematic benches saw
       no junction diode and no junction capacitance, and floating nodes dipped without limit.
     - moderate
     - The switch and mirror views carry the kit schematics' AD, AS, PD, PS (0.29 um beyond
       the gate), which LVS drops.
     - tests/prims.test (switch_junctions); rebuilt views of plecta_prims.
   * - 37
     - A block that stops tracking leaves no tone on bin 29, and the FFT script refused such a
       record; signoff then counted th_bootcap_tenth as a crash, not a catch.
     - serious
     - The script measures a record whose largest tone lies off bin 29; only a record with no
       power at all on bin 29 is refused.
     - tests/fft.test (fundamental_bin_28, known_bin_28); the faults check of plecta_th.
   * - 38
     - clkb and the pump clock are within tens of picoseconds of each other at the hold edge,
       and their timing rests on the ratio of their loads, which extraction will change.
     - low
     - None yet on the schematic, where nothing is overstressed.
     - Stress and THD after extraction (order of work 6).

7. Findings of the hold-step, feedthrough and noise benches
===========================================================

Building the benches of order of work 5 on the schematic found the faults below. Each figure
comes from the signoff run of plecta_th.toml or the test named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - At the sampling edge M4 pulls C3's bottom down while M9 is still on, so current flows
       from the input through M9 and the 50 Ω source, and the input dips by about 10 mV at tt.
       Each side's pedestal is 11.99 mV from the bench's 50 Ω sources against 7.12 mV from
       1 mΩ, and the hold step's sigma over 40 mismatch samples is 0.30 mV against 0.010 mV.
     - moderate
     - None yet: the hold step is 0.98 mV (3σ) against 1.5 mV on the schematic. Turning M4 on
       only after M9 is off is the candidate if the extracted block misses the row.
     - hold_step row at tt, 40 samples; tests/benches.test pedestal_stiff_source, and
       pedestal_bench_source as a listed miss in tests/misses.
   * - 40
     - The sizing's pedestal took the slow-clock overlap step (from vin + Vt down), 5.02 mV a
       side at tt, while the bootstrapped gate falls in about 0.3 ns.
     - low
     - The fast-clock form of the lecture (slide 69): half the channel charge and the overlap
       charge of the whole fall from vin + VGS, 6.38 mV a side.
     - tests/sizing.test th_hold_step_hand; tests/benches.test pedestal_stiff_source (7.12 mV
       from a 1 mΩ source, within 25 %).
   * - 41
     - Sampled noise is 0.955 of sqrt(kT/C) of the hold node at all three corners at 125 °C.
       The hold node holds 2.08 pF in hold and 2.10 pF in track (1 MHz current probe, tt), but
       the source's noise reaches it through a 621 MHz bandwidth, as from 2.31 pF behind the
       111 Ω of source and switch. A lone M11 (four 3.75 um fingers) with an ideal gate drive,
       a 50 Ω source and 2.05 pF samples 0.949 of kT/C at tt and 125 °C (0.935 with its gate
       held fixed; study/noise_model/lone_switch.sp), so the shortfall comes with the kit's
       nfet model of the switch in triode and not with the rest of the block.
     - low (the noise row is met: 51.9 uV worst against 60 uV)
     - None. The band of finding 3 is kept; plecta:noise_band stands in signoff/pending with
       the figures.
     - checks/noise_band.tcl, run by tests/all.tcl on the noise runs of the same signoff run.
   * - 42
     - The first noise deck took the square root of ngspice's onoise_total, which is already an
       rms voltage, and read 6988 uV.
     - serious (bench)
     - The deck prints onoise_total in uV.
     - tests/benches.test noise_sides: a resistor into 2 pF and 3 pF reads 51.78 and 42.45 uV,
       kT/C by hand at 125 °C.
   * - 43
     - A trnoise source gave a different sampled noise on every run of the transient-noise
       bench, whatever seed the deck set, because ngspice fills its pool before the deck is
       read. A fixed-seed bench could not repeat.
     - moderate (bench)
     - The bench uses trrandom, which follows the run's seed and repeats.
     - tests/tnoise.test (bench on a stand-in); repeated signoff sim runs of tnoise.
   * - 44
     - The forced track point of the noise benches has a second solution with the switch off
       (gate_p at 1.18 V, ss_cold_low at 27 °C), which gives a noise figure of no meaning.
     - moderate (bench)
     - A nodeset puts both switch gates at vcm + vdd before the operating point is solved.
     - noise and tnoise runs at ss_cold_low; hold_cap_pf printed beside each noise figure.

8. Faults found in laying out the block
=======================================

Laying the block out (order of work 6) found the faults below, each in a signoff run of
plecta_th.toml or a build of the layout; the fixes are in blocks/th/layout.tcl and
blocks/route.tcl.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - A pfet cell's n-tap ring stands 0.18 um inside its n-well, so abutting pfets share the
       well but not the ring. With one body pin for the clock generator's pfets, the other
       rings reached vdd only through the well, and the LEF check found PIN vdd off its net's
       li1 and met1 in M22.
     - serious
     - Abutting nfets still share one body pin, since their p-tap rings merge; every pfet ring
       gets a pin of its own.
     - lef and lvs checks of plecta_th in CI.
   * - 46
     - The pair cell holds M11's drain and its dummy's drain on two tracks that swap at the
       centre. The first riser reached one track only, and LVS found voutp one source/drain
       short.
     - serious
     - A via stack on each of the two drain tracks under the riser.
     - lvs check of plecta_th in CI.
   * - 47
     - A via2 placed where a gate track of the pair covered it landed past the tracks'
       crossing, on the dummy's gate (vss), and shorted gate_p to vss.
     - serious
     - A track pin is placed only on the piece of metal2 that holds the port's label.
     - lvs check of plecta_th in CI.
   * - 48
     - Routed metal3 came within 1.34 um of a MiM (capm.11); a wire that ran beside a MiM's
       sheet, joined to it at one end, left a notch under the 0.4 um that metal wider than
       3 um needs (m3.3cd); a pad that met a shape only at a corner left a neck under 0.3 um.
     - serious
     - The router keeps metal3 1.34 um from every MiM but on the plate's own sheet, keeps
       0.4 um from metal wider than 3 um, joins a shape only along 0.3 um or more of edge, and
       enters the band beside a shape of its own net only straight away from it.
     - drc check of plecta_th in CI; tests/route.test shape_corner, shape_wide,
       clear_spacing and route_band_from_touch.
   * - 49
     - The router joins the nets one after another, and in the first order C1's bottom plate
       (pump_clk) found no path to the rest of its net.
     - moderate
     - A net that finds no path is moved to the front and the whole routing starts again, up
       to twelve orders; the order is fixed by the failures, so every build gives the same
       layout.
     - make th on the committed sizes and on the three faults' sizes (routed on the third or
       fourth order).
   * - 50
     - signoff's rc extraction of the block holds 12,409 resistors, 11,046 of them on vss and
       vdd (the tap rings and the array's sheet), and its decks run six to thirteen times
       longer than on the capacitance-only netlist. The sign-off run of the three CI corners,
       with 40 hold-step samples and the faults, would take over two hours on CI's two cores.
     - moderate (CI time)
     - CI extracts capacitance only; make signoff-rc runs every row on the rc extraction
       outside CI, and plecta:rc_extraction stands in signoff/pending with the figures.
     - signoff run of plecta_th.toml in CI (parasitics c); make signoff-rc.

9. Review of the layout
=======================

Once the layout passed DRC and LVS, the requirements and a description of the layout as built
(not its code) were given to one fresh reviewer, who worked cases by hand and ran small ngspice
checks of stand-in circuits. Six faults were reported; the first capacitance-only sign-off run
of the compacted layout confirmed the third, which then failed the hold-step row. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - No row was judged on the rc extraction that the specification names, and slow
       simulation alone was given as the reason. The benches set no solver; on a stand-in
       supply mesh ngspice's KLU solver ran three to five times faster than its default.
     - serious
     - KLU for every bench of plecta_th (the rc netlist runs three times faster with it, the
       others as fast as before). make signoff-rc runs every row on the rc extraction outside
       CI and the datasheet gives its figures beside the capacitance-only ones; the pending
       row plecta:rc_extraction gives the measured times.
     - make signoff-rc; signoff/pending.
   * - 52
     - The plan's budget of 30 minutes for the sign-off runs of the CI configurations is nearly
       spent before the charge front end exists. .ci/run took 29.8 minutes on two cores (clean
       clone of commit 99da135), of which plecta_th's sign-off with capacitance only took 17
       (534 s of rows and 481 s of faults); the build, the suites, plecta_prims, the
       transient-noise runs and make check-model took the rest.
     - moderate
     - None in this step; the times are measured and reported, and the front end's step must
       find the room (the faults' re-runs of the hold step and THD are the largest part).
     - CI wall time in each closing note.
   * - 53
     - The clock generator sat over the two input lines, and its wires could run beside only
       one of them. The extraction gave 4.1 fF from pump_clk_b and about 1.9 fF from the other
       clock nets to vinn, and almost none to vinp; the hold step's mean moved to −0.43 mV and
       its mean − 3σ to −1.512 mV against −1.5 mV.
     - serious
     - The clock generator stands above the input lines, and no other net may run along them
       on metal4 within 1 um.
     - hold_step row after extraction; the coupling from pump_clk to vinn left is 0.45 fF.
   * - 54
     - The hold wiring over the array is on metal4 and metal5, where the plan allows metal3 and
       metal4 only; the description claimed that each riser crosses the other side's bus,
       which it does not.
     - moderate
     - The array cell's own buses are metal5, so the extensions are too; the datasheet says
       so. Each output strip crosses the other side's bus once, the risers cross none, and
       both sides have the same layers and lengths. Extracted, voutp and voutn hold 127.8 and
       128.6 fF to vss and 0.73 and 0.74 fF to their own gate net.
     - tests/th_layout.test hold_wiring_equal; feedthrough and hold_step rows after
       extraction.
   * - 55
     - The transient-noise check runs on the schematic while the noise row runs on the
       extracted block, so it says nothing of the layout.
     - moderate
     - None: the check holds two simulations of one netlist against each other, and on the
       extracted netlist its 200 samples a corner would take about 25 minutes of CI. The
       README and tests/all.tcl say that it runs on the schematic.
     - noise row after extraction; plecta:tnoise on the schematic.
   * - 56
     - The area was 19,972 um2 against the 20,000 um2 stretch row, and moving the clock
       generator (row 53) cost 3.4 um of height.
     - moderate (stretch row)
     - Narrower input trunks (0.8 um), tighter gaps beside the switch column and under the
       array: 19,894 um2.
     - area row after extraction.

The extraction also shows a coupling that the layout did not make. In M11's pair cell each
finger has its drain on the left and its source on the right, all in one orientation as the
library's matching rule asks, so the seven gaps between the eight fingers put a source beside a
drain: three gaps hold M11's source and four the dummy's. The cell alone extracts 7.82 fF from
the drains to the dummy's source and 6.61 fF to M11's, so 1.2 fF of the input's coupling to the
hold node is not cancelled. The feedthrough row reads −65.8 dB against −55 dB (−126.4 dB on the
schematic). It is kept as it is, because turning every other finger would break the matching
rule; a wider gap or a tied shield between the fingers is the candidate if the full grid
needs the margin.

10. Faults found on the rc extraction
=====================================

make signoff-rc (the run plecta_th-rc) judged every row on Magic's rc extraction and found the
fault below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The noise row reads 115.1 to 116.5 uV on the rc netlist against 60 uV. The bench
       integrates the output port's .noise to 100 GHz, and on the rc netlist the port with its
       50 fF load lies a few ohms from the hold capacitor, so part of the port's own kT/C
       (331.6 uV over the whole band) falls in the band. Across the hold capacitor, the
       voltage of the sampled charge, the same netlist gives 48.6 uV at tt against kT/C of
       49.4 uV.
     - serious (a row missed after extraction)
     - None yet. Under 0.5 Ω from the port to the capacitor and back through vss would meet
       the row as the bench reads it, and no wiring of the block gives that. The bench is to
       read the hold capacitor on an rc netlist, which changes the architecture's bench and
       waits for its design review; plecta_th-rc:spec:noise stands in signoff/pending.
     - make signoff-rc; study/rc_noise/held_noise.tcl, against hand figures in
       tests/rc_noise.test.

11. Faults found by a random draw against the ring check
========================================================

One random layer of one ring, erased in a copy of each built ring cell at new seeds, left the
ring check passing on 58 copies, every one a deep n-well ring cell with a piece of its n-well
or deep n-well erased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - The ring check read only a ring's tap, contact, li, mcon and metal1. An n-well loop cut
       across its width, or a deep n-well cut back to half the ring, passed as "2 rings
       closed", although the p-well inside is then no longer isolated.
     - serious
     - The deep n-well ring is declared with dnwell, and the check holds it to dnwell.2,
       nwell.1 and nwell.5a (1.03 um inside, as Magic's technology file checks it), with a
       notch in the deep n-well's edge moving the overlap inwards. An n-tap ring without a deep
       n-well must sit in an n-well under the whole ring and 0.18 um past it (diff/tap.10). The
       probe also erases one layer at a time, wells included.
     - tests/rings.test deep_*, pfet_nwell_short and pfet_nwell_erased; make probe-rings (400
       one-layer pieces, no survivor).

12. Faults found by a clean run without a locale
================================================

.ci/run on a clean clone with an empty HOME, two cores and no LANG set found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 59
     - Without LANG, doc/sizing.rst regenerated differed from the committed file. Tcl takes
       the encoding of its channels and of the scripts it reads from the locale, so −, °, Ω and
       · came out as other bytes under the POSIX locale.
     - moderate
     - Every channel that the project's Tcl opens for text is set to utf-8, and the characters
       outside ASCII in the strings of sizing/doc.tcl and sizing/sampling.tcl are written as
       Tcl escapes, so no script depends on the locale it is read in.
     - tests/sizing.test sizing_doc_no_locale and sizing_doc_c_locale; .ci/run with LANG and
       LC_ALL unset.
   * - 60
     - The Makefile still drew three cells that no size or configuration names
       (plecta_nsw_w4p5_l0p15_f1_d1_none, plecta_psw_w9_l0p15_f2_d1_none and
       plecta_mim_cc_1x1_u0p04_r0), in a second list that repeated the track-and-hold's cells.
     - minor
     - The second list is removed; each cell's generator call is given once.
     - tests/th_schematic.test makefile_cells_signed_off.

13. Faults found in building the behavioural model
==================================================

Building the model, its fit and its agreement check (order of work 7) found the faults below.
The figures come from checks/model_agreement.tcl run on 2026-12-25 against the sign-off run of
.ci/run at commit 0febbac, whose layout and netlist the model's commit keeps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - The noise bench forces its track operating point with a source across C3 by
       hierarchical name, which the model does not have, so the bench could not run on it.
     - moderate
     - The forcing lines live in benches/noise_track.inc, which the bench includes for the
       block; the agreement check includes the empty models/noise_track.inc in its place.
     - The noise figure of make check-model at the three CI corners, run by make test in
       .ci/run; the block's noise row is unchanged (46.94 uV at tt before and after).
   * - 62
     - The block's residual input coupling is negative (the other side's input outweighs the
       own one), and a negative feedthrough capacitance on an input that has no other
       capacitance stopped every hold-step transient of the model ("Timestep too small").
     - serious
     - A negative cft is drawn from the other side's input with its magnitude, which gives the
       same differential coupling with positive capacitances only.
     - The pedestal figures of make check-model (met at every corner, within 0.10 mV).
   * - 63
     - The model's THD is −112.6, −111.7 and −114.0 dBc against the block's −92.8, −105.5 and
       −94.5 dBc at a tenth of the bench's reltol (−89.1, −94.0 and −77.9 dBc before the
       resizing of row 65). The on-resistance is fitted with C3 forced to vdd in a DC operating point,
       where the bootstrapped gate drive is fixed, so the fit holds only the channel's own
       input dependence (55 to 58 Ω at tt) and none of the gate's movement in operation.
     - serious (an agreement figure missed)
     - None yet. A second fit, of the on-resistance in operation (10 uA through each switch
       late in the third track phase with the clock running, reltol 1e-6, a trial bench not
       committed), read 67.6 to 77.6 Ω at tt and gave the model −113.3 dBc, so the static
       on-resistance does not set the block's THD. The study of the sample's memory
       (study/thd_memory, run of 2026-12-25 at tt) found that the block's sample depends on
       the input before the edge: a step in the previous hold phase moves it by 7.6e-5 of the
       step, and a step 10 or 25 ns before the edge by 7 to 55 uV, unequally for the two
       signs (1.3e-4 and 40 to 154 uV before the resizing of row 65), where the memoryless
       model moves by nothing. A model with a state for that
       memory is not built; plecta:model_agreement stands in signoff/pending.
     - make check-model, THD figure.
   * - 64
     - The model's noise is 5.0 to 5.3 % above the block's against 5 %. The model integrates
       to kT/C of its hold node fitted at each corner's own temperature, and the block samples
       0.957 to 0.959 of its own kT/C (row 41) at 125 °C, where its node is 2 % larger.
     - moderate (an agreement figure missed by 0.3 %)
     - None. The model's noise is kT/C of its own capacitance by design, and the tolerance is
       not widened; plecta:model_agreement stands in signoff/pending.
     - make check-model, noise figure.
   * - 65
     - Over the full grid the hold step's 3σ band at tt reached −2.43 to 2.29 mV at −40 °C,
       1.8 V and −2.26 to 2.06 mV at 27 °C, 1.62 V against ±1.5 mV (the first make
       characterise run). Two effects set the two sides' C3 voltages apart. At −40 °C the
       doubler's pump node reached only 2.57 V, so C3's top recharged to 1.68 V instead of
       1.8 V and its charge followed the thresholds of M1, M2 and M3 (over the 40 samples the
       two sides' C3 voltages differed by 50 mV rms, with a correlation of −0.95 to the step).
       At track start M5 (1 um) still conducts from C3's top to M8's gate while M6 and M7 pull
       that gate down, so C3 loses charge until the gate turns M5 off. With the doubler
       already widened and M5 at 2 um in a trial netlist, C3 lost 194 and 295 fC through M5
       on the two sides of one sample at tt, 27 °C, 1.8 V, and the band at that point grew.
       These figures come from probe decks on the grid's extracted netlists, which are not
       committed.
     - serious
     - M5 0.42 um, M3 4 um, M1 and M2 2 um, M12 4 um (row 66). The sizing then gives C1 and C2
       of 0.25 pF, C5 and C6 of 90 fF and the larger clock drivers; the block's outline is
       unchanged, with the MiM column's gaps closed from 1.5 to 0.85 um.
     - hold_step row of plecta_th_pvt (make characterise on the tree of commit 99da135: at most
       −0.66 to 0.72 mV, at tt, −40 °C, 1.62 V) and of plecta_th in CI (−0.25 to 0.32 mV).
   * - 66
     - At 125 °C with the slow pfet (ss, fs and both ss passive corners) the droop row
       (stretch, 0.1 mV) read up to 1.68 mV (fs, 1.8 V). On the side with the 0.6 V input the
       gate was still at 0.85 V 2 ns after the edge: M10 holds M8's gate low, so M8 keeps
       feeding the gate from C3's top while M25, M13 and M12 (1 um) pull it down, and the held
       node was still settling when the bench began to measure.
     - moderate (a stretch row)
     - M12 4 um, with M5 as in row 65.
     - droop row of plecta_th_pvt (make characterise on the tree of commit 99da135: at most
       0.0016 mV, at ss_rc_low, 125 °C, 1.62 V).
   * - 67
     - After the resizing of rows 65 and 66, the schematic (no wiring) reads a stress of 1.200
       at ss_cold_low against 1.10, the largest difference being C3's top to the node between
       M25 and M13 (1.943 V at 1.62 V), and a THD of −77.7 dBc at tt, from errors of about
       89 uV on the samples near ±0.55 V. The extracted block, which the rows judge, reads
       1.079 and −97.1 dBc there, and over the whole grid a stress of 1.079 at most and a THD
       of −83.4 dBc at worst (datasheet section 10). The schematic figures were read from
       ``signoff sim ... --schematic`` of 2026-12-25; why the wiring's capacitance removes
       them (the faster gate discharge with M12 at 4 um racing C3's bottom plate is the likely
       cause) was not checked.
     - moderate (the schematic only; no row judges it once the layout exists)
     - None yet. The extracted figures stand; the schematic margin is open and named in the
       datasheet (section 5).
     - stress and THD rows of plecta_th (CI) and plecta_th_pvt on the extracted block;
       ``signoff sim signoff/plecta_th.toml stress thd --schematic`` for the schematic.
