Layout primitives
=================

Every primitive is a proc of the ``potarc`` package that Magic loads in batch
mode with the kit's magicrc. A proc checks its arguments first, builds the cell
as a list of rectangles in plain Tcl, and then paints that list into a fresh
cell and writes it to ``DIR/NAME.mag``. Devices are painted (poly over
``hvndiff`` or ``hvpdiff`` gives an ``sg13_hv_nmos`` or ``sg13_hv_pmos``,
``pres`` or ``xres`` between poly heads an rppd or rhigh, and ``mimcap`` under
``mimcc`` a cap_cmim), so a cell holds no subcell and one proc writes exactly
one .mag file. Because the
checks run before any Magic command, the tests load the package in plain
``tclsh``.

A bad argument is refused with an error that names it, for example::

    potarc: mirror_cc: argument -w: 0.14 um is below the kit's minimum width 0.15 um for sg13_hv_nmos

Nothing is clamped. Widths and lengths must lie on the 5 nm grid. The kit's
minimum width is 0.15 um for both devices, and the minimum length is 0.45 um
for sg13_hv_nmos and 0.40 um for sg13_hv_pmos. Lengths above 10 um are refused
because the models stop there, and a longer device is drawn as a stack.

Sizes and counts also have upper bounds, because Magic works for minutes on a
mistyped array before anything fails. A finger may be at most 10 um wide (more
fingers are drawn instead), a ratio may have at most 64 units on either side,
and a cell may hold at most 4096 devices, not counting dummies. The error for
the device count names every argument that sets it::

    potarc: mirror_cc: arguments -ratio, -units, -fingers, -stack give 4104 devices, more than the 4096 a cell may hold

No cell may be wider or taller than 1000 um either. Each check proc builds the
shape list and measures it, so the bound is exact, and the error names every
argument that sets the size::

    potarc: pair_id: arguments -w, -l, -fingers, -rows, -units give a cell 1000.96 um wide, more than the 1000 um a cell may span

The procs draw only inside Magic. Called from plain ``tclsh``, a generator
refuses before it creates the folder or deletes the old .mag file.

Arguments common to every proc:

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-name      required  cell name, also the .mag file name
-dir       build     folder the .mag file is written to
=========  ========  ===========================================

Device strips
-------------

Every transistor row is one diffusion strip with contacted columns and gates.
Gates that follow each other without a contact are in series and sit 0.25 um
apart (Gat.b1, unrelated 3.3 V gates over Activ). A strip narrower than
0.30 um cannot hold a contact, so its contact columns get a dogbone of
0.30 um and the gates move 0.03 um further away from them.

inv_starved
-----------

A current-starved inverter. The NMOS strip holds the starving device (gate VBN)
and the switch (gate IN) in series, and the PMOS strip above it holds VBP and
IN in the same columns, so each IN gate is one poly line across both strips.
Each finger is one starving device and one switch on each side, and
neighbouring fingers share OUT or the rail. The rails carry body ties (a
substrate tap on VSS and an n-well tap on VDD), so the cell needs no guard ring
to be correct. The node capacitor goes into the room left at the right, over
which the rails run.

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-w         required  NMOS finger width (um)
-wp        -w        PMOS finger width (um)
-l         required  switch length (um), both flavours
-ls        -l        starving device length (um), both flavours
-fingers   1         fingers on each side
-rows      1         rows, alternately flipped to share rails
-cap       0         width of the room for the node capacitor (um)
=========  ========  ===========================================

Both flavours share each gate column, so -l and -ls are held to the NMOS
minimum of 0.45 um.

=====  ========  ===============================================
port   layer     meaning
=====  ========  ===============================================
IN     metal2    switch gates
OUT    metal2    joined drains of the switches
VBN    metal2    NMOS starving gates
VBP    metal2    PMOS starving gates
VDD    metal1    rail and n-well tie
VSS    metal1    rail and substrate tie
=====  ========  ===============================================

mirror_cc
---------

A common-centroid mirror whose input units (A) are diode-connected and whose
output units (B) share the gate. The ratio a:b is drawn as a·m input units and
b·m output units, where m is the smallest share from 1 to 8 whose units can be
ordered so that both devices have their centroid at the centre of the array
and every row holds both devices. Where no share up to 8 (or up to the device
bound) mixes every row, the smallest share that places at all is taken. Rows r
and R-1-r are point images of each other, and a middle row is a palindrome
that holds each device as near its own proportion as the row allows, so that
the centroids also meet where rows are not evenly spaced. A 1:2 mirror in three
rows is therefore ``B A B`` in each row, three units a share. The order is computed by ``potarc::centroid::order`` and judged by
``potarc::centroid::check``, which the tests also run on the drawn layout.
Each row ends in a dummy gate at both ends, tied to the rail and shorted. With
an even number of fingers the units of a row share their sources in one strip,
and with an odd number each unit is a strip of its own.

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-type      required  nmos or pmos
-w         required  finger width (um)
-l         required  length of each device in a stack (um)
-ratio     required  input to output current, such as 1:4
-fingers   1         fingers in each unit
-stack     1         devices in series in each finger
-rows      1         rows of units
-units     smallest  units a share, refused if it cannot be placed
=========  ========  ===========================================

