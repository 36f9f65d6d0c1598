Ring oscillator
===============

The ring oscillator takes its starving current from a resilient bias cell
(bias_res), scales it with a 5-bit trim mirror (trim_mirror) and feeds it to
five current-starved stages on VDD (starved_ring). An output stage (out_stage)
squares the ring's slow edges into OUT in the VDD domain and shifts the clock
down into OUT_CORE on the 1.2 V core supply VDDC. The four blocks and the top
cell (ringosc) are drawn in xschem and held to their rows on the schematic
until the layout exists.

The schematics are in xschem/ringosc. Every width, length and value in them is
a ``tcleval()`` of the sizing script's parameter file (potarc/sizing/params.tcl,
loaded by xschem/ringosc/xschemrc), so the netlists that ``make schematics``
writes into build/xschem carry plain numbers, as LVS will need. Only the depth
of a stack (two for a unit, one for a base) is drawn into the schematic
itself, because it is a count of instances. The output stage's sizes are drawn
as numbers, because the sizing script does not derive them.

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

R1N and R1P are each drawn as one rppd of 0.5 × 3385.92 µm, the value of the
layout's 48 segments of 70.27 µm (1.7196 MΩ at tt). LVS merges series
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

The cell also holds the start-up aid (section Start-up). For a window of
0.63 µs to 1.04 µs after EN rises, MBP and MBN add four times the copies to
IOUT while the extra diode MX shares the current. With the boost the gate runs
about five times faster toward a voltage near its final one, and the window's
length is not critical.

=========  ==============  ===============================================
device     kind, W/L (µm)  function
=========  ==============  ===============================================
RD, CD     rppd 0.5/2400,  the window's delay, about 1.2 MΩ and 1.0 pF
           cap_cmim 25.8²
MRD        NMOS 1/0.5      discharges CD with EN low, so that a short EN
                           low period arms a full window
MD1P/N     inverter 1/2,   DB, the delayed EN inverted
           0.5/2
MNAP/N     NAND 1/0.5      PB, low during the window (EN high, CD low)
MONP/N     inverter        BON, high during the window
MGP, MGN   PMOS 1/0.5      connect the boost gates to CP and FD
MUGP/N     PMOS 1/0.5      hold the boost gates at VDD outside the window
MBP        PMOS 2/0.679    four times MCP
MBN        PMOS 4 × 2/4    four times MFO
MXS        NMOS 4/0.5      connects MX's gate to IOUT during the window
MXP        NMOS 1/0.5      holds MX's gate at VSS outside the window
MX         NMOS 8 × 3.25/4 the extra diode, W/L 6.5, drain on IOUT
=========  ==============  ===============================================

The window switches gates only: the boost devices' and MX's. A first version
with series switches between the boost devices and VDD left the node between
them floating outside the window, and the operating point did not converge at
tt (design review, row X10). A second one switched MX at its drain, which left
MX's drain held only by leakage, and the DC sweep of IS over the codes then
stopped part way at tt and -40 °C and at three cold crossings. The sweep had
been marginal all along, because it solves the ring at its metastable point,
so the benches now take IS at each code from a one-step transient that holds
the ring's nodes (row X17).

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

with A = B = 136. A unit is a stack of two 0.5/22 µm devices. The units of
one bit are drawn as one stack of two devices whose finger count is the bit's
weight (ng = 1, 2, 4, 8 and 16, each finger 0.5 µm wide), so the 2^k units of
bit k share the inner node of their stack and are in parallel at both levels
(design review, row 24). Each base is one device of 68 fingers of 0.5/22 µm,
which has the same W/L as 136 units. Every stack takes its gate from IIN, which
is also the drain of the input base.

The units were first stacks of six 0.5/7.5 µm devices. Two devices of three
times the length keep the gate area, and the width term of the unit's
mismatch grows from 0.25 % to 0.42 %. The sizing script predicts a unit sigma
of 1.73 % at the new unit current (1.76 % before) against the 1.91 % that the
step allows. The trim mirror falls from 94 to 50 devices, and every one of them
is evaluated at every time point of a transient (section Simulation cost).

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

Starved ring
------------

Five current-starved inverters run from VDD. Stage k drives node N\ *k* from
node N\ *k-1*, and the fifth node is RING, which closes the loop and drives
the output stage. Each stage is a PMOS starving device, the two switching
devices and an NMOS starving device, and each node carries a cap_cmim of
4.42 × 4.42 µm (30.0 fF at the typical density).

=========  ==============  =============================================
device     kind, W/L (µm)  function
=========  ==============  =============================================
MSPk       PMOS 4 × 1/4    starving device, gate VBP (the IREF node)
MPk, MNk   PMOS 2/0.5,     switching pair of stage k
           NMOS 1/0.5
MSNk       NMOS 4 × 1/4    starving device, gate VBN
Ck         cap_cmim        node capacitor, 4.42 × 4.42 µm
MRP        PMOS 1/4        reference diode, carries IS/4 from the trim output
MRC        PMOS 1/4        copy of MRP into the NMOS reference
MRN        NMOS 1/4        reference diode VBN
MPUB       PMOS 2/0.5      pulls VBP to VDD with EN low
MPDB       NMOS 1/0.5      pulls VBN to VSS with EN low
MHOLD      NMOS 1/0.5      holds RING low with EN low
=========  ==============  =============================================

The trim output sinks IS/4 from the PMOS reference diode MRP, whose gate is
the IREF port and the PMOS starving gate VBP. MRC copies it into the NMOS
diode MRN, and the starving devices are four fingers of their reference, so
each carries IS. With EN low the trim output carries nothing, MPUB and MPDB
turn every starving device off, and MHOLD holds RING low. The other four nodes
float on their capacitors, and RING, which drives the output stage, is the one
node with a defined level (design review, row 19).

==========  =========  ===================================================
port        direction  description
==========  =========  ===================================================
VDD         supply     3.0 V to 3.6 V
VSS         supply     ground and substrate
EN          input      3.3 V logic, low stops the ring with RING low
IREF        inout      the PMOS reference diode, fed by trim_mirror IOUT
RING        output     the ring node that drives out_stage
==========  =========  ===================================================

Output stage
------------

RING slews at about IS/CN, 0.25 V/ns, so it spends several nanoseconds
between the two thresholds of any gate it drives. The first gate is therefore
a long-channel NAND of RING and EN (0.5/1 µm on both sides) that draws little
crowbar current on that edge and loads RING with only a few femtofarads. An
inverter of a 1/1 µm PMOS and a 0.5/1 µm NMOS follows, and a weak 0.5/16 µm
inverter from its output back to the NAND's output gives a small hysteresis.
A slow ramp at tt switches it at 1.50 V rising and 1.03 V falling. A NOR of
that output and the inverted EN (4/0.45 µm PMOS, 1/0.45 µm NMOS) drives OUT,
so OUT is low whenever EN is low, whatever state the ring stopped in.

The level shift is two inverters on VDDC (4/0.45 µm PMOS, 1/0.45 µm NMOS),
which drive OUT_CORE. Their gates take the full VDD swing, which the thick
oxide of the sg13_hv devices tolerates, and a high input holds the PMOS off
with about 2 V to spare, so no cross-coupled stage is needed. The PMOS bodies
are on VDDC. With EN low, OUT is low, the first inverter's output is at VDDC
and OUT_CORE is low.

The first gate's load on RING lowers the frequency. At tt and code 16, in a
first version with a 0.5/8 µm feedback inverter, the ring ran at 9.91 MHz
without the output stage, 9.50 MHz with a 0.5/2 µm first gate and
9.68 MHz with the 0.5/1 µm one, so the drawn gate costs about 2.3 % and the
longer one 4.2 %. The sizing study includes the output stage (below), so R1
is set with that load in place.

==========  =========  ===================================================
port        direction  description
==========  =========  ===================================================
VDD         supply     3.0 V to 3.6 V
VSS         supply     ground and substrate
VDDC        supply     1.08 V to 1.32 V, the level shift only
EN          input      3.3 V logic, low holds OUT and OUT_CORE low
IN          input      the ring node
OUT         output     clock in the VDD domain
OUT_CORE    output     clock in the VDDC domain
==========  =========  ===================================================

Top cell
--------

ringosc connects the four blocks. bias_res IOUT feeds trim_mirror IIN (net
ISUM), the trim output feeds the ring's IREF, and RING feeds out_stage. Its
ports are those of the architecture's table, and xschem/ringosc/ringosc.sym is
its symbol.

