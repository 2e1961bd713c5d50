=====================================
Plecta track-and-hold, plecta_th
=====================================

1. Design
=========

plecta_th samples a 1.2 Vpp differential input at 0.9 V common mode onto 2 pF per side at
10 MS/s from a 1.8 V supply. clk high is track (45 ns, 1 ns edges) and its falling edge is the
sampling edge. Each side is the clock-doubler bootstrapped switch of the lecture "EE247 Lecture
16: Data Converters, ADC Design (Sampling)" (slides 43 to 53), after Abo and Gray, with the
lecture's device names. A clock generator shared by both sides makes the complement clock and the
doubler's pump clock. Every device is an instance of a Plecta library cell; no kit device and no
ideal element is placed in the block.

The schematic blocks/th/plecta_th.sch and its symbol plecta_th.sym are written by
blocks/th/schematic.tcl from the sizes in blocks/th/sizes.tcl, which sizing/th_sizes.tcl
computes (Plecta sizing). ``make th`` draws any library cell that the sizes name, writes the
schematic and netlists it with xschem in batch to build/th/plecta_th.spice, the block's LVS
schematic, and lays the block out with blocks/th/layout.tcl (section 4). ``make views`` copies
the schematic, the symbol, the LEF and the generated stress bench to their committed places.

1.1 Operation
-------------

In hold (clk low) C3 is charged to VDD: M3, whose gate the doubler M1, M2, C1, C2 lifts to about
1.7·VDD, pulls C3's top to vdd and M4 holds C3's bottom at vss. M12, M13 and M25 hold the switch
gate at vss, and M5 keeps M8 off by tying its gate to C3's top.

At the start of track the pump clock rises after clkb has fallen, so M12 is already off when M6
pulls M8's gate down to C3's bottom. M8 joins C3's top to the switch gate, M9 joins C3's bottom
to the input, and M10 keeps M8's gate on C3's bottom. C3 then sits across M11's gate and source,
so M11 is on with a VGS of about 0.9·VDD whatever the input. C4 holds C3's bottom while the
gate node takes its charge from C3. M5 conducts from C3's top to M8's gate until the switch gate
has risen, and the charge it passes is lost to the gate drive, so M5 is drawn at the smallest
width (design review row 65).

At the sampling edge clkb rises: M12 discharges the gate through M13 and M25, M5 turns M8 off and
M4 pulls C3's bottom to vss. A pair of switched-off dummies of M11's size (vinp to voutn, vinn to
voutp) cancels the drain-source coupling in hold; each is drawn in one switch pair with the M11
that shares its hold node.

1.2 Reliability devices
-----------------------

No device sees more than 1.1·VDD across any two terminals. M7 stands between M8's gate, which
rises to C3's top in hold, and M6. The gate discharge path is a stack of three: M25, whose gate is
on C3's top and follows the switch gate, M13 with its gate at vdd, and M12. M14 is a diode from
vdd that precharges C3's top at power-up. C5 and C6 load the pump nodes so the doubler lifts
them by about 0.7·VDD, which bounds M1, M2 and M3 on the first edges after power-up.

2. Ports
========

The block's ports are listed below in the symbol's order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input, 0.9 V common mode, 1.2 Vpp differential
   * - voutp, voutn
     - out
     - top plates of the sampling capacitors
   * - clk
     - in
     - track when high, 1.8 V CMOS
   * - vdd, vss
     - supply
     - 1.8 V and ground

The ports are labelled on metal in the layout's top cell: the inputs, clk, vdd and vss at the
lower edge, the outputs at the upper edge. The stress bench also probes the named inner nets of
the schematic, which the layout labels in its top cell too. They are listed below for side p;
side n is the same with _n.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Net
     - Node
   * - pump_a_p, pump_b_p
     - tops of C1 and C2, the doubler's outputs
   * - boot_top_p, boot_bot_p
     - C3's plates
   * - gate_p
     - M11's gate
   * - m8_gate_p, m8_pull_p
     - M8's gate, and the node between M7 and M6
   * - discharge_upper_p, discharge_lower_p
     - between M25 and M13, and between M13 and M12
   * - clkb, clkd, pump_clk, pump_clk_b, pump_clk_mid
     - the shared clock generator's nets

3. Devices
==========