=====  ========  ===============================================
port   layer     meaning
=====  ========  ===============================================
IN     metal2    input drain and the common gate
OUT    metal2    output drain
VSS    metal1    source rail (nmos)
VDD    metal1    source rail (pmos)
=====  ========  ===============================================

For more than one row the buses are joined by metal3 straps at the right and the
rails by a metal1 strap at the left. The NMOS body is the substrate and the PMOS
array sits in one n-well, so both need a guard ring or a tie nearby.

pair_id
-------

An interdigitated differential pair of two equal devices, A and B, on a common
source S. Each device has m units of -fingers fingers, where m is chosen as
for the mirror: the smallest share from 1 to 8 that ``potarc::centroid::order``
can place in the rows asked for with both devices in every row, and
``potarc::centroid::check`` judges the order. One row is drawn ``A B B A``, two
rows ``B A`` over ``A B``, three rows ``B A B A``, ``A B B A`` and ``A B A B``
(six units a device), and four rows take four units a device, one of each in
every row. The tests also compare the gate-area centroids of GA and GB in the
drawn cell, because the pair's rows are not evenly spaced. The rows are built like the mirror's. With an even number of fingers
the units share their sources in one strip, with an odd number each unit is a
strip of its own, and each row ends in a dummy at both ends whose gate, source
and drain are all on S, so LVS drops it.

The A gates meet in a poly bar that leaves at the left (GA), and the B gates
meet in a bar on the other side of the strip that leaves at the right (GB).
Each dummy takes its poly contact on the side that the neighbouring bar leaves
free and is strapped to the S columns beside it. Drains rise to two Metal2
buses and sources fall to the S bus. DA and GA are strapped on Metal3 at the
left, DB and GB at the right, and S at both ends, so that the two drain buses
cross the same straps. Odd rows are mirrored and swap the sides of A and B, so
neighbouring rows face DA against DB or S against S, and an even number of
rows loads both halves alike. PMOS rows sit in one n-well, 0.62 um over every
strip.

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-type      required  nmos or pmos
-w         required  finger width (um)
-l         required  length (um)
-fingers   1         fingers in each unit
-rows      1         rows of units
-units     smallest  units a device, refused if it cannot be placed
=========  ========  ===========================================

=====  ========  ===============================================
port   layer     meaning
=====  ========  ===============================================
DA     metal2    drain of A
DB     metal2    drain of B
GA     metal2    gate of A
GB     metal2    gate of B
S      metal2    common source (the tail)
=====  ========  ===============================================

The body is not a port of the cell. The samples tie it through their guard
ring, whose net is a port of the sample only.

pair_comp, the comparator's input pair, loads both halves alike in its
extracted wiring: 5.74 fF on each drain, 4.70 and 4.71 fF on the gates, and
0.72 and 0.70 fF from each gate to its own drain (``signoff extract`` at commit
29d2dba). Note that 3.69 fF of each drain's 5.74 fF is coupling from DA to DB,
because the two drain buses run side by side. In common mode that coupling
carries no charge, but a differential step sees it twice, so each drain is
loaded by about 9.4 fF of wiring. The comparator's delay must be sized with
that figure. In pair_rows3 the drains carry 15.9 and 15.7 fF, of which 9.8 fF
is coupling between them. A single row cannot balance its gates, because the
A bar lies between the strip and the drain buses. In pair_min GA couples
0.21 fF to DA against 0.03 fF from GB to DB.

ring_ptap and ring_ntap
-----------------------

A tap ring of the given width around a box. The ring's contacts stop short of
the corners, because cut rows that meet there would be closer than Cnt.b allows.

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-box       required  inner box {llx lly urx ury} (um)
-width     0.32      ring width (um)
-net       VSS/VDD   label of the ring
-fill      0         ring_ntap only, n-well over the whole box
=========  ========  ===========================================

The width must be at least 0.32 um, because a 0.30 um ring failed TGO.f
(ThickGateOx at least 0.86 um wide) in the kit's deck. A substrate ring
needs an inside of 0.60 um each way, or the pSD hole is smaller than pSD.l
allows. An n-well ring without -fill needs an inside of 1.86 um each way,
twice the n-well's 0.62 um overlap of the tap plus the 0.62 um n-well space.

res_array
---------