==========  =========  ===================================================
port        direction  description
==========  =========  ===================================================
VDD         supply     3.0 V to 3.6 V
VSS         supply     ground, also the substrate tie
VDDC        supply     core supply, 1.08 V to 1.32 V, for OUT_CORE only
EN          input      3.3 V logic, high runs the clock, low stops it
TRIM[4:0]   input      3.3 V logic, binary trim code, TRIM[4] is the MSB
OUT         output     clock in the VDD domain, benches load it with 50 fF
OUT_CORE    output     the same clock in the VDDC domain, loaded with 50 fF
==========  =========  ===================================================

Centring the window
-------------------

With the level shift of the trim output and the output stage's first gate on
one ring node, the ring ran about 4 % slower than the sizing study at 479b611
had measured. The study's netlist now carries both (the output stage as
xschem writes it, the level shift at the parameter file's size) and the held
node's device, and its run at dbd422a gave a common scale k of 1.041. The
sizing script scaled R1 by k^(-1/g) = 0.966, to 1.7196 MΩ, and the study ran
again at the new sizes.

Rows on the schematic
---------------------

The configuration signoff/ringosc.toml lists the five cells with their
schematics and no layout. Each row is measured at tt, slow_cold and fast_hot,
except the four own range rows at the other end of the supply range, which run
at two corners each (section Frequency and current), and judged on the
schematic (item ROW/schematic), while the item ROW itself
waits in signoff/pending for the layout.

benches/trim_dc.sp sweeps the code from 0 to 31 in one DC run, with the bias
cell feeding the trim mirror and the trim output into a PMOS diode of the
reference's size. The code is one swept source that behavioural sources decode
into the five bits. benches/bias_ir.sp compares IN + IP with the formula, and
benches/bias_off.sp holds EN low. The frequency rows have benches of their own
(section Frequency and current).

Figures of the bias and trim rows from the CI run at b5c42b8:

=====================  ====  =====  =================  ==================  ================
row                    unit  limit  tt                 slow_cold           fast_hot
=====================  ====  =====  =================  ==================  ================
trim_ratio             %     ±1     0.04307 to 0.3336  -0.4338 to -0.1202  0.3474 to 0.5769
trim_chain_ratio       %     ±1     11.59 to 11.89     7.864 to 8.175      13.54 to 13.77
trim_monotonic         %     ≥ 0    1.337              1.338               1.333
trim_current_step      %     ≤ 1.9  1.58               1.581               1.575
trim_step_mismatch     %     ≤ 2    1.766              1.805               1.736
bias_current           %     ±2     -0.1305            -0.1284             -0.1491
disabled_bias_current  nA    ≤ 10   0.003454           4.461e-05           1.802
disabled_gates         mV    ≤ 10   7.888e-07          1.128e-08           0.0004514
=====================  ====  =====  =================  ==================  ================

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

With the units in stacks of two, trim_step_mismatch rose from 1.75 % to
1.805 % at slow_cold, against the sizing script's bound of 1.87 %
(section Hand checks).

Frequency and current
---------------------

Frequency is measured at OUT by benches/freq_meas.inc: the first rising crossing
of VDD/2 after the window opens and the twentieth after it, interpolated between
time points, with the two halves of the window reported as well. Every code
starts from its own operating point, because the TRIM sources are altered and a
new transient begins. For that operating point RING is forced low, so the
ring starts at once, and N1 to N4 are forced to the levels that RING low gives
them at the run's own supply (VDD or 0). Against RING alone the operating
point moves by 6 µV at most at tt, ss and ff, and with RING alone it did not
converge at ff, -40 °C and 3.0 V (design review, row X7). The window
opens after four periods or 0.4 µs, whichever is later, because the bias nodes
of the ring settle in about 0.1 µs (design review, row X1).

The largest time step is a two-hundred-fiftieth of the period that the code's
own estimate gives, and every frequency is read at a reltol of 1e-4. Both come
from benches/time_step.inc (section Time step). A bench first reads IS at the codes
it needs from the operating point of a one-step transient, then runs code 0 for
12 periods at a fiftieth of its estimated period to get f_ref. A code's
estimate is f_ref times (IS/IS(0))^g with the sizing study's largest g (1.167),
which lies a little above the true frequency for every code above 0, so the
step does not depend on which code was read before (design review, row 29). A
run whose step still came out longer than a two-hundred-fiftieth of the
measured period runs again at its own step (benches/code_read.inc).

Three benches use it, and benches/ring_post.tcl, which signoff runs after each,
turns their logs into figures:

* benches/trim.sp measures codes 0 and 31 at every run. At the corner's own
  temperature it also reads IS over all 32 codes (the PMOS reference's drain
  current times four), takes the two adjacent pairs with the largest current
  steps and measures both codes of each pair, and only there it prints
  step_max_pct beside fmin_mhz and fmax_mhz. The corners pair 3.0 V with
  -40 °C, 3.3 V with 27 °C and 3.6 V with 125 °C, so the deck knows its own
  temperature from its supply, and it prints the temperature it ran at, which
  the post script holds against signoff's (design review, row 33).
* benches/trim_ends.sp measures codes 0 and 31 at its own supply, at -40, 27
  and 125 °C inside every corner, for our rows at the ends of the supply range
  (design review, row 23). Rows trim_range_low_3v0 and trim_range_high_3v0
  run it at 3.0 V at tt and fast_hot, and rows trim_range_low_3v6 and
  trim_range_high_3v6 at 3.6 V at tt and slow_cold. slow_cold's own 3.0 V and
  fast_hot's own 3.6 V are left to the locked range rows, whose trim runs read
  the same two codes at the same points against the same limits, so twelve
  runs cover what eighteen did until d26956f. It reads IS at codes 0 and 31
  only.
* benches/current.sp calibrates at 3.3 V inside every corner. It reads IS over
  all 32 codes, walks from the code whose estimate lies nearest 10.0 MHz until
  two adjacent codes bracket 10.0 MHz, and prints idd_ua, the average current
  from VDD and VDDC together over the 20 periods of the nearer code, with 50 fF
  on OUT and OUT_CORE.

The post-processing works out from the printed sweep which points a bench must
have measured, and fails a log with an expected point missing, repeated or not
a number, an unexpected point, two 10-period windows more than 0.05 % apart,
a time step longer than the printed fraction of the period, or a fraction
coarser than a two-hundred-fiftieth (design review, rows 25 and 27). The sweep,
the first run and the reading of a code are shared by every frequency bench
(benches/trim_sweep.inc, code_read.inc and trim_points.inc).

Figures from the two-core CI run at d26956f (the own range rows run at two
corners each, and a dash marks the corner whose own supply the locked row
reads):

====================  ====  =====  =====================  =====================  =====================
row                   unit  limit  tt                     slow_cold              fast_hot
====================  ====  =====  =====================  =====================  =====================
trim_range_low        MHz   ≤ 10   7.899 (125 °C)         6.68 (125 °C)          9.518 (-40 °C)
trim_range_high       MHz   ≥ 10   12.48 (-40 °C)         10.37 (-40 °C)         15.12 (-40 °C)
trim_range_low_3v0    MHz   ≤ 10   7.914 (125 °C)         -                      9.494 (125 °C)
trim_range_low_3v6    MHz   ≤ 10   7.915 (-40 °C)         6.673 (27 °C)          -
trim_range_high_3v0   MHz   ≥ 10   12.40 (-40 °C)         -                      15.01 (-40 °C)
trim_range_high_3v6   MHz   ≥ 10   12.54 (-40 °C)         10.54 (-40 °C)         -
trim_step             %     ≤ 2    1.541                  1.511                  1.570
supply_current        µA    ≤ 40   30.72                  29.47                  32.69
====================  ====  =====  =====================  =====================  =====================

The two ends of the trim window hold at every point without mismatch: the
highest f(0) is 9.518 MHz (fast_hot, -40 °C, 3.6 V) and the lowest f(31)
10.37 MHz (slow_cold, -40 °C, 3.0 V). With device mismatch, some dies at the
slow, cold, low-supply end miss 10.0 MHz at code 31, and some at the fast end
miss it at code 0. The largest frequency step is 1.570 % (fast_hot).
The supply current at 10 MHz is 29.47 µA (slow_cold) to 32.69 µA (fast_hot),
against 40 µA. The CI run at b5c42b8, before the time step of section Time
step, read the locked rows within 0.04 % in frequency and 0.002 points in
step.

Drift and line
--------------

