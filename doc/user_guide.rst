imtau user guide
================

imtau characterises IHP SG13G2 cells in ngspice and writes a Liberty library whose tables are evaluated
from logical-effort fits. Every delay it writes is a dimensionless fit times a time unit that comes from
the switch model of the kit's low-voltage devices, so the device measurements set the scale of the whole
library.

Running it
----------

Run ``imtau run`` from the project's root. It reads ``config/sg13g2.toml``, which names the kit, the
corners and the cells, and runs the stages below in turn for each corner. You can run a stage on its own
(``imtau fit --corner tt``) once the stages before it have written their files.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it measures or computes
     - Output
   * - ``imtau sheet``
     - every row of the 0.13 um teaching sheet on ``sg13_lv_nmos`` and ``sg13_lv_pmos``, each by two
       decks, and the drain currents of the two-point Req
     - ``build/model/CORNER/sheet.json``, the sheet table
   * - ``imtau switch``
     - Req per width by the two-point formula and by the 3/4 approximation, checked against a transient
       discharge; Keq of each junction part and Kov of each overlap over the rise and the fall; Cg of
       ``sg13g2_inv_2`` (Cox W L + 2 Cgso W for each transistor); the output-node capacitance of
       ``sg13g2_inv_2`` predicted from all of these against ngspice
     - ``build/model/CORNER/switch.json``
   * - ``imtau fit``
     - top load, input capacitance, training and hold-out points of every arc; the fits and their
       hold-out errors
     - ``build/model/CORNER/cells.json``
   * - ``imtau liberty``
     - tables evaluated from the fits on a refined index
     - ``build/lib/imtau_CORNER.lib``

``imtau wire`` and ``imtau sdf`` are not part of ``imtau run``. They time the wires and the cells of the
test design, or of a netlist you give, from the model files of each corner (sections "Wire term" and
"Delay calculator").

What the stages check
---------------------

Each model file holds a ``made_from`` record: the corner's name, process, voltage and temperature, the
SHA-256 of the kit files it depends on, the cells it holds and the SHA-256 of the model file it was made
from (``switch.json`` records ``sheet.json``, ``cells.json`` records ``switch.json``). A stage that reads a
model file compares that record with its configuration and stops on the first file that differs,
listing every key that differs with the configuration's line, for example::

    imtau: build/model/tt/switch.json: made for another corner than ff.toml gives (process tt where line 8
    gives ff, vdd 1.2 where line 9 gives 1.32, temp 25 where line 10 gives -40); run imtau switch again, or
    imtau run for every stage

The kit digest covers ``.spiceinit``, the compiled device models, ``cornerMOSlv.lib`` and every file it
loads, the cell netlist, the TT Liberty and the LEF, named relative to the kit's root, so the same kit
under another ``PDK_ROOT`` gives the same digest. ``imtau liberty`` and ``imtau pending`` also require
the cells of ``cells.json`` to be those of the configuration, in any order, and ``imtau pending``
requires ``misses.txt`` to name the ``cells.json`` it was written from on its first line and the
library written with it on its second, by their SHA-256. A library that was emptied, replaced or
written again since then stops ``imtau pending``. It prints the sheet and switch misses before it
checks the cells, so a stale ``cells.json`` does not hide them.

A fit in ``cells.json`` whose g or tp0 is not positive is refused, and so is a transition table that
gives a slew that is not positive anywhere it is evaluated. Every error of the library's evaluation and
writer names ``cells.json`` and the arc, for example::

    imtau: build/model/tt/cells.json: sg13g2_inv_2 A_Y cell_fall: g must be a positive effort, because
    delay and slew grow with load, got -5

``signoff/pending`` is read one row a line, a key and a reason. A row without a reason, also one that
ends in CR LF, and a key given twice stop ``imtau pending`` with the file and line.

Every output is rendered whole, written to a part file beside it and renamed, so a stage that fails or is
stopped leaves the last complete file in place. A failed write is an error naming the file. A stage that
is killed during a write can leave a ``.part`` file, which you can delete.

SIGINT or SIGTERM stops every ngspice run that imtau started, and imtau then ends by that signal (exit
status 130 or 143 in the shell). A stopped run is neither cached nor kept in ``build/failed/``. Each run
has a process group of its own, so an interrupt at the terminal reaches imtau, which stops its runs. A
stage that simulates first writes a probe entry into ``build/cache/``, and a cache folder that cannot be
written stops it, naming the folder, before any deck is simulated.

The configuration is checked before anything runs: a corner name must be a plain Liberty identifier, no
corner or cell may be named twice, the process must be a section of ``cornerMOSlv.lib`` and every cell a
subcircuit of ``sg13g2_stdcell.spice``. ``-j`` takes a whole number from 1 to 4096.

A failed ngspice run names its job, the title line of its deck and the first line of ngspice's output
that gives a cause, and keeps the deck and output in ``build/failed/``. A run also fails when ngspice
exits with status 0 but reports that it ignored a card, a model line, a node, an option or a command, or
did not find a model or a vector, because its measures would then belong to a circuit other than the
deck's. Some parameters are dropped without any message (an unknown parameter on a subcircuit call, an
unknown ``.options`` name), so check such names yourself when you edit a deck. Each cache entry holds the
SHA-256 of its measures, and an entry whose digest is missing or differs stops the run with the entry's
name. Entries written before that digest existed carry none, so delete an old ``build/cache/`` when you
update.

Device sheet
------------

``imtau sheet`` measures the rows of the 0.13 um teaching sheet on the kit's low-voltage devices. Each
row is one definition measured by two decks that share no extraction step, and the two values must agree
within 10%, or within 20 mV for thresholds. A row whose decks disagree, or whose fitted law does not hold,
is printed with ``MISS`` and stands in ``signoff/pending`` as ``sheet:CORNER/DEVICE/ROW`` with its
measured figures. ``imtau pending`` fails when those rows and the misses of ``sheet.json`` disagree.

