Ring oscillator
===============

The ring oscillator takes its starving current from a resilient bias cell
(bias_res), scales it with a 5-bit trim mirror (trim_mirror) and feeds it to
five current-starved stages on VDD. This document covers the two bias blocks,
which are drawn in xschem and held to their own rows on the schematic until
the layout exists. The ring, its output stage and the top cell come next.

The schematics are in xschem/ringosc. Every width, length and value in them is
a ``tcleval()`` of the sizing script's parameter file (potarc/sizing/params.tcl,
loaded by xschem/ringosc/xschemrc), so the netlists that ``make schematics``
writes into build/xschem carry plain numbers, as LVS will need. Only the depth
of a stack (six for a unit, three for a base) is drawn into the schematic
itself, because it is a count of instances.

Bias cell
---------

The cell is the thesis's resilient bias (*CMOS RF Circuits Variability and
Reliability Resilient Design, Modeling, and Simulation*, section 3.2) used
twice. R1N runs from VDD into the diode-connected NMOS M2N, and the
diode-connected PMOS M2P runs from VDD into R1P, so the two branches carry

::

    IN + IP = (2·VDD - VGS(M2N) - VSG(M2P)) / R1

which scales like the ring's swing. M2N's current is copied by MCN and folded
through the PMOS mirror MFD/MFO, M2P's is copied by MCP, and both copies leave
the cell at IOUT, which drives the trim mirror's input. The copies are drawn at
the replicas' lengths and at the copy ratio of the sizing script (0.500 µm
against 0.812 µm). The fold is 2/4 µm on both sides.

R1N and R1P are each drawn as one rppd of 0.5 × 3505.92 µm, the value of the
layout's 48 segments of 72.77 µm (1.7805 MΩ at tt). LVS merges series
resistors, and the single device keeps the transient cheap.

EN opens both branches and pulls every mirror gate to the rail that holds it
off.

=========  ==============  ================================  =====================
device     kind, W/L (µm)  with EN high                      with EN low
=========  ==============  ================================  =====================
MSWN       PMOS 2/0.5      connects R1N to VDD               opens the N branch
MSWP       NMOS 1/0.5      connects R1P to VSS               opens the P branch
MPDN       NMOS 1/0.5      off                               pulls CN (M2N, MCN) to VSS
MPUP       PMOS 2/0.5      off                               pulls CP (M2P, MCP) to VDD
MPUF       PMOS 2/0.5      off                               pulls FD (the fold) to VDD
MIP, MIN   inverter        ENB low                           ENB high
=========  ==============  ================================  =====================

The switches sit at the far ends of the resistors, at VDD above R1N and at VSS
below R1P. A replica's VGS is taken between its gate, which is its drain at the
resistor's other end, and its source on the rail, so the switch's drop adds to
the drop across R1 and not to VGS. At tt the two switches drop 4.0 mV and
2.3 mV against about 2.5 V across each resistor, so IN + IP reads 0.13 % below
the formula (row bias_current below). A switch in the replica's source would
have added its drop to VGS and to the copies' gate voltage.

==========  =========  ===================================================
port        direction  description
==========  =========  ===================================================
VDD         supply     3.0 V to 3.6 V
VSS         supply     ground and substrate
EN          input      3.3 V logic, high runs the cell
IOUT        output     the summed copies, sourced into the trim input
==========  =========  ===================================================

Trim mirror
-----------

The trim mirror is an NMOS mirror whose input and output both carry
binary-weighted units. With A base units on the output, B on the input and a
unit for each code step on each side,

::

    IS = I(IIN) · (A + code) / (B + 31 - code)

with A = B = 136. A unit is a stack of six 0.5/7.5 µm devices. The units of
one bit are drawn as one stack of six devices whose finger count is the bit's
weight (ng = 1, 2, 4, 8 and 16, each finger 0.5 µm wide), so the 2^k units of
bit k share the inner nodes of their stack and are in parallel at every level
(design review, row 24). Each base is 68 fingers of 0.5/7.5 µm in a stack of
three, which has the same W/L as 136 units. Every stack takes its gate from
IIN, which is also the drain of the input base.

An output bit reaches the output through an NMOS drain switch driven by
TRIM[k], and an input bit reaches IIN through one driven by its complement.
The complements are made inside the cell by five inverters on VDD from the
3.3 V inputs. Four shorted dummy units stand for the dummies at the row ends
of the layout.

The output stacks and the output base do not drain to IOUT directly. A
diode-connected 2/2 µm NMOS (MLS) sits between IOUT and their drains (node
OD), so that their drains sit about a threshold below the PMOS reference that
IOUT feeds, near the input's gate voltage. Without it the output stacks saw
1.0 V to 1.6 V more drain voltage than the input stacks, and the ratio read
+1.2 % at code 0 in a first run at tt (design review, row R2). EN low turns on
MPD, which pulls IIN and with it every stack's gate to VSS.