A chip is trimmed once, at room temperature and the nominal supply, and then
keeps its code. The drift and line benches read the oscillator that way. Each
first finds the code nearest 10.0 MHz at 27 °C and 3.3 V inside the corner's
process and passives, with the current bench's walk (benches/code_walk.inc):
IS over all codes, the code whose estimate lies nearest, and one code at a
time until two adjacent codes bracket 10.0 MHz, keeping the nearer. The supply
is moved with ``alterparam vdd`` and ``reset``, so that VDD, VDDC and the
ring's initial levels all follow it, and the temperature with ``option temp``.
Every reading is then that fixed code from its own operating point, from IS at
codes 0 and the fixed code and a short run at code 0, as the trim_ends bench
reads its ends (benches/fixed_point.inc), so no reading waits on a trim gate
that is still moving (design review, row 25).

* benches/drift.sp reads the fixed code at -40, 27 and 125 °C at the corner's
  supply, with VDDC at its low end where VDD is, and prints low_pct and
  high_pct, the largest fall and rise against 27 °C. The 27 °C point counts as
  a change of zero, so low_pct is never above zero and high_pct never below.
* benches/line.sp reads it at 3.0, 3.3 and 3.6 V at the corner's temperature
  with VDDC at 1.2 V, and prints sens_pct_per_v, (f(3.6 V) - f(3.0 V)) over
  f(3.3 V) and 0.6 V.

Where a reading's point is the walk's own (27 °C at tt's 3.3 V for drift, and
3.3 V at tt's 27 °C for line), the deck takes the walk's reading and prints no
second one, and the post script fails a log that holds both. The two rows
read the same point at tt, but signoff runs them as two benches, so that
reading is made once in each. The post script (modes drift and line of
benches/ring_post.tcl) expects the walk, its pick and every reading by name,
each at its temperature and supply, and fails one that is missing, repeated,
garbled, unsettled or read at too coarse a step (design review, row 27).

Figures from runs of the two decks through benches/deck.sh at 982dade:

===========  ====  ==========  ==========  ==========  =========  =========
corner       code  f -40 °C    f 27 °C     f 125 °C    low_pct    high_pct
===========  ====  ==========  ==========  ==========  =========  =========
tt           16    9.97076     10.0256     10.075      -0.547     +0.493
slow_cold    27    9.76336     9.90393     10.0481     -1.419     +1.456
fast_hot     4     10.0999     10.0769     10.0357     -0.409     +0.228
===========  ====  ==========  ==========  ==========  =========  =========

===========  ====  ==========  ==========  ==========  ==============
corner       code  f 3.0 V     f 3.3 V     f 3.6 V     sens_pct_per_v
===========  ====  ==========  ==========  ==========  ==============
tt           16    10.0056     10.0256     10.0423     +0.610
slow_cold    27    9.76335     9.85253     9.9227      +2.696
fast_hot     4     10.0933     10.0604     10.0358     -0.953
===========  ====  ==========  ==========  ==========  ==============

Frequencies are in MHz, and the two-core CI run at df3a0df read the same
figures to the printed digit. The drift stays within ±1.5 % against the ±8 % limit
and the ±2 % target. The line sensitivity is inside the ±3 %/V limit at every
corner, but at slow_cold it is 2.70 %/V against the 1.5 %/V target, 0.30 %/V
from the limit. At slow_cold the drift deck's reading at -40 °C and 3.0 V
(9.76336 MHz, VDDC at 1.08 V) and the line deck's at the same point (9.76335
MHz, VDDC at 1.2 V) agree to 1 Hz. That point is the header's own
temperature. The temperature set inside a deck was checked against signoff's
own: benches/study_sweeps.sp at ss, wcs, -40 °C and 3.0 V, with ``option
temp`` at 27 °C and 125 °C, read codes 0 and 31 at 6.6244, 10.5192, 6.67985
and 10.6803 MHz, the trim bench's runs at slow_cold 27 °C and 125 °C (the
two-core CI run at d26956f) to every printed digit.

Against the sizing study at 905f879 at the same corners, the line figures
agree within 0.1 %/V: 0.561 %/V at tt and code 16, and about 2.59 %/V at
slow_cold and -1.01 %/V at fast_hot between its codes 16 and 30 and 1 and 15.
The drift agrees within 0.05 % at tt and code 16 (-0.570 % and +0.539 %), but
at slow_cold the study's -1.65 % and +1.69 %, taken between codes 16 and 30,
are about 0.23 % larger than the bench's. The study predates the start-up
aid, whose devices hang on the trim input, and this was not traced further.

Full form outside CI
~~~~~~~~~~~~~~~~~~~~

benches/study_sweeps.sh reads codes 0, 16 and 31, each at -40, 27 and 125 °C
at the point's supply and at 3.0, 3.3 and 3.6 V at its temperature (VDDC at
1.2 V), at the three corners and at the sizing study's crossings of passives
against transistors at -40 °C and 125 °C and 3.0 V. The run at 982dade gave
(drift at the point's supply, line at its temperature, a dash where the point
has no such temperature):

=================  ====  ======  =========  =========  ===============  ===============
models             code  supply  low %      high %     line -40 °C      line 125 °C
=================  ====  ======  =========  =========  ===============  ===============
tt, typ, typ       0     3.3 V   -0.290     +0.090     +0.709 (27 °C)   -              
tt, typ, typ       16    3.3 V   -0.547     +0.493     +0.610 (27 °C)   -              
tt, typ, typ       31    3.3 V   -0.770     +0.843     +0.625 (27 °C)   -              
ss, wcs, wcs       0     3.0 V   -1.051     +0.837     +2.682           -              
ss, wcs, wcs       16    3.0 V   -1.280     +1.218     +2.650           -              
ss, wcs, wcs       31    3.0 V   -1.465     +1.531     +2.729           -              
ff, bcs, bcs       0     3.6 V   -0.506     +0.293     -                -0.910         
ff, bcs, bcs       16    3.6 V   -0.101     +0.031     -                -1.096         
ff, bcs, bcs       31    3.6 V   -0.207     +0.251     -                -1.181         
ss, bcs, bcs       0     3.0 V   -1.048     +0.846     +1.887           -0.598         
ss, bcs, bcs       16    3.0 V   -1.264     +1.223     +1.905           -0.497         
ss, bcs, bcs       31    3.0 V   -1.435     +1.495     +2.051           -0.160         
ff, wcs, wcs       0     3.0 V   -0.332     +0.076     +2.209           -0.430         
ff, wcs, wcs       16    3.0 V   -0.593     +0.488     +2.041           -0.644         
ff, wcs, wcs       31    3.0 V   -0.830     +0.837     +1.923           -0.753         
sf, wcs, wcs       0     3.0 V   -0.606     +0.346     +2.158           -0.507         
sf, wcs, wcs       16    3.0 V   -0.855     +0.749     +2.024           -0.636         
sf, wcs, wcs       31    3.0 V   -1.070     +1.088     +1.973           -0.625         
sf, bcs, bcs       0     3.0 V   -0.668     +0.417     +1.374           -0.969         
sf, bcs, bcs       16    3.0 V   -0.909     +0.817     +1.260           -1.049         
sf, bcs, bcs       31    3.0 V   -1.116     +1.140     +1.248           -0.980         
fs, wcs, wcs       0     3.0 V   -0.784     +0.584     +2.666           -0.206         
fs, wcs, wcs       16    3.0 V   -1.032     +0.992     +2.554           -0.310         
fs, wcs, wcs       31    3.0 V   -1.247     +1.338     +2.529           -0.279         
fs, bcs, bcs       0     3.0 V   -0.831     +0.642     +1.878           -0.643         
fs, bcs, bcs       16    3.0 V   -1.069     +1.058     +1.798           -0.707         
fs, bcs, bcs       31    3.0 V   -1.279     +1.395     +1.821           -0.613         
=================  ====  ======  =========  =========  ===============  ===============

Every figure is inside its limit. The largest drift is -1.465 % and +1.531 %
(ss, wcs, code 31), and the line sensitivity spans -1.181 %/V (ff, bcs,
125 °C, code 31) to +2.729 %/V (ss, wcs, -40 °C, code 31). It is above the
1.5 %/V target at -40 °C at every point but sf with bcs passives, and below
it at 125 °C everywhere. A crossing's drift comes out the same from its
-40 °C and its 125 °C deck, because both read the three temperatures at
3.0 V.

Against the sizing study at 905f879, which has the three corners at the same
codes, the line figures agree within 0.15 %/V (ss, code 31: +2.729 against
+2.584 %/V). The drift agrees within 0.06 % at code 16, but at codes 0 and 31
the two differ by up to 0.37 %, and the study's drift grows faster with the
distance from code 16 than the bench's (ff, code 31: -0.545 % and +0.616 %
there, -0.207 % and +0.251 % here). The study predates the start-up aid and
reads the ring without the aid's devices on the trim input, and the cause was
not traced further. The study's table has no drift or line at the crossings,
so those have nothing to compare with.