.. list-table::
   :header-rows: 1
   :widths: 16 10 37 37

   * - Row
     - W/L (um)
     - Primary deck
     - Second deck
   * - k' at low VGS
     - 10/10
     - ``linear_dc.sp``: DC sweep of VGS in VDD/240 steps at VDS = 50 mV, gm by central differences, k' =
       gm L / (W VDS) at the peak of gm
     - ``linear_ac.sp``: operating point and a 1 kHz AC run at VDD/60 steps of VGS, gm from the
       small-signal drain current
   * - Vt0
     - 10/10, 10/0.13
     - maximum-gm extrapolation of the DC sweep, VGS - ID/gm - VDS/2 at the peak
     - the same extrapolation with gm and ID from the AC run and the operating point
   * - gamma, 2phiF
     - 10/10
     - Vt0 by the primary deck at VSB = 0 to VDD in VDD/6 steps, with the formula card's body-effect law
       fitted
     - Vt0 by the second deck at the same VSB; the two Vt(VSB) curves must agree within 20 mV at every
       point
   * - V'A
     - 1/1, 10/10
     - ``early_ac.sp``: ID / gds - VDS at VDS = 0.8 V, gds from an AC run, over L
     - ``early_chord.sp``: the chord of ID between 0.7 and 0.9 V, taken at its middle
   * - IDSAT
     - 10/0.13
     - ``drive.sp``: ID at VGS = VDS = VDD, over W
     - ``idsat_tran.sp``: C dV/dt while a 100 pF load falls by the first 5% of VDD, over W
   * - Cox
     - 10/10, 10/2
     - ``gatecap.sp``: AC gate capacitance at VGS = VDD, area part from the two lengths
     - ``gatecharge.sp``: gate charge over a 100 mV ramp about VDD, at the same lengths
   * - Cgso
     - 10/0.13
     - AC gate-to-drain capacitance with the channel off (VGS = VDS = 0), over W
     - charge into the drain over a 100 mV gate ramp about 0 V, over W
   * - Cj0, phi0 and m of the bottom, sidewall and gate-wall junctions
     - four drains
     - ``junction_ac.sp``: AC body current of four devices over a reverse sweep to VDD in VDD/12 steps,
       split into the three parts by least squares at each bias, each part fitted to
       Cj0 / (1 - V/phi0)^m
     - ``junction_tran.sp``: body charge over a 20 mV window of a 100 ns drain ramp at each bias, split
       and fitted alike
   * - gate wall at two lengths
     - gate drain at L = 0.26 um
     - the gate wall of the split at L = 0.13 um, from either deck
     - what the split's bottom and side wall leave of the gate drain drawn at L = 0.26 um, in the same
       deck; the two must agree within 10% at every bias of both decks

The Early decks bias the gate at half of VDD, where both devices are in saturation from 0.7 V. The
drains of the junction decks are the model's inputs, chosen so that each part leads in one of them:

==========  ==========  =============  ===============  =====================================
Drain       Gate edge   Area           Perimeter        Leading part
==========  ==========  =============  ===============  =====================================
pad         10 um       400 um2        80 um            bottom
strip       10 um       15 um2         210.3 um         sidewall (perimeter less gate edge)
gate        100 um      15 um2         100.3 um         gate-wall
plain       10 um       3.4 um2        20.68 um         none, a single-finger drain
==========  ==========  =============  ===============  =====================================

Each transistor has L = 0.13 um, its source tied to its drain and drawn with the same area and
perimeter, and its gate held at the body. VDS and VGB then stay at zero while both junctions move, so
the off channel adds no charge of its own, and only the body current is measured, which keeps the gate
overlap out of the junctions. The split counts both junctions of each device. With the source held at
ground instead, the drain's reverse bias sets a drain-source voltage across the off channel, whose
charge scales with the width as the gate wall does: the pMOS gate wall then rose from 0.0281 to
0.0321 fF/um between 0 and 0.2 V reverse before it fell, and no junction law could follow it. The gate
drain is drawn a second time at L = 0.26 um, and its gate wall must match the split's, so that no charge
under the gate hides in that term. The sheet reports how far the four drains miss the three-part split
and the rms residual of each fit. A fit whose built-in potential runs to either end of its search range
(0.05 to 20 V) fails its three rows.

Two other common definitions are printed beside their rows and judged against nothing: a
constant-current threshold at 100 nA per square (ID = 100 nA W/L at VDS = 50 mV), and the length
intercept of Cgg(L) in strong inversion over L = 0.13, 2 and 10 um, halved and taken per width. The
teaching sheet's values are read from the copy in ``reference/`` and printed for comparison only.

The sheet at tt from the CI run of ``.ci/run`` on a clean clone at commit ``8cd7ca2`` (1.2 V, 25 C).
Values are nMOS then pMOS, primary deck first (for the gate wall at two lengths, L = 0.13 um first):