A row of equal poly resistor segments with one dummy segment at each end. Each
segment is a body of ``pres`` (rppd) or ``xres`` (rhigh) between two poly
heads, and each head holds a row of contacts exactly 0.20 um from the body
(Rppd.c). They are square contacts, not the contact bars that the kit's
generator draws unless it is given ``bar 0``, so CntB.h1 does not arise. The segments are split into groups A, B and so on, each with the
same number of segments, in a common-centroid order from
``potarc::centroid::order`` (two groups of eight read ``A B A B A B A B B A B
A B A B A``). The segments of a group are joined in series, top and bottom
heads in turn, or all in parallel. Neighbours are joined on Metal1 at their
heads, and every other link runs on a Metal2 track above or below the row,
packed so that the fewest tracks are used. The group ends leave on Metal2 at
the left. Each dummy is shorted head to head on Metal1 and tied to VSS, so LVS
drops it.

The length of a segment can be given, or computed from the value a group must
have. We use the kit's model for it: a segment has

    R = rsh · l / (w + dw) + 2 · rend / w

with rsh = 260 ohm/sq, dw = +0.012 um and rend = 35 ohm·um for rppd, and
rsh = 1360 ohm/sq, dw = -0.080 um and rend = 80 ohm·um for rhigh, at tt and
27 C. The computed length is rounded to the 5 nm grid, which moves the value by
less than 0.01 % for R1N. A value that needs a segment shorter than 0.5 um or
longer than 200 um is refused, and the error gives the range the segments can
reach::

    potarc: res_array: argument -value: 393 ohm cannot be reached by 1 rppd segment 0.5 um wide in series, which span 393.9 to 1.017e+05 ohm

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-type      rppd      rppd, or rhigh where its -2300 ppm/K is wanted
-w         required  segment width (um), 0.5 to 10
-l                   segment length (um), 0.5 to 200
-value               value of each group (ohm, such as 390, 25k or 1.25M)
-segments  required  segments in each group, at most 256
-groups    1         groups, at most 8
-connect   series    series or parallel
=========  ========  ===========================================

Exactly one of -l and -value must be given. A group count whose segments
cannot be placed in common centroid in one row (two groups of three segments,
for example) is refused.

=====  ========  ===============================================
port   layer     meaning
=====  ========  ===============================================
A1     metal2    first end of group A (its bottom head in series)
A2     metal2    other end of group A
B1 ..  metal2    the same for the other groups
VSS    metal1    dummies, to be tied to the substrate ring
=====  ========  ===============================================

Magic writes rppd and rhigh bodies without EXTBlock (111/0), and rhigh without
nSD (7/0), and its GDS of an rhigh cannot be told from an rppd. The GDS step
``layout/gds_marks.py`` therefore adds EXTBlock over the resistor poly, grown by
0.18 um (Rppd.d, Rhi.e) and with gaps under 0.31 um closed (EXTB.b), and for a
cell whose .mag paints ``xpolyres`` an nSD equal to its pSD (Rhi.b). The
resistor samples are judged from these GDS files rather than from their .mag.
Magic reads the marks back as ``pres`` or ``xres`` when signoff extracts them.

cap_array
---------

An array of identical cap_cmim units inside one ring of dummy units. The
bottom plates share one Metal5 sheet (BOT). Each active unit is contacted by a
1.9 um TopMetal1 pad at its centre with a TopVia2 on it, and TopMetal2 straps
join the units of a column. The groups get whole columns in a common-centroid
order from ``potarc::centroid::order`` for one row, which every row repeats, so
two groups of two columns are ``A B B A``. The order is checked with
``potarc::centroid::check`` before anything is drawn. With one group a
TopMetal2 bar over the lowest active row joins the straps and carries TOP.
With two groups each strap runs out over the dummy ring to a TopMetal1 bus, A
above and B below, and both buses span all columns so that the two groups see
nearly the same wiring. Each dummy is contacted over its whole
MIM and tied to the sheet by a TopMetal1 stub and a via5 at its outer edge, so
LVS drops it as shorted. We paint the MIM layers ourselves and never use the
kit's generator, whose ``guard 1`` would turn the unit into a cap_rfcmim.

We keep the pads small because Magic extracts fringe from every TopMetal1 edge
over a MIM to the Metal5 below it, as if the top plate were not in between. A
pad over the whole plate, as the kit's generator draws it, puts cap_node 6.4 %
above the model instead of 2.8 %, and a strap out to the cell edge adds 3.4 %.
That is why a single group has its port inside the array, on TopMetal2 over
the active units.