Cascode on the summing mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow_cold is 1.2 %/V above the target, so we tried a cascode on the summing
mirrors. Each copy (MCN, MCP) drives its output through a device of its own
size. The gates come from behavioural sources at twice the replica's gate
voltage (2 V(CN), and VDD - 2 VSG(M2P)), so each copy sees its replica's VDS.
That bias is ideal. It shows what a cascode does to the balance before any
bias circuit is drawn, and it could not be signed off. benches/study_cascode.sh
writes that netlist and runs the line, drift and current benches at the three
corners on it. The figures below come from runs of the three decks on the same
netlist edit, made at 982dade before the script was written:

===========  ===================  ====================  ====================
corner       line %/V             drift low/high %      current µA
             as drawn / cascode   as drawn / cascode    as drawn / cascode
===========  ===================  ====================  ====================
tt           +0.61 / -2.67        -0.55, +0.49 /        30.72 / 30.44
                                  -2.50, +2.01
slow_cold    +2.70 / -1.51        -1.42, +1.46 /        29.47 / 27.30
                                  -3.05, +2.66
fast_hot     -0.95 / -3.43        -0.41, +0.23 /        32.69 / 32.36
                                  -1.89, +1.20
===========  ===================  ====================  ====================

With the cascode the copies lose the extra current that their larger VDS gave
them, and the frequency at a fixed code falls by about 10 % (at tt the code
nearest 10.0 MHz moves from 16 to 24). At slow_cold code 31 then reads only 9.42
MHz at 27 °C and 3.3 V, so trim_range_high would fail there, and the line and
drift figures of that corner are of code 31 at 9.15 MHz, not of a calibrated
code. The line sensitivity moves by -2.5 %/V to -4.2 %/V and fails the limit
at fast_hot, and the drift grows two to five times. The drawn version
stays, because it holds every row and the cascode does not.

The trial does show what limits the line figure. The copies' channel-length
term rises with VDD and is part of the balance between the replicas' supply
term and the swing's, at every temperature. It is largest at fast_hot, where
the chain ratio is 13.8 % high, against 8.2 % at slow_cold (design review,
row R1). As drawn, the line figures spread over 3.65 %/V from fast_hot to
slow_cold, so no common shift puts all three corners within ±1.5 %/V. With the
cascode the spread narrows to 1.92 %/V, centred near -2.5 %/V. Neither
version reaches 1.5 %/V. A cascode with the replicas' density and R1
re-centred by the sizing study, so that the narrower spread sits around zero,
could reach about ±1 %/V. That needs a drawn cascode bias, a new sizing study
and the trim window centred again, and it was not done.

Duty cycle
----------

The drift bench also reads the duty cycle of OUT and OUT_CORE at each of its
three readings, each from its own rising and falling crossings of its
mid-supply over the 20 periods of the frequency's window (benches/duty_meas.inc).
Rows duty_out and duty_core of our own hold every value within 45 % to 55 %.

===========  ======================  ======================
corner       OUT % at -40/27/125 °C  OUT_CORE %
===========  ======================  ======================
tt           46.29, 46.44, 46.48     46.85, 47.24, 47.64
slow_cold    46.18, 46.29, 46.31     46.82, 47.38, 47.96
fast_hot     46.30, 46.49, 46.55     46.81, 47.16, 47.49
===========  ======================  ======================

These are from the same runs as the drift table, and the CI run at df3a0df
read them alike. OUT is high for about 46.3 % of the period at every corner, 1.2 % inside the
lower limit, and OUT_CORE about a point more. A separate 3.5 µs transient at
tt, 27 °C, 3.3 V and code 16 at a 0.1 ns step, with its waveform written out
and the crossings read from it by linear interpolation, gave a period of
99.74 ns, 46.32 ns high at OUT (46.44 %) and 47.12 ns at OUT_CORE (47.24 %),
the bench's figures to the last digit.

Time step
---------

A frequency reading costs time in proportion to the steps a period, so the step
was chosen by benches/study_time_step.sh, which reruns codes 0 and 31 of the
trim_ends deck at each corner's own temperature and supply, and both start-up
decks at slow_cold, with the largest step at fractions of the period from a
two-thousandth down to a two-hundred-fiftieth (a hundred-and-twenty-fifth for
the starts). The table gives each reading against the run at a two-thousandth,
from the study at 3fb11f3, where the transients run at a reltol of 1e-4:

===========  ========  ==========  ==========  ==========  ==========
corner       code      T/1000 %    T/500 %     T/250 %     T/2000 MHz
===========  ========  ==========  ==========  ==========  ==========
tt           0         -0.0030     +0.0054     -0.0051     7.89222
tt           31        +0.0008     +0.0048     -0.0016     12.5776
slow_cold    0         +0.0029     -0.0049     -0.0157     6.55580
slow_cold    31        -0.0087     -0.0039     -0.0135     10.3665
fast_hot     0         -0.0005     +0.0080     +0.0013     9.44207
fast_hot     31        +0.0007     +0.0039     -0.0026     15.1919
===========  ========  ==========  ==========  ==========  ==========

Every frequency at a two-hundred-fiftieth lies within 0.016 % of a
two-thousandth, inside the 0.02 % that the step was chosen against, and a run
of two codes cost 55 s to 69 s of one thread against 248 s to 299 s (on a
machine running eight simulations). So every frequency bench reads at a
two-hundred-fiftieth, and row step_convergence reads code 0 again at a
thousandth at every corner (benches/convergence.sp), failing past ±0.05 %.

The first study ran at ngspice's default reltol of 1e-3 and found the
readings noisy at that level. At slow_cold code 0 read -0.058 % at a
two-hundred-fiftieth, -0.041 % at a five-hundredth and -0.024 % at a
thousandth against a two-thousandth, while two further runs at a
four-thousandth and an eight-thousandth read 6.55764 MHz and 6.55753 MHz,
0.028 % below the two-thousandth. The step the error control chooses on the
ring's edges, not the largest step, set that scatter, and at a reltol of 1e-4
it falls to the table's figures for about a third more time a run (69 s
against 50 s for the slow_cold run at a two-hundred-fiftieth). The
finer tolerance sits in benches/time_step.inc beside the step, and every
frequency reading runs with it. At 1e-4 the slow_cold
reading at a two-thousandth is 6.5558 MHz, 0.026 % below the
eight-thousandth at 1e-3, so the two tolerances still disagree by about that
much. That is half the convergence row's limit, and the step and trim rows
compare readings made at one tolerance.

The start-up decks at slow_cold gave:

========================  ============  ============  ============  ============
start                     T/2000 µs     T/1000        T/500         T/250
========================  ============  ============  ============  ============
code 29, from disabled    3.7676        +1.01 periods +1.01 periods +1.02 periods
code 29, restart          3.7273        -1.01 periods 0.00 periods  +0.01 periods
code 0                    3.4232        0.00 periods  0.00 periods  +0.01 periods
code 31                   3.8118        0.00 periods  0.00 periods  +0.01 periods
final frequency, worst    reference     -0.0085 %     -0.0066 %     -0.0175 %
CPU of the two decks      3,103 s       1,702 s       972 s         667 s
========================  ============  ============  ============  ============

The settle time is the end of the last period more than 1 % from the final
one, so it moves by whole periods. At code 29 from the disabled state the
period that ends 3.97 µs after the start lies 0.998 % from the final period at
a two-thousandth and 1.003 % at a two-hundred-fiftieth, and at the default
reltol the two-thousandth read 1.001 %. No step coarser than the reference
keeps that start within one period, and a thousandth moves it as far as a
two-hundred-fiftieth, because the period sits on the band's edge to 0.005 %.
Every other start stays within 0.02 periods, and every final frequency within
0.02 % of a two-thousandth, so the start-up decks read at a
two-hundred-fiftieth as well. A hundred-and-twenty-fifth saved only 6 % more
and moved the final frequency by up to 0.05 %. Since 3e16568 the starts
themselves run at the default reltol of 1e-3 (section Simulation cost), where
the first study gave the same settle times but for the same band-edge
period, within 0.04 periods, and final frequencies within 0.033 %.