=======================  ========  ====================  ====================  ===========  ============
Row                      Unit      sg13_lv_nmos          sg13_lv_pmos          Worst gap    Teaching
=======================  ========  ====================  ====================  ===========  ============
k' at low VGS, 10/10     uA/V2     436.4, 436.4          96.81, 96.83          0.02%        275, 75
Vt0, 10/10               V         0.2024, 0.2024        -0.3550, -0.3550      0.04 mV      0.29, -0.37
Vt0, 10/0.13             V         0.5010, 0.5010        -0.4620, -0.4620      0.01 mV      0.44, -0.39
V'A, 1/1                 V/um      5.714, 5.691          21.87, 21.68          0.84%        10, 20
V'A, 10/10               V/um      1.376, 1.370          9.754, 9.670          0.87%        3, 20
IDSAT, 10/0.13           mA/um     0.4801, 0.4777        0.2034, 0.2019        0.73%        0.53, 0.24
Cox                      fF/um2    12.64, 12.65          12.19, 12.19          0.07%        12
Cgso                     fF/um     0.6049, 0.6049        0.4850, 0.4850        0.001%       0.18
Cj0 bottom               fF/um2    0.9978, 0.9977        0.8856, 0.8855        0.006%       0.87, 0.89
phi0 bottom              V         0.6241, 0.6254        0.6693, 0.6706        0.21%        0.47, 0.65
m bottom                           0.3045, 0.3049        0.3498, 0.3502        0.11%        0.26, 0.3
Cj0 sidewall             fF/um     0.02584, 0.02583      0.03256, 0.03256      0.006%       0.04, 0.03
phi0 sidewall            V         0.6613, 0.6630        0.8995, 0.9041        0.51%        0.55, 3.1
m sidewall                         0.2596, 0.2600        0.1803, 0.1809        0.31%        0.22, 0.06
Cj0 gate-wall            fF/um     0.03044, 0.03044      0.02807, 0.02807      0.004%       0.4, 0.3
phi0 gate-wall           V         1.471, 1.475          1.202, 1.193          0.74%        0.97, 0.6
m gate-wall                        0.4474, 0.4482        0.6000, 0.5963        0.62%        0.7, 0.9
Gate wall, L and 2L      fF/um     0.02954, 0.02949      0.02809, 0.02788      0.74%
=======================  ========  ====================  ====================  ===========  ============

The body-effect fits give gamma = 0.2169 +- 0.00003 V^0.5 and 2phiF = 0.826 +- 0.0003 V on the nMOS, and
gamma = 0.359 +- 0.002 V^0.5 and 2phiF = 1.09 +- 0.02 V on the pMOS (teaching sheet: 0.4 and 0.9 for
both). The Vt(VSB) curves of the two decks agree within 0.019 mV (nMOS) and 0.043 mV (pMOS). The
comparison columns give a constant-current Vt0 of 0.137 and 0.411 V on the nMOS (10/10 and 10/0.13) and
-0.361 and -0.449 V on the pMOS, and a Cgg(L) intercept of 0.168 fF/um (nMOS) and 0.081 fF/um (pMOS).

The 18 decks of the sheet took 8.6 core-seconds in that run.

Every row meets its bar. The junction laws follow their parts within 0.05% rms, and the four drains
miss the three-part split by 0.0013% (nMOS) and 0.0088% (pMOS) at worst.

Switch model
------------

``imtau switch`` turns the sheet into the switch model of the formula card and writes
``build/model/CORNER/switch.json``. Every figure is per um of width, at VDD and the corner's
temperature, and each has a second simulation that it must agree with. A gap is a share of the
simulated figure.

=====================  =============================================  ================================  =====
Figure                 Model                                          Second simulation                 Bar
=====================  =============================================  ================================  =====
Req                    two-point, from ID at VDS = VDD and VDD/2      200 fF discharged through the     10%
                                                                      device, t50 / (0.69 C)
Req, 3/4               3/4 VDD/IDSAT (1 - 5/6 lambda VDD)             printed only
Keq of each junction   the formula card's closed form                 Simpson's rule, 200 intervals,    1%
part                                                                  over the fitted Cj(V)
Kov of each overlap    AC gate capacitance over a drain sweep in      gate charge over a 10 ns drain    10%
                       VDD/24 steps, averaged by Simpson's rule       ramp, over the swing, over Cgso
                       over the transition, over Cgso
inv_2 output node      Keq times both drains' junction terms plus     charge into both drains over      20%
                       Kov of the rise times Cgso times each width    0 to VDD, both channels off
=====================  =============================================  ================================  =====

The transient deck (``decks/switch/req_tran.sp``) uses the sheet's 10/0.13 drive devices and steps each
gate to VDD in 1 ps. For the 3/4 value, ``decks/switch/slope_ac.sp`` takes gds at VGS = VDS = VDD on the
same devices, and IDSAT = ID(VDD) - gds VDD and lambda = gds / IDSAT follow from the unified model's
ID = IDSAT (1 + lambda VDS). Keq is taken over two output transitions, 0 to VDD (rise) and VDD to VDD/2
(fall). The nMOS drain sees the output's voltage as reverse bias and the pMOS drain sees VDD less it,
so the fall spans -1.2 to -0.6 V on the nMOS and -0.6 to 0 V on the pMOS at tt.

Cgso is the gate-to-drain capacitance at zero bias, while the overlap of an off drain falls as the drain
moves away from its gate. Kov linearises the overlap over each output transition, as Keq does for the
junctions. It is the average capacitance at the gate of the sheet's 10/0.13 device over the transition,
divided by Cgso, with the gate, source and body of each device at its off rail. It is taken at the gate,
because the charge at the drain also carries the drain junctions. The nMOS drain lies the output voltage
above its gate and the pMOS drain VDD less the output below it, so at tt the fall spans 0.6 to 1.2 V on
the nMOS and 0 to 0.6 V on the pMOS. ``decks/switch/overlap_ac.sp`` takes the capacitance from the gate
current at 1 MHz at each step of the drain sweep, and ``decks/switch/overlap_tran.sp`` ramps both drains
from 0 to VDD over 10 ns and integrates the gate current over the part of the ramp that each transition
covers. The model uses the AC figure.

The output-node check (``decks/switch/output_node.sp``) instantiates the two transistors of
``sg13g2_inv_2`` with the kit netlist's geometry, ties each gate to its source and ramps the shared drain
from 0 to VDD over 10 ns. The bottom term takes the drain area, the side wall the drain perimeter less
the gate edge, and the gate wall the gate edge, which is the whole width because each finger has one
drain edge. The junction terms alone are also judged, against the charge at the two bulks.

Each check that misses is written to ``switch.json`` under ``misses`` as
``switch:CORNER/DEVICE/CHECK`` (or ``switch:CORNER/CELL/output_node``), and ``imtau pending`` requires it
in ``signoff/pending``.

Results at tt
~~~~~~~~~~~~~