The devices of one side are listed below with their library cell and body connection; every
transistor has L = 0.15 um. The widths are those of blocks/th/sizes.tcl at the commit that this
datasheet describes.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 30 38

   * - Device
     - Type
     - W (um)
     - Body
     - Role
   * - M1, M2
     - nfet
     - 2
     - vss
     - clock doubler
   * - M3
     - nfet
     - 4
     - vss
     - charges C3's top to vdd in hold
   * - M4
     - nfet
     - 2
     - vss
     - holds C3's bottom at vss in hold
   * - M5
     - pfet
     - 0.42
     - C3's top (own n-well)
     - ties M8's gate to C3's top in hold
   * - M6
     - nfet
     - 1
     - vss
     - pulls M8's gate to C3's bottom at track start
   * - M7
     - nfet
     - 1
     - vss
     - reliability, in series with M6
   * - M8
     - pfet
     - 2
     - C3's top (own n-well)
     - joins C3's top to the switch gate in track
   * - M9
     - nfet
     - 2
     - vss
     - joins C3's bottom to the input in track
   * - M10
     - nfet
     - 1
     - vss
     - holds M8's gate on C3's bottom in track
   * - M11, M11D
     - nfet pair
     - 15 each
     - vss, isolated p-well of the deep n-well ring (n-well at vdd)
     - sampling switch and its off dummy
   * - M12
     - nfet
     - 4
     - vss
     - discharges the gate in hold
   * - M13
     - nfet
     - 2
     - vss
     - reliability, gate at vdd, in series with M12
   * - M25
     - nfet
     - 2
     - vss
     - reliability, gate on C3's top, in series with M13
   * - M14
     - nfet
     - 0.5
     - vss
     - diode from vdd that precharges C3's top at power-up
   * - C1, C2
     - MiM
     - 0.25 pF
     - (none)
     - doubler capacitors, driven by the pump clock and by clkb
   * - C3
     - MiM
     - 0.5 pF
     - (none)
     - bootstrap capacitor
   * - C4
     - MiM
     - 0.15 pF
     - (none)
     - from C3's bottom to vss
   * - C5, C6
     - MiM
     - 0.09 pF
     - (none)
     - from the pump nodes to vss

The shared devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 14 48

   * - Device
     - Type
     - W (um)
     - Body
     - Role
   * - M15, M16
     - nfet, pfet
     - 7, 14
     - vss, vdd
     - inverter, clk to clkb
   * - M17, M18
     - nfet, pfet
     - 2, 4
     - vss, vdd
     - inverter, clkb to clkd
   * - M19, M20
     - nfet
     - 2
     - vss
     - NAND pull-down, clkd at the output and clk at vss
   * - M21, M22
     - pfet
     - 2
     - vdd
     - NAND pull-up, clk and clkd
   * - M23, M24
     - nfet, pfet
     - 6.5, 13
     - vss, vdd
     - inverter, NAND output to the pump clock
   * - CS
     - MiM array
     - 2 x 2 x 1 pF
     - (none)
     - sampling capacitors, one 2x2 common-centroid array with a dummy ring (top1 to voutp,
       top2 to voutn, bottom to vss)

Every nfet sits in its cell's p-tap ring on vss, and M11 with its dummy in the isolated p-well
of the deep n-well ring, tied to vss. The body is never tied to the input, because a p-well at
vinp would forward-bias the dummy's voutn junction at full scale. The pfets of the clock
generator sit in wells on vdd. M5 and M8 of each side sit in wells of their own, tied to that
side's C3 top: in track C3's top is at the input plus about 0.9·VDD, so a well at vdd would be
forward-biased by up to 1 V, and a well shared by both sides would be forward-biased on the lower
side by the difference of the two tops (about 0.56 V at full scale). No junction of M5 or M8 is
forward-biased in any phase, because their sources sit on C3's top and their drains never rise
above it. C1, C2 and C3 are single MiM cells without a dummy ring, because their match does not
matter. The library's switch views carry the kit schematics' junction geometry (0.29 um of
diffusion beyond the gate), so the schematic benches see junction diodes and capacitance.

4. Layout
=========

The layout is drawn by blocks/th/layout.tcl, one Magic script that places the library's cells
and wires them; no kit device and no cell outside the library is placed. The block measures
164.78 by 120.73 um, 19,894 um2 against the 20,000 um2 of the area row. It is symmetric
about a vertical axis: every cell of side n is the mirror image of its twin on side p, and so
is every wire of a side. The plot below is drawn from build/gds/plecta_th.gds by
doc/layout_plot.py.

.. image:: plecta_th_layout.png
   :width: 100%

4.1 Floorplan
-------------

The sampling array (two 1 pF units a side in common centroid inside a ring of dummy units)
sits in the middle. Each side's M11 pair, in its deep n-well ring, sits at the top of the
side's column just outside the array's upper corner. Below it, next to the array, is the side's
switch column (from the top M25, M9, M10, M8, M5, M7, M6, M4, M3, M14, M13, M12, M2 and M1); the
nfet cells abut so that their p-tap rings merge, and M8 and M5, each in an n-well of its own
on that side's C3 top, lie 16 um below the deep n-well. Outside the switch column are the MiM
capacitors, from the top C3, C4, C2, C1, C6 and C5. The clock generator is one row of cells
below the array, nfets left of the axis and pfets right, above the input lines.

4.2 Hold and input wiring
-------------------------

The array brings its top plates to two metal5 buses along its upper edge. Each is extended on
metal5 to its pair, voutp's to the left and voutn's to the right, and both are as long as each
other. From each pair's two drain tracks (M11's and its dummy's) a 1.18 um metal4 riser rises
to the upper bus's top with its via4 on its own bus. The outputs leave on 1.18 um metal4 strips
from the lower bus to the upper edge, each joining its own bus and crossing the other side's.
The hold wiring thus uses metal4 and metal5 over the array, because the array's own buses are
metal5. Both sides have the same layers and lengths (tests/th_layout.test hold_wiring_equal),
and the extraction gives voutp and voutn 127.8 and 128.6 fF to vss.