The sizing study keeps its own two-thousandth and default tolerance, because
its committed tables were made at them and its margins are whole percents.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The CI output of the run at 1354e00 was not kept, so the figures before the
change are from ``signoff run signoff/ringosc.toml --only spec`` on a clone of
1354e00, at a two-thousandth of the period and the default reltol. That run
shared the machine with the time-step study, and three trim runs (slow_cold
and fast_hot at their own temperature, fast_hot at 125 °C) passed signoff's
30 minutes. Their decks were run again unchanged and the post script of
1354e00 read their logs. The figures after are from the two-core CI run at
78dd9ef. Each is the worst at its corner over the row's points
(benches/compare_runs.py).

========================  ==========  ============  ============  =========
row                       corner      before        after         change %
========================  ==========  ============  ============  =========
trim_range_low            tt          7.89899       7.89896       +0.000
trim_range_low            slow_cold   6.6797        6.67985       +0.002
trim_range_low            fast_hot    9.52222       9.518         -0.044
trim_range_high           tt          12.4839       12.4805       -0.027
trim_range_high           slow_cold   10.3688       10.3651       -0.036
trim_range_high           fast_hot    15.1245       15.1221       -0.016
trim_step                 tt          1.53859       1.54119       +0.169
trim_step                 slow_cold   1.5106        1.51115       +0.036
trim_step                 fast_hot    1.56992       1.57008       +0.010
supply_current            tt          30.7149       30.7187       +0.012
supply_current            slow_cold   29.4694       29.4701       +0.002
supply_current            fast_hot    32.6825       32.6947       +0.037
startup                   tt          3.047         3.048         +0.033
startup                   slow_cold   3.867         3.869         +0.052
startup                   fast_hot    2.649         2.651         +0.076
trim_ratio                tt          0.3336        0.3336        +0.000
trim_ratio                slow_cold   -0.433813     -0.433813     +0.000
trim_ratio                fast_hot    0.576927      0.576927      +0.000
trim_chain_ratio          tt          11.8866       11.8866       +0.000
trim_chain_ratio          slow_cold   8.17497       8.17497       +0.000
trim_chain_ratio          fast_hot    13.7559       13.7559       +0.000
trim_monotonic            tt          1.33738       1.33738       +0.000
trim_monotonic            slow_cold   1.33812       1.33812       +0.000
trim_monotonic            fast_hot    1.33299       1.33299       +0.000
trim_current_step         tt          1.57976       1.57976       +0.000
trim_current_step         slow_cold   1.58112       1.58112       +0.000
trim_current_step         fast_hot    1.57504       1.57504       +0.000
trim_step_mismatch        tt          1.83579       1.83579       +0.000
trim_step_mismatch        slow_cold   1.88832       1.88832       +0.000
trim_step_mismatch        fast_hot    1.79037       1.79037       +0.000
bias_current              tt          -0.130454     -0.130454     +0.000
bias_current              slow_cold   -0.128366     -0.128366     +0.000
bias_current              fast_hot    -0.149085     -0.149085     +0.000
disabled_bias_current     tt          0.00581372    0.00581372    +0.000
disabled_bias_current     slow_cold   6.06689e-05   6.06689e-05   +0.000
disabled_bias_current     fast_hot    2.50727       2.50727       +0.000
disabled_gates            tt          3.84747e-06   3.84747e-06   +0.000
disabled_gates            slow_cold   1.74589e-08   1.74589e-08   +0.000
disabled_gates            fast_hot    0.0010003     0.0010003     +0.000
trim_range_low_ends       tt          7.91911       7.91452       -0.058
trim_range_low_ends       slow_cold   6.6797        6.67985       +0.002
trim_range_low_ends       fast_hot    9.52222       9.518         -0.044
trim_range_high_ends      tt          12.4057       12.402        -0.030
trim_range_high_ends      slow_cold   10.3688       10.3651       -0.036
trim_range_high_ends      fast_hot    15.0174       15.0147       -0.018
startup_ends              tt          3.298         3.299         +0.030
startup_ends              slow_cold   3.811         3.813         +0.052
startup_ends              fast_hot    3.037         3.038         +0.033
startup_restart           tt          2.94          3.043         +3.503
startup_restart           slow_cold   3.727         3.728         +0.027
startup_restart           fast_hot    2.456         2.557         +4.112
startup_aid_short         tt          36.89         37.16         +0.732
startup_aid_short         slow_cold   49.05         49.23         +0.367
startup_aid_short         fast_hot    24.23         24.43         +0.825
startup_aid_short_ends    tt          27.8          28.09         +1.043
startup_aid_short_ends    slow_cold   33.18         33.5          +0.964
startup_aid_short_ends    fast_hot    22.5          22.64         +0.622
step_convergence          tt          -             -0.002027
step_convergence          slow_cold   -             -0.01861
step_convergence          fast_hot    -             0.0018
disabled_current          tt          0.007588      0.007588      +0.000
disabled_current          slow_cold   9.663e-05     9.663e-05     +0.000
disabled_current          fast_hot    3.93          3.93          +0.000
disabled_outputs          tt          0.02337       0.02332       -0.214
disabled_outputs          slow_cold   0.02555       0.02556       +0.039
disabled_outputs          fast_hot    0.02555       0.02547       -0.313
========================  ==========  ============  ============  =========

The DC rows do not move, because their benches have no transient. The worst
frequencies move by at most 0.058 % (trim_range_low_ends at tt, 7.91911 MHz to
7.91452 MHz at -40 °C and 3.6 V), and single points below a worst by up to
0.068 % (the same corner at -40 °C and 3.0 V), always downward. That is more
than the 0.02 % the step was chosen against, and it comes from the tolerance,
not the step. At the same step of a two-thousandth the study read code 0 at
slow_cold 0.056 % lower at a reltol of 1e-4 than at 1e-3 (6.5558 MHz against
6.55948 MHz), and at 1e-3 the readings scattered by about 0.03 % from step to
step. At 1e-4 the convergence row reads -0.019 % at slow_cold, -0.002 % at tt
and +0.002 % at fast_hot. trim_step moves by 0.0026 points at
tt (1.5386 % to 1.5412 %), the difference of two readings within those
tolerances. The start-up and restart settle times move by 1 ns to 2 ns, except
startup_restart at tt (2.940 µs to 3.043 µs) and at fast_hot (2.456 µs to
2.557 µs). Each moves by one period of about 100 ns, because a period lies on
the edge of the 1 % band and the settle time is the end of the last period
outside it, as in the study at slow_cold. The trim gate where the window closes
moves by 0.1 mV to 0.3 mV, and disabled_outputs by under 0.1 ns of its 2.5 ns.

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

Frequency at tt, 27 °C, 3.3 V and code 0, against T = N·CN·VSW/IS: the DC
sweep gives IS = 6.422 µA and bias_ir gives VGS(M2N) = 0.779 V and
VSG(M2P) = 0.878 V, which stand in for the two trip voltages, so
VSW = 6.6 V - 0.779 V - 0.878 V = 4.943 V. With the cap_cmim alone (30.0 fF) the
equation gives 8.66 MHz, and with the budget's 40 fF 6.50 MHz, against
7.894 MHz simulated (the trim bench at tt in the CI run at b5c42b8). The
simulated frequency means 32.9 fF a node, so the devices,
the output stage's gate on RING and the wiring of the schematic add about
2.9 fF to the cap_cmim. Both readings are well inside a factor of 2.

Step at codes 30 to 31, tt, 27 °C, 3.3 V: (167/136)/(166/137) = 1.01342 in
current, and 1.01342^1.137 - 1 = 1.528 % in frequency with the g that the
sizing study at 905f879 reads between those two codes. The bench reads
1.539 %.

The sizing study at 905f879 is a second simulation of the same point with its
own netlist of the ring. It gives 7.954 MHz at code 0 and 12.504 MHz at
code 31, against 7.894 MHz and 12.579 MHz from the trim bench.

Range of the trim, tt: the formula gives IS(31)/IS(0) = (167/136)^2 = 1.5078
with the input current held. The trim_dc bench reads 2.4271 µA over
1.6054 µA into its reference diode, and the trim bench's sweep of the whole
oscillator 9.7086 µA over 6.4217 µA, both 1.5118, which is 0.27 % above the
formula.

IN + IP, tt: (6.6 V - VGS - VSG)/1.7196 MΩ against the simulated sum is row
bias_current, -0.13 %, which is the switches' 6.3 mV over the 4.94 V of the
formula.

Mismatch: the sizing script's unit sigma of 1.73 % gives a three-sigma spread
of 0.32 % at the carry from 15 to 16 on a nominal step of 1.552 %, so 1.87 %
at worst. The bench's mean plus three sigma of each seed's largest step is
1.736 % (fast_hot) to 1.805 % (slow_cold). That bench reads ratios of
adjacent codes, which cancel the input current, while the mismatch of the bias
cell's replicas and copies goes through its output current at IOUT into IS,
so the schematic misses the stretch row mc_spread, whose 40-run bench is not
built yet.