From the CI run of ``.ci/run`` on a clean clone at commit ``8cd7ca2`` (1.2 V, 25 C). Req is in ohm um.

============  ===========  ========  ==========  ==========  ==========
Device        Req 2-point  Req 3/4   Req tran    Gap         lambda
============  ===========  ========  ==========  ==========  ==========
sg13_lv_nmos  1948.8       1886.5    2146.2      9.20%       0.1234 1/V
sg13_lv_pmos  4764.0       4287.3    5086.9      6.35%       0.2648 1/V
============  ===========  ========  ==========  ==========  ==========

============  =========  ===========  ===========  ==========
Device        Junction   Keq rise     Keq fall     Worst gap
============  =========  ===========  ===========  ==========
sg13_lv_nmos  bottom     0.8288       0.7639       3e-11
sg13_lv_nmos  side wall  0.8571       0.8017       2e-11
sg13_lv_nmos  gate wall  0.8662       0.8091       3e-12
sg13_lv_pmos  bottom     0.8149       0.8854       3e-11
sg13_lv_pmos  side wall  0.9174       0.9516       4e-12
sg13_lv_pmos  gate wall  0.7989       0.8805       1e-11
============  =========  ===========  ===========  ==========

============  =====  ===========  ==============  ==============  ==========
Device        Cgso   Transition   Drain to gate   Kov AC, tran    Gap
============  =====  ===========  ==============  ==============  ==========
sg13_lv_nmos  0.605  rise         0 to 1.2 V      0.9339, 0.9339  1.1e-5
sg13_lv_nmos  0.605  fall         0.6 to 1.2 V    0.9003, 0.9003  9.2e-6
sg13_lv_pmos  0.485  rise         0 to 1.2 V      0.8878, 0.8878  8.5e-6
sg13_lv_pmos  0.485  fall         0 to 0.6 V      0.9404, 0.9404  1.7e-6
============  =====  ===========  ==============  ==============  ==========

Cgso is in fF/um. The two Kov decks agree to the six digits that ngspice prints its measures with.

=================================  ================  ================  =========
inv_2 output node, 0 to 1.2 V      Predicted (fF)    Simulated (fF)    Gap
=================================  ================  ================  =========
Junctions (nMOS + pMOS)            0.2884 + 0.3801   0.2889 + 0.3892   1.42%
Overlap against gate charge        0.8362 + 0.9644   0.6932 + 0.8447
Node                               2.469             2.216             11.4%
=================================  ================  ================  =========

The node meets its 20% bar. Its overlap terms still lie 21% (nMOS) and 14% (pMOS) above the charge at
the gates, because the kit gives a transistor of two fingers (ng=2, as in inv_2) about 16% less
gate-to-drain capacitance per um than the sheet's single finger (design review, row T2), and Kov does
not cover that.

The five decks of the switch stage took 1.4 core-seconds in that run.

Time unit
~~~~~~~~~

For each output edge, tp0 = 0.69 Req Cg, where Req is the two-point Req divided by the width of the
pulling device in ``sg13g2_inv_2`` (the nMOS for a falling output, the pMOS for a rising one) and Cg is
the input capacitance of ``sg13g2_inv_2`` from the sheet (Cox W L + 2 Cgso W for each transistor). One
function (``switching::tp0``) gives it. The fit takes it once per output edge from ``switch.json``, and so
do the study and the Liberty evaluation, which scale every table of that edge by it. Each fitted arc edge
stores the tp0 it was fitted with and places the slew on its knots by that value, so a new switch model
scales the delays and keeps the slews on the knots.

=========================  ==============
Figure                     Value
=========================  ==============
Cg, sg13g2_inv_2           9.946 fF
tp0, rising output         14.60 ps
tp0, falling output        9.037 ps
=========================  ==============

Arc measurement
---------------

The function of each output comes from a switch-level evaluation of the kit's transistor netlist over
every input vector, and an arc is every side state of the other inputs that sensitises a pin. Each arc is
measured by ``decks/cell/arc.sp``: the related input is a straight ramp whose 20 to 80% time is the slew,
rising and then falling in one transient, while a ``.control`` loop sweeps up to 24 slew and load points
in one ngspice process. Delay is taken between the 50% crossings and slew between the 20% and 80%
crossings, as the kit's TT Liberty header gives them.

The rising input edge starts from the DC operating point, as after a long idle, and the falling edge
follows the rise after the window described below. The tables, and their agreement with ngspice within
the specification's 5% or 2 ps, hold for this sequence of edges. A cell with a stack node remembers its
last edge: an input that falls after a long idle is slower than the table and fails that bar on
sg13g2_a221oi_1 A1 and A2, and on some falling edges of its B1 and B2, of sg13g2_mux2_1 A0 and A1 and of
sg13g2_xnor2_1 B, while an input that rises soon after a fall is faster than the table.

Each input edge has a window of its own before the next edge begins: the ramp, then the output delay and
three output slews as the top-load search predicts them for the point. At the end of each window the
output must lie within 1% of its rail, and the deck measures the edges only when both windows have
settled, because an output that never crossed its thresholds would fail its measures. A point that has
not settled is run again with its window doubled, at most twice. The retry number is in the deck's title,
so each retry is a deck and a cache entry of its own. A point still unsettled after the second retry
stops the run with its cell, arc, slew and load. ``imtau run`` counts the retries in its stage lines.

The prediction comes from the top-load search alone and never from a figure measured at the point, so a
cold and a warm cache render the same decks. The search gives the worst output delay and slew over the
cell's arcs at the slowest index slew (640 ps), at 10 fF, 40 fF and the five loads around the top load,
and at the fastest training slew (7 ps), at 10 and 40 fF. From the lightest load around the top load
on, the fast curve takes the slow figures, which lie above it. Between loads both figures are
interpolated, below 10 fF they stay at their 10 fF values, and beyond the last load they rise as the
last segment does. Between the two input slews they are interpolated linearly in slew. ``cells.json``
keeps the two curves of each cell under ``settle_prediction``, so the model tests and the form study
render their decks from the same figures.

