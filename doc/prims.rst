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

A symbol is of xschem type primitive, so a schematic's netlist holds one instance line with the
symbol's pins in the subcircuit's order, and the cell's SPICE view from views/spice is included
beside it. tests/prims.test netlists each committed symbol with xschem in batch.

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
the pfet row in an n-well with a closed n-tap ring, each tied to b. Each finger's line in the
SPICE view carries the kit schematics' junction geometry (AD = AS = 0.29 um times the finger
width, PD = PS = twice the finger width plus 0.58 um), so schematic benches see the junction
diodes and capacitances; LVS drops these properties. The current mirror's view does the same.
The parameters are listed below.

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

2.3 Common-centroid res_xhigh_po array
--------------------------------------

prims/res_array.tcl draws a row of straight sky130_fd_pr__res_xhigh_po segments of one of the
kit's fixed widths, joined in series in groups, with dummy segments at both ends of the row and a
closed p-tap ring around it. Each segment is placed with Magic's generator for the fixed-width
device (guard ring off) at the generator's own 0.48 um spacing. The parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Range
     - Meaning
   * - width
     - um
     - required
     - 0.35, 0.69, 1.41, 2.85, 5.73
     - drawn width of every segment
   * - length
     - um
     - required
     - 1 to 50
     - body length of one segment, on the 0.01 um grid
   * - segments
     -
     - required
     - 1 to 16
     - segments in series in each group
   * - groups
     -
     - required
     - 2 to 8
     - groups, two ports each
   * - dummies
     -
     - 1
     - 1, 2
     - dummy segments at each end of the row

The cell is named plecta_res_xhpo_w<width>_l<length>_s<segments>_g<groups>_d<dummies>. Its ports
are a1 a2 for the first group, b1 b2 for the second and so on, on metal2 at the left and right
ends of the row, and sub on metal1 beside the left side of the ring. The lower length limit is
1 um because at 0.5 um the kit generator's drawing breaks P+ poly.1a in Magic's rules.

The first half of the row deals the groups in snake order (AB BA) and the second half mirrors
it, so with an even segment count every group's centroid is the row centre. Two groups of eight
segments give ABBAABBAABBAABBA. With an odd count the last segment of each group is placed in
the middle in plain order, which moves the centroid of group k by (k − (groups − 1)/2)/segments
of a pitch.

Each group is chained from left to right. Its first segment's bottom head is the group's first
port, and the links between segments alternate between the top and the bottom heads. Every group
has one metal2 track above the row and one below, reached from each head by a metal1 stub and
via1. Group k takes track k above the row and track groups − 1 − k below it, counted from the
row outwards, so every group's stubs add up to the same length. The links and the two port
runs of one group cover the row from edge to edge exactly once, so every group has the same
track length and 2 × segments vias. The head pads drawn by the kit generator are over 1 um2 of
metal1, so no pad needs extending for met1.6. Both heads of each dummy are strapped on metal1
to the ring, which ties the dummies to sub, and LVS drops them as shorted devices.

The kit's continuous res_xhigh_po model carries mismatch in its tt_mm section (MC_MM_SWITCH =
1), which signoff uses for mismatch samples. The body resistance of one segment varies with a
relative σ of 4.64 %/√(w·l), and both heads together with 6.3 %/√w, with w and l in um. The mc
section varies only the sheet and head resistance of the whole die (MC_PR_SWITCH), which cancels
in a ratio. The heads are under 1 % of the resistance of a 5.73 × 25 um segment, so the ratio of
two groups has σ ≈ 4.64 % × √(2/(w·l·segments)). This sets the signed-off instance at
5.73 × 25 um with eight segments a group, for which the estimate is σ = 0.19 % (3σ = 0.58 %).

2.4 P-tap ring
--------------