Each input enters at the lower edge on a 0.8 um metal3 trunk that runs up the outer edge of its
own side to M9 and its M11; a second trunk up the other side's outer edge feeds the cancelling
dummy there, and a metal4 line along the lower edge joins the two. No other net runs along an
input line on metal4 within 1 um of it, and the clock generator stands clear above them:
with the generator over the lines, the extraction gave 4.1 fF from pump_clk_b to vinn alone
and the hold step failed (design review row 53). Input wiring thus runs at the block's outer
edges and along its lower edge, and hold wiring at its top; the two meet only in the pair
cells.

In the pair cell every finger has its drain on the left and its source on the right, as the
library's matching rule asks, so the gaps between its eight fingers put the dummy's source
beside a drain four times and M11's three times. The cell extracts 7.82 fF from the drains to
the dummy's source and 6.61 fF to M11's, and that 1.2 fF is what sets the feedthrough after
extraction (section 5); the schematic has none of it.

4.3 Wiring
----------

Every other net is wired by the grid router of blocks/route.tcl on metal3 (vertical) and metal4
(horizontal) at a 0.78 um pitch with 0.38 um wires. Pins are reached by via2 on the cells'
metal2 tracks and by via1 and via2 on their tap rings. The router keeps 0.3 um from other nets,
0.4 um from metal wider than 3 um and 1.34 um of metal3 from every MiM (capm.11), and never
runs over a MiM or the array. Each side's nets are routed on side p and mirrored. The shared
nets run from each side to a terminal left of the clock generator and its image, and the
generator is then wired to both, so the generator, which is not symmetric, constrains no
mirrored wire. vss also uses the array's metal3 sheet. A net that finds no path sends the
router back to the start with that net first, up to twelve orders; the committed sizes route
on the fourth.

4.4 Checks
----------

The layout passes the kit's KLayout DRC deck and Magic's full rules, and LVS against the
xschem netlist, in the signoff run of section 5. ``make check-rings`` follows it into every
library cell that it places and finds 13 rings closed and 34 dummy sites filled. Its LEF
(blocks/th/plecta_th.lef) and symbol are committed views, each naming its generator, and
signoff's rebuilt check holds them equal to a fresh build.

5. Figures after extraction
===========================

Every row is judged at the three CI corners, tt (27 °C, 1.8 V), ss_cold_low (ss, −40 °C,
1.62 V, res and cap high) and ff_hot_high (ff, 125 °C, 1.98 V, res and cap low). The table
gives three netlists, each from a run of 2026-12-25 with signoff 1.6c:

- schematic: ``signoff sim signoff/plecta_th.toml BENCH --schematic`` for each bench, on the
  tree of commit 99da135 (the sizes of design review rows 65 and 66);
- c: the layout extracted with capacitance only, in ``signoff run signoff/plecta_th.toml`` as
  ``make test`` runs it in CI (.ci/run on a clean clone of commit 99da135, two cores);
- rc, before: Magic's rc extraction, in ``make signoff-rc`` on a clean clone of commit f7c95bd
  (the run plecta_th-rc, six cores, 35 minutes for the rows and 42 for the faults), with the
  sizes before rows 65 and 66. ``make signoff-rc`` was not rerun after the resizing, so these
  figures, and those of the rc paragraphs below, are of the earlier sizes.

Magic numbers the pieces of the rc netlist differently from one extraction to the next, so
two rc runs of one layout differ slightly (THD at tt −83.90 and −83.92 dBc).