A unit must be at least 1.14 um each way (MIM.a), 1.30 um² (MIM.f) and at most
5625 um² (MIM.g). An array holds at most 256 active units and two groups, and
spans at most 1000 um. A third group's straps would cross the other buses.
Drawn that way in the review of these primitives (Design review, row Q1),
five groups of 25 um² came out with 11 to 16 fF of wiring each, 29 % to 40 %
above the model, and 6 fF of coupling between groups.

=========  ========  ===========================================
argument   default   meaning
=========  ========  ===========================================
-w         required  unit width (um)
-l         required  unit length (um)
-rows      1         active rows
-columns   1         active columns
-groups    1         groups, each of whole columns
=========  ========  ===========================================

=========  ========  ===============================================
port       layer     meaning
=========  ========  ===============================================
TOP        metal7    top plates, one group
A, B       metal6    top plates of each of two groups, on its bus
BOT        metal6    bottom plates and dummies, on a dummy's via5
=========  ========  ===============================================

The dummy ring costs area. cap_node holds one 25 um² unit in 506 um², so the
ring's five node capacitors take about 2500 um² as five arrays. A shared ring
would save little, because the wiring between the groups needs room of its
own.

Samples
-------

``layout/primitives.tcl`` writes every sample into build/mag, and each is
listed in the primitives configuration with a hand-written schematic in
xschem/primitives.

==============  ===========  ===================================================
sample          proc         instance
==============  ===========  ===================================================
mirror_n_min    mirror_cc    nmos, 0.15/0.45 um, 1:1, one row, in a substrate ring
mirror_n_ref    mirror_cc    nmos, 1.0/2.0 um, 2 fingers, 1:4, two rows, in a substrate ring
mirror_p_stack  mirror_cc    pmos, 0.5/4.0 um, 2 fingers, stack 2, 1:4, two rows, in a filled n-well ring
mirror_n_trim   mirror_cc    nmos, 0.5/9.0 um, stack 6, 1:4, four rows, in a substrate ring
mirror_p_rows3  mirror_cc    pmos, 0.8/1.0 um, 3 fingers (one strip a unit), 1:2, three rows of B A B, in a filled n-well ring
inv_min         inv_starved  0.15/0.45 um on both sides, one finger, inside both rings
inv_ring        inv_starved  NMOS 0.5 um, PMOS 1.0 um, switch 0.5 um, starving 2.0 um, 2 fingers, 6 um of room, inside both rings
inv_rows2       inv_starved  the inv_ring stage in two rows that share the VDD rail, inside both rings
ptap_min        ring_ptap    0.32 um ring around one small NMOS
ntap_min        ring_ntap    0.32 um filled ring around one small PMOS
pair_min        pair_id      nmos, 0.15/0.45 um, one finger, one row, in a substrate ring
pair_comp       pair_id      pmos, 2.0/1.0 um, 2 fingers, two rows, in a filled n-well ring
pair_rows3      pair_id      nmos, 0.5/0.5 um, 3 fingers (one strip a unit), three rows, in a substrate ring
pair_p_min      pair_id      pmos, 0.15/0.40 um, 2 fingers, one row, in a filled n-well ring
res_min         res_array    one 0.5/0.5 um rppd segment, in a substrate ring
res_r1n         res_array    R1N, 48 rppd segments of 0.5/51.005 um in series (1.25 Mohm)
res_halves      res_array    two interleaved groups of 24 such segments (625 kohm each)
res_par         res_array    four 1.0/2.0 um rppd segments in parallel
res_rhigh       res_array    one 0.5/0.5 um rhigh segment, in a substrate ring
cap_min         cap_array    one 1.14 x 1.145 um unit, the smallest legal one
cap_node        cap_array    one 5 x 5 um unit, the ring's node capacitor
cap_1p          cap_array    4 x 4 units of 6.4 x 6.4 um, groups A and B of 0.5 pF in A B B A
==============  ===========  ===================================================

Every sample is drawn below from its GDS in build/gds. The pictures in
doc/pictures are written by ``layout/pictures.py`` (``make pictures``) with
KLayout's Python module and the kit's layer properties, and are committed so
that this page can be read without a build. They were last written from the
layouts of commit 087f6c1.