==========  =========  ===================================================
port        direction  description
==========  =========  ===================================================
VDD         supply     3.0 V to 3.6 V, for the inverters of the code and EN
VSS         supply     ground and substrate
EN          input      3.3 V logic, low pulls the mirror's gate to VSS
TRIM[4:0]   input      3.3 V logic, binary trim code, TRIM[4] is the MSB
IIN         inout      input current, from bias_res IOUT
IOUT        inout      output current IS, sunk from the ring's PMOS reference
==========  =========  ===================================================

Rows on the schematic
---------------------

The configuration signoff/ringosc.toml lists both cells with their schematics
and no layout. Each row below is measured at tt, slow_cold and fast_hot and
judged on the schematic (item ROW/schematic), while the item ROW itself waits
in signoff/pending for the layout.

Three benches measure them. benches/trim_dc.sp sweeps the code from 0 to 31 in
one DC run, with the bias cell feeding the trim mirror and the trim output
into a PMOS diode of the reference's size. The code is one swept source that
behavioural sources decode into the five bits. benches/bias_ir.sp compares
IN + IP with the formula, and benches/bias_off.sp holds EN low.

Figures from ``signoff run signoff/ringosc.toml`` at bca8928:

=====================  ==================  ==================  ==================  ==============
row                    tt                  slow_cold           fast_hot            limit
=====================  ==================  ==================  ==================  ==============
trim_ratio             +0.05 to +0.37 %    -0.49 to -0.06 %    +0.37 to +0.60 %    ±1 %
trim_chain_ratio       +11.75 to +12.13 %  +7.90 to +8.39 %    +13.73 to +14.03 %  ±1 % (unmet)
trim_monotonic         1.318 %             1.314 %             1.318 %             above 0
trim_current_step      1.555 %             1.551 %             1.557 %             at most 1.9 %
trim_step_mismatch     1.49 %              1.75 %              1.58 %              at most 2 %
bias_current           -0.126 %            -0.124 %            -0.144 %            ±2 %
disabled_bias_current  0.0035 nA           0.00004 nA          1.80 nA             at most 10 nA
disabled_gates         0.000001 mV         0.00000001 mV       0.00045 mV          at most 10 mV
=====================  ==================  ==================  ==================  ==============

trim_ratio is the trim output over the trim input against
(A + code)/(B + 31 - code), and the range given is its lowest and highest over
the 32 codes. trim_chain_ratio is the trim output over IN + IP against the
sizing script's copy ratio (0.6154) times the same ratio. trim_monotonic is the
smallest rise of IS between adjacent codes and trim_current_step the largest,
raised to the sizing study's largest g of 1.167, which is how a current step
becomes a frequency step. Its limit is the 2 % step limit less the 0.1 % that
the sizing script keeps for the measurement and for extraction.
trim_step_mismatch is the same figure on 40 fixed mismatch seeds, mean plus
three sigma of each seed's largest step. bias_current is IN + IP against the
formula with the simulated VGS and VSG and with R1 from its squares, contact
ends and the kit's temperature coefficients. The two disabled rows hold EN low
at codes 0 and 31.

The same runs print figures that no row judges:

=============================  ============  ============  ============
figure                         tt            slow_cold     fast_hot
=============================  ============  ============  ============
IN + IP                        2.777 µA      2.183 µA      3.483 µA
VGS(M2N), VSG(M2P)             0.776, 0.873  0.814, 0.947  0.721, 0.776
IN + IP at -40 °C, vs 27 °C    +0.02 %       -0.33 %       +0.29 %
IN + IP at 125 °C, vs 27 °C    +0.13 %       +0.75 %       -0.36 %
IN + IP, 3.0 V to 3.6 V        +38.5 %/V     +39.9 %/V     +36.7 %/V
copies against 0.6154          +11.70 %      +8.44 %       +13.33 %
IS at code 0, code 31          1.561, 2.345  1.186, 1.780  1.990, 2.993
=============================  ============  ============  ============

IN + IP moves by less than 1 % over temperature, because R1's coefficient and
the replicas' thresholds cancel, and by about 38 %/V with supply, which is the
swing's own slope (2·VDD - VGS - VSG over 3.3 V gives 2/4.95 V = 40 %/V).

The chain ratio
---------------