The maximum time step is 5 ps or a tenth of the slew, whichever is smaller, and ngspice's
truncation-error tolerance ``trtol`` is 0.01 instead of its default of 7. At the default, ngspice took
the output edge of a light load in steps up to the maximum, although that edge can be several times
faster than the input ramp. In an ``imtau run`` of ``e07e690``, the last commit before the change,
inv_2's ``rise_transition`` at a 50 ps slew into 1 fF was 16.90 ps, and its deck gave 15.70 ps when run
again at a 0.1 ps step. With 0.01 the edges get their own short steps while flat stretches keep the
maximum. ``ModelTimeStep.FineStepAgrees`` compares every cell's first arc at seven points, four of them
light loads from middle slews, against a 0.5 ps step, and fails on 30 figures when ``trtol`` is 7.

The input capacitance of the related pin is the charge that its source delivers over each edge, divided
by VDD, at a 50 ps slew and 1 fF load. The charge is integrated from the start of the input ramp to the
later of the ramp's end and the output's last slew threshold (80% of a rising output, 20% of a falling
one), plus three times the larger of the input and output 20 to 80% times. The edge alone fixes this
window, so the capacitance does not depend on how long the deck waits before the next edge. That matters
on the inner inputs of a NAND, whose stack node keeps drawing charge for nanoseconds after a falling
edge. Three slews is the fewest at which every rising-input charge of nand2_1 B, nand3_1 B and C and
inv_2 came within 0.01% of its value 6 ns after the edge. The capacitance point gets a settle window
that holds its charge window as the prediction gives it, with 10% to spare, and a point whose charge
window still passes the next edge runs again as an unsettled point does. Every settled point echoes its
integration limits and the times they come from, and the run stops when a limit differs from this
definition.

The deck names each figure as the Liberty table that it feeds and echoes it with the point's number k
in the sweep:

===========================  =======================================================
Echo line                    Figure
===========================  =======================================================
``cell_rise_k``              50% of the input to 50% of the rising output
``cell_fall_k``              50% of the input to 50% of the falling output
``rise_transition_k``        20% to 80% of the rising output
``fall_transition_k``        80% to 20% of the falling output
``rise_capacitance_k``       charge into the related pin over the rising edge's window, over VDD
``fall_capacitance_k``       charge out of the related pin over the falling edge's window, over VDD
``rise_charge_from_k``       start of the rising edge's charge window, and ``fall_charge_from_k``
``rise_charge_to_k``         end of the rising edge's charge window, and ``fall_charge_to_k``
``rise_ramp_start_k``        start and end of the rising input ramp (``rise_ramp_end_k``), and
                             the same of the falling one
``rise_output_last_k``       the output's last slew threshold after the rising input, and its
                             20 to 80% time (``rise_output_slew_k``), and the same after the falling one
``after_input_rise_k``       the output just before the input falls (settle check)
``after_input_fall_k``       the output at the end of the transient (settle check)
===========================  =======================================================

Which input edge starts ``cell_rise`` follows from the arc's sense, and the deck writes it into the
measure itself, so a measure never has to be matched to an edge afterwards.

The grids are:

==========  ===========================================  ===============================================
Set         Slew                                         Load
==========  ===========================================  ===============================================
Training    9 points, 7 to 800 ps, geometric             8 points, 0.5 fF to 1.25 times the top load
Index       8 points, 10 to 640 ps, refined              8 points, 1 fF to the top load, refined
Hold-out    20 fixed points between index points         same
==========  ===========================================  ===============================================

The top load of a cell is the load at which its worst output slew reaches 500 ps at a 640 ps input
slew. It becomes the output's ``max_capacitance``, and 640 ps its ``max_transition``. The search starts
from the slews at 10 and 40 fF, whose windows assume the 500 ps that it looks for, and then brackets the
crossing with five loads from 0.8 to 1.2 times its guess, settled as if the guess were right.

Fits and acceptance
-------------------

``doc/model_form.rst`` gives the model and the study that chose it. An arc edge enters the library only
when its fitted delay and slew are within 3.5% or 1.4 ps of the measurement at all 20 hold-out points.
An arc with an edge that misses is left out whole and written to ``build/model/CORNER/misses.txt``;
``imtau pending`` fails unless each of those stands in ``signoff/pending`` with its measured error. The
writer then refines the index until bilinear interpolation stays within 0.5% or 0.2 ps of the model,
never placing an index point on a training value.

A pin with more than one sensitising side state gets a conditional arc per state (``when`` and
``sdf_cond``) and a default arc at the slowest state. Each entry of each of the default's four tables is
the largest of the states' entries at that index point, taken for each output edge, and for delay and
slew apart, so the slowest rise and the slowest fall can come from different states. Where a pin's states
give opposite senses (S of ``sg13g2_mux2_1``, A and B of ``sg13g2_xnor2_1``), each conditional arc
has its own ``positive_unate`` or ``negative_unate`` and the default is ``non_unate``. An input's
``rise_capacitance`` and ``fall_capacitance`` are the means over its sensitising side states. The
inverters inside ``sg13g2_mux2_1`` and ``sg13g2_xnor2_1`` are part of the kit netlist that each arc
deck simulates; nothing models them apart. ``ModelHand.ConditionalEntryFromModelFiles`` rebuilds two
entries of each table of one conditional group of ``sg13g2_a221oi_1`` by hand from ``cells.json`` and
``switch.json``, and ``ModelHand.NonUnateDefaultIsTheSlowerStateInTheLibrary`` compares every entry of
the non-unate defaults of ``sg13g2_xnor2_1`` with its two states' entries in the written library.

The specification's bar of 5% or 2 ps per arc is split so that no part spends it twice. The shares stand
in ``src/util/error_shares.hh``, and ``ErrorShares.SumWithinTheArcBar`` fails when they add up to more.

