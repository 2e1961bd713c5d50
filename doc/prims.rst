==========================
Plecta primitive library
==========================

1. Design
=========

Each primitive is drawn by one generator in prims/, a Magic 8.3 Tcl script run in batch with the
kit's magicrc::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        prims/mim_array.tcl groups=2 units=2 unit=1.0 ring=1 </dev/null

A generator takes key=value parameters, checks every one before it draws, and writes one cell
whose name carries its parameters. From the same parameter set it writes the layout
(build/mag and build/gds), an xschem symbol (build/sym), a LEF abstract of CLASS BLOCK
(build/lef) and the SPICE subcircuit that is the cell's LVS schematic (build/spice). A missing,
unknown, repeated or garbled parameter, a value past its limit, or the kit name of any kit other
than sky130A stops the generator with exit code 1 and a message of the form
``mim_array.tcl: error: parameter ring = 3 is above its limit 2``, and every file written so
far is removed.

Devices are placed with Magic's own sky130 device generators and wired in the top cell. Ports
are labelled on plain metal patches in the top cell. The symbols, LEF and SPICE views of the
signed-off instances are committed in views/ and held equal to a fresh build by signoff.

Numbers in a cell name are written in their shortest exact form with p for the point (w10,
l0p15). The MiM unit keeps one decimal (u1p0).

2. Generators
=============

2.1 Common-centroid MiM array
-----------------------------

prims/mim_array.tcl draws an array of cap_mim_m3_1 units in groups, surrounded by a ring of
dummy units. The unit side follows the kit's model equation C = ca·(w + dw)·(l + dw), with ca
and dw read from the kit's capacitor parameters, so a 1 pF unit is 22.21 um square and a 100 fF
unit 6.92 um square. The parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Range
     - Meaning
   * - unit
     - pF
     - required
     - 0.01 to 1.8
     - capacitance of one unit (side 2.08 to 29.85 um)
   * - units
     -
     - required
     - 1 to 32
     - units in each group
   * - groups
     -
     - required
     - 1 to 8
     - groups, one top-plate port each
   * - ring
     - units
     - 1
     - 0 to 2
     - width of the dummy ring

The cell is named plecta_mim_cc_<groups>x<units>_u<unit>_r<ring>. Its ports are top1 to
top<groups> on metal4 at the top edge, and bot on metal3 at the lower left corner.

Core sites are paired through the array centre and the pairs are dealt to the groups, nearest
the centre first, so every group's centroid is the array centre when units is even. The 2x2
core is ABBA. The bottom plates form one metal3 sheet. Each top plate reaches its group's track
through a metal4 tab and a metal5 stub, and every group has a track in each core column's
channel, so in the 2x2 array both groups have equal track, bus and stub lengths and six via4
each. Both plates of a dummy unit are tied to bot, and LVS drops the dummies as shorted
devices.

2.2 Switch pair
---------------

prims/switch_pair.tcl draws one or two nfet_01v8 or pfet_01v8 switches as a row of single-finger
devices, all in the same orientation. Fingers alternate AB and BA, so an even finger count
puts both devices' centroids at the row centre. A dummy finger of the same size closes each end
of the row with gate, drain and source tied to b. The nfet row sits in a closed p-tap ring, and
the pfet row in an n-well with a closed n-tap ring, each tied to b. The parameters are listed
below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Range
     - Meaning
   * - type
     -
     - required
     - n, p
     - device type
   * - w
     - um
     - required
     - 0.42 to 100
     - total width of each device, at least 0.42 um a finger
   * - l
     - um
     - required
     - 0.15 to 10
     - channel length
   * - fingers
     -
     - 1
     - 1 to 16
     - fingers of each device
   * - devices
     -
     - 2
     - 1, 2
     - switches in the row
   * - share
     -
     - none
     - none, source, drain, gate
     - terminal common to both devices (two devices only)

The cell is named plecta_<n|p>sw_w<w>_l<l>_f<fingers>_d<devices>_<share>. Its ports are d1 g1
s1 d2 g2 s2 b. A shared terminal appears once without its digit, and a single device has d g s
b. The finger width and l must lie on the 0.005 um grid.

Each source and drain strip runs down to one of four metal2 tracks, and the gates up to two
more. The tracks of each pair swap at the row centre, so both devices see the same neighbours
and equal stub lengths. The gate-contact metal1 pads are extended to meet the minimum metal1
area.

2.3 Current mirror
------------------

prims/mirror.tcl draws an nfet_01v8 or pfet_01v8 current mirror as a row of single-finger unit
devices, all in the same orientation. The diode-connected input unit is placed in the middle of
the row with the output units split on both sides (O O I O O for 1:4), so an even ratio puts
both centroids on the input unit. Each end of the row holds one or two dummy units of the same
size. The nfet row sits in a closed p-tap ring, and the pfet row in an n-well with a closed
n-tap ring. The parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Range
     - Meaning
   * - type
     -
     - required
     - n, p
     - device type
   * - w
     - um
     - required
     - 0.42 to 20
     - width of one unit
   * - l
     - um
     - required
     - 0.15 to 20
     - channel length of one unit
   * - ratio
     -
     - required
     - 1 to 16
     - output units per input unit
   * - dummies
     -
     - 1
     - 1, 2
     - dummy units at each end of the row

The cell is named plecta_<n|p>mir_w<w>_l<l>_r<ratio>_d<dummies>, and w and l must lie on the
0.005 um grid. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Connection
   * - in
     - metal2
     - input
     - drain of the input unit and every gate
   * - out
     - metal2
     - output
     - drains of the output units
   * - s
     - metal2
     - inout
     - every source
   * - b
     - metal1
     - inout
     - tap ring and dummies