.. list-table::
   :widths: 50 50

   * - .. figure:: pictures/mirror_n_min.png

          mirror_n_min
     - .. figure:: pictures/mirror_n_ref.png

          mirror_n_ref
   * - .. figure:: pictures/mirror_p_stack.png

          mirror_p_stack
     - .. figure:: pictures/mirror_n_trim.png

          mirror_n_trim
   * - .. figure:: pictures/mirror_p_rows3.png

          mirror_p_rows3
     - .. figure:: pictures/inv_min.png

          inv_min
   * - .. figure:: pictures/inv_ring.png

          inv_ring
     - .. figure:: pictures/inv_rows2.png

          inv_rows2
   * - .. figure:: pictures/ptap_min.png

          ptap_min
     - .. figure:: pictures/ntap_min.png

          ntap_min
   * - .. figure:: pictures/pair_min.png

          pair_min
     - .. figure:: pictures/pair_comp.png

          pair_comp
   * - .. figure:: pictures/pair_rows3.png

          pair_rows3
     - .. figure:: pictures/pair_p_min.png

          pair_p_min
   * - .. figure:: pictures/res_min.png

          res_min
     - .. figure:: pictures/res_r1n.png

          res_r1n
   * - .. figure:: pictures/res_halves.png

          res_halves
     - .. figure:: pictures/res_par.png

          res_par
   * - .. figure:: pictures/res_rhigh.png

          res_rhigh
     - .. figure:: pictures/cap_min.png

          cap_min
   * - .. figure:: pictures/cap_node.png

          cap_node
     - .. figure:: pictures/cap_1p.png

          cap_1p

mirror_n_ref is the ring's reference mirror, with the reference diode at IS/4
and the output at IS. mirror_n_trim is drawn from units of the kind the trim
mirror needs (design review, row 16): each unit is a stack of six 0.5/9 um
devices, 27 um² of gate, run at 30 nA. inv_ring is the ring's stage at a
starving current of 9 uA. All three sizes are provisional until the sizing
script sets them.

Bench rows
----------

The primitives configuration has rows of our own, judged on the extracted
samples at tt, slow_cold and fast_hot.

=====================  =======================================================  ========
row                    figure                                                   limit
=====================  =======================================================  ========
mirror_n_ratio         output over input current of mirror_n_ref against 4      ±2 %
mirror_p_ratio         the same for mirror_p_stack                              ±2 %
mirror_trim_ratio      the same for mirror_n_trim                               ±2 %
mirror_p_mismatch      mirror_p_ratio's error over 40 mismatch seeds, mean
                       ± 3 sigma, at each corner                                ±2 %
mirror_trim_mismatch   the same for mirror_n_trim                               ±2 %
inv_slew_rise          60 fF · dV/dt of inv_ring's rising edge against the
                       PMOS starving current                                    ±10 %
inv_slew_fall          the same for the falling edge and the NMOS current       ±10 %
res_r1n_value          res_r1n against its expected value at the corner         ±1 %
res_par_value          the same for res_par                                     ±1 %
res_min_value          the same for res_min                                     ±1 %
res_rhigh_value        the same for res_rhigh                                   ±1 %
res_halves_match       half A of res_halves over half B, over 40 mismatch
                       seeds, mean ± 3 sigma, at each corner                    ±0.5 %
cap_node_value         cap_node against its expected value at the corner        ±5 %
cap_1p_a_value         group A of cap_1p against its expected value             ±5 %
cap_1p_b_value         group B of cap_1p against its expected value             ±5 %
=====================  =======================================================  ========

The mirror benches hold the output at the input's voltage, which measures the
drawn ratio. Without mismatch that ratio is exact, so the three ratio rows only
confirm the drawing at each corner, and the mismatch rows are the ones that can
fail. The seeds are fixed, so a run repeats. The benches also print the ratio
with the output at mid-supply, as the stretch rows mirror_n_ratio_mid,
mirror_p_ratio_mid and mirror_trim_ratio_mid, because that is where
channel-length modulation shows.

mirror_n_ref has its mismatch row too, but as the stretch row
mirror_n_mismatch, because at its size it cannot hold it. Its 1/2 um devices
sit in moderate inversion (gm/ID of 11 /V), and their 4.95 mV of threshold
sigma gives a ratio sigma near 3 %, about 9 % at three sigma. Holding 2 % would
take about twenty times the gate area. In the ring this mirror sets the
starving current of every stage, so its error moves the frequency of all codes
together, and the 5-bit calibration takes it out. Only the trim units set the
size of a step, and those are what mirror_n_trim and mirror_p_stack stand for. The inverter bench sets VBN and VBP from
diodes of the starving devices' fingers at 9 uA, measures the starving currents
with OUT held at mid-supply, and times the output over 0.6 V around mid-supply
with 60 fF on it.

Results
~~~~~~~

From ``signoff sim signoff/primitives.toml`` for the benches mirror_n,
mirror_p and inv at commit 85f84ee:

=============================  ==========  ==========  ==========
figure                         tt          slow_cold   fast_hot
=============================  ==========  ==========  ==========
mirror_n ratio                 4.000       4.000       4.000
mirror_n ratio at mid-supply   +6.15 %     +5.43 %     +6.43 %
mirror_p ratio                 4.000       4.000       4.000
mirror_p ratio at mid-supply   +0.07 %     +0.04 %     +0.10 %
PMOS starving current          9.00 uA     9.00 uA     9.01 uA
NMOS starving current          9.15 uA     9.12 uA     9.17 uA
rising edge, 0.6 V             4.32 ns     4.25 ns     4.36 ns
falling edge, 0.6 V            4.20 ns     4.21 ns     4.20 ns
inv_slew_rise                  -7.40 %     -5.90 %     -8.37 %
inv_slew_fall                  -6.50 %     -6.22 %     -6.62 %
=============================  ==========  ==========  ==========

