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
     - drain currents at VGS = VDD with VDS = VDD and VDD/2 (W/L 10/0.13), gate capacitance in strong
       inversion at L = 10 and 2 um, and gate-to-drain capacitance with the channel off, for
       ``sg13_lv_nmos`` and ``sg13_lv_pmos``
     - ``build/model/CORNER/sheet.json``
   * - ``imtau switch``
     - two-point Req per width, Cg of ``sg13g2_inv_2`` (Cox W L + 2 Cgso W for each transistor)
     - ``build/model/CORNER/switch.json``
   * - ``imtau fit``
     - top load, input capacitance, training and hold-out points of every arc; the fits and their
       hold-out errors
     - ``build/model/CORNER/cells.json``
   * - ``imtau liberty``
     - tables evaluated from the fits on a refined index
     - ``build/lib/imtau_CORNER.lib``

Time unit
---------

For each output edge, tp0 = 0.69 Req Cg, where Req is the two-point Req of the formula card divided by
the width of the pulling device in ``sg13g2_inv_2`` (the nMOS for a falling output, the pMOS for a rising
one) and Cg is the input capacitance of ``sg13g2_inv_2``. One function (``switching::tp0``) gives it, and
the Liberty writer calls it for every table.

In the CI run of ``.ci/run`` on a clean clone at commit ``f0b06d8``, held to two cores (tt, 1.2 V, 25 C):

=========================  ==============
Figure                     Value
=========================  ==============
Req, sg13_lv_nmos          1949 ohm um
Req, sg13_lv_pmos          4764 ohm um
Cg, sg13g2_inv_2           9.946 fF
tp0, rising output         14.60 ps
tp0, falling output        9.037 ps
=========================  ==============

Arc measurement
---------------

The function of each output comes from a switch-level evaluation of the kit's transistor netlist over
every input vector, and an arc is every side state of the other inputs that sensitises a pin. Each arc is
measured by ``decks/cell/arc.sp``: the related input is a straight ramp whose 20 to 80% time is the slew,
rising and then falling in one transient, while a ``.control`` loop sweeps up to 12 slew and load points
in one ngspice process. Delay is taken between the 50% crossings and slew between the 20% and 80%
crossings, as the kit's TT Liberty header gives them. Each run checks that the output settled within 1%
of its rail before the next edge, and fails otherwise. The maximum time step is 5 ps or a tenth of the
slew, whichever is smaller.

The input capacitance of the related pin is the charge that its source delivers over each edge, divided
by VDD, at a 50 ps slew and 1 fF load.

The grids are:

==========  ===========================================  ===============================================
Set         Slew                                         Load
==========  ===========================================  ===============================================
Training    9 points, 7 to 800 ps, geometric             8 points, 0.5 fF to 1.25 times the top load
Index       8 points, 10 to 640 ps, refined              8 points, 1 fF to the top load, refined
Hold-out    20 fixed points between index points         same
==========  ===========================================  ===============================================

The top load of a cell is the load at which its worst output slew reaches 500 ps at a 640 ps input
slew. It becomes the output's ``max_capacitance``, and 640 ps its ``max_transition``.

Fits and acceptance
-------------------

``doc/model_form.rst`` gives the model and the study that chose it. An arc edge enters the library only
when its fitted delay and slew are within 3.5% or 1.4 ps of the measurement at all 20 hold-out points.
An arc with an edge that misses is left out whole and written to ``build/model/CORNER/misses.txt``;
``imtau pending`` fails unless each of those stands in ``signoff/pending`` with its measured error. The
writer then refines the index until bilinear interpolation stays within 0.5% or 0.2 ps of the model,
never placing an index point on a training value.

A pin with more than one sensitising side state gets a conditional arc per state (``when`` and
``sdf_cond``) and a default arc at the slowest state.

Results at tt
-------------

In that same CI run, ``signoff run signoff/imtau.toml`` passed every arcs item (63 of 63: the delays and
slews at a grid point and between points, and the pin capacitances) and reported a median error against
the kit's own tables of 5.67% over 8,532 entries, against a limit of 25%. Its verdict was
``SIGNOFF OPEN``, with only the ss and ff corners failing, both listed in ``signoff/pending``. The fits
took 210 core-seconds for 7 arcs and 651 transients, 0.32 core-seconds a transient with both edges, and
the whole CI run took 381 s and 706 core-seconds on two cores.

What is not built yet
---------------------

``signoff/pending`` lists every part of the specification that is not built, each with its reason: the
device-sheet rows with their second decks, the rest of the switch model, the cells
``sg13g2_a221oi_1``, ``sg13g2_mux2_1`` and ``sg13g2_xnor2_1``, the ss and ff corners, the wire term, the
calculator and SDF, the whole-path and shipped-library comparisons, the planted faults, the ``npn13G2``
sheet and the I/O drivers.