prims/ptap_ring.tcl draws a closed p+ tap ring around a content cell, or around an empty inner
box for a group that is placed later. Tap, li and metal1 run all round the ring, with a strip of
licon and mcon down the middle of each side. The ring is drawn by plecta::ptap_ring and is
declared in the cell property plecta_rings. The parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Range
     - Meaning
   * - content
     - cell
     - none
     - a primitive in build/mag
     - cell placed inside the ring
   * - w
     - um
     - required without content
     - 1 to 500
     - width of the inner box, on the 0.005 um grid
   * - h
     - um
     - required without content
     - 1 to 500
     - height of the inner box, on the 0.005 um grid
   * - ring
     - um
     - 0.41
     - 0.41 to 2.0
     - width of the tap ring, on the 0.01 um grid

With content, the content cell must have been drawn first, and the ring is sized to it. The
content is placed as a subcell with 0.5 um of clearance inside the ring, so the inner box is the
content's bounding box grown by 0.5 um on each side, and w and h are refused. Every port of the
content is labelled again in the ring cell on the same metal. The content's body port (b, or
sub in the resistor array) is joined to the ring's port sub when the content's own tap ring is a
p+ tap, because both taps then sit on the same substrate. A content with an n-well body (a pfet
pair) keeps b as a port of its own. A content port of the same name as a ring port is refused. The subcircuit holds the content as one instance, so LVS proves that the body is tied
where the subcircuit says.

The cell is named plecta_ptap_ring_r<ring>_<content> around a content, with the content's name
after its plecta\_ prefix, and plecta_ptap_ring_w<w>_h<h>_r<ring> around an empty box. The inner
box has its lower left corner at the cell origin, so the ring runs from (−ring, −ring) to
(w + ring, h + ring). The port sub is labelled on metal1 at the middle of the left side, on the
outer edge of the ring clear of the mcon strip, and comes after the content's ports. A ring
around an empty box holds no device, so LVS refuses it (section 6).

2.5 Deep n-well ring
--------------------

prims/dnw_ring.tcl draws an isolated p-well for nfets whose body must be kept off the
substrate, such as the track-and-hold's sampling switch M11 and its dummies. The inner box is
surrounded by a closed p+ tap ring (p), then an n-well ring that lies over the edge of a deep
n-well, with a closed n+ tap ring (n) in its middle. The deep n-well covers the whole cell
inside the n-well ring's outer edge. Both tap rings are drawn through plecta::tap_ring and are
declared in plecta_rings. The parameters content, w, h and ring are those of the p-tap ring
(section 2.4), and ring sets the width of both tap rings. A content's body port is joined to p
when its own tap ring is a p+ tap. Content with an n-well of its own is refused, because that
n-well would lie closer than 1.27 um to the n-well ring (nwell.2a), which a trial with the pfet
pair inside failed in signoff's DRC. The cell is named plecta_dnw_ring_r<ring>_<content>, or
plecta_dnw_ring_w<w>_h<h>_r<ring> around an empty box.

The spacings come from the rules of the kit's Magic technology file. They are listed below as
distances outwards from the inner box, for ring = 0.41 um.

.. list-table::
   :header-rows: 1

   * - Shape
     - From (um)
     - To (um)
     - Rule
   * - p+ tap ring
     - 0
     - 0.41
     - ring width
   * - n-well ring
     - 0.54
     - 1.97
     - p-tap to n-well 0.13 um (diff/tap.11)
   * - n+ tap ring
     - 1.05
     - 1.46
     - n-well over n-tap 0.18 um (diff/tap.10)
   * - deep n-well
     - whole inner area
     - 1.57
     - n-well over deep n-well 0.40 um outside and 1.03 um inside (nwell.5a, nwell.6)

The n-well ring is 1.43 um wide, or the tap ring plus 0.18 um on each side where that is wider.
The cell's outer edge is the n-well, so another n-well must be placed at least 4.1 um from it
(4.5 um to the deep n-well) and another deep n-well ring at least 5.5 um from it (6.3 um
between the deep n-wells). The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Tied to
     - Meaning
   * - n
     - metal1, n+ tap ring
     - vdd
     - n-well ring and deep n-well
   * - p
     - metal1, p+ tap ring
     - vss
     - isolated p-well