The NMOS reference mirror at L = 2 um gains about 6 % with its output at
mid-supply, so the ring's starving devices need longer channels or a cascode
before they can be fed from it. The sizing script decides that. The stacked
PMOS units (8 um of channel in each finger) stay within 0.1 %.

Resistors and capacitors
~~~~~~~~~~~~~~~~~~~~~~~~

The resistor bench forces 1 V across each group with its far end on an ammeter
to ground. A resistor has no supply, so each res row says so in its reason.
The expected value is the one the array was sized for, with the corner's sheet
resistance (``rsh_rppd`` or ``rsh_rhigh`` of the kit's resistor library, read
in the deck) and the model's temperature coefficients applied. For rppd the
body moves by 170 ppm/K and 0.4 ppm/K², and the contact ends by -950 ppm/K.
For rhigh both move by -2300 ppm/K and 2.1 ppm/K². The capacitor bench ramps
each top plate from 0 V to vdd in 1 us with everything else grounded and
divides the charge by the voltage. It expects the area at the corner's density
(``cap_carea`` of the kit's capacitor library: 1.5 fF/um² at tt, 1.65 at
slow_cold and 1.35 at fast_hot) plus the perimeter at 40 aF/um. We read the
specification's 1.5 fF/um² as the typical density and scale it with the
corner, because the kit moves it by ±10 % over cornerCAP, which the ±5 % row
could not absorb. So the rows judge the drawing and its wiring, and the
spread of the process is left to the blocks that use the arrays.

From ``signoff run signoff/primitives.toml`` at commit d68073d:

====================  ================  ================  ================
figure                tt                slow_cold         fast_hot
====================  ================  ================  ================
res_r1n               1.24997 MΩ        1.36160 MΩ        1.14796 MΩ
res_r1n_value         +0.0002 %         +0.0002 %         +0.0002 %
res_par_value         +0.017 %          +0.017 %          +0.017 %
res_min_value         +0.061 %          +0.063 %          +0.062 %
res_rhigh_value       +0.110 %          +0.119 %          +0.098 %
res_halves_match      -0.35 / +0.35 %   -0.35 / +0.35 %   -0.35 / +0.35 %
cap_node              39.39 fF          43.13 fF          35.65 fF
cap_node_value        +2.84 %           +2.56 %           +3.19 %
cap_1p group A        515.7 fF          564.7 fF          466.7 fF
cap_1p_a_value        +3.19 %           +2.88 %           +3.58 %
cap_1p group B        512.7 fF          561.8 fF          463.7 fF
cap_1p_b_value        +2.60 %           +2.35 %           +2.93 %
====================  ================  ================  ================

The resistor rows can only fail on a drawing error, such as a lost segment, a
wrong length or a series link on the wrong head, because the extraction has
no wire resistance (parasitics "c"). One segment too few in R1N would read
-2.1 %. We keep "c" on purpose. The kit's model already holds the heads and
contacts in its end term (35 ohm·um a end for rppd), and Magic's "rc"
extraction adds them again, which puts res_min 8 % and res_par 15 % high in
the review of these primitives (Design review, row Q5). The Metal1 and Metal2
links themselves are under 1 ohm. The halves row measures random mismatch
only, because the kit's model has no gradient, so the interleave is held by
the tests of the drawn order instead. The sigma of res_halves_match is 0.117 % at every corner, and its mean
+0.004 %, because the kit's resistor mismatch does not depend on the corner.

The capacitor rows read 2.3 % to 3.6 % high, which is the TopMetal wiring over
the plates. Group A, which holds the outer columns, carries 2.9 fF more wiring
than group B, so the two timing capacitors differ by 0.6 % by design. cap_min
has no row. Its 2.1 fF unit gains 1.3 fF of wiring and reads +62 %, so the
smallest unit is not for a value that matters.

Mismatch
~~~~~~~~

From ``signoff run signoff/primitives.toml`` at commit ed77636, 40 seeds at
each corner. Each cell gives the lowest and highest of mean ± 3 sigma, which
the row holds within ±2 %. The nominal mirror_trim_ratio reads 4.000 at every
corner, and mirror_trim_ratio_mid +0.33 %, +0.27 % and +0.36 %.