Crossings
---------

Outside CI, benches/crossings_trim.sh runs the trim bench at 3.0 V with ss
against bcs passives, ff against wcs passives, and sf and fs against both, each
at -40 °C and 125 °C, and the current bench at ff with wcs passives, 125 °C and
3.3 V (design review, row 21). At b5c42b8:

===  ========  ===  ========  ========  =========  ========  ======  =========
MOS  passives  °C   f(0) MHz  margin %  f(31) MHz  margin %  step %  windows %
===  ========  ===  ========  ========  =========  ========  ======  =========
ss   bcs       -40  9.322     +7.3      14.808     +48.1     1.525   0.0007
ss   bcs       125  9.495     +5.3      15.246     +52.5     1.543   0.0026
ff   wcs       -40  6.693     +49.4     10.590     +5.9      1.520   0.0012
ff   wcs       125  6.718     +48.9     10.767     +7.7      1.552   0.0037
sf   wcs       -40  6.659     +50.2     10.539     +5.4      1.516   0.0010
sf   wcs       125  6.720     +48.8     10.766     +7.7      1.550   0.0028
sf   bcs       -40  9.424     +6.1      14.995     +49.9     1.535   0.0013
sf   bcs       125  9.522     +5.0      15.335     +53.3     1.565   0.0033
fs   wcs       -40  6.596     +51.6     10.429     +4.3      1.513   0.0010
fs   wcs       125  6.682     +49.7     10.700     +7.0      1.548   0.0029
fs   bcs       -40  9.341     +7.1      14.850     +48.5     1.531   0.0014
fs   bcs       125  9.475     +5.5      15.250     +52.5     1.546   0.0033
===  ========  ===  ========  ========  =========  ========  ======  =========

The margins are 10.0 MHz over f(0) and f(31) over 10.0 MHz, less one, as in
the sizing study. Every crossing closes. The highest f(0) is 9.522 MHz (sf,
bcs, 125 °C), 5.0 % below 10.0 MHz, and the lowest f(31) is 10.429 MHz (fs,
wcs, -40 °C), 4.3 % above it. No crossing is worse than the worst corner of
the CI run (9.522 MHz and 10.37 MHz). The current bench at ff, wcs, 125 °C and
3.3 V calibrated to code 26 (9.945 MHz) and read 33.22 µA, against 40 µA.

benches/crossings_ringosc.sh ran the bias and trim DC benches at the crossings
at bca8928, before the units became stacks of two and R1 was scaled, and was
not run again. Its table is in the history of this document.

Start-up
--------

With EN low every mirror gate sits at its off rail. When EN rises, the copies
of IN and IP must charge the trim mirror's gate (ISUM, 2860 µm² of units and
base) to its operating voltage, 0.6 V to 0.85 V over the corners and codes,
and IS, the references and the ring follow that gate. The gate's last
millivolts settle slowly, with the gate capacitance over the input side's
transconductance, about 0.5 µs, and the frequency moves by about 1.2 % for
each millivolt of the gate at tt (f goes as IS^g, and the units run at a
gm/ID of about 10 /V). So the start-up is set by how close to its final
voltage the gate is brought early, and by that tail.

The start-up aid in bias_res (section Bias cell) opens a window when EN
rises, 0.815 µs at tt and 0.63 µs to 1.04 µs over the corners. During it MBP
and MBN add four times the copies, and MX shares the current, so the gate
runs toward an equilibrium near its final voltage with about a fifth of the
time constant. MX's W/L (6.5) is under four times the input side's at code 0
(7.6 against 1.90), which alone would put that equilibrium above the final
voltage. Its 4 µm channel, though, carries more current for its W/L than the
units' 44 µm stacks, 1.47 times at -40 °C, 1.29 times at 27 °C and 1.08 times
at 125 °C (DC sweeps with the window held open, from the review of the aid,
design review row X12), and that puts the equilibrium below the final voltage
except at 125 °C and low codes, where it sits up to 7 mV above it. The window's length matters
little once it is several times that, and nothing ends early at a corner where
the boost's charge is small. What is left after the window is the difference
of the two equilibria, which grows toward code 31 (the input side then has 136
units instead of 167) and toward the cold corners, plus a kick of 3 mV to 10 mV
down as the window closes (row X13).

One bench, benches/startup.sp, runs the starts of the whole oscillator. It
first measures codes 0 and 31 and the code nearest 10.0 MHz (from the IS of
every code and the measured ends, with f as IS^g between them), each from its
own operating point, as the trim bench measures them. Each start then begins
from the operating point with EN low, with the ring's nodes where a ring
stopped by EN leaves them, and EN rises at 0.1 µs. The start at the code
nearest 10.0 MHz drops EN again after its first segment, for 200 ns, and
measures a second start. In this cell 200 ns is a full reset: MRD discharges
the window's delay and MPD the trim gate within about 10 ns, so the row
repeats a start from the disabled state (row X14). Codes 0 and 31, whose trim
gates settle to the lowest and highest voltages, then start once each from the
disabled state. Where the code nearest 10.0 MHz is 0 or 31, its first segment
is that end's start and is not run again. Until d26956f codes 0 and 31 had a
bench of their own (startup_ends), which measured both ends again before its
starts. One bench now serves rows startup, startup_restart, startup_ends and
the two aid rows.
The rising crossings of OUT are interpolated, and
the time step is at most a two-hundred-fiftieth of the code's steady period
(section Time step).

The post script (benches/startup_post.tcl) takes
the final period as the mean of the periods in the last third of each segment
(at least 20), and the settle time as the end of the last period more than 1 %
from it. It fails a segment that lasts less than three times its settle time,
one with fewer than 20 periods after the last period outside 1 %, one whose
final frequency differs by more than 0.5 % from the code's steady frequency
(finding 27), and one whose window did not close 0.3 µs to 2.0 µs after EN
rose. Every segment lasts 15 µs, three times the 5 µs limit, so any start that
the row passes also passes the three-times rule, and nothing is run again
(design review, row 30). Rows
startup_aid_short and startup_aid_short_ends hold the trim gate where each
window closes below its final voltage.

Figures
~~~~~~~

The figures below are of the second version of the aid, with MX switched at
its drain. Its signoff sim runs of the start-up deck at 3c1592f (then one deck
for all four starts) were stopped by their 60-minute limit after the starts at
codes 0 and 31, so the table holds those starts, with the settle times taken
by the post script's rule from their logs. The crossings are runs of
benches/crossings_startup.sh at ce02e4d, also of that version. The cell as
drawn now switches MX at its gate (row X17), and its rows are judged by the CI
run; it was not run on its own before that.

===========  ======  ============  ===========  ============  ===========
corner       code    settle µs     gate mV      window µs     run
===========  ======  ============  ===========  ============  ===========
tt           0       2.84          -17.5        0.815         signoff sim
tt           31      3.29          -38.3        0.815         signoff sim
slow_cold    0       3.42          -26.7        0.948         signoff sim
slow_cold    31      3.91          -45.3        0.948         signoff sim
fast_hot     0       2.50          -7.4         0.698         signoff sim
fast_hot     31      3.08          -32.3        0.698         signoff sim
===========  ======  ============  ===========  ============  ===========

At the crossings (MOS, resistors, capacitors, temperature and supply) the
starts at codes 0 and 31 gave:

=======================  ===========  ==========  ===========  ==========
crossing                 settle 0 µs  gate 0 mV   settle 31 µs gate 31 mV
=======================  ===========  ==========  ===========  ==========
ff, wcs, wcs, 125, 3.6   2.64         -3.4        3.39         -24.8
ss, wcs, bcs, -40, 3.0   3.62         -43.6       4.00         -61.7
ss, wcs, wcs, 125, 3.6   2.58         -0.4        3.38         -22.5
ss, bcs, bcs, -40, 3.0   3.18         -55.0       3.60         -74.0
ss, bcs, bcs, 125, 3.0   3.12         -15.5       3.72         -41.1
ff, wcs, wcs, -40, 3.0   3.24         -27.2       3.72         -45.0
ff, wcs, wcs, 125, 3.0   2.96         -3.8        3.74         -24.2
sf, wcs, wcs, -40, 3.0   3.32         -26.3       3.81         -44.7
fs, wcs, wcs, -40, 3.0   3.32         -27.0       3.81         -45.3
fs, wcs, wcs, 125, 3.0   3.02         -2.7        3.80         -23.5
fs, bcs, bcs, -40, 3.0   3.08         -46.8
fs, bcs, bcs, 125, 3.0   3.05         -13.6       3.64         -38.4
=======================  ===========  ==========  ===========  ==========