Both labels sit at the middle of the left side, on the outer edge of their ring, and n and p come
after the content's ports. Magic extracts no device for the deep n-well, only its capacitance to
the p-well and to the substrate.

2.6 Current mirror
------------------

prims/mirror.tcl draws an nfet_01v8 or pfet_01v8 current mirror as one row of fingers, all in
the same orientation. The input device and each of the ratio output devices have the same
fingers. In one block of the row the diode-connected input finger is placed in the middle, with
the output fingers split on both sides (O O I O O for 1:4), so an even ratio puts both centroids
on the input. A device of several fingers repeats the block, every other copy reversed
(O I O O, O O I O for 1:3 in two fingers), so an even finger count centres both devices for any
ratio. Each end of the row holds one or two dummy fingers of the same size. The nfet row sits
in a closed p-tap ring, and the pfet row in an n-well with a closed n-tap ring. The parameters
are listed below.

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
     - width of the input device, and of each output device
   * - l
     - um
     - required
     - 0.15 to 20
     - channel length
   * - fingers
     -
     - 1
     - 1 to 8
     - fingers of each device
   * - ratio
     -
     - required
     - 1 to 16
     - output devices per input device
   * - dummies
     -
     - 1
     - 1, 2
     - dummy fingers at each end of the row

The cell is named plecta_<n|p>mirror_w<w>_l<l>_f<fingers>_r<ratio>_d<dummies>. The finger width
w/fingers must be at least 0.42 um and lie on the 0.005 um grid, as must l. The ports are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Connection
   * - in
     - metal2
     - input
     - drain of the input device and every gate
   * - out
     - metal2
     - output
     - drains of the output devices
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

The track-and-hold's own instances (its switch cells, its single MiM cells and M11's pair of
15/0.15 in the deep n-well ring) are signed off in the same run and listed in the track-and-hold
datasheet's device tables; the switch_match row now measures that 15 um pair. The first two
instances below are used by the track-and-hold: its sampling array, and its
sampling switch M11 with the dummy of the same size. The deep n-well ring holds that nfet pair,
as M11 and its dummy will sit in the block. The pfet pair is drawn at the plan's size of the
charge front end's excitation switch (6/0.5), which is too weak for that block's settling
(design review row 13), so the block will use a pair of the sized 7.69/0.15 pfet.
The resistor array is the instance of the res_match row, the 1:4 nfet mirror of 2/16 units the
instance of the mirror rows, and the p-tap ring surrounds that mirror. The figures come from
``signoff run signoff/plecta_prims.toml`` (signoff 1.6c), run by ``make test`` on 2026-12-25 on
the tree of the commit that last changed this section.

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
   * - plecta_res_xhpo_w5p73_l25_s8_g2_d1
     - 114.12 × 33.62
     - 3,873.7
     - 80.4
     - clean, matched, pass
   * - plecta_nmirror_w2_l16_f1_r4_d1
     - 119.38 × 6.59
     - 818.3
     - 65.2
     - clean, matched, pass
   * - plecta_ptap_ring_r0p41_nmirror_w2_l16_f1_r4_d1
     - 121.20 × 8.41
     - 1,051.8
     - 65.4
     - clean, matched, pass
   * - plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none
     - 13.84 × 15.91
     - 220.2
     - 70.5
     - clean, matched, pass

The area figure includes the implant around the outer tap, so it exceeds the LEF size. LVS
matched the p-tap ring cell with the mirror's body on sub (5 devices, 4 ports), and the deep
n-well ring cell with both switches and their dummies on p (4 devices after the shorted dummies
are dropped, 8 ports), so the isolated p-well carries the body and n is a net of its own. The
wiring of the deep n-well ring cell holds the pair's 17.1 fF and the well capacitance: 22.0 fF
from n to p, 30.1 fF from n to the substrate and 1.1 fF from p to the substrate.

