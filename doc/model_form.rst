Model form of the cell fits
===========================

Each arc edge of a cell is fitted as

.. code-block:: text

   d(h, s) = tp0 * (p + g*h + S(log sigma, log h)),   h = Cload / Cin,   sigma = s / tp0,fit

where tp0 is the time unit of the output edge from the switch model and tp0,fit the value it had when
the edge was fitted, which ``cells.json`` stores with the fit. The slew axis stays on the fit's knots
when the switch model changes, and the delays scale with it. Cin is the capacitance of the
related pin on the input edge that causes the output edge, and S is the input-slew term. Output slew
has the same form with its own coefficients. g and p are fitted first, by a minimax (Lawson) weighted
least-squares solve on the two fastest training slews, and S is the tensor-product natural cubic spline
of what they leave, with knots at the training points. The model therefore passes through every
training point, and the logical-effort figures g and p carry the part of the delay that is linear in h.

Study
-----

The form was chosen on a dense sweep of ``sg13g2_inv_2`` and ``sg13g2_nand3_1`` (A to Y), both output
edges, delay and slew: 17 input slews from 7 ps to 800 ps by 14 loads from 0.5 fF to 1.25 times the
cell's top load, 238 points a cell. Each candidate form was fitted on every other slew and every other
load (the training grid's spacing, both ends included) and judged at every point left out that lies in
the Liberty domain (10 ps to 640 ps, 1 fF to the top load), 112 points per table. The error is given as
a multiple of the model's share of the per-arc bar (3.5% or 1.4 ps, whichever is larger).

=====  ===========================================================  ==========================
Form   Model                                                        Worst error, 8 tables
=====  ===========================================================  ==========================
a      straight line in h per slew, coefficients linear in log s    2.06 to 10.02
b      p, g and a sqrt(h) term per slew, linear in log s            0.87 to 3.49
c      as b with a log h term                                       0.85 to 2.77
d      natural cubic spline in log h per slew, then in log s        0.26 to 0.74
e      minimax g and p, tensor spline of the residual (chosen)      0.14 to 0.41
=====  ===========================================================  ==========================

Form e is the one in the fitter (``src/cells/edge_fit.cc``). Taking g and p out first leaves the spline a
flatter surface than the delay itself, which is why it beats form d on every table. The forms that are
straight or square-root in h miss most at slow input slews and mid loads, where the delay bends in h.

The figures come from the ``imtau study`` step of a CI run (``.ci/run`` on a clean clone at commit
``8951db6``, held to two cores, built-in configuration, tt). ``doc/model_form_tables.rst`` holds every
table with the point where each form misses most, as that step wrote it. The decks of that run settle each
point in a window from the top-load search and run at ngspice's ``trtol`` of 0.01
(``doc/user_guide.rst``, "Arc measurement"), which moved the worst errors of the forms by at most 0.03
against the tables of ``e07e690``. The study step of the CI run at ``c5f8b57``, with all seven cells in
the configuration, wrote the same tables.

Hold-out results
----------------

The fitter's own accept test judges every arc edge at 20 fixed points that are neither training nor
index points, for delay and slew. In the ``imtau run`` of the CI run at ``c5f8b57`` (``.ci/run`` on a
clean clone, held to two cores), the worst errors over every side-state arc of a cell, as multiples of
the model's share, were:

====================  ====  ==================  ===================
Cell                  Arcs  Worst delay error   Worst slew error
====================  ====  ==================  ===================
sg13g2_inv_2          1     0.18                0.43
sg13g2_buf_8          1     0.22                0.06
sg13g2_nand2_1        2     0.12                0.27
sg13g2_nand3_1        3     0.10                0.21
sg13g2_a221oi_1       21    0.09                0.17
sg13g2_mux2_1         6     0.13                0.05
sg13g2_xnor2_1        4     0.08                0.18
====================  ====  ==================  ===================

Every arc edge of the seven cells met its share, so none was left out of the library. The first four
cells' figures equal those of the CI run at ``8951db6``.