Every start settled within 4.0 µs, against the 5 µs limit, and every window
closed with the gate below its final voltage, by 0.4 mV at the least (ss, wcs,
125 °C, 3.6 V, code 0, the point where the review found the equilibrium
highest). The crossings with sf and bcs passives were not run, and fs, bcs,
-40 °C lacks code 31, because the runs were stopped to make room for the CI
run after row X17 was found. The restart at the code nearest 10.0 MHz was not
run outside CI. Three of these crossings (ff, wcs, -40 °C; sf, wcs, -40 °C;
fs, bcs, -40 °C) are the ones whose DC sweep stopped part way (row X17), so the
trim bench could not have run there with that version; their starts do not
use the sweep beyond code 0.

The cell as drawn, in the CI run at e94ea88 (a clean clone, on eight cores),
gave these rows at the three corners:

=======================  =====  ======  ======  ==========  ==========
row                      unit   limit   tt      slow_cold   fast_hot
=======================  =====  ======  ======  ==========  ==========
startup                  µs     ≤ 5     3.047   3.867       2.649
startup_restart          µs     ≤ 5     2.94    3.727       2.456
startup_ends             µs     ≤ 5     3.298   3.811       3.037
startup_aid_short        mV     ≥ 0     36.89   49.05       24.23
startup_aid_short_ends   mV     ≥ 0     27.8    33.18       22.5
=======================  =====  ======  ======  ==========  ==========

The code nearest 10.0 MHz was 16 at tt, 29 at slow_cold and 4 at fast_hot, and
every final frequency agreed with its steady point within 0.0023 %. With MX
switched at its gate the window closes 22 mV to 52 mV short, more than the
second version's 7 mV to 45 mV at the same corners and codes, while the starts
at codes 0 and 31 stay within 0.1 µs of that version's.

Trials of the aid
~~~~~~~~~~~~~~~~~

Four schemes were tried on the whole oscillator before one was drawn, each in
a bias cell of its own in decks that run 8 µs from EN rising at 50 ns
(benches/study_startup_aid.sh, whose decks are those of these runs; the
trials ran before the script was committed, on the schematics of 7e362c9).
The settle times are the post script's rule without its three-times check,
because an 8 µs run only proves settle times up to 2.65 µs. The pairings are
finding 26's, where the boost's charge is largest (ff, wcs, 125 °C, 3.6 V,
code 0) and least (ss, wcs resistors, bcs capacitors, -40 °C, 3.0 V, code 31).
The gate figure is the trim gate where the window closes, against its final
voltage.

===========================================  ===================  ==========  ==========
trial                                        point                settle µs   gate mV
===========================================  ===================  ==========  ==========
none, the cell as drawn                      tt, code 16          4.52
none                                         slow_cold, code 16   5.40
none                                         fast_hot, code 16    4.04
fixed pulse, 8 × MCP, RD 1400 µm             tt, code 16          3.63        -206.7
fixed pulse, 8 × MCP, RD 1900 µm             tt, code 16          3.10        -41.0
fixed pulse, 8 × MCP, RD 2400 µm             tt, code 16          2.25        +50.9
fixed pulse, 8 × MCP, RD 1400 µm             most charge          2.66        +3.3
fixed pulse, 8 × MCP, RD 1650 µm             most charge          2.23        +60.2
fixed pulse, 8 × MCP, RD 1400 µm             least charge         4.91        -460.1
fixed pulse, 8 × MCP, RD 1900 µm             least charge         4.50        -255.6
sensed, 8 × MCP until four units outrun      tt, code 16          3.59        +112.6
a 0.5/28 µm copy of the fold
sensed, the same                             most charge          3.68        +138.9
sensed, the same                             least charge         4.16        +90.9
sensed, 16 × MCP                             most charge          3.56        +196.9
diode, 4 × the copies, MX 31.9/4 µm          tt, code 16          3.21        -47.1
diode, the same                              most charge          2.92        -26.3
diode, the same                              least charge         4.05        -77.4
diode, MX 63.8/8 µm                          least charge         4.63        -98.0
diode, MX 26/4 µm                            tt, code 16          3.02        -32.3
diode, MX 26/4 µm                            tt, code 0           2.82        -22.3
diode, MX 26/4 µm                            tt, code 31          3.28        -43.1
diode, MX 26/4 µm                            most charge          2.32        -8.0
diode, MX 26/4 µm                            least charge         4.00        -69.0
===========================================  ===================  ==========  ==========

Without an aid the cell missed the 5 µs limit at slow_cold. A fixed pulse
delivers a charge that goes as its delay capacitor times the replicas' swing,
while the gate needs its capacitance times its final voltage, and the two
spread in opposite directions over the corners. The longest pulse that stops
short at the most-charge pairing (RD 1400 µm, 3.3 mV over already) leaves the
gate 460 mV short at the least-charge pairing, 4.91 µs, and a pulse long
enough to help at tt overshoots by 60 mV to 100 mV where the charge is
largest. Ending the boost when four trim-sized units outran a copy of the
fold's current ended it 90 mV to 200 mV late, because that comparator node
slews at tens of nanoamperes. The extra diode's gap is a matter of density, not
of timing, so it varies far less. MX
was shortened from 31.9 µm to 26 µm wide so that the gap at the most-charge
pairing is 8 mV, the closest that keeps it below the final voltage there. A
longer MX (8 µm) matched worse. The drawn cell is this last trial with the
boost switched at the gates (row X10), which moves its figures by a few
percent.

Hand check
~~~~~~~~~~

The trim gate holds 2860 µm² of units and base plus MX's 104 µm². With the
saturated gate capacitance, two thirds of Cox (4.65 fF/µm²), that is 9.19 pF,
and at tt and code 16 the gate ends at 0.744 V, so it takes 6.84 pC. The
copies deliver 1.97 µA there (the sizing study at 905f879), which gives 3.5 µs
without an aid, against 4.52 µs from the first trial. The charge below
threshold is less than the formula counts, and the frequency needs the last
millivolt, so the figures agree as well as such a count can. The exploratory
deck put the gate alone at 3.8 µs at ss and -40 °C with 1.458 µA, and the
whole oscillator without an aid took 5.40 µs at slow_cold, about 1.4 times as
long, with the references and the ring following the gate.

With the aid the current is five times larger, so the gate covers the same
charge in 0.69 µs, inside the window. The tail then has the time constant of
the gate capacitance over the input side's transconductance, 9.19 pF over
10.2 /V × 1.97 µA, which is 0.46 µs, and 1 % of frequency is about 0.85 mV of
gate. From the gap of 17.5 mV that the bench printed at tt and code 0 (table
above) the tail needs 0.46 µs × ln(17.5 / 0.85) = 1.39 µs after the window's
0.815 µs, 2.21 µs in all, against 2.84 µs from the bench. A factor of 2 in the charge,
the current or the time constant would show as a much larger difference.