The matching rows were run on the extracted netlists, 40 Monte Carlo samples at tt with fixed
seeds. Each bench prints a signed error in a fixed order (side 1 against side 2), so the 3σ
figure is taken about the true mean. The results are given below.


.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - 3σ figure
     - Mean − 3σ, mean + 3σ
     - Status
   * - mim_match (top1 over top2)
     - ±0.25 %
     - 0.052 %
     - −0.049 %, 0.052 %
     - met
   * - switch_match (device 1 minus device 2, over the mean), 15/0.15 pair
     - ±3 %
     - −1.59 %
     - −1.59 %, 1.50 %
     - met
   * - pswitch_match (device 1 minus device 2, over the mean)
     - ±3 %
     - −2.52 %
     - −2.52 %, 2.39 %
     - met
   * - res_match (group A minus group B, over the mean)
     - ±1 %
     - −0.569 %
     - −0.569 %, 0.524 %
     - met
   * - mirror_match (Iout over 4·Iin, less 1)
     - ±5 %
     - 1.58 %
     - −1.31 %, 1.58 %
     - met

In the first sample each side of the MiM array measured 2.118 pF, against 2.000 pF from the
model equation for two units, the nfet devices of the 15/0.15 pair 57.2 Ω and 57.0 Ω, the pfet devices
2.110 kΩ and 2.121 kΩ, and the resistor groups 70.739 kΩ and 70.792 kΩ (70.721 kΩ each without
mismatch). The 40 resistor samples had σ = 0.182 % against the 0.19 % estimate of section 2.3,
and ranged from −0.436 % to 0.335 %. On the schematic, which lists the segments in another
order, the same row gave a 3σ figure of 0.657 %. Without mismatch, ``signoff sim`` gave
81.31 kΩ a group at ss_cold_low (res high) and 60.06 kΩ at ff_hot_high (res low), both with a
ratio error of 0.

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

The 40 mismatch samples of the mirror have a mean of 0.13 % and σ of 0.48 %, and range from
−1.00 % to 1.07 %. The unit length
was set by the matching row. With 2/10 units the same bench gave 3.49 % for mirror_match in a
``signoff sim`` run, and 2/16 brings σ down at the cost of a 119 um row.

4. Unit capacitance
===================

tests/prims.test draws a single 1 pF unit (groups=1 units=1 ring=0), extracts it with Magic
and measures it by an AC run at tt. The model equation gives 0.9999 pF for the 22.21 um side,
and the extracted unit measured 1.0461 pF (+4.62 %, limit 5 %). Most of the difference is the
metal4 top-plate wiring, which Magic's extraction adds against the metal3 bottom plate at
about 58 fF a unit. The same excess shows in the array's 2.118 pF a side.

5. Ring check
=============

Every generator that draws a tap ring through prims/lib.tcl records it in the cell's
``plecta_rings`` property as the ring's tap type, inner box and width, followed by the word
dnwell for an n-tap ring over a deep n-well's edge. The MiM array, the
resistor array, the switch pair and the current mirror record the centre of each dummy unit in
``plecta_dummy_sites``. ``make check-rings`` runs checks/ring_check.tcl on the .mag layout of
every primitive instance and holds each layout both to what it declares and to what it draws.
The single MiM cells drawn with ring=0 (C1 to C6 of the track-and-hold) hold no ring by design
and are left out.

A declared ring passes when the tap, li and metal1 cover its whole width all round, and the
diffusion contact and mcon strips, 0.17 um wide down its middle, leave no gap of one contact
pitch (0.34 um) or more. The side strips stop 0.2 um short of the corners by design, which
passes. The coverage is tested along closed loops half a grid step apart across the ring, so a
piece missing anywhere is found. A tap, li or metal1 gap is reported as open when the bare area
reaches from the inner edge of the ring to its outer edge, and as narrowed when the layer still
closes around it. A narrowed ring fails too, because the ring must keep its full width all
round. A gap in a contact strip is always reported as open.