=====================================  ================  ==========================================
Share                                  Bar               Judged by
=====================================  ================  ==========================================
Model against a measured hold-out      3.5% or 1.4 ps    the fitter, at 20 points of every arc edge
Bilinear interpolation against model   0.5% or 0.2 ps    the index refinement of ``imtau liberty``
Time step of the fits against 0.5 ps   0.5% or 0.2 ps    ``ModelTimeStep.FineStepAgrees``
Stimulus                               the rest          ``signoff`` arcs, against its own ngspice runs
=====================================  ================  ==========================================

Wire term
---------

``imtau wire`` times the wires of a gate-level netlist from a wire description, a text file of one
segment a line::

    # net from to ohms fF kind
    adder.carry4 adder.carry4_driver/X adder.carry4:1 772.5 139.53 distributed
    adder.carry4 adder.carry4:1 _077_/A 5.15 0.9302 lumped

A node is a pin (``INSTANCE/PIN``), a port of the top module, or a point along the wire
(``NET:N``). Segments run from the driver outwards, in any order of lines. A lumped segment is its
resistance followed by its capacitance. A distributed segment is a uniform RC line. Each net must be a
tree from one driver: a node reached twice (a loop), a node with no path to the driver, a net that
starts at a point along the wire, a negative or garbled value or an unknown kind is an error naming the
file and line. With a netlist, every pin and port must be on its net there, the driver must be an
output pin or an input port, every sink an input pin or an output port, and every pin of the net must
be in the description. Each sink pin carries its rise or fall capacitance from ``cells.json``, the
mean over its arcs as in the Liberty, and each output port the output load of ``[design]``.

For each sink and edge the Elmore constant is summed in both orders of the formula card's RC chain,
each resistance on the path times the capacitance beyond it, and each capacitance times the resistance
its path shares with the sink's. A distributed segment counts half its capacitance at each end. The two
sums must agree to 1e-9 of the constant, or the run stops. The 50% delay takes 0.38 R C on the own
capacitance of a distributed segment and 0.69 on every lumped term, including the pins and the
capacitance beyond a segment. The 20 to 80% slew for a step at the driver is ln 4 times the standard
deviation of the sink's impulse response, the square root of 2 m2 - m1 squared, where m1 is the Elmore
constant and m2 the tree's second moment (design review, row E1). For a single RC this is ln 4 R C.
The calculator takes the root sum of squares of this slew and the driver's.

``imtau wire`` writes ``build/wire/CORNER/NAME.terms`` with every sink's figures and
``build/wire/NAME.spef`` (IEEE 1481, ohms and femtofarads), where each distributed segment is ten pi
sections and pin capacitances are left to the Liberty (``*DESIGN_FLOW "PIN_CAP NONE"``).
``sta/read_spef.sh`` reads the Liberty, the mapped netlist and the SPEF into OpenSTA and fails on any
warning, on a driver that the SPEF leaves unannotated, or on a net whose wire capacitance in OpenSTA
differs from the description's sum by more than 0.1%.

With ``--check``, every net and edge is run in ngspice (``decks/wire/rc_tree.sp``): an ideal 1 V step at
the driver, each distributed segment cut into 50 pi sections, the pin loads as capacitors, and the delay
and 20 to 80% slew measured at every sink. A figure misses when it differs from ngspice by more than 5%
or 2 ps, whichever is larger. ``build/wire/CORNER/NAME.check`` holds every sink's figures and each
miss under its key ``wire:CORNER/NET/SINK/delay|slew/rise|fall``, and ``imtau pending`` requires every
miss to stand in ``signoff/pending`` and every such row to miss still. CI checks the test design and
``tests/cases/wire/chains.wires``, a set of single chains (50 um and 1.5 mm of Metal2, open and loaded,
behind a driver resistance, three lumped sections) and one tree with a near sink on the trunk of a
long branch.

The test design's description is written by ``tests/cases/design/design_wires`` from the mapped
netlist and the Metal2 layer of the kit's technology LEF (``tests/cases/design/README.rst``) and
committed. ``signoff run`` compares it with the one that CI writes again.

Delay calculator
----------------

``imtau sdf`` times a gate-level netlist from the cell models and the wire term, and writes SDF that
OpenSTA and other readers annotate onto the same netlist. It reads the structural Verilog that Yosys
writes (ports, wires, named-port instances, ``assign`` and constants), the wire description and the
model files of each corner. The input slew at every input port and the load on every output port come
from ``[design]`` of the configuration:

===================  ================================  =========
Key                  Meaning                           Built-in
===================  ================================  =========
``input_slew_ps``    20 to 80% slew at every input     40
``output_load_ff``   load on every output port         5
===================  ================================  =========

The netlist is levelised from its inputs. Each driver carries the capacitance of its wire and the rise
or fall capacitance of its sinks' pins, edge by edge, as in the wire term. Instances are then timed in
level order. Every arc is the fitted model of its side state, evaluated at the slew of the input edge
that moves the output and at the driver's load, and scaled by the time unit of ``switch.json``. It is
not read from the Liberty's tables. The slew of a net is the largest that any arc into it gives for
that edge, and the slew at each sink is the root sum of squares with the wire's step slew.

Each pin pair gets its default IOPATH first and then one IOPATH under ``COND`` for each side state,
with the condition of the Liberty's ``sdf_cond``. The order matters, because OpenSTA applies an IOPATH
without a condition to every arc of the pin pair (design review, row K1). A default is the slowest
side state for each output edge. A non-unate default (xnor2_1 A and B, mux2_1 S) is written once for
each input edge, ``(posedge A)`` and ``(negedge A)``, so each output edge comes from the side states in
which that input edge moves the output that way, at that edge's slew (row K2). Every driver and sink
pair gets an INTERCONNECT with the wire term's rise and fall delays. The file is SDF 3.0 with
``(TIMESCALE 1ps)``, one value to 0.001 ps for each of rise and fall (it stands for min, typ and max),
``/`` as the divider, and special characters of instance names escaped with a backslash
(``adder\.carry4_driver``).