The 2 µs target of the architecture is not reached. After the window the gate
still has 8 mV to 70 mV to go, and at about 0.5 µs for each factor of e that
takes 1.2 µs to 2.2 µs beyond the window's 0.8 µs to 1.0 µs. Closing the gap
to a few millivolts at every corner and code would need MX to follow the code
(a bank switched with the input side's units) and to match the units' long
channels, which costs more gate on the node that is being charged.

Disabled state
--------------

With EN low every mirror gate sits at its off rail, no starving device
conducts and MHOLD holds RING low. RING is the node that drives out_stage, and
the output stage's first gate is a NAND with EN, so the four floating ring
nodes (N1 to N4) drive nothing that can conduct. OUT is the output of a NOR
with the inverted EN, and OUT_CORE follows it through the level shift.

benches/disabled.sp checks both halves of that. A first run at a 1 ns step
places a rising edge of OUT after the ring has run 0.6 µs at code 16, and a
second run at the benches' step drops EN a quarter period after that edge,
while OUT is high. The post script
(benches/disabled_post.tcl) fails the run if OUT was not high when EN fell,
gives the time until OUT and OUT_CORE last fall through mid-supply in periods,
and fails it if either rises above a tenth of its supply two periods or more
after the drop. Then EN is held low from the operating point at codes 0 and
31, with the ring's nodes at the levels that RING low gives them and then with
each of N1 to N4 at mid-supply in turn (finding 19). The current from VDD and
VDDC together is averaged from 50 ns to 200 ns, while the floating nodes move
by leakage alone, and the largest of the ten points is the figure. A point
that is missing, repeated or not a number fails the run.

The figures below are from signoff sim runs of the disabled bench at 3c1592f,
one for each corner.

====================  =====  ======  ===========  ===========  ===========
row                   unit   limit   tt           slow_cold    fast_hot
====================  =====  ======  ===========  ===========  ===========
disabled_current      nA     ≤ 100   0.007589     9.647e-05    3.932
disabled_outputs      1      ≤ 2     0.02337      0.02555      0.02554
====================  =====  ======  ===========  ===========  ===========

OUT falls within 1.2 ns of EN and OUT_CORE within 3.1 ns, under three
hundredths of a period. The current with EN low is junction and subthreshold
leakage of the kit's models, from 0.1 pA at slow_cold to 3.9 nA at fast_hot,
and a floating node at mid-supply moves it by 6 % at most, because no gate
that can conduct hangs on those nodes. The start-up aid
draws about 0.1 nA of that at fast_hot, the leakage of MBP and MBN into IOUT
(its window's capacitor is held at VSS by MRD and its boost devices' gates at
VDD). These leakage figures were not compared with
a hand calculation.

Simulation cost
---------------

At a two-thousandth of the period the oscillator's runs took about 31,300 s
of one thread in a clean-clone CI run at 1354e00 (109 minutes on eight cores,
about 4.3 hours on two). The time step of section Time step, the codes read
only where a row judges them, the 15 µs start-up segments without reruns and
the disabled bench's coarser first run took that to 7,002 s at 78dd9ef, and
the changes below to 5,635 s at d26956f.

A clean clone of d26956f ran ``.ci/run`` with an empty HOME under
``taskset -c 0,1`` (nproc 2) on an otherwise idle machine in 3,026 s, 50.4
minutes: the builds and tests took 87 s, the primitives' sign-off 247 s and
the oscillator's 2,692 s. The same run at 78dd9ef took 3,669 s, 61.1 minutes.
Each bench's seconds below are the sum of its runs' durations, from each run's
deck to the last change of its log (benches/run_cost.py), which with two runs
on two cores is near their processor time.

=============================================  ====  ========  ====  ========
bench                                          runs  s         runs  s
                                               at 78dd9ef      at d26956f
=============================================  ====  ========  ====  ========
startup, with startup_ends until d26956f       6     2,159     3     1,548
trim                                           12    1,088     12    1,207
trim_ends                                      18    1,046     12    738
fault trim_input_halved_range                  9     839       6     510
fault trim_msb_removed                         9     763       6     533
trim_dc (40 mismatch samples at each corner)   123   481       123   427
convergence                                    3     299       3     321
current                                        3     217       3     238
disabled                                       3     87        3     89
fault trim_input_halved_ratio (trim_dc)        3     17        3     20
bias_ir and bias_off                           6     6         6     4
all                                            195   7,002     180   5,635
=============================================  ====  ========  ====  ========

Four changes made the difference, and none of them moved a figure: every row
of the CI run at d26956f reads as it did at 3e16568, to the printed digit.

* The starts run at ngspice's default reltol of 1e-3 while every frequency
  reading keeps 1e-4 (3e16568). In the study at slow_cold this took the
  startup deck from 379 s to 302 s and the startup_ends deck from 288 s to
  221 s at a two-hundred-fiftieth, about 22 % less. A rerun of the
  startup_ends deck at slow_cold gave the same settle times to 1 ns, the final
  frequency within 0.035 % of the steady point, and the trim gate at the
  window's end 1.9 mV further below its final voltage.
* One startup bench runs all four starts (section Start-up), so codes 0 and 31
  are measured once a corner, not twice.
* The own range rows at the ends of the supply range run only at the supply
  that the locked rows do not read (section Frequency and current), twelve
  trim_ends runs instead of eighteen (design review, row X19).
* The two range faults name those rows, whose bench reads codes 0 and 31
  only. On the locked rows each ran the trim deck at nine points, three of them
  with the step pairs, because no deck can tell a fault's run from the trim
  bench's (design review, rows 33 and X20).

The drift and line benches came next. A clean clone of df3a0df, with them,
ran ``.ci/run`` the same way in 3,553 s, 59.2 minutes: builds and tests 102 s,
the primitives 203 s and the oscillator 3,248 s, whose runs took 6,762 s.
Drift took 523 s and line 548 s in three runs each, and every other bench
within 10 % of its time at d26956f (startup 1,699 s, trim 1,213 s, trim_ends
725 s, the two range faults 982 s). Each of the two benches finds its code
with a walk of its own at 27 °C and 3.3 V, because drift and line are locked
figures of two benches and signoff runs them apart, so a corner walks the same
point twice, and at tt the current bench walks it a third time.

Two-core CI at 59.2 minutes is just inside the 60 minutes of the plan and well
over the 30 minutes that the cost repair aimed at, so no further bench fits
before a cut. At d26956f, before drift and line, it took 50.4 minutes. The startup bench holds the most, 1,548
s for its 180 µs of starts (a 30.3 µs run at the code nearest 10.0 MHz and
two 15.1 µs runs a corner), then the trim bench with 1,207 s. A coarser step
does not make the starts cheaper, because there the simulator's own error
control sets the step (a hundred-and-twenty-fifth saved only 6 %, section
Time step). The next cut is the trim bench's second run at each corner's own
temperature with its 32-code sweep and step pairs, about 380 s (design review,
row X6), which needs signoff to run a point that two rows share once. After
that, a frequency reading costs about 3.5 Newton iterations a time point at a
reltol of 1e-4 (71,507 iterations for 20,488 time points, 2,648 of them
rejected, in the trim_ends deck at tt), and 86 % of the time goes into
evaluating the 127 PSP devices. Single runs of that deck at 836a875 with
time_step.inc changed by hand, outside the project's scripts, put a reltol of
1e-3 with trtol at 1 at 10 % fewer iterations at tt, with codes 0 and 31
within 0.007 % of the two-thousandth at tt and slow_cold. That is a study
still to make before any bench changes. The
two-core time is not a row of signoff/pending, because the locked list admits
no new row there but a 'tool:' one, and no check fails under it.

The architecture's budget prices a microsecond of the whole oscillator at
4 s of one thread. The runs above cost 2 to 2.5 times that, about 9 s to 11 s
a microsecond with each run's set-up (the start of ngspice, the models, the
IS sweep and the first run) counted in, and at a reltol of 1e-4. Against the
budget's lines:

=========================================  ===========  =========  ===========
line of the budget                         µs           s at 4 s   measured s
=========================================  ===========  =========  ===========
trim range and step, 12 runs               47 and 62    436        1,207
own range rows, 12 points since d26956f    94           376        738
short first runs                           85           340        in each run
current                                    23           92         238
start-up                                   225          900        1,548
disabled                                   90           360        89
convergence                                31           124        321
drift and line, one calibration a corner   55           220        1,071
the two range faults, 12 points            94           376        1,043
DC benches                                 none         300        451
=========================================  ===========  =========  ===========

The measured column is from d26956f, but drift and line from df3a0df.
Measured now are the trim, range, current, start-up, disabled, convergence,
drift and line lines and the faults. The calibration, exhaustive check,
Monte Carlo, aging and jitter lines are still estimates, and at the measured
price they would cost about twice the budget. The extracted netlist's own
cost is not known until the layout exists.

What was not run
----------------

No layout, extraction or LVS exists for these cells yet. The bias_ir and
trim_dc benches read IN and IP from the rppd instances of the schematic
(``@n.xbias.xr1n.nr1[ibody]``), and the trim, trim_ends, current, drift,
line and startup benches read IS from the PMOS reference's drain current
(``@n.xosc.xring.xmrp.nsg13_hv_pmos[ids]``). An extracted netlist renumbers
its devices, so these must find the currents another way before they run on
the layout (design review, row R4). The disabled figures were not compared
with a hand calculation, because they are leakage currents of the kit's
models. The start-up aid as drawn
(MX switched at its gate) had no transient run before the CI run, and the
start-up crossings are of its second version, without the crossings of sf
against bcs passives and without the restart. No bench drops EN for only a
few nanoseconds or ramps VDD with EN tied high (design review, rows X14 and
X16). The frequency was not checked
against an FFT of the same record. The cascode on the summing mirrors was
tried only with an ideal bias and without a new sizing study. OUT_CORE's duty
cycle was not read with VDDC apart from VDD's pairing (design review, row
X25), drift only at -40, 27 and 125 °C (row X27), and the merged startup deck
has not run with its pick at code 0 or 31 (row X26).