==========================  ================  ================  ================
row                         tt                slow_cold         fast_hot
==========================  ================  ================  ================
mirror_trim_mismatch        -1.58 / +1.58 %   -1.73 / +1.71 %   -1.36 / +1.35 %
mirror_p_mismatch           -1.63 / +1.59 %   -1.84 / +1.77 %   -1.40 / +1.39 %
mirror_n_mismatch, stretch  -7.97 / +8.63 %   -9.10 / +9.84 %   -6.49 / +7.03 %
==========================  ================  ================  ================

The sigmas at tt are 0.527 % for mirror_n_trim, 0.536 % for mirror_p_stack and
2.77 % for mirror_n_ref. Both binding rows are worst at slow_cold, where gm/ID
is highest, and mirror_p_stack keeps 0.16 % of margin there. With four input
units against sixteen, the ratio sigma is √(1/4 + 1/16) = 0.559 of a unit's,
so the units of mirror_n_trim have a sigma of 0.94 % at tt and 1.03 % at
slow_cold, within the 1.1 % that the trim step needs.

Hand calculations
~~~~~~~~~~~~~~~~~

Mirror ratio. For 1:4 in two rows, one share does not place (five units do not
split into two equal rows), so m = 2 and the order is ``B B A B B`` in both
rows. With two fingers a unit, the input has 4 gates and the output 16, so the
drawn ratio is 16/4 = 4 and the output carries 4 × 2.25 uA = 9.0 uA. The bench
reads 4.000. A unit too many or too few on one side would read 3.5 or 4.5, and
a lost row 2 or 8. The same count for mirror_p_stack (4 stacks against 16)
gives 4 as well.

Mismatch. The kit's mismatch library gives each sg13_hv_nmos a threshold sigma
of 7 mV/√(W·L) and a mobility sigma of 0.5 %/√(W·L) (W and L in um), and each
sg13_hv_pmos 4.5 mV and 0.4 %. Width and length each move by 3 nm, whatever
the size. A unit's current sigma is then

    σI/I = √( (gm/ID · σVT)² + σµ² + (3 nm / W)² + (3 nm / L)² )

and a stack of n devices counts as one device of n times the area, with the
width and length terms divided by √n. ``benches/study_mirror_gm.sh`` gives
gm/ID (in 1/V) from a 1 % step of each input current on the schematics at tt (run at
commit 0c6918f).

==============  ======  =========  ======  ======  ======  ======  =========  =========
sample          gm/ID   σVT        VT      µ       W       L       unit       ratio
==============  ======  =========  ======  ======  ======  ======  =========  =========
mirror_n_ref    11.06   4.95 mV    5.47 %  0.35 %  0.30 %  0.15 %  5.50 %     3.07 %
mirror_n_trim   6.76    1.35 mV    0.91 %  0.10 %  0.24 %  0.01 %  0.95 %     0.53 %
mirror_p_stack  3.84    2.25 mV    0.86 %  0.20 %  0.42 %  0.05 %  0.98 %     0.55 %
==============  ======  =========  ======  ======  ======  ======  =========  =========

The ratio sigma is 0.559 of the unit's. For mirror_n_ref the hand value of
3.07 % compares with 2.77 % from the 40 seeds of the run above and 3.03 % from
300 seeds in the review of the first primitives. For mirror_n_trim it is
0.53 % against 0.527 %, and for mirror_p_stack 0.55 % against 0.536 %. Note
that the threshold term alone sets mirror_n_ref, while the 3 nm width term is a
quarter of the trim unit's sigma, because its devices are only 0.5 um wide.

Slewing current. Each starving device copies its bias diode at the same finger
size, so its current is close to the 9.0 uA bias. The bench reads 9.00 uA for
PMOS and 9.15 uA for NMOS at tt, where the NMOS excess is its drain sitting
higher than the diode's. A 0.6 V window on 60 fF at 9.0 uA takes

    t = C · ΔV / I = 60 fF × 0.6 V / 9.0 uA = 4.00 ns

against 4.32 ns for the rising edge at tt. The difference is the node's own
capacitance, 60 fF × (4.32 / 4.00 - 1) = 4.8 fF, from the drain junctions of
the four switches, the series node of each finger and the OUT wiring. It
makes C·dV/dt read 7.4 % low, inside the 10 % of the row. A stage of twice the
width, which we drew first (1.0 um NMOS, 2.0 um PMOS), read -13.5 % and
-11.7 % at tt, so the ring's stage was narrowed to the sample above.