trim_chain_ratio misses by 8 % to 14 %, and nearly all of it is the copies.
MCN and MCP run at the replicas' lengths (1.309 µm and 0.679 µm), but their
drains sit at the fold's gate (about VDD - 1.1 V) and at the trim input (about
0.8 V), while each replica's drain is its own gate. The extra 1.4 V to 2.5 V of
drain voltage raises their currents by channel-length modulation, and more so
at the higher supply. In the study's table the copy error grows from
+10.6 % at 3.0 V to +12.7 % at 3.6 V (tt, 27 °C), about 3.5 %/V. The sizing study ran with the same copies (its table's trim input over
IN + IP reads +8.4 % at ss, -40 °C, 3.0 V and +11.7 % at tt), so the window, the
drift and the line sensitivity of the sizing document already contain this
error. Its supply term is part of the line balance: the study's line
sensitivity of +0.31 %/V at tt would fall to about -3.6 %/V without it, by
this estimate with g = 1.12. The row
therefore stays unmet and listed in signoff/pending, and the copies are left
as they are until the cascode study of the summing mirrors decides them
(design review, row R1).

Hand checks
-----------

Ratio at code 0, tt: the trim input is the copy ratio times IN + IP times the
copy error, 0.6154 × 2.777 µA × 1.1170 = 1.909 µA. The trim output reads
1.561 µA, so the ratio is 0.8175 against 136/167 = 0.8144, which is +0.38 %
against the bench's +0.37 %.

Step at code 0: (137/166)/(136/167) = 1.01342, a step of 1.342 % in current and
1.01342^1.167 - 1 = 1.569 % in frequency. The bench's largest current step is
1.331 % (1.555 % scaled), a little below, because the output's ratio error
falls from +0.37 % at code 0 to +0.05 % at code 31.

IN + IP, tt: (6.6 - 0.7756 - 0.8734) V / 1.7805 MΩ = 2.7807 µA against
2.7772 µA simulated, -0.13 %, which is the switches' 6.3 mV over the 4.95 V of
the formula.

Mismatch: the sizing script's unit sigma of 1.76 % gives a three-sigma spread of
0.32 % at the carry from 15 to 16 on a nominal step of 1.553 %, so 1.87 % at
worst. The bench's mean plus three sigma of each seed's largest step is
1.49 % to 1.75 %, inside that bound.

Crossings
---------

Outside CI, benches/crossings_ringosc.sh runs the three benches on the tt deck
with the models, temperature and supply changed, at ss with wcs passives at
-40 °C, ff with bcs passives at 125 °C, and sf and fs against wcs and bcs
passives at -40 °C and 125 °C, all at 3.0 V. At bca8928:

==================  ==================  ============  ============  ==============
point               trim_ratio          current step  bias_current  disabled
==================  ==================  ============  ============  ==============
ss wcs -40 C        -0.49 to -0.06 %    1.551 %       -0.124 %      0.00004 nA
ff bcs 125 C        +0.06 to +0.31 %    1.558 %       -0.165 %      1.52 nA
sf wcs -40 C        -0.30 to +0.11 %    1.551 %       -0.097 %      0.001 nA
sf wcs 125 C        +0.01 to +0.24 %    1.558 %       -0.147 %      0.81 nA
sf bcs -40 C        -0.43 to -0.02 %    1.552 %       -0.118 %      0.001 nA
sf bcs 125 C        -0.11 to +0.14 %    1.558 %       -0.179 %      0.81 nA
fs wcs -40 C        -0.22 to +0.19 %    1.551 %       -0.110 %      0.00005 nA
fs wcs 125 C        +0.06 to +0.29 %    1.557 %       -0.160 %      0.48 nA
fs bcs -40 C        -0.36 to +0.06 %    1.551 %       -0.134 %      0.00005 nA
fs bcs 125 C        -0.06 to +0.20 %    1.556 %       -0.195 %      0.48 nA
==================  ==================  ============  ============  ==============

Every crossing holds every row that holds at the corners. The chain ratio
reads +7.9 % to +12.4 % there.

Simulation cost
---------------

benches/trim_cost.sh runs 1 µs of the sizing study's ring at tt, 27 °C,
3.3 V and code 16 at 50 ps steps on one thread, once with the study's own trim
(each stack one long device) and once with the drawn trim_mirror in its place.
At bca8928 the first took 15.2 s and the second 37.8 s, 2.5 times as long, and
the ring ran at 9.972 MHz and 9.892 MHz. The drawn trim mirror adds 66 stack
devices, 10 switches, 13 logic and pull-down devices, the level shift and
four dummies. The 0.8 % lower frequency is mostly the level shift, which
takes a little of the output's channel-length modulation away, so the ring's
schematic will need the sizing study run again on it.

What was not run
----------------

No layout, extraction or LVS exists for these cells yet. The bias_ir and
trim_dc benches read IN and IP from the rppd instances of the schematic
(``@n.xbias.xr1n.nr1[ibody]``), and an extracted netlist renumbers its devices,
so both must find the resistors' currents another way before they run on the
layout. The disabled figures were not compared with a hand calculation, because
they are leakage currents of the kit's models. No transient runs the whole chain at more than one code yet; that
comes with the ring and its trim bench.