An n-tap ring over the edge of a deep n-well is declared with the word dnwell after its width
(prims/dnw_ring.tcl), and the check holds it to its wells as well. The deep n-well must lie under
the whole ring and all it encloses, and be at least 3 um wide (dnwell.2). The n-well must cover
the band from 1.03 um inside the deep n-well's edge to 0.4 um outside it. The outside figure is
nwell.5a, and the inside one is the overlap that Magic's sky130A technology file checks with
that rule. Where part of the band is bare, the n-well left beside it must still be 0.84 um wide
(nwell.1). A notch in the deep n-well's edge moves the edge inwards, so there the n-well must
cover the notch and 1.03 um inside it. A bare piece that crosses the band is reported as open,
and a band short of either overlap or of the width as narrowed. The narrowest overlap and width
are the ones reported. An n-tap ring declared without dnwell, as in the pfet cells, must sit in
an n-well that covers the ring and all it encloses, and reaches 0.18 um past its outer edge
(diff/tap.10).

Every tap shape (psubdiff, psubdiffcont, nsubdiff or nsubdiffcont) in the top cell must lie
within the band of a declared ring of its own tap type, the band being the outer box less the
inner box. A ring left out of ``plecta_rings`` therefore fails wherever its tap is drawn. The
kit devices are subcells, so their own diffusion is not part of the top cell's paint.

The kit device uses of the top cell (cells named sky130_fd_pr__*) are grouped by device cell,
and a group of two or more is an array. The use centres, rounded to the 0.005 um grid, give the
array's lattice of distinct x and y positions. A two-dimensional array must hold a unit at every
lattice point, and its declared sites must be exactly the units within a depth r of the lattice
edge, for some r of at least 1. A row must declare exactly its first r and its last r units.
Each declared site must lie on a kit device, and an array that declares no site fails. A single
kit device is not an array. When the sites match no depth, the depth that differs from them in
the fewest units is the one reported.

In a row the lattice is made of the units themselves, so the row is checked by its gaps. The
least gap is the row's pitch, and a gap of k whole pitches (within one grid step) is reported
as k − 1 missing units. Every generator of the library draws its rows symmetric about their
centre, so a row whose gaps do not read the same from both ends fails too. The pair cells'
wider gap between their two devices (2.53 um on the nfet pairs) lies at the centre and passes.
Two units missing beside such a centre gap leave the row symmetric with a gap of no whole
number of pitches, and are not found (tests/rings.test, row_centre_neighbours_missing, listed
in tests/misses).

The messages are listed below. Each names the cell, and the check exits 1 after any of them.

.. list-table::
   :header-rows: 1

   * - Message
     - Cause
   * - ring open
     - tap, li or metal1 of a declared ring cut across its whole width, a contact or mcon gap of
       0.34 um or more, a garbled ring declaration, a deep n-well ring's n-well band cut across
       or its deep n-well missing under it, or an n-tap ring's n-well missing under it
   * - ring narrowed
     - tap, li or metal1 of a declared ring missing over part of its width only, a deep
       n-well ring's n-well short of nwell.5a or nwell.1 or its deep n-well short of dnwell.2,
       or an n-tap ring's n-well short of diff/tap.10 past the ring
   * - ring undeclared
     - a tap shape on no declared ring of its tap type
   * - dummy ring incomplete
     - a declared site on no kit device, an array with no declared site, a hole in a
       two-dimensional lattice, a gap of whole pitches or a lost symmetry in a row, a unit of the
       dummy band left undeclared, a declared site off the band, or a garbled site
   * - ring check
     - a missing, cut-short or unparsable layout, a layout of another technology, a garbled
       property, or a layout that declares no ring and no dummy site