Resistor value. A segment of R1N has 51.005 / 0.512 = 99.62 squares, so
260 ohm × 99.62 = 25.90 kohm, plus 2 × 35 / 0.5 = 140 ohm of contact ends. 48
of them give 48 × 26.04 kohm = 1.24997 Mohm, as the bench reads at tt. At
slow_cold the sheet resistance is 286 ohm/sq, 1.1 times, and at -40 C the body
moves by 1 - 170e-6 × 67 + 0.4e-6 × 67² = 0.9904, so the bodies come to
1.24325 Mohm × 1.1 × 0.9904 = 1.35445 Mohm. The ends rise by 950e-6 × 67 to
7.15 kohm, and the total of 1.36160 Mohm is what the bench reads. A factor of 2
in the squares, a lost end term or a temperature slope of the wrong sign would
each be visible at once.

Resistor matching. The kit's rppd mismatch (resistors_mod_mismatch.lib) gives
the sheet resistance a relative sigma of 1.5 % and the width and length an
absolute sigma of 0.01 um each. Taking each as a Pelgrom term over the other
dimension, a 0.512 × 51.005 um segment has

    σR/R = √( (1.5 % / √(W·L))² + (0.01 / (W·√L))² + (0.01 / (L·√W))² )
         = √( 0.294² + 0.274² + 0.027² ) % = 0.402 %

A half of 24 segments has 0.402 / √24 = 0.082 %, and the ratio of two halves
√2 times that, 0.116 %. The 40 seeds of the run above give 0.117 %. Note that
the width term is nearly as large as the sheet term, because the segments are
only 0.5 um wide.

Capacitance. cap_node's model gives 25 um² × 1.5 fF/um² + 20 um × 40 aF/um =
38.30 fF at tt. The extracted netlist adds 0.877 fF from TOP to BOT and 0.211 fF
from TOP to the substrate, which is grounded in the bench, so the total is
39.39 fF, +2.84 %, as the bench reads. At fast_hot the area term is 25 × 1.35 =
33.75 fF, the model's 3.6 ppm/K adds 0.04 % at 125 C, and with the same
perimeter and wiring the total is 35.65 fF.

Crossings
~~~~~~~~~

Outside CI, ``benches/crossings_primitives.sh`` runs the shortest benches at the
crossings of the ranges: fast_hot at 3.0 V and slow_cold at 3.6 V through
signoff, the mirrors with 40 mismatch seeds, and the inverter bench on its tt extraction with sf and fs against
bcs and wcs passives, ss hot and ff cold. No crossing fails a row. From its run at
commit 85f84ee:

==========================  =============  =============  ====================
crossing                    inv_slew_rise  inv_slew_fall  mirror_n ratio at mid
==========================  =============  =============  ====================
fast_hot at 3.0 V           -7.26 %        -6.46 %        +5.13 %
slow_cold at 3.6 V          -7.44 %        -6.51 %        +7.36 %
sf, bcs, -40 C, 3.0 V       -6.96 %        -6.32 %
fs, wcs, 125 C, 3.0 V       -6.37 %        -6.39 %
ss, bcs, 125 C, 3.0 V       -6.08 %        -6.04 %
ff, wcs, -40 C, 3.6 V       -8.59 %        -6.74 %
==========================  =============  =============  ====================

Both mirror ratios read 4.000 at every crossing, and mirror_p at mid-supply
stays within 0.1 %. The worst inverter case is ff at -40 C and 3.6 V, still
1.4 % inside the row.

The mismatch rows at the supply crossings, from the run at commit ed77636,
repeat the corners' figures, because the ratio benches hold the output at the
input's voltage and the supply does not enter. mirror_n_trim reads
-1.73 / +1.71 % at slow_cold and 3.6 V and -1.36 / +1.35 % at fast_hot and
3.0 V, and mirror_p_stack -1.84 / +1.77 % and -1.40 / +1.39 %. The sf and fs
crossings do not apply to a mirror of one flavour.

The passive benches cross the other way round from the corners, wcs
resistors and capacitors at 125 C and bcs at -40 C, on their tt extraction.
From the run at commit 3313f0c, res_r1n_value reads +0.0002 % at both,
res_rhigh_value +0.119 % and +0.098 %, cap_node_value +2.62 % and +3.13 %,
and the two groups of cap_1p +2.94 % and +2.41 % (wcs, 125 C) and +3.52 % and
+2.87 % (bcs, -40 C). No crossing fails a row.

Planted fault
-------------

The primitives configuration has one fault of its own, guard_spacing_ptap.
signoff applies ``tests/faults/guard_spacing_ptap.patch`` to a copy of the
project, rebuilds the layouts, and requires drc to fail on ptap_min. The patch
moves the right side of that sample's substrate ring to 0.15 um from the
transistor's diffusion. Patched into a separate clone, outside signoff's
faults check, and judged with ``signoff run --only drc``, it fails the kit's deck twice, on Act.b (Activ space
0.21 um) and pSD.d (pSD space 0.18 um to unrelated N+ Activ), and signoff's
faults check catches it in the run at commit d68073d. The oscillator's own
guard-ring faults come with its layout.