Drain and source strips run down to three metal2 tracks (in, out and s, from the row outwards),
and the gate pads up to a gate track that also carries in. A metal2 riser over the input
unit's drain joins the in track to the gate track. The gate pads are extended up to the gate
track, which also meets the minimum metal1 area. Gate, drain and source of every dummy are tied
to the ring on metal1, so LVS drops the dummies as shorted devices. The dummy centres are
written to the cell property plecta_dummy_sites.

3. Signed-off instances
=======================

The first three instances below are used by the blocks: the track-and-hold's sampling array,
its sampling switch M11 with the dummy of the same size, and the charge front end's excitation
switch. The fourth is the 1:4 nfet mirror of 2/16 units that the mirror rows measure. The
figures come from ``signoff run signoff/plecta_prims.toml`` (signoff 1.6c) on 2026-12-24, on
the tree of the commit that added each cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - DRC, LVS, LEF
   * - plecta_mim_cc_2x2_u1p0_r1
     - 105.43 × 102.83
     - 10,841
     - 412.7
     - clean, matched, pass
   * - plecta_nsw_w10_l0p15_f2_d2_none
     - 8.90 × 10.97
     - 102.7
     - 17.1
     - clean, matched, pass
   * - plecta_psw_w6_l0p5_f2_d2_none
     - 11.36 × 9.38
     - 106.5
     - 30.5
     - clean, matched, pass
   * - plecta_nmir_w2_l16_r4_d1
     - 119.38 × 6.59
     - 818.3
     - 65.2
     - clean, matched, pass

The matching rows were run on the extracted netlists, 40 Monte Carlo samples at tt with fixed
seeds. Each bench prints a signed error in a fixed order (side 1 against side 2), so the 3σ
figure is taken about the true mean. The results are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - 3σ figure
     - Least, greatest sample
     - Status
   * - mim_match (top1 over top2)
     - ±0.25 %
     - 0.052 %
     - −0.049 %, 0.052 %
     - met
   * - switch_match (device 1 minus device 2, over the mean)
     - ±3 %
     - 2.36 %
     - −2.30 %, 2.36 %
     - met
   * - pswitch_match (device 1 minus device 2, over the mean)
     - ±3 %
     - −2.52 %
     - −2.52 %, 2.39 %
     - met
   * - mirror_match (Iout over 4·Iin)
     - ±5 %
     - 1.58 %
     - −1.00 %, 1.07 %
     - met

In the first sample each side of the MiM array measured 2.118 pF, against 2.000 pF from the
model equation for two units, the nfet devices 85.5 Ω and 84.9 Ω, and the pfet devices
2.110 kΩ and 2.121 kΩ.

benches/mirror.sp feeds 1 uA from vdd into in, holds out at VDD/2 and s and b at ground, and
prints 100·(Iout/(4·Iin) − 1). The mirror_ratio row runs it on the extracted netlist at every
corner, with the results given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD, temperature
     - Iout (uA)
     - Output error
     - Limit
   * - tt
     - 1.8 V, 27 °C
     - 4.0072
     - 0.180 %
     - ±2 %
   * - ss_cold_low
     - 1.62 V, −40 °C
     - 3.9982
     - −0.046 %
     - ±2 %
   * - ff_hot_high
     - 1.98 V, 125 °C
     - 4.0133
     - 0.333 %
     - ±2 %

The 40 mismatch samples of the mirror have a mean of 0.13 % and σ of 0.48 %. The unit length
was set by the matching row. With 2/10 units the same bench gave 3.49 % for mirror_match in a
``signoff sim`` run, and 2/16 brings σ down at the cost of a 119 um row.

4. Unit capacitance
===================

tests/prims.test draws a single 1 pF unit (groups=1 units=1 ring=0), extracts it with Magic
and measures it by an AC run at tt. The model equation gives 0.9999 pF for the 22.21 um side,
and the extracted unit measured 1.0461 pF (+4.62 %, limit 5 %). Most of the difference is the
metal4 top-plate wiring, which Magic's extraction adds against the metal3 bottom plate at
about 58 fF a unit. The same excess shows in the array's 2.118 pF a side.

5. Limitations
==============

- With an odd number of units a group's centroid moves off the array centre, and equal top-plate
  wiring is only exact for the 2x2 array. plecta_mim_cc_2x4_u0p1_r1, extracted by
  ``signoff extract`` and measured by an AC run at tt, gave 444.25 fF and 444.80 fF (−0.12 %).
- With an odd finger count the two switches' centroids lie 1/fingers of a pitch apart.
- The outer device of a switch pair sits beside the dummies, so its drain-to-b capacitance is
  about twice the inner device's (1.24 fF against 0.61 fF in the nfet pair's netlist from
  ``signoff extract``).
- With parasitics = "rc" in a trial configuration, Magic's extraction put about 100 Ω between a
  port and each finger of the switch pairs, mostly in the contact stack, and the nfet pair's
  on-resistance rose from 85 Ω to 184 Ω at tt. Sign-off uses capacitance only. This was not
  examined further.
- With an odd ratio the output centroid lies (ratio + 1)/(2·ratio) of a unit pitch to the
  right of the input unit, a whole pitch at 1:1.
- Only the 1:4 nfet mirror is simulated. pfet mirrors, other ratios and two dummies a side were
  drawn in a trial configuration and passed DRC, LVS and LEF there.
- The resistor-array and guard-ring generators are not built yet. Their rows are listed in
  signoff/pending.