The junction goal, the noise band and the transient-noise ratio are the project's own checks
(tests/all.tcl) on the same runs; the transient-noise bench runs on the schematic only. The
area is 19,894 um2 against 20,000 um2 (met), and the c extraction puts 1,062 fF of wiring
capacitance in the block (plecta_th.wiring_fF).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 14 14 14 10

   * - Row
     - Limit
     - Netlist
     - tt
     - ss_cold_low
     - ff_hot_high
     - Status
   * - THD (dBc)
     - ≤ −64
     - schematic
     - −77.7
     - −100.1
     - −89.6
     - met
   * -
     -
     - c
     - −97.1
     - −90.4
     - −97.9
     -
   * -
     -
     - rc, before
     - −83.9
     - −92.2
     - −77.4
     -
   * - THD, stretch (dBc)
     - ≤ −70
     - schematic
     - −77.7
     - −100.1
     - −89.6
     - met
   * -
     -
     - c
     - −97.1
     - −90.4
     - −97.9
     -
   * -
     -
     - rc, before
     - −83.9
     - −92.2
     - −77.4
     -
   * - settling error (mV)
     - ≤ 0.3
     - schematic
     - 0.000033
     - 0.0000005
     - 0.00025
     - met
   * -
     -
     - c
     - 0.00076
     - 0.00041
     - 0.0017
     -
   * -
     -
     - rc, before
     - 0.012
     - 0.0040
     - 0.027
     -
   * - stress (VDD)
     - ≤ 1.10
     - schematic
     - 1.042
     - 1.200
     - 1.042
     - met on c; 1.200 on the schematic (design review row 67)
   * -
     -
     - c
     - 1.044
     - 1.079
     - 1.035
     -
   * -
     -
     - rc, before
     - 1.030
     - 1.076
     - 1.026
     -
   * - supply (uA)
     - ≤ 40
     - schematic
     - 10.04
     - (tt only)
     - (tt only)
     - met
   * -
     -
     - c
     - 15.87
     - (tt only)
     - (tt only)
     -
   * -
     -
     - rc, before
     - 15.08
     - (tt only)
     - (tt only)
     -
   * - junction forward bias (V), own goal
     - ≤ 0.3
     - schematic
     - 0.087
     - 0.107
     - 0.099
     - met (stand-in check)
   * -
     -
     - c
     - 0.097
     - 0.127
     - 0.077
     -
   * -
     -
     - rc, before
     - 0.207
     - 0.124
     - 0.103
     -
   * - hold step (mV), mean ± 3σ of 40 samples at tt
     - −1.5 to 1.5
     - schematic
     - −0.25 to 0.26
     - (tt only)
     - (tt only)
     - met
   * -
     -
     - c
     - −0.25 to 0.32
     - (tt only)
     - (tt only)
     -
   * -
     -
     - rc, before
     - −0.94 to 0.98
     - (tt only)
     - (tt only)
     -
   * - feedthrough (dB)
     - ≤ −55
     - schematic
     - −128.8
     - −132.1
     - −127.2
     - met
   * -
     -
     - c
     - −65.8
     - −66.7
     - −64.8
     -
   * -
     -
     - rc, before
     - −65.8
     - −66.7
     - −64.8
     -
   * - noise at 125 °C (uV), worse side
     - ≤ 60
     - schematic
     - 48.8
     - 46.2
     - 51.9
     - met on schematic and c; missed on rc (plecta_th-rc:spec:noise)
   * -
     -
     - c
     - 46.9
     - 44.6
     - 49.6
     -
   * -
     -
     - rc, before
     - 115.9
     - 115.4
     - 116.5
     -
   * - noise over sqrt(kT/C), own band
     - 0.97 to 1.15
     - schematic
     - 0.955
     - 0.955
     - 0.955
     - missed (plecta:noise_band)
   * -
     -
     - c
     - 0.958
     - 0.957
     - 0.959
     -
   * -
     -
     - rc
     - 2.35
     - 2.47
     - 2.24
     -
   * - droop, stretch (mV)
     - ≤ 0.1
     - schematic
     - 0.0001
     - 0.0002
     - 0.0002
     - met
   * -
     -
     - c
     - 0.0002
     - 0.0003
     - 0.0001
     -
   * -
     -
     - rc, before
     - 0.0074
     - 0.0021
     - 0.0019
     -
   * - transient over .noise, side p, own item
     - 0.85 to 1.15
     - schematic
     - 1.034
     - 1.035
     - 1.023
     - met on the schematic (plecta:tnoise)

On the c netlist, which CI signs off, every row of the specification is met, and the run ends
SIGNOFF OPEN for the junction goal alone, which signoff can't judge (section 6). On the rc
netlist, before the resizing, every row but noise was met; noise stands in signoff/pending
with its cause below.

What the wiring changes, from the schematic to the c netlist:

- THD at tt rises from −77.7 to −97.1 dBc, and at ff_hot_high from −89.6 to −97.9 dBc; at
  ss_cold_low it falls from −100.1 to −90.4 dBc. On the schematic a few samples near ±0.55 V
  carry errors of about 89 uV that the c netlist does not show (design review row 67). Before
  the resizing the c netlist gave −87.9, −92.3 and −77.9 dBc and the rc netlist −83.9, −92.2
  and −77.4 dBc.
- Feedthrough rises from about −130 to −65 dB, so it is capacitive: the pair cell puts 1.2 fF
  more between the drains and the dummy's source than between the drains and M11's source
  (section 4.2), against 2.29 pF of hold node. By hand, 20·log10(1.2 fF / 2.29 pF) =
  −65.6 dB, against −65.8 dB at tt.
- Supply current rises from 10.0 to 15.9 uA, with the wiring's capacitance on the clock nets
  and on each side's C3 plates, which swing by up to VDD each period.