The table below lists the planted faults, which run as fault entries of the primitive library's
sign-off in CI.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change, in a copy of the project
     - Result of ``make check-rings``
   * - ring_segment_deleted
     - left side of the p-tap ring cell's ring erased on every layer
     - ring open
   * - dummy_unit_deleted
     - corner dummy unit of the 2x2 MiM array deleted
     - dummy ring incomplete

``make probe-rings`` erases one random piece of every declared ring in a copy of its layout,
seeds 1 to 20, across the whole ring width for odd seeds and across a random part of it for
even ones, and runs the check on each copy. A full-width piece must be reported open. A
part-width piece narrows the tap, li and metal1, and is reported open when it also takes a
contact pitch or more out of a contact strip. A second copy for each seed has a piece erased on
one random layer of the ring, its wells included: on a ring layer a piece drawn the same way,
on the n-well or the deep n-well a piece of one of the layer's rects that touch the ring. Such
a piece must be reported, except a contact or mcon gap below one pitch and a piece that erased
nothing. On the 19 cells with a ring, which hold 20 rings, all 200 full-width pieces were
reported open, and of the 200 part-width pieces 176 were reported open and 24 narrowed. Of the
400 one-layer pieces 164 were reported open and 210 narrowed, and 26 erased nothing, so no
survivor is listed (make probe-rings, 2026-12-25).

6. Limitations
==============

- With an odd number of units a group's centroid moves off the array centre, and equal top-plate
  wiring is only exact for the 2x2 array. plecta_mim_cc_2x4_u0p1_r1, extracted by
  ``signoff extract`` and measured by an AC run at tt, gave 444.25 fF and 444.80 fF (−0.12 %).
- With an odd finger count the two switches' centroids lie 1/fingers of a pitch apart.
- The outer device of a switch pair sits beside the dummies, so its drain-to-b capacitance is
  about twice the inner device's (1.24 fF against 0.61 fF in the nfet pair's netlist from
  ``signoff extract``).
- With parasitics = "rc" in a trial configuration (not committed), Magic's extraction put about 100 Ω between a
  port and each finger of the switch pairs, mostly in the contact stack, and the nfet pair's
  on-resistance rose from 85 Ω to 184 Ω at tt. Sign-off uses capacitance only. This was not
  examined further.
- With an odd segment count the resistor groups' centroids move apart, as given in section 2.3.
- The resistor array's wiring resistance is not in the sign-off netlist, which holds capacitance
  only. The groups' wiring is equal by construction and was not measured.
- A ring around an empty box holds no device, and signoff's LVS refuses such a cell ("the
  schematic holds no device"), so a ring is signed off only around its content. In a
  hierarchical Magic extraction, an nfet placed in the parent over an empty deep n-well ring had
  its body on the substrate (VSUBS), because the ring cell drops out of the netlist. A flat
  extraction put the body on p. Signoff extracts flat.
- A content's body is found by the port name b and by the tap of the content's own ring, which
  every generator of this library follows. A content cell drawn otherwise keeps b as a port of
  the ring cell. In a trial with the join removed from a copy of the p-tap ring generator,
  signoff's LVS failed the mirror's ring cell with "the ports b and sub are shorted".
- With an odd ratio and one finger the output centroid lies (ratio + 1)/(2·ratio) of a finger
  pitch to the right of the input's, a whole pitch at 1:1 (tests/prims.test reads −0.5 and
  +0.167 pitches from the row centre at 1:3). An even finger count centres both.
- Only the 1:4 nfet mirror is simulated. A 1:4 pfet mirror of 2/16 fingers, a 1:2 pfet mirror in
  two fingers with two dummies a side, a 1:3 nfet mirror in two fingers and a 1:1 nfet mirror in
  three fingers were drawn in a trial configuration (not committed) on 2026-12-25 and passed signoff's DRC, LVS
  and LEF there, and ``make check-rings``. tests/prims.test draws a pfet mirror and checks its
  devices and its n-tap ring.