The run stops with a message naming the netlist's file and line and the instance on any of these:

* a cell that is not in the library of the corner (left out, or never characterised)
* a pin that the cell does not have, or an input or output left unconnected
* a net with two drivers, or a net that an input reads and nothing drives
* a combinational loop, listed instance by instance
* an input slew or an output load outside the cell's Liberty index (10 to 640 ps, 1 fF to
  ``max_capacitance``)

Nothing is extrapolated. ``imtau sdf`` writes three files:

=========================================  =====================================================
File                                       Contents
=========================================  =====================================================
``build/sdf/CORNER/TOP.sdf``               the SDF
``build/sdf/CORNER/TOP.slews``             the slew of every pin and port and the load of every
                                           output, rise and fall
``build/sdf/TOP.sdc``                      ``set_input_transition`` and ``set_load`` of
                                           ``[design]``, in ns and pF
=========================================  =====================================================

``--netlist``, ``--wires`` and ``--top`` time another netlist with the same settings.

``sta/paths.sh`` reads imtau's Liberty, the mapped netlist, the SDC and the SDF into OpenSTA, with no
SPEF, so that every delay comes from the SDF. It fails on any warning or error, on any arc that
``report_annotated_delay`` counts as not annotated, and when the first COND IOPATH or the first
INTERCONNECT of the SDF does not read back from OpenSTA's ``report_dcalc`` to within half the last
written digit. It then reports the 5 worst paths of each output group (``adder_*`` and ``mux_*``),
rising and falling at the endpoint, as JSON, as text and as a list of each point's edge, in
``build/sta/paths_CORNER/`` (``tests/cases/sta/README.rst``).

Calculator results at tt
~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run at ``dbfa91a``, ``imtau sdf`` timed the 83 instances of the mapped test design in 19
levels in 0.17 s and wrote 318 IOPATH and 169 INTERCONNECT entries. Slews ran from 18.5 to 134.7 ps,
and the heaviest load was 0.23 of its driver's ``max_capacitance``. OpenSTA annotated all 446 arcs
from the SDF with no warning, and gave these worst paths:

=========  ====  ==================  ====================================
Group      Edge  Arrival (ps)        Path
=========  ====  ==================  ====================================
adder      rise  1678.1              ``adder_a[0]`` to ``adder_sum[7]``
adder      fall  1664.4              ``adder_a[0]`` to ``adder_carry_out``
mux        rise  556.4               ``mux_select[2]`` to ``mux_out``
mux        fall  561.3               ``mux_select[0]`` to ``mux_out``
=========  ====  ==================  ====================================

The ripple path passes the 1.5 mm carry net, on which the calculator loads ``adder.carry4_driver``
with all 151.9 fF of the net (design review, row K3). These arrivals are not yet compared with
ngspice. ``-unique_paths_to_endpoint`` still reports, as separate paths, the same pins and edges
through two conditional arcs of one xnor2_1 or mux2_1, so a group can list one path twice.

``tests/cases/bench/run_bench.sh`` times ``imtau sdf`` against OpenSTA's own delay calculation of the
same netlist and SPEF on imtau's Liberty (an unconstrained ``report_checks``), each on one core, on
1,205 copies of the test design (``tests/cases/bench/README.rst``). One run at ``e956a61`` gave:

==============  ======  ============  ===============
Run             Wall s  Core-seconds  Peak RSS (MiB)
==============  ======  ============  ===============
``imtau sdf``   14.09   13.98         538.6
OpenSTA         23.51   23.50         735.0
==============  ======  ============  ===============

imtau took 0.60 of OpenSTA's wall time and 0.73 of its memory on 100,015 instances. OpenSTA's time
includes 10.3 s to read the SPEF.

Cost and budget
---------------

``imtau run`` prints, for each stage, its ngspice runs, how many came from the cache, how many were
retries and the core-seconds they took, and for each corner the core-seconds of its fits and top-load
searches with their cost per arc. ``scripts/test.sh`` records the core-seconds of each of its steps and
ends with ``scripts/budget.sh``, which sets them beside the plan's budget for seven cells at three
corners on 2 cores:

==========================================  ==============================================
Row                                         Projected as
==========================================  ==============================================
Build and unit tests                        measured
Device sheet and switch model               measured, times three corners
Cell fits with top-load search and retries  core-seconds an arc, times 38 arcs and three corners
Model checks                                measured, times three corners
Wire term, its checks and the SPEF read     measured, times three corners
SDF and OpenSTA's paths on it               measured, times three corners
Study, pending, OpenSTA, Yosys, signoff     measured
Whole paths, M3 parts                       the plan's 1,200 and 400 core-seconds
==========================================  ==============================================

The total is turned into minutes at 93% of two cores, against CI's limit of 60. A run that stops early
prints the rows of the steps that ran. The projection holds for a run on two cores. The same fits
spend different core-seconds from run to run and with the number of cores, by more than a tenth, and
the cause was not measured: the CI run at ``23d4044`` on eight cores spent 106.9 core-seconds on the
fits of the first four cells against 87.1 at ``8951db6`` on two, while for the seven cells an
``imtau run -j 6`` of the same configuration and decks on eight cores, outside CI, spent 938.2 against
1,073.9 in the CI run at ``c5f8b57`` on two.

Following a Liberty entry to its measures
-----------------------------------------

``cells.json`` keeps, beside each fit, every training and hold-out point of that arc edge as it was
measured, and the input capacitance point of each arc. A point holds its use (``training``,
``hold-out`` or ``input capacitance``), its slew and load, its figures under their Liberty names, the
name of its deck, the deck's cache entry and its number k in the sweep. To follow an entry of
``cell_rise`` of pin Y with ``related_pin`` B:

#. In ``cells.json``, take the arc with ``related`` B and ``output`` Y (and the side state of the
   ``when``, if the group has one), then ``edges.rise``. Its ``cell_rise`` is the fit that gives the
   table, evaluated with the tp0 of ``switch.json``.
#. Among ``edges.rise.samples``, the training points whose slews and loads bracket the entry's index
   point are the measures around it.
#. Each point's ``entry`` names ``build/cache/ENTRY.json``, which holds the deck as simulated and its
   measures. The point's ``cell_rise`` is the measure ``cell_rise_k`` of that deck, where k is its
   ``index``.

``ModelTrace.TableEntryToItsFitAndMeasures`` does this for one entry of each table of
``sg13g2_nand3_1`` from pin B and fails when a step does not lead on, and
``ModelTrace.PinCapacitanceToItsMeasures`` does it for the pin capacitances.

Results at tt
-------------

In the CI run of ``.ci/run`` on a clean clone at commit ``c5f8b57``, held to two cores, with the seven
cells and their 38 side-state arcs, ``signoff run signoff/imtau.toml`` passed every logic item (7 of 7)
and every arcs item (401 of 401: the delays and slews of each conditional and default group at a grid
point and between points, and the pin capacitances) and reported a median error against the kit's own
tables of 3.67% over 61,668 entries, against a limit of 25%. Its verdict was ``SIGNOFF OPEN``, with only
the ss and ff corners failing, both listed in ``signoff/pending``. No arc edge missed its hold-out share
(``doc/model_form.rst``).

The fits and top-load searches took 1,073.9 core-seconds for 38 arcs, 28.3 an arc, with no retries:

====================  ====  ===================  ============
Cell                  Arcs  Core-seconds         An arc
====================  ====  ===================  ============
sg13g2_inv_2          1     7.2                  7.2
sg13g2_buf_8          1     12.7                 12.7
sg13g2_nand2_1        2     24.0                 12.0
sg13g2_nand3_1        3     54.9                 18.3
sg13g2_a221oi_1       21    664.1                31.6
sg13g2_mux2_1         6     197.5                32.9
sg13g2_xnor2_1        4     113.4                28.4
====================  ====  ===================  ============

Each cell's figure is the sum of the core-seconds that the run printed for its decks of the fits and
the top-load search. The whole CI run took 987 s and 1,791 core-seconds. Its budget table projected
3,222 core-seconds of fits and 5,771 for the whole run at three corners, 51.7 minutes on two cores,
with each corner at tt's cost (design review, row M3).

Yosys maps the test design onto the library of that run with 83 cells: 34 ``sg13g2_nand2_1``, 19
``sg13g2_inv_2``, 16 ``sg13g2_xnor2_1``, 9 ``sg13g2_mux2_1``, 4 ``sg13g2_nand3_1`` and the one
``sg13g2_buf_8`` that the RTL keeps. ABC uses no ``sg13g2_a221oi_1`` there, although it maps a lone
AND-OR-invert of that shape onto one (design review, row M1).

The wire check of the CI run of ``.ci/run`` on a clean clone at commit ``7f7efb0`` (six cores) ran the
test design's 120 nets and 169 sinks, both edges, in 240 ngspice runs of 13.9 core-seconds, and no
figure missed. The worst delay was 0.18 of the bar, 47.56 ps against 47.99 ps (-0.88%) at ``_077_/A``
at the end of the 1.5 mm net ``adder.carry4``, and the worst slew 0.02 of the bar there (72.20 ps
against 72.13 ps, +0.10%). Every other sink of the design lies under 2 ps. Of the single chains (16 runs,
0.5 core-seconds) every far sink was within 1.9% in delay and 0.17% in slew where it lay above the
2 ps floor; the three lumped sections gave 17.25 ps against 18.52 ps (-6.8%) and passed on the floor.
The near sink of the tree missed in both figures and stands in ``signoff/pending`` (design review,
row E2). OpenSTA read the SPEF with no warning and gave every net's wire capacitance as the
description does, to the digits it prints.

Planted faults
--------------

``signoff run`` plants each fault of ``tests/faults/`` in a copy of the project, rebuilds what it
touches in a freshly configured tree (``build/fault``) and requires a named check to fail.

=============  ==============================================  ==========================================
Fault          Patch                                           Caught by
=============  ==============================================  ==========================================
req_swap       nMOS and pMOS Req exchanged in ``tp0``; the     ``signoff`` arcs on sg13g2_nand3_1 A to Y
               Liberty is rewritten from the model files        (rise)
junction_unit  Cj0 of the sheet read in pF where it is fF;     the junction terms of the inv_2 output-node
               the switch model is rerun                        check, through ``imtau pending``
lumped_wire    0.69 on a distributed segment's own RC; the     the wire check of ``adder.carry4``,
               wire check of the 1.5 mm net is rerun            through ``imtau pending``
iopath_edge    each side-state arc evaluated at the slew of    ``CalcSdf.IopathByHand``, the hand
               the input edge equal to its output edge; the     calculation of every nand2_1 IOPATH
               SDF is written again
=============  ==============================================  ==========================================

In the CI run at ``c834278`` the rewritten nand3_1 rise delay was 72.91 ps against 117.8 ps in ngspice
(-38.1%), and the junction terms of the output node came to 682.3 fF against 0.6781 fF of bulk charge.
In the CI run at ``7f7efb0`` the lumped-wire fault gave the sinks of ``adder.carry4`` 80.96 ps against
47.96 ps in ngspice (+68.8%). In a patched copy of ``dbfa91a``, run outside CI, the iopath_edge fault
moved the nand2_1 entries of the SDF by up to 14.76 ps from the hand calculation, which allows 0.0015 ps.

What is not built yet
---------------------

``signoff/pending`` lists every part of the specification that is not built, each with its reason: the
ss and ff corners (and with them the test design's max_capacitance check there), the whole-path and
shipped-library comparisons, the report, the ``npn13G2`` sheet and the I/O drivers.