- The hold node grows from 2.10 to 2.29 pF at tt (the noise bench's 1 MHz probe); the
  extraction gives voutp and voutn 127.8 and 128.6 fF to vss.
- Stress at ss_cold_low falls from 1.200 on the schematic to 1.079 on the c netlist (design
  review row 67).

The noise row on the rc netlist. The bench integrates the .noise of the output port from 1 Hz
to 100 GHz. On the rc netlist the port, with the bench's 50 fF load, lies a few ohms of wiring
away from the hold capacitor (3.9 and 5.8 Ω to voutp's two units, 14 Ω of vss to the array).
In thermal equilibrium the port's own voltage then has the variance kT/C of its load, 331.6 uV
at 125 °C, spread up to the pole of those ohms with 50 fF, about 1 THz, and the integral to
100 GHz takes in part of it: study/rc_noise/held_noise.tcl, on the rc noise run at tt, gives
115.1 uV to 100 GHz, 213.4 uV to 1 THz and 329.0 uV to 100 THz. Across the hold capacitor, the
mean of (top − bottom) over voutp's two units, which is the voltage of the sampled charge, the
same netlist gives 48.6, 46.0 and 51.5 uV to 100 GHz at tt, ss_cold_low and ff_hot_high,
against kT/C of 49.4, 46.9 and 52.2 uV. On the c netlist the port and the capacitor are one
node, and the script reads the bench's figure (46.94 uV at tt). On a stand-in of two 1 pF
units 5 Ω from a 50 fF port the script reads the hand figures within 2 % (tests/rc_noise.test).
Meeting the row as the bench reads it would need under about 0.5 Ω from the port to the
capacitor and back through vss (4kTR over 100 GHz within the 34 uV left at ff_hot_high), which
no wiring of this block gives. Reading the hold capacitor instead changes the bench that the
architecture gives, so the row stays open until a design review of that change.

The benches run at ngspice's default tolerances. Rerun with reltol 1e-4 and chgtol 1e-16, the
THD deck on the schematic at tt gave −93.7 dBc against −95.3 dBc, and one hold-step sample
moved by 0.7 uV, so a THD figure below about −90 dBc carries the solver's own error, far inside
the row's limit.

With the sizes before the resizing, under the planted fault th_bootcap_tenth (C3 at a tenth
of its sized value, through the sizing code) the THD row on the schematic read −24.7, −8.3 and
−45.9 dBc at the three corners and failed. Under th_unit_dropped (one 1 pF unit of voutp's
group drawn as a dummy by the array generator, so that layout and schematic agree) the hold
step on the schematic lay between −10.23 and −7.88 mV (mean ± 3σ) and failed. With the
present sizes both fail their rows on the c netlist in CI, and th_unit_dropped_layout (the
same unit dropped from the layout only) fails LVS.

The hold step is the mean of 40 fixed-seed mismatch samples at tt, plus and minus three sigma.
Before the resizing each side's pedestal was −11.99 mV at tt on the schematic without
mismatch, of which about 5 mV
comes from the input's dip through the 50 Ω source at the sampling edge (design review row 39);
from a 1 mΩ source the pedestal is −7.12 mV against the sizing's hand figure of −6.38 mV. The
droop is below the simulator's voltage resolution on the schematic and the c netlist, because
the hold node sees only switches held well below threshold and reverse-biased junctions.

On the schematic and the c netlist the noise row holds with margin, but the sampled noise lies
below the kT/C of the hold node's own capacitance, at 0.955 of it on the schematic and 0.957 to
0.960 on the c netlist, where the band of the design review starts at 0.97. A lone M11 with an
ideal gate drive samples 0.949 of kT/C in the kit's model (study/noise_model/lone_switch.sp), so
the shortfall comes with the model of the switch in triode (design review row 41). The own
check stays open in signoff/pending. The transient-noise bench runs at each corner's own
temperature on the schematic (``signoff sim`` of tnoise, from ``make test``, because no row of
the specification uses it): 43.7, 36.3 and 53.1 uV of sampled noise against 42.2, 35.1 and
51.9 uV from .noise.

6. Benches
==========

Each bench is an ngspice deck run by signoff, one thread a run, with a 50 Ω source per side and
50 fF of load per side. The measurement of each row is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Method
   * - benches/thd.sp, checks/fft.tcl
     - 64 samples of voutp − voutn, each read 50 ns after its sampling edge, from the fifth
       clock period on; input on bin 29 (4.53125 MHz). The deck writes the samples with the
       clk voltage at each instant; checks/fft.tcl refuses a record that is not 64 evenly spaced
       samples read in hold, takes a rectangular 64-point DFT and folds harmonics 2 to 9 into
       the 32 bins. Its THD of a known distorted sine agrees with ngspice's fourier analysis
       within 0.001 dB (tests/fft.test).
   * - benches/settle.sp
     - the input steps from −0.6 V to +0.6 V differential at the start of one track phase and
       back two periods later; the error is the held differential output against the port's
       at the clk falling edge, the larger of the two as a magnitude in mV. On an RC stand-in
       the deck reads the hand figure within 3 % (tests/benches.test).
   * - benches/stress.sp
     - generated by benches/stress_deck.tcl from the block's netlist and the cells' views: vdd
       ramps up in 1 us with clk held low, and once more with clk held high, then eight periods
       of the THD input follow. The deck prints the largest \|VGS\|, \|VGD\| or \|VDS\| of every MOS
       over the final VDD, and the largest forward bias of any source or drain junction to its
       well. On a stand-in with held nets the deck reads the hand figures exactly
       (tests/benches.test).
   * - benches/supply.sp
     - average vdd current from 0.5 us to 1.5 us (ten periods) with the THD input; a 90 kΩ
       stand-in reads 20 uA (tests/benches.test).
   * - benches/hold_step.sp
     - DC input at 0.9 V on both sides; each side's held output 10 ns after the third sampling
       edge (the middle of the clk fall, 245.5 ns) minus its tracked output 1 ns before it. The
       deck prints both pedestals and hold_step_mv, side p minus side n, signed. On ideal
       switches with a capacitive kick from clk the deck reads the hand figures within 1 % in
       both orders (tests/benches.test).
   * - benches/feedthrough.sp
     - three track phases, then clk held low while a 1.2 Vpp differential sine at 4.9 MHz runs
       on; single-bin DFTs of the held and the input differential voltages over 49 whole periods
       from 0.3 us to 10.3 us, and their ratio in dB. On capacitive dividers of 10 fF and 20 fF
       into 2.05 pF the deck reads −42.78 dB by hand within 0.05 dB.
   * - benches/noise.sp
     - clk held high, with bench-only sources that hold C3 at vdd so that the track operating
       point exists in DC; .noise from each input source to its hold node, 1 Hz to 100 GHz,
       integrated. ktc_uv is sqrt(kT/C) at the run's temperature, with C the hold node's
       capacitance from a 1 MHz current probe in the same operating point. Resistors into 2 pF
       and 3 pF read 51.78 and 42.45 uV by hand at 125 °C, within 0.5 %. checks/noise_band.tcl
       judges noise_uv against 0.97 to 1.15 times ktc_uv.
   * - benches/droop.sp
     - DC input at +0.6 V and then −0.6 V differential; the held differential output from 2 ns
       to 52 ns after the third sampling edge. The deck prints both changes, signed, and the
       larger magnitude as droop_mv. A 10 MΩ leak on either side reads the hand figure within
       1 % at the polarity that holds 1.2 V there.
   * - benches/tnoise.sp, checks/tnoise.tcl
     - the .noise figure of side p as in benches/noise.sp, then a Gaussian source in series with
       side p's input (trrandom, a new value every 128.1 ps), sized from that figure and the
       track transfer weighted with the source's sinc² shape. The clock then runs, and the rms
       of 200 held values of voutp, 50 ns after each sampling edge, is tnoise_uv. trrandom is
       used because trnoise draws from a pool that ngspice fills before the seed is read, so
       its runs do not repeat. checks/tnoise.tcl holds tnoise_uv within 15 % of the .noise
       figure. On an ideal switch into 2.05 pF the deck reads 44.86 uV against 44.96 uV of
       kT/C at 27 °C, and 42.10 uV in the transient (tests/tnoise.test).

signoff can't judge the junction goal of plecta_th.toml: it gives a goal only the figures
that a row reads, and no row reads junction_v, which the stress bench prints beside the stress
figure. tests/all.tcl reads junction_v from the stress runs of the same signoff run instead
(checks/stress_junction.tcl), and signoff/pending says so in a row whose reason starts with
'tool:'.

7. Start-up
===========

At power-up C3's top starts near 0 V, and M14 precharges it to VDD − Vt before the first hold
pump. With clk held high during the ramp M4 is off and C3's bottom floats up with its top, so the
first samples after the clock starts are not valid. The stress bench covers both ramps; the
THD bench starts its record at the fifth period of a run that begins with vdd up.

8. Resistance of the switch cells
=================================

Magic's rc extraction, which the specification names for the block, was compared with a hand
calculation and with KLayout's resistance extractor on the library's nfet pairs
(study/rc_extraction, reproduced by its run.sh). The 90 to 120 Ω per finger that it gives the
signed-off 10/0.15 pair is an artefact: Magic, reading 5 um fingers from the GDS, feeds each
source and drain from one point and runs the current along the diffusion strip. The drawn value
is 21 to 25 Ω per finger (31 to 34 Ω beyond the centre bridge), mostly the single licon column
and the single via1 of each stub. The 15/0.15 pair of M11 is extracted correctly, at 28 to 31 Ω
per finger, within 1 Ω of KLayout and 3 Ω of the hand figure.

The table below gives M11's on-resistance at tt and 27 °C with its gate 1.6 V above 0.9 V, and
the THD at tt with both sides' pairs swapped for each netlist (study/rc_extraction, ron.tcl and
thd_swap.tcl).

.. list-table::
   :header-rows: 1

   * - M11's pair netlist
     - On-resistance
     - THD at tt
   * - capacitance only
     - 64.7 Ω
     - −94.1 dBc
   * - rc
     - 82.0 Ω
     - −92.3 dBc

Most of the 1.8 dB comes from the gate resistance of about 830 Ω per finger that the rc
netlist adds; with those resistors shorted the THD is −93.9 dBc.

9. Behavioural model
====================

models/plecta_th.va is a Verilog-A model of the block with the symbol's ports (section 2), for
use in place of the extracted netlist at system level. OpenVAF compiles it to
build/osdi/plecta_th.osdi (``make model``), and ngspice 45 loads it with ``pre_osdi``:

.. code-block:: spice

   .control
   pre_osdi /path/to/build/osdi/plecta_th.osdi
   .endc
   .model plecta_th_tt plecta_th corner=0
   nth vinp vinn voutp voutn clk vdd vss plecta_th_tt

Each side is a switch from its input to its output, whose conductance follows clk through a
logistic step of 20 mV at VDD/2. In track the on-resistance is a cubic in the input less
0.9 V, into the hold capacitance, and the switch's conductance carries its thermal noise, so
.noise in track integrates to kT/C of the hold node. A noiseless copy of the switch holds the
sampled input on an inner node. At the falling clk edge the pedestal, a quadratic in that
sampled input, is added as a charge once the switch has opened, and it is taken out again at
the next rising edge while the switch is on. In hold the input reaches the output through
cft, which is negative because the block's residual coupling comes from the other side's
input (section 4.2). vdd draws qsup a period, half at each clk edge. The model has no event
constructs, because OpenVAF evaluates an @(cross) body at every step.

The parameter ``corner`` selects one of three sets (0 tt, 1 ss_cold_low, 2 ff_hot_high), which
models/plecta_th_params.va holds. ``make fit`` writes that file with models/fit.tcl, which runs
three fitting benches on the capacitance-only extraction at each CI corner with ``signoff
sim``: benches/fit_track.sp (on-resistance and hold capacitance from a 1 MHz current probe in
track, inputs at 0.6 to 1.2 V in steps of 0.1 V, C3 forced as in the noise bench),
benches/fit_pedestal.sp (held less tracked output at the same seven DC levels through the
50 Ω sources) and benches/fit_hold.sp (the held change over a 0.6 V differential step in hold,
and the vdd charge a period with the clock running and the inputs at 0.9 V). None uses the
THD stimulus. The fitted values are listed below (make fit on 2026-12-25, on the tree
committed with the resizing of design review row 65).

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Parameter
     - Unit
     - tt
     - ss_cold_low
     - ff_hot_high
   * - ron0
     - Ω
     - 56.35
     - 58.89
     - 58.30
   * - ron1
     - Ω/V
     - 4.461
     - 7.504
     - 2.373
   * - ron2
     - Ω/V²
     - −1.529
     - −1.574
     - −1.562
   * - ron3
     - Ω/V³
     - 0.242
     - −0.028
     - 0.303
   * - ped0
     - mV
     - −9.684
     - −5.467
     - −12.860
   * - ped1
     - mV/V
     - −0.333
     - −0.625
     - −0.350
   * - ped2
     - mV/V²
     - −0.390
     - −0.290
     - −0.579
   * - chold
     - pF
     - 2.1936
     - 2.4441
     - 1.9569
   * - cft
     - fF
     - −1.154
     - −1.155
     - −1.153
   * - qsup
     - pC
     - 1.5766
     - 1.3692
     - 2.3560

The pedestal coefficients are the bench's held-less-tracked steps scaled by
(C + 50 fF)/C, because the model puts its charge on its own capacitance C = chold + cft and
the bench's load shares it. cft is the bench's differential ratio times (C + 50 fF), and chold
is the track capacitance less cft.

The model is held against the extracted block by checks/model_agreement.tcl (``make
check-model``, which ``make test`` runs after the sign-off run). It runs the project's THD,
hold-step and noise benches with the model in place of the block at each CI corner, and takes
the block's figures from the same build: THD from the sign-off run, and again with the deck
rerun at reltol 1e-4, which becomes the reference where the two differ by more than 1 dB;
the pedestal per side from the hold-step bench at its nominal sample (``signoff sim ...
hold_step --samples 0``); the noise per side from the sign-off run. The tolerances are 3 dB
for THD, 10 % or 0.2 mV for the pedestal, whichever is larger, and 5 % for the noise. The
table below gives side p (side n is within 0.06 mV and 0.02 uV of it) from the check run on
2026-12-25 against the sign-off run of plecta_th on the tree committed with the resizing of
design review row 65.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Figure
     - Corner
     - Model
     - Block
     - Difference
     - Verdict
   * - THD (dBc)
     - tt
     - −112.57
     - −97.12 (−92.75 at reltol 1e-4)
     - −19.82
     - missed
   * -
     - ss_cold_low
     - −111.72
     - −90.39 (−105.51)
     - −6.20
     - missed
   * -
     - ff_hot_high
     - −114.03
     - −97.86 (−94.48)
     - −19.55
     - missed
   * - pedestal (mV)
     - tt
     - −9.469
     - −9.442
     - −0.026
     - met
   * -
     - ss_cold_low
     - −5.357
     - −5.352
     - −0.005
     - met
   * -
     - ff_hot_high
     - −12.539
     - −12.511
     - −0.028
     - met
   * - noise (uV)
     - tt
     - 49.39
     - 46.94
     - 5.22 %
     - missed
   * -
     - ss_cold_low
     - 46.85
     - 44.61
     - 5.03 %
     - missed
   * -
     - ff_hot_high
     - 52.21
     - 49.59
     - 5.29 %
     - missed

The pedestal agrees at every corner. THD misses by 6 to 20 dB, and at every corner the block's
figure moves by 3 to 15 dB between the bench's reltol and a tenth of it. The on-resistance is fitted
with C3 forced to vdd in a DC operating point, where the bootstrapped gate drive is fixed, so
the fit holds only the channel's own input dependence (55 to 58 Ω at tt, almost linear). A
trial fit of the on-resistance in operation (67.6 to 77.6 Ω at tt, read with a 10 uA probe
late in track with the clock running) gave −113.3 dBc as well. The study of the sample's
memory (study/thd_memory, run of 2026-12-25 at tt) shows why: the block's sample depends on
the input before the edge (a step in the previous hold phase moves it by 7.6e-5 of the step,
a step 10 to 25 ns before the edge by 7 to 55 uV, unequally for the two signs), and the
model, whose sample depends on the input at the edge alone, moves by nothing. A model state
for that memory is not built (design review row 63). The noise misses by 0.3 % at most,
because the model integrates to exactly kT/C of its hold node and the block samples 0.957 to
0.959 of its own (design review rows 41 and 64). Both stay open in signoff/pending (plecta:model_agreement), and the model is
not retuned to meet them.

The block is handed over with the views below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - File
   * - layout
     - build/gds/plecta_th.gds, built by ``make`` (GDS is not committed)
   * - abstract
     - blocks/th/plecta_th.lef, written by blocks/th/layout.tcl
   * - symbol and schematic
     - blocks/th/plecta_th.sym and blocks/th/plecta_th.sch, written by blocks/th/schematic.tcl
   * - behavioural model
     - models/plecta_th.va with models/plecta_th_params.va, written by models/fit.tcl
   * - datasheet
     - this document

10. Characterisation over the full grid
=======================================

The specification holds every row at tt, ss, ff, sf and fs, at −40, 27 and 125 °C and at 1.62
to 1.98 V. signoff/plecta_th_pvt.toml judges the same extracted block with the same benches and
goals as CI (both include signoff/plecta_th.common.toml) at the nine locked corners: the five
processes with nominal passives, and ss and ff each with res and cap low and high. Each corner
runs at −40, 27 and 125 °C and at 1.62, 1.8 and 1.98 V, so the grid has 81 points (27 for
the noise row, which the specification gives at 125 °C, and the supply row at tt, 27 °C and
1.8 V only). The hold step takes its 40 fixed-seed mismatch samples at the nine points of tt.
Like CI, the grid uses the capacitance-only extraction. ``make characterise`` runs it on every
core that the process may use, reads the junction goal from its stress runs, runs the
crossings and types the table below.

Before the first run, one grid point (sf, 125 °C, 1.98 V, every bench but the sampled hold
step) took 59 s on eight cores and 172 s of processor time. The whole grid was estimated at
81 such points and 360 hold-step samples of about 18 s, about 20,400 s of processor time or
43 minutes on eight cores. The first run took 39.3 minutes on eight cores (18,264 s of
processor time). It met every binding row except the hold step at tt, whose 3σ band reached
−2.43 to 2.29 mV at −40 °C and 1.8 V, and the droop stretch row missed at 13 hot points (up to
1.68 mV at fs, 125 °C, 1.8 V). The stress bench also stopped at one point (ss, 125 °C, 1.8 V)
on a timestep failure under KLU, so the generated stress deck now runs on ngspice's default
solver, which gives the same figures at the CI corners. Design review rows 65 and 66 give the
causes and the mend: M5
at 0.42 um, M3 at 4 um, M1 and M2 at 2 um and M12 at 4 um, with the doubler capacitors and the
clock drivers that the sizing then gives. The block's outline did not change. Every figure of
this datasheet is of the mended design unless it names another commit.

The second run, on the mended design, took 54 minutes on six cores (18,873 s of processor
time; two cores ran CI beside it) and ended SIGNOFF OPEN with the junction goal alone, which
signoff can't judge (signoff/pending, plecta_th_pvt:goals). Every row is met at every point.
The table below is typed from its values by doc/th_grid.tcl; the typical value is the worst at
tt and 1.8 V, at 27 °C or, for the noise row, at 125 °C.

.. include:: plecta_th_grid.rst

The plot below shows THD at every grid point and the hold step's band at the nine points of
tt. No plotting package is installed on the machine, so doc/th_grid_plot.tcl writes the SVG
directly from the same values file.

.. image:: plecta_th_grid.svg
   :width: 100%

After the mend the worst THD is at ff_rc_high, −40 °C, 1.98 V (−83.4 dBc), no longer at the
hot corners with small passives, where the first run found −77.9 dBc. The worst stress is at
ss_rc_high, −40 °C, 1.62 V and the worst feedthrough at the corners with small capacitance
(ff_rc_low). The hold step's band is widest at tt, −40 °C, 1.62 V (−0.66 to 0.72 mV), where
the doubler's headroom is least. checks/stress_junction.tcl reads the junction goal from the
grid's 81 stress runs: the largest forward bias is 0.127 V at ss_rc_high, −40 °C, 1.62 V,
against 0.3 V.

10.1 Crossings
--------------

Before the corners count as closed, the shortest bench that runs the clock, feedthrough (5 to
6 s a run; the noise bench is shorter but forces its operating point), runs at the crossings
that the specification's ranges allow, all at 1.62 V: slow and cold and slow and hot (ss and
sf at −40 and 125 °C, where a switch is slowest), fast and hot (ff), and the passives against
the transistors (ss_rc_low and ff_rc_high), each at −40 and 125 °C. ``make crossings`` runs
them with ``signoff sim`` and writes build/signoff/plecta_th_crossings. Feedthrough is met at
every crossing, against at most −55 dB, with the switch turned off and the clock running; the
figures are listed below (make crossings of 2026-12-25 on the tree of commit 99da135).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner, 1.62 V
     - −40 °C (dB)
     - 125 °C (dB)
   * - ss
     - −65.78
     - −65.79
   * - sf
     - −65.76
     - −65.77
   * - ff
     - −65.77
     - −65.77
   * - ss_rc_low
     - −64.84
     - −64.84
   * - ff_rc_high
     - −66.67
     - −66.68

Every crossing is also a point of the grid, where every bench runs.
