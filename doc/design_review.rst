Design review
=============

Each row of the table is one finding against imtau's design: the case that fails, its severity, the fix
or the reason for none, and the test or run that covers it. A row whose part is not built yet names its
key in ``signoff/pending`` instead, and that key stays on the list until the part is built with its test.

The findings come from the review of the architecture (R1 to R8), the second review of the plan (C1 and
C2), the review of the revised budget (S1 to S5), and the building of the first cells (B1 to B6), the
device sheet (D1 to D4), the switch model (W1 to W5) and the hand-offs between stages (H1 to H8), and
the first review of the code (L1 to L4), the cut in the cost per arc (P1 to P5), the last three
cells (M1 to M3), the wire term (E1 and E2) and the calculator (K1 to K3), the findings T1, T2 and T4 of the review of
the method repairs, the method repairs themselves (G1 to G3), the repairs of bad inputs (I1 to I9), and the input
history of the arc tables (U1).
The W rows quote the CI run of ``.ci/run`` at ``c834278``, the H rows quote their failing cases as run on a
clone of ``03dda80``, the I rows theirs as run on a clone of ``664e5b1``, and the S rows take their figures from the review of the revised budget. A row that
quotes any other run names it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A straight line in load per slew missed the per-arc bar by up to 6.5 times on inv_2 at slews of
       160 ps and more, so nearly every arc edge would have left the library.
     - high
     - The slew term is a tensor-product natural cubic spline in log sigma and log h of what a minimax
       g and p leave. Repeated on imtau's own sweep of inv_2 and nand3_1, this form misses by at most
       0.41 of the model's share where the straight line misses by up to 10.02 (``doc/model_form.rst``).
     - ``imtau study`` and ``imtau pending`` in CI; ``CellsFitEdge.InterpolatesCurvedTrainingPoints``,
       ``CellsFitFormStudy.SplinesBeatTheStraightLine``; the arcs check of ``signoff run``
   * - R2
     - Yosys 0.69 with ABC aborts when it maps the adder onto a library without a two-input NAND or
       without a buffer.
     - high
     - The first library holds inv_2, buf_8, nand2_1 and nand3_1. The test design maps onto it with
       128 cells, only library cells left.
     - ``synth/map.sh`` in CI on every library written
   * - R3
     - The 1.5 mm carry net is beyond the top load of every small driver, so the calculator would reject
       the test design.
     - high
     - The top load is the load at which the output slew reaches 500 ps at the 640 ps index slew, and is
       the output's ``max_capacitance``. The RTL drives the carry out of bit 3 from an ``sg13g2_buf_8``
       kept through synthesis (984 fF top load at tt). The wire generator and its check against
       ``max_capacitance`` come with the wire term and the calculator.
     - ``ModelTopLoad.WorstSlewAtTopLoadIsFiveHundredPicoseconds``; ``synth/map.sh`` in CI (one
       ``sg13g2_buf_8`` on the carry driver); ``brief:design:wires``, ``brief:calculator``
   * - R4
     - The sheet's pairs compared two definitions of a row instead of one definition by two decks.
     - high
     - Each row is one definition measured by two decks that share no extraction step (a DC sweep
       against an AC run, an AC run against a transient charge). Constant-current thresholds and the
       Cgg(L) intercept are printed beside their rows and judged against nothing. The body-effect pair
       is judged on its two Vt(VSB) curves, and gamma and 2phiF are printed with their standard errors.
     - ``imtau pending`` in CI; ``ModelHand.SheetRowsFromTheirMeasures``; ``SheetRows.*``,
       ``SheetExtract.*``, ``SheetFit.*``
   * - R5
     - CI did not fit in 60 minutes on 2 cores at a 0.5 ps step.
     - high
     - Both edges share a transient, the maximum step is 5 ps or a tenth of the slew, an arc has 20
       hold-out points, and ``imtau run`` prints runs and core-seconds per stage. A 0.5 ps step moves
       no delay or slew of the four cells by more than 0.5% or 0.2 ps. The fallback of dropping whole
       cells from CI is withdrawn (C1).
     - ``ModelTimeStep.FineStepAgrees``; the core-seconds in the CI log
   * - R6
     - An arc accepted near the bar at the hold-out could exceed it between Liberty points, because the
       bar was spent twice.
     - medium
     - The bar is split: the model may miss a hold-out point by 3.5% or 1.4 ps, the index is refined until
       bilinear interpolation keeps within 0.5% or 0.2 ps of the model, and the rest is left to time step
       and stimulus.
     - ``ErrorShares.SumWithinTheArcBar``, ``CellsFitEdge.AllowedErrorAroundTheCrossover``,
       ``LibertyModels.ArcThatMissesIsLeftOutAndListed``, ``LibertyAllowedError.CrossoverAt40ps``,
       ``LibertyRefine.*``
   * - R7
     - A fault build in a copied CMake tree built into the original tree and left the copy unpatched.
     - high
     - Each ``[[fault]]`` build configures ``build/fault`` in the copy with ``cmake -S . -B build/fault``,
       builds the ``imtau`` target there and runs ``build/fault/imtau`` by its relative path. The wire
       term's fault will do the same.
     - ``[[fault]]`` req_swap and junction_unit in ``signoff run``; ``brief:fault:lumped_wire``
   * - R8
     - The pF-for-fF fault changed nothing that is checked.
     - high
     - The switch model predicts the output node of inv_2 from the junction rows and compares it with the
       charge that ngspice delivers into its two off drains. The junction terms are also judged alone
       against the charge at the two bulks, which the pF-for-fF fault misses by about 1000 times (W1).
     - ``[[fault]]`` junction_unit in ``signoff run``; the output-node check of ``imtau switch``
   * - C1
     - A release needs all three corners, and the planned per-corner cost does not fit CI's 60 minutes on
       2 cores with all seven cells.
     - high
     - tt is a milestone, not a release: no release is cut while ``signoff/pending`` holds a row. The
       cell-dropping fallback is withdrawn. The cost per run was cut: ngspice started a second OpenMP
       thread of its own whatever ``OMP_NUM_THREADS`` said, and its wait cost as much again in the kernel.
       ``set num_threads=1`` in every deck took the fits of the four cells from 395 to 248 core-seconds
       with the same hold-out errors. At 0.34 core-seconds a transient, the seven cells at three corners come to
       about 5,100 core-seconds of fits, which leaves too little of the 7,200 on 2 cores for sign-off, the
       faults and the paths. The settle windows of rows S2 and P1 to P4 then took the fits and top-load
       searches to 87.1 core-seconds for 7 arcs (12.4 an arc) in the CI run at ``8951db6`` on 2 cores,
       which projects 1,418 core-seconds of fits for 38 arcs at three corners; the training points per
       arc stay as they are (row P4). With all seven cells the CI run at ``c5f8b57`` on 2 cores spent
       1,073.9 core-seconds on 38 arcs (28.3 an arc), which projects 51.7 minutes for the whole run at
       three corners (row M3).
     - ``DeckRules.EveryDeckRunsOnOneThread``; ``imtau:liberty:ss/present``, ``imtau:liberty:ff/present``;
       the budget table at the end of the CI log
   * - C2
     - The cache returned old results after a kit model file was edited in place, because the key held
       the deck text and the kit version only.
     - high
     - The deck header that enters the key holds the SHA-256 of every file the run loads: ``.spiceinit``,
       the compiled device models it names, and each ``.lib`` and ``.include`` followed through the files
       they load.
     - ``SpiceKit.*``
   * - S1
     - The revised budget did not add up. At 32 core-seconds an arc, 38 arcs at three corners come to 3,648
       core-seconds and not the 3,600 it gave, the three fault builds and sign-off at three corners had no
       line, and 2 cores were counted as fully busy where a 2-core run keeps them about 93% busy. At the
       40 core-seconds an arc then measured, CI came to 61.7 minutes before any retry.
     - high
     - The budget gives lines to the fault builds (the ``imtau`` target only), sign-off at three corners,
       retries, whole paths and the M3 parts, and turns core-seconds into minutes at 93% busy, which leaves
       about 6,700 core-seconds for the whole run. ss and ff are built only once the fits at tt cost about
       32 core-seconds an arc or less, which the CI run at ``8951db6`` met at 12.4 for the first four cells
       (row P5) and the CI run at ``c5f8b57`` at 28.3 for all seven (row M3).
     - the budget table at the end of the CI log
   * - S2
     - A settle window sized by output slews alone ends too early when a slow input drives a light load.
       inv_2 at 800 ps into 0.5 fF settles only as its 1,333 ps ramp ends, 614 ps after its 50% point,
       where 3.2 output slews give 272 ps. A retry whose window follows a measured slew renders the same
       deck again and never ends, and one that takes its window from an earlier run renders another deck
       from a cold cache than from a warm one.
     - high
     - Each point's window ends at the end of its input ramp plus the output delay and three output
       slews that the top-load search predicts for the point's slew and load (row P2). A point whose
       output has not settled is run again with its window doubled, at most twice, and the retry number
       is written into the deck's title, so each retry is a deck and a cache entry of its own, never a
       default.
     - unit tests ``CellsBench.PointThatSettlesOnItsRetry``, ``CellsBench.PointThatNeverSettlesFailsNamingIt``,
       ``CellsBench.SlowRampWindowHoldsTheWholeRamp`` and ``CellsBench.ColdAndWarmCachesRenderTheSameDecks``;
       model test ``ModelSettle.SlowRampIntoLightLoadSettlesInItsFirstWindow``
   * - S3
     - At ss and ff the comparison with the shipped library read the kit's typical Liberty. Over the seven
       cells the kit's slow tables run 1.48 times the typical ones at the median and its fast tables 0.69
       times, so the corner alone would put the comparison about 48% and 31% off against a 25% bar.
     - high
     - OpenSTA reads the kit Liberty whose ``nom_voltage`` and ``nom_temperature`` equal the corner's
       (1.2 V and 25 C, 1.08 V and 125 C, 1.32 V and -40 C), and a Liberty that differs stops the run
       with both values. The comparison is not built yet.
     - ``brief:shipped_library``
   * - S4
     - The Req-exchange fault shifted sigma = s/tp0 off the spline's knots, and the 640 ps index point fell
       at 819 to 1,242 ps on the trained scale, beyond the 800 ps knot. The model refuses to extrapolate,
       so the fault build stopped in an error, which counts as no catch. A ``cells.json`` read with
       another ``switch.json`` shifts the axis the same way.
     - high
     - Built with the hand-off repairs (H1, H8). Each edge keeps the tp0 of its own fit and normalises
       sigma by it, ``imtau liberty`` scales the result by the tp0 of ``switch.json``, and ``cells.json``
       records the digest of ``switch.json``, so a stage that reads it stops when the switch model has
       changed since the fit.
     - ``[[fault]]`` req_swap in ``signoff run``; ``CellsFitEdge.SlowerUnitScalesEveryIndexPoint``,
       ``LibertyModels.SlowerSwitchModelScalesEveryTable``, ``ModelHand.LibertyEntryFromModelFiles``,
       ``Provenance.InputMustBeTheFileBesideIt``, ``Handoff.SwitchModelChangedAfterTheFitIsRefused``
   * - S5
     - The 600 core-seconds planned for whole paths at three corners held only in the best case. A
       20-stage nand chain deck took 7.3 s at tt and 23 s at a 1 ps step, paths at ss run about
       1.6 times longer, and the I/O endpoints of M3 had no line in the budget.
     - medium
     - The path check takes the 5 worst paths of each output group, rise and fall, counted from the path
       report (60 decks at three corners), and one flattened path is timed at each corner before the
       count is fixed. The budget holds 1,200 core-seconds for paths and 400 for M3. Neither part is
       built yet.
     - ``brief:paths``, ``brief:io_drivers``
   * - B1
     - The architecture counts 39 side-state arcs in the seven cells, but the per-cell counts it gives add
       up to 38 (21 + 6 + 4 + 3 + 2 + 1 + 1), which is what the switch-level evaluation finds.
     - low
     - The plan's total is taken as 38.
     - ``CellsLogicArcs.*``
   * - B2
     - The hold-out rule as written repeats one point on an 8 by 8 index: the last slew interval at the
       log midpoint of the last load interval is the last diagonal cell's log midpoint.
     - low
     - The points in the last slew interval take the first, middle and second-to-last load intervals, so
       the 20 points are distinct.
     - ``CellsFitGrid.*``
   * - B3
     - The time unit's "unit widths" are not defined in the plan.
     - low
     - tp0 of an edge is 0.69 times the two-point Req per width over the width of that device in
       ``sg13g2_inv_2``, times Cg of ``sg13g2_inv_2``: the intrinsic delay of the reference inverter
       into its own input capacitance.
     - ``SwitchModel.TimeUnitByHandAndEdgesNotSwapped``, ``ModelHand.LibertyEntryFromModelFiles``
   * - B4
     - Cgso taken as the whole gate-to-drain capacitance with the channel off holds the fringe as well as
       the overlap: 0.60 fF/um on the nMOS where the teaching sheet gives 0.18 fF/um.
     - low
     - Kept for the time unit and as the sheet's Cgso row. The length intercept of Cgg(L) does not split
       it (D2), and is printed beside the row.
     - ``ModelHand.SheetRowsFromTheirMeasures``
   * - B5
     - A reference to a measure at the last time point of a transient fails in ngspice ("out of
       interval"), which would have failed every settle check.
     - low
     - The settle measures stop 1 ps short of the end. A charge window that would pass the next edge,
       or the end of the run, is not integrated (row G3).
     - ``SpiceRunner.FailedMeasureIsNamed``, ``CellsBench.LonePointDeckRunsInNgspice``; ``imtau run`` in CI
   * - B6
     - A deck of a single point failed in ngspice, which makes a one-value ``compose`` a scalar that cannot be
       indexed. A chunk of one point arises whenever the points of an arc leave a remainder of one.
     - medium
     - The loop runs to an explicit count, and a lone value is given twice.
     - ``CellsBench.LonePointDeckRunsInNgspice``
   * - D1
     - The Early pair of the plan compares a tangent at VDS = 0.8 V with a chord from 0.7 to 1.1 V, whose
       slope belongs to 0.9 V. Because gds falls with VDS, the two differ by 8 to 13% on the devices
       (pMOS 10/10: 9.75 against 11.0 V/um at ``|VGS|`` = 0.6 V), which is the distance between two bias
       points, not between two decks.
     - medium
     - The chord runs from 0.7 to 0.9 V, centred on the tangent's 0.8 V, and takes ID at its middle.
       The pair then agrees within 0.9%. At ss the chord also stays below VDD (1.08 V).
     - ``imtau pending`` in CI; ``ModelHand.SheetRowsFromTheirMeasures``
   * - D2
     - The plan's second Cgso deck, the length intercept of Cgg(L), measures another figure than the
       primary's gate-to-drain capacitance with the channel off. In strong inversion over 0.13 to 10 um it
       gives 0.168 fF/um (nMOS) and 0.081 fF/um (pMOS) against 0.605 and 0.485 fF/um, because the
       channel's own length shortfall cancels most of the overlap. With the channel off it gives 0.39 to
       0.56 fF/um depending on the lengths chosen, because the depletion part of Cgb is not linear in L at
       short lengths.
     - medium
     - The second deck takes the charge into the drain over a 100 mV gate ramp about 0 V, the
       primary's definition by a transient. The strong-inversion intercept is printed beside the row.
     - ``imtau pending`` in CI; ``ModelHand.SheetRowsFromTheirMeasures``
   * - D3
     - The pMOS gate-wall part does not follow the junction law. With the channel off at L = 0.13 um the
       part of the drain capacitance that scales with the gate edge rises from 0.0281 to 0.0321 fF/um
       between 0 and 0.2 V reverse before it falls, and the four drains miss the three-part split by
       0.81% (nMOS 0.011%). A longer channel makes both devices worse (nMOS at L = 10 um misses by 22%),
       and a gate biased into accumulation does not help. The nMOS parts follow the law within 0.07% rms.
     - medium
     - The rows stood as measured misses until row G1 found the cause in the deck: a fit whose
       built-in potential runs to the end of its search range still fails Cj0, phi0 and m of that part.
     - ``SheetFit.JunctionCapacitanceThatTurnsBack``; row G1
   * - D4
     - ngspice's ``echo`` and ``meas`` print six or seven significant digits, which leaves a 5 mV central
       difference of a drain current at about 0.05%, and a DC sweep of the pMOS with ``abstol=1e-15``
       never converged below threshold.
     - low
     - The sheet's decks print every sweep point with ``print`` at 12 digits, and the DC sweeps keep the
       default ``abstol`` (the operating-point deck of ID(VDD) sets its own). Four drains instead of the plan's three give a least-squares split whose residual
       shows whether the parts are linear in area, perimeter and gate edge.
     - ``DeckRules.PrintedSweepsCarryTwelveDigits``, ``DeckRules.DcSweepsKeepTheDefaultAbstol``;
       ``SheetExtract.*``, of which ``SheetExtract.ShapesWorstResidualInBothOrders`` checks the residual
       of the split
   * - W1
     - The output-node prediction of inv_2 that the plan gives (Keq times the drain junctions plus Cgso
       times each width) is 2.664 fF against the 2.216 fF that ngspice delivers over 0 to 1.2 V, 20.2%
       against a 20% bar. The junction terms agree with the charge at the two bulks within 0.62%, and the
       overlap terms (1.981 fF) lie 29% above the charge at the two gates (1.538 fF), because Cgso is
       taken at zero bias and the overlap of an off drain falls as the drain moves away from its gate.
       Since the check as a whole misses, the pF-for-fF fault could not turn it from passing to failing.
     - medium
     - The check stood in the pending list with its measured error until row G2 linearised the overlap.
       Its junction terms are judged alone against the bulk charge, at the same 20% bar, and that item
       catches the fault. The overlap terms and the gate charges are printed beside it.
     - the output-node check of ``imtau switch``; ``SwitchModel.BarsJustPastEachSide``; row G2
   * - W2
     - The plan does not say which figure a switch check's gap is a share of, and the two choices decide
       both verdicts at tt: the transient Req gap is 9.2% of the transient and 10.1% of the two-point
       value, and the output node's 20.2% of the simulation is 16.8% of the prediction.
     - medium
     - Every switch check takes its gap as a share of the simulated figure, as ``signoff`` judges a table
       against ngspice. The choice was fixed by that rule, not by the outcome, and it meets one check and
       misses the other.
     - ``SwitchModel.BarsJustPastEachSide``
   * - W3
     - The 3/4 approximation needs IDSAT and lambda of the formula card's unified model, which the sheet
       does not give at the unit length: the Early rows are at 1/1 and 10/10, and lambda = 1/(V'A L) at
       L = 0.13 um would make 1 - 5/6 lambda VDD negative.
     - low
     - An AC deck takes gds at VGS = VDS = VDD on the 10/0.13 devices. IDSAT is ID(VDD) less gds VDD and
       lambda is gds over IDSAT, the tangent of ID = IDSAT (1 + lambda VDS) at VDD. The 3/4 value is
       printed and judged against nothing.
     - ``ModelHand.SwitchFiguresFromTheirInputs``
   * - W4
     - The transient Req deck discharges 200 fF through the sheet's 10/0.13 drive devices, whose own
       drain and gate-to-drain capacitance add to the load. In runs of the same deck outside CI (27 C),
       a 2 pF load put the transient Req 1.3% below the two-point value on both devices, and a 1 um nMOS
       carried 17% less current per um than the 10 um one, so a narrower deck would compare two
       geometries.
     - low
     - The deck keeps the sheet's geometry, so both Req values describe one device, and the 200 fF load
       of the plan. The 9.2% gap of the nMOS at tt is mostly its own capacitance.
     - ``imtau pending`` in CI (``req_transient`` of each device); ``ModelHand.SwitchFiguresFromTheirInputs``
   * - W5
     - A fault build compiles the whole ``imtau`` target in a fresh tree, 292 core-seconds in a Release
       build and 245 in a Debug build, measured with two jobs outside CI. The two faults of the switch
       model took 292 s of the 2-core CI run at ``c834278``, and three faults at that cost would spend
       about 870 core-seconds where the plan has 450.
     - medium
     - CMake puts ccache in front of the compiler, with its cache in ``build/ccache`` and paths taken
       relative to the source folder. The copy that ``signoff`` makes holds that cache, so the fresh
       tree compiles only the patched source and takes the rest from the cache (21 s and 29
       core-seconds in the same measurement). The tree is still configured anew in the copy, as R7
       requires. In the 2-core CI run at ``72ed2bc`` both faults took 41 s, and the whole run 465 s
       and 859 core-seconds.
     - the ``faults`` seconds in the CI log; ``[[fault]]`` req_swap and junction_unit
   * - H1
     - ``imtau liberty`` with a configuration whose tt corner says ff, 1.32 V and -40 C wrote a library
       labelled with that corner and filled with the 1.2 V, 25 C tables, and with a fifth cell named it
       wrote the old four, both with exit 0.
     - high
     - Every model file holds a ``made_from`` record: corner name, process, vdd and temp, the SHA-256
       of the kit files it depends on (``.spiceinit``, compiled models, ``cornerMOSlv.lib`` and what it
       loads, cell netlist, TT Liberty, LEF, named relative to the kit's root), the cells it holds and
       the digest of the model file it was made from (``switch.json`` records ``sheet.json``,
       ``cells.json`` records ``switch.json``). Each stage that reads a model file compares the record
       with its configuration and with the file it names, and stops with every key that differs,
       naming both files and the configuration's line. ``imtau liberty`` and ``imtau pending`` also
       compare the cells, and the record must list the cells that the file holds.
     - unit tests ``Provenance.*`` and ``SpiceKit.KitDigestFollowsEachKitFileAndNotTheRoot``; model
       tests ``Handoff.OtherCornerIsRefused``, ``Handoff.EighthCellIsRefused``,
       ``Handoff.CellDroppedFromItsModelFileIsRefused``, ``Handoff.SheetChangedAfterTheSwitchModelIsRefused``
       and ``Handoff.SwitchModelChangedAfterTheFitIsRefused``
   * - H2
     - ``imtau liberty`` opened its library for writing before it checked anything, so a cells.json
       with an empty function left a 0-byte library, and a failed write of ``misses.txt`` left it empty,
       after which ``imtau pending`` passed.
     - high
     - Every output is rendered whole, written to a part file in its own folder, synced and renamed,
       and a failed write is an error naming the file. ``misses.txt`` begins with the SHA-256 of the
       ``cells.json`` it was written from, and ``imtau pending`` fails on an empty list or one from
       another ``cells.json``. The reader of ``cells.json`` checks every output's function.
     - unit tests ``Files.*`` (an interrupted write in a child process whose file size limit cuts it
       short); model tests ``Handoff.FailedLibraryKeepsTheLastOne``,
       ``Handoff.InterruptedLibraryKeepsTheLastOne`` and ``Handoff.EmptyOrForeignMissesFail``
   * - H3
     - A corner named ``tt-hot`` was simulated through sheet and switch and failed only in the writer;
       ``process = "xx"`` gave only an ngspice exit status, ``sg13g2_nokit_1`` failed at the fit, and
       ``-j 0`` answered with a floating-point range.
     - medium
     - The configuration is checked when it is read: the corner name is a plain Liberty identifier,
       no corner or cell is named twice, the process is a section of ``cornerMOSlv.lib``, every cell
       is a subcircuit of the kit netlist, vdd is positive and finite and temp finite, and ``-j`` is a
       whole number from 1 to 4096. Each message names the configuration file and line.
     - unit tests ``Config.*`` and ``SpiceKit.ConfigurationNamesWhatTheKitHas``; model test
       ``Handoff.BadConfigurationIsRefusedBeforeAnyRun``
   * - H4
     - A failed ngspice run reported only its exit status unless a line held ``Error``.
     - medium
     - The message carries the first line of the output that names a cause (missing ``.lib`` section,
       unknown subcircuit or model, unreadable card, time step too small, failed measure), in the
       order ngspice printed them. A warning such as a singular matrix is given with the error that
       follows it. A transient that stopped with a time step too small fails even though ngspice
       printed measures from the part it ran.
     - unit tests ``SpiceRunner.MissingLibrarySectionIsNamed``, ``SpiceRunner.UnknownSubcircuitIsNamed``,
       ``SpiceRunner.UnknownModelIsNamed``, ``SpiceRunner.BadCardIsNamedWithItsReason``,
       ``SpiceRunner.SingularMatrixComesAheadOfTimestep``, ``SpiceRunner.MissingMeasureGivesWarningAhead``,
       ``SpiceRunner.AbortedTransientFailsThoughMeasured``, ``SpiceRunner.FailedMeasureIsNamed`` and
       ``SpiceRunner.FailureWithoutCauseLineSaysSo``
   * - H5
     - One digit changed in a cache entry (0.00480124 to 0.00980124) gave ID(VDD) 0.98 mA/um with exit
       0, and a damaged entry's message held the whole deck.
     - high
     - An entry holds the SHA-256 of its measures (one ``name=value`` line per measure, in name order,
       shortest round-trip digits), and an entry whose digest is missing or differs is an error that
       names the entry and the deck's title line and says to delete it. Entries written before this
       change carry no digest, so an old ``build/cache`` must be deleted.
     - unit tests ``SpiceRunner.CacheEntryWithChangedDigitFails`` and
       ``SpiceRunner.CacheEntryWithoutDigestFails``
   * - H6
     - ``imtau study`` only printed, so a change that broke the chosen form could not fail CI, and a
       mutant that divided the worst point's slew by 1e12 in the table passed every step.
     - high
     - The study fails when the chosen form misses the model's share on any of its 8 tables, or judged
       no point. One table's figures are compared with a hand calculation from two measured points.
     - unit tests ``CellsFitFormStudy.ChosenFormAtItsShareLimit``,
       ``CellsFitFormStudy.ChosenFormThatCannotBeJudgedMisses`` and
       ``CellsFitFormStudy.TableFiguresMatchAHandCalculation``; ``imtau study`` in CI
   * - H7
     - A draw of ten single-site mutants of ``src/`` with seed 20261220, each run through every step of
       ``scripts/test.sh`` on commit ``03dda80``, left four alive. The continuation test of the Liberty
       header reader turned from ``==`` to ``!=`` survived because no test held a backslash that does
       not end a line, and the study's slew divided by 1e12 survived as H6 says. The loop bound of the
       comment scan (``i < close`` as ``i <= close``) and the digits of a runner progress line change
       nothing that a user can see.
     - low
     - The draw is a score, 6 of 10 killed on ``03dda80``, and gates nothing. The two survivors that
       change behaviour are killed by the tests named here, each checked by applying the mutant to the source
       and running the unit tests. The draw itself was not repeated.
     - unit tests ``LibertyHeaderFiles.BackslashesThatDoNotEndALine`` and
       ``CellsFitFormStudy.TableFiguresMatchAHandCalculation``
   * - H8
     - With sigma = s/tp0 taken from the switch model of the moment, a cells.json read with another
       time unit moved the Liberty's slews off the knots, up to 1.94 times at the 640 ps index point,
       where the model refuses to extrapolate.
     - high
     - Each edge stores the tp0 of its fit, sigma is normalised by it, and the output is scaled by the
       tp0 of ``switch.json`` (built with the switch model). ``cells.json`` records the digest of
       ``switch.json`` (H1).
     - unit tests ``CellsFitEdge.SlowerUnitScalesEveryIndexPoint`` and
       ``LibertyModels.SlowerSwitchModelScalesEveryTable``
   * - L1
     - A Liberty entry could not be followed to the ngspice figures around it. The arc deck echoed
       ``delay_first_k`` and ``slew_second_k``, the bench turned first and second into rise and fall
       through the arc's sense, and ``cells.json`` kept each fit without the points it was fitted on.
     - medium
     - The deck names each measure as Liberty names the table it feeds (``cell_rise_k``,
       ``fall_transition_k``, ``rise_capacitance_k``, ...) and writes the arc's sense into the measure.
       One rise/fall type carries the Liberty names through the bench, the fit, ``cells.json`` and the
       library. Every arc edge keeps its training and hold-out points in ``cells.json``, each with its
       deck, cache entry and number in the sweep, and every arc its input capacitance point.
     - model tests ``ModelTrace.TableEntryToItsFitAndMeasures`` and
       ``ModelTrace.PinCapacitanceToItsMeasures``; unit tests ``CellsBench.ResultsMapEdgesForAnInvertingArc``
       and ``CellsModelFile.EdgeWithoutItsMeasuresIsRefused``
   * - L2
     - The switch model included the cell code for the kit netlist reader, and the cell code included the
       Liberty code for the header reader. The characterisation was one function of 147 lines and the
       Liberty writer one of 168, and training, hold-out and input capacitance points were told apart by
       their position in one list.
     - low
     - The kit's readers (cell netlist, Liberty header, LEF) stand in ``src/kit``. The characterisation is
       split into preparation, top-load search, point planning and the fit of each arc, and the writer
       into one member per Liberty group. Each point carries its use. An ``imtau run`` of ``664e5b1``
       and one of the reshaped code, both outside CI, wrote the same tables, and pin capacitances that
       differ in the seventh digit, because ngspice now divides the charge by VDD before it prints six
       digits.
     - unit tests ``SourceLayout.StagesIncludeOnlyWhatComesBefore``, ``LibertyWriter.*`` and
       ``CellsModelFile.PointUsesReadBackByName``
   * - L3
     - The shares of the per-arc bar were written where each was used (3.5% or 1.4 ps in the fitter, 0.5%
       or 0.2 ps in the index refinement and in the time-step test), so nothing showed that they fit
       within the specification's 5% or 2 ps.
     - low
     - The bar and its three shares stand in ``src/util/error_shares.hh``, and every user takes them
       from there.
     - unit tests ``ErrorShares.SumWithinTheArcBar`` and ``ErrorShares.EachShareJustEitherSideOfFortyPicoseconds``
   * - L4
     - The settle time of an arc point, 1 ns and eight predicted output slews, was written out in five
       places (the top-load search, the arc points, the study and two model tests).
     - low
     - One function (``cells::settleWindow``) gives the window from the ramp and the predicted output,
       and one (``cells::measurePoints``) runs every bench's points with their retries, so each caller
       gives only its points and prediction.
     - unit test ``CellsBench.SettleWindowCoversTheRampAndPredictedSlews``
   * - P1
     - Under ngspice's default truncation-error tolerance (``trtol`` 7) the arc decks took a light load's
       output edge in steps up to the 5 ps maximum, although that edge can be several times faster than
       the input ramp. In an ``imtau run`` of this change outside CI, before ``trtol`` was set, every
       point of the first arc of each cell, run again at a 0.5 ps step, put 195 of 1,488 figures beyond
       the time-step share, up to 5.5 times (inv_2 ``rise_transition`` at 50 ps and 1 fF, 16.82 ps
       against 15.72 ps). The time-step test sampled the grid's corners, where the error stayed small.
     - high
     - The arc decks run at ``trtol`` 0.01 and keep the step rule (5 ps or a tenth of the slew). The same
       comparison then put every figure within the share, the worst at 0.77 of it, and the fits cost
       about as much (57 and 64 core-seconds in two such runs, against 66 at ``trtol`` 7). Pin
       capacitances moved by up to 0.7% (inv_2), to within 0.1% of their values at a 0.1 ps step.
     - model test ``ModelTimeStep.FineStepAgrees``, now at seven points a cell, four of them light loads
       from middle slews; with ``trtol`` 7 it fails on 30 figures
   * - P2
     - Windows of the ramp and four output slews, all predicted from the slews of the top-load search at
       640 ps, left 19 points of buf_8 unsettled at light loads, where a buffer's delay is several output
       slews, and gave every fast point a window for a 640 ps input.
     - medium
     - The window adds the predicted delay to the ramp and three predicted slews, and the prediction
       comes from the top-load search at 7 ps as well as at 640 ps, interpolated in input slew. Measured
       at 640 ps the search also keeps its light-load figures at 10 and 40 fF. No point needed a retry
       in the CI runs of this change.
     - unit tests ``CellsSettle.OutputCurveInterpolatesHoldsAndRises``, ``CellsSettle.PredictionInterpolatesInBothAxes``
       and ``CellsTopLoad.WorstOutputTakesTheLargerFigureInBothOrders``
   * - P3
     - A point whose output never crossed its thresholds inside the window failed the whole run on a
       failed measure ("out of interval") before any retry could run.
     - medium
     - The deck measures the edges only when both windows have settled, and prints its output levels in
       any case. The runner reads the figures as optional measures, and the bench requires them of a
       settled point.
     - unit tests ``CellsBench.PointThatNeverSettlesFailsNamingIt`` and ``CellsBench.UnsettledOutputIsMarked``
   * - P4
     - Each ngspice process spends about 0.24 s reading the models and the netlist before its first point,
       which with 12 points a process came to about 13 of the 57 core-seconds of the fits.
     - low
     - A process sweeps up to 24 points. A 7 by 6 training grid instead of 9 by 8 was tried outside CI and
       put inv_2's hold-out slews at 1.09 and 1.17 of the model's share, so the grid stays.
     - the core-seconds in the CI log
   * - P5
     - The cost per arc and the projection for three corners were worked out by hand from the stage lines
       of a CI log.
     - low
     - ``imtau run`` prints the core-seconds of the fits and top-load searches of each corner and their
       cost per arc. ``scripts/test.sh`` records the core-seconds of each of its steps and ends every CI
       log with ``scripts/budget.sh``, which prints them with the projection for seven cells at three
       corners on 2 cores and the plan's figures beside them.
     - unit tests ``Budget.ProjectionMatchesAHandCalculation`` and ``Budget.MissingOrGarbledInputFails``;
       the budget table at the end of the CI log
   * - M1
     - ABC leaves ``sg13g2_a221oi_1`` out of the test design. Mapped onto the library of the seven cells,
       the adder and the multiplexer tree take 83 cells: 34 nand2_1, 19 inv_2, 16 xnor2_1, 9 mux2_1,
       4 nand3_1, 1 buf_8 and no a221oi_1 (the Yosys step of the CI run at ``c5f8b57``). ABC does use
       the cell: a module of the one expression ``!((a&b)|(c&d)|e)`` maps onto a single a221oi_1 with the
       same library and the same Yosys. The test design holds no AND-OR-invert of that shape.
     - low
     - The cell stays in the library and in every check of ``signoff run``; the test design is the
       specification's and is not changed to use it. No path of the test design runs through the cell,
       so its arcs are judged by ``signoff`` alone.
     - the cell counts that ``synth/map.sh`` prints in the CI log
   * - M2
     - The data inputs of ``sg13g2_mux2_1`` load their driver less when S selects the other input. In the
       ``signoff`` arcs check of the CI run at ``c5f8b57``, the charge over swing of A0 over the states
       it simulates runs from 2.095 to 3.523 fF, of A1 from 1.986 to 3.523 fF, and the library gives
       3.525 fF for both, the mean over the states that sensitise the pin.
     - low
     - None yet. The library gives one capacitance for each edge of a pin, and for A0 and A1 the
       sensitising states' figure is the largest, so a driver's load is not under-counted there.
       ``signoff`` passes it within its factor of 1.35. Liberty's ``rise_capacitance_range`` and
       ``fall_capacitance_range``, which the kit's library gives, could carry the spread.
     - ``signoff`` arcs items ``sg13g2_mux2_1/tt/capacitance/*``
   * - M3
     - The three new cells cost more an arc than the first four. In the CI run at ``c5f8b57`` on 2 cores
       the fits and top-load searches of a221oi_1 took 664.1 core-seconds for 21 arcs (31.6 an arc),
       of mux2_1 197.5 for 6 (32.9), of xnor2_1 113.4 for 4 (28.4), against 54.9 for the 3 arcs of nand3_1
       (18.3), so the seven cells took 1,073.9 core-seconds at tt (28.3 an arc).
     - medium
     - Within the 1,200 core-seconds that the seven cells may spend at tt and the 32 an arc at which ss and
       ff may be built. Its budget table projects 3,222 core-seconds of fits at three corners and 5,771
       for the whole run, 51.7 minutes on 2 cores at 93% busy, with the whole paths and the M3 parts at
       the plan's 1,200 and 400. The projection takes each corner at tt's cost; ss, whose edges are
       slower, will cost more, and the 8.3 minutes left hold about 930 core-seconds for that. The
       ``brief:ci_budget`` row is removed; the corners stand in ``signoff/pending`` until they are built,
       and CI then measures them.
     - the budget table at the end of the CI log; ``imtau:liberty:ss/present``, ``imtau:liberty:ff/present``
   * - E1
     - The 20 to 80% slew at a sink as ln 4 times the Elmore constant is that of a single pole, and an RC
       line is not one. Against ngspice runs of the same trees from an ideal step (``imtau wire --check``
       on the test design and on ``tests/cases/wire/chains.wires``, before this fix, in a work tree on the
       library of ``e385536``) it was 22.6% high at
       the end of 773 ohm and 140 fF distributed, 13.3% with 100 fF at the end, 9.2% behind a 1 kohm
       driver, 14.2% at the end of three lumped sections of 100, 200 and 300 ohm into 10, 20 and 30 fF,
       21.4% at the far sink of the chains' tree, and 22.0% at both sinks of the test design's 1.5 mm net.
     - medium
     - The step slew is ln 4 times the standard deviation of the sink's impulse response,
       the square root of 2 m2 - m1 squared, where m1 is the Elmore constant and m2 the second moment of
       the tree. For a single pole it equals ln 4 times the Elmore constant. For an open RC line it gives
       0.566 RC against 0.693 RC, and for the three lumped sections 30.34 ps. The second moment sums each
       lumped capacitance times its node's Elmore constant times the resistance shared with the sink's
       path, and integrates a distributed segment in closed form. The slew at a sink stays the root sum
       of squares of the driver's slew and this step slew. The 0.38 and 0.69 delay is unchanged. A second
       derivation for this review, outside the project (exact rational integrals, and the same trees cut
       into 2,000 sections and solved by eigen-decomposition), agreed with the closed forms to 5e-8 in m2
       and with ngspice to 4 digits. In the CI run at ``7f7efb0``, after
       the fix, every far sink of the chains and every sink of the test design was within 0.17% of ngspice
       in slew. The near sink of the chains' tree is not (E2).
     - ``WireFiles`` unit tests of m2 by hand and against 2,000 sections; the wire check of ``imtau wire --check``
   * - E2
     - A near sink of a tree whose trunk also feeds a long branch is far off in both figures. In
       ``tests/cases/wire/chains.wires`` at ``7f7efb0`` (net ``near_far``: 200 ohm and 20 fF distributed to a branch point,
       20 ohm and 2 fF to the near sink with 2 fF there, 773 ohm and 140 fF to the far sink) the 0.38 and
       0.69 delay is 22.83 ps against 7.14 ps in ngspice (+220%), because the far branch has not charged
       when the near sink crosses 50%, and the slew of E1 is 82.2 ps against 48.1 ps (+70.9%), because
       the near sink's impulse response has a long tail. With ln 4 times the Elmore constant the slew was
       5.3% low. The second derivation of row E1 found two further limits for the calculator: the root
       sum of squares with the driver's
       slew is exact for the standard deviation but not for a 20 to 80% time (for a 20 to 60 ps ramp
       at the far sinks of these trees, +1 to +7%), and the 0.38 and 0.69 delay is a step's, so a slow
       driver moves the wire delay toward the Elmore constant (773 ohm and 140 fF under a 60 ps ramp:
       48.2 ps against 41.1 ps).
     - medium
     - None yet. The delay is the formula card's and stays. The test design's nets end in short
       branches, so none of its sinks is such a near sink, and the wire check passes there. A two-pole
       fit with the third moment gave the near sink's 20 to 80% time within 0.6% and the delay within
       0.45 ps in that second derivation; it would be a change to the plan. The four misses
       stand in ``signoff/pending`` with their figures, and the path check will show the ramp's effect.
     - ``wire:tt/near_far/near_far_near/A/*`` in ``signoff/pending``
   * - K1
     - OpenSTA 3.1.0 applies an IOPATH without COND to every arc of its pin pair, the conditional ones
       too. With OpenSTA's own SDF of the mapped test design (library and SPEF of the work tree at
       ``bf3f2a3``) edited so that the default IOPATH of xnor2_1 ``_084_`` A to Y, set to 0.5 and 0.6 ns,
       follows its two COND entries, ``report_dcalc`` gave both conditional arcs 0.5 and 0.6 ns instead of
       their own 0.111 and 0.122 ns.
     - high
     - Each pin pair's default IOPATH is written before its COND entries, so each conditional arc keeps
       its own delay.
     - ``CalcDelays.DefaultComesBeforeItsConditions``; the read-back of a COND IOPATH in ``sta/paths.tcl``
   * - K2
     - A non-unate default arc (xnor2_1 A and B, mux2_1 S) has one table per output edge, the slowest
       side state of either sense, which OpenSTA evaluates at the slew of each input edge. On xnor2_1
       ``_084_`` of the mapped test design (models of the work tree at ``bf3f2a3``), that model for Y
       rising, at the slew of A rising and the load that ``imtau sdf`` gives the instance, is the
       125.1 ps of the state B = 0, in which A rising makes Y fall. The one state in which A rising
       makes Y rise, B = 1, gives 111.5 ps. A single SDF value per output edge would also have to take
       one of the two input slews.
     - medium
     - A non-unate default arc is written as two IOPATHs, ``(posedge A)`` and ``(negedge A)``. Each
       output edge of each is the slowest side state in which that input edge moves the output that
       way, at that input edge's slew, so each equals one COND entry. A unate default arc is the
       slowest state at the same slew, which is also what its Liberty table gives.
     - ``CalcDelays.NonUnateDefaultPerInputEdge``
   * - K3
     - The calculator loads a driver with the whole capacitance of its net, so resistive shielding is
       ignored. On the 1.5 mm carry net, the SDF of the CI run at ``dbfa91a`` gives
       ``adder.carry4_driver`` (buf_8) 122.7 ps rising and 130.4 ps falling at 151.9 fF, with output
       slews of 83.7 and 66.6 ps. OpenSTA's own calculation with the SPEF, on the library and SPEF of the work
       tree at ``bf3f2a3`` (the same bytes as at ``dbfa91a``), reduces the
       net to an effective 76.1 fF (rise) and 68.7 fF (fall), and gives 94.7 and 104.8 ps with slews of
       46.5 and 37.2 ps, at input slews of 62.3 and 80.0 ps where imtau has 64.5 and 81.7.
     - medium
     - None in the calculator: the plan loads each driver with its wire and pin capacitances. The
       extra driver delay is partly offset by the wire term, which takes the step's 0.38 and 0.69 of
       the Elmore constant (row E2): 47.6 ps to ``_077_/A`` against OpenSTA's 57 ps. The whole-path
       check against ngspice measures both on the carry chain.
     - ``brief:paths`` in ``signoff/pending``
   * - T1
     - With the source tied to the drain and the gate tied to them too (the usual off connection), the
       gate-to-bulk charge scales with W times L and the split puts it in the gate-wall term. The review
       of the method repairs found the pMOS at 0.088 fF/um at 0 V and the nMOS at 0.0705, against 0.0275
       and 0.030 in the kit's cards, while the curve stays smooth, both decks agree, and the inv_2 node
       check still passes at +19%.
     - high
     - The gate is held at the body in both junction decks, so VGB and VDS stay at zero (row G1). The
       gate wall of the gate drain at L = 0.26 um must agree with the split's at L = 0.13 um within 10%.
     - ``SheetRows.GateWallAtTwoLengthsTakesTheWorstBiasAndDeck``; the ``gatewall_length`` rows of
       ``imtau sheet``
   * - G1
     - The junction decks held the source at ground while the drain was reverse biased, so the off
       channel saw a drain-source voltage, and its charge scales with the width as the gate wall does.
       The pMOS gate-wall part rose from 0.0281 fF/um at 0 V to 0.0321 fF/um at 0.2 V reverse and then
       fell to 0.0256 fF/um at 1.2 V, its fit ran phi0 to the 20 V end of the search range, and the four
       drains missed the three-part split by 0.81% (row D3, CI run at ``d066db3``).
     - high
     - Each source is tied to its drain and drawn with the drain's area and perimeter, and each gate is
       held at the body, in both decks, so VDS and VGB stay at zero. The split counts both junctions. The
       gate drain is also drawn at L = 0.26 um, and its gate wall must agree with the split's within 10%
       at every bias of both decks. In the CI run at ``8cd7ca2``, the pMOS gate wall falls
       monotonically (0.0281, 0.0256 and 0.0185 fF/um at 0, 0.2 and 1.2 V), its law fits within 0.029% rms (Cj0 0.02807 fF/um, phi0 1.202 and 1.193 V, m 0.600
       and 0.596 by the two decks), the drains miss the split by 0.0088%, and the two lengths agree
       within 0.74% (nMOS 0.17%). The nMOS figures move too, old (``d066db3``) against new: bottom Cj0
       0.9978 and 0.9978 fF/um2, phi0 0.6243 and 0.6241 V, m 0.3046 and 0.3045; side wall Cj0 0.02584
       and 0.02584 fF/um, phi0 0.6626 and 0.6613 V, m 0.2598 and 0.2596; gate wall Cj0 0.03051 and
       0.03044 fF/um, phi0 1.943 and 1.471 V, m 0.5400 and 0.4474 (primary deck). The three pMOS
       gate-wall rows leave ``signoff/pending``.
     - ``imtau pending`` in CI; ``SheetRows.GateWallAtTwoLengthsTakesTheWorstBiasAndDeck``,
       ``ModelHand.SheetRowsFromTheirMeasures``
   * - T2
     - The review of the method repairs found that an overlap factor taken from the drain charge over a
       drain ramp carries the drain junctions (nMOS 10.76 fC against 6.78 fC at the gate, +59%; pMOS
       +71%), so its pair would fail, and that most of the 29% gap of row W1 is not bias: Cgd at zero
       bias is 0.605 and 0.485 fF/um on the sheet's 10 um finger and 0.509 and 0.431 fF/um on inv_2's
       transistors. In a run of the kit's nMOS at zero bias outside CI, two fingers (ng=2) gave 0.509
       fF/um and a single finger of 1.48 um gave 0.606, so the drop follows the finger count and not the
       finger width.
     - medium
     - Kov is taken from the charge at the gate, and its second deck from the AC gate current (row G2).
       The finger-count share is stated and left in the output-node check, which meets its bar at 11.4%.
     - the output-node check of ``imtau switch``; row G2
   * - G2
     - The output-node prediction of ``sg13g2_inv_2`` takes the overlap at Cgso, the gate-to-drain
       capacitance at zero bias, while the junctions are linearised over the swing by Keq. Its overlap
       terms lie 29% above the charge at the two gates (row W1), and the node misses its 20% bar.
     - medium
     - The overlap gets a linearisation factor of its own per output transition, Kov, the charge at the
       gate of the sheet's 10/0.13 device (channel off) over the drain's transition, divided by the swing
       and by Cgso times the width. Two decks that share no extraction step give it: the gate charge
       over a slow drain ramp, and the AC gate capacitance at each drain bias integrated over the same
       range. They must agree within 10%. The prediction takes Keq times the junctions plus Kov times
       Cgso times each width, against the same 20% bar. Most of the 29% is not bias (row T2), so the
       prediction is expected to stay several percent high. A width offset of the overlap, measured at
       two finger counts, is not added: it would fit a second figure to the one check that judges the
       first, and the bar is met without it. With the sheet of row G1, Kov of the rise is 0.9339 (nMOS)
       and 0.8878 (pMOS) by AC, and the two decks agree within 1.1e-5. The prediction is 2.469 fF against
       the 2.216 fF that ngspice delivers, 11.4% high, and the output-node row leaves ``signoff/pending``.
       The overlap terms (0.8362 and 0.9644 fF) still lie 21% and 14% above the gate charges.
     - the output-node check and the Kov rows of ``imtau switch``; ``SwitchModel.KovFromLinearSweepByHand``
       and the other ``SwitchModel`` Kov tests; ``ModelHand.SwitchFiguresFromTheirInputs``; ``[[fault]]``
       req_swap and junction_unit
   * - T4
     - A pin capacitance window of output slews after the last threshold ends before a slow input ramp
       does. The review of the method repairs found inv_2 at 800 ps into 0.5 fF settled at 0.87 ns while
       its ramp ran to 1.43 ns, and windows of 1, 3 and 5 output slews gave Cin 26%, 17% and 8% low.
     - high
     - The window ends at the later of the ramp's end and the output's last threshold, plus a fixed
       number of the larger of the input and output slews (row G3).
     - ``ModelCinWindow.SlowRampChargeWindowHoldsTheWholeRamp``,
       ``CellsBench.ChargeWindowTakesTheLaterEndAndTheLargerSlew``
   * - G3
     - Each arc deck integrated the input's charge up to the next input edge, and that wait is the
       settle window, which a cut in the cost per arc would shorten. On the falling edge of an inner NAND
       input the charge still grows there, because the stack node keeps charging: a lone run of nand2_1
       B at 50 ps and 1 fF gave 3.595, 3.615, 3.623 and 3.634 fF at waits of 0.2, 1, 2 and 6 ns.
     - medium
     - The charge is integrated from the start of the input ramp to the later of the ramp's end and the
       output's last slew threshold, plus three of the larger of the input and output 20 to 80% times.
       On the falling edge of an inner input no fixed window reaches a final value (nand2_1 B gave
       3.5691, 3.5828, 3.5894 and 3.5968 fF at 1, 2, 3 and 5 slews, and 3.6373 fF to the next edge 6 ns
       on), so the fixed window is what makes the figure repeatable. Three is the fewest at which every
       rising-input charge of nand2_1 B, nand3_1 B and C and inv_2 came within 0.01% of its value 6 ns
       on. Only the capacitance point's settle window is lengthened to hold the charge window. Each deck
       echoes its limits and the times they come from, and the bench checks them against the definition
       at every point of every run. Between an ``imtau run`` at ``6371139`` and the CI run at
       ``8cd7ca2``, the pin capacitances moved by at most 1.36% (a221oi_1 A1 rising with A2 = 1 and B2 =
       1, 3.5606 to 3.5122 fF) and nand3_1 C falling by 0.70%, and no point ran again for its charge
       window. The same capacitance point with three times the wait gives the same figures to the
       digits ngspice prints.
     - ``ModelCinWindow.LongerWaitLeavesTheCapacitanceOfAnInnerInput``; the ``CellsBench`` charge
       window tests, of which ``CellsBench.EveryArcDeckOfThreeCellsIntegratesOverItsEchoedLimits``
       renders every arc deck of inv_2, nand2_1 and nand3_1
   * - I1
     - A load capacitor written without its ground node (``cn dn {load}``) made ngspice print ``Warning:
       '...' is not a valid capacitor instance line, ignored!`` and simulate the rest with exit 0. The
       runner cached the run, and the switch model took a Req by transient of 245.58 ohm um against
       2146.2, with exit 0.
     - high
     - Every ngspice message that a card, a model line, a node, an option or a command was ignored, or
       that a model or vector was not found, fails the run with the deck's title and the message, keeps
       the deck and output in ``build/failed/`` and never reaches the cache. A model issue is read with
       its card and every reason. A missing model fails even when no error follows, because ngspice then
       drops the token and simulates on (``r3 out 0 1k tc``). A singular matrix alone still does not
       fail, because ngspice prints it during gmin stepping and then converges. An unknown parameter on a
       subcircuit call and an unknown ``.options`` name are dropped with no message at all, so no
       output can show them (user guide, "What the stages check").
     - ``SpiceRunner.DroppedInstanceLineFails``, ``UnknownModelTypeFails``, ``UnknownModelParameterFails``,
       ``IllegalModelLevelFails``, ``ModelNotFoundAloneFails``, ``RedefinedSubcircuitFails``,
       ``InitialConditionOnMissingNodeFails``, ``NodesetOnMissingNodeFails``, ``UnreadableTemperatureFails``,
       ``UnknownIntegrationMethodFails``, ``UnsupportedOptionFails``, ``IncompleteMeasureFails``,
       ``UnknownControlCommandFails``, ``MissingVectorFails``, ``AcWithMissingStopFails`` and
       ``UndefinedParameterIsNamed``
   * - I2
     - ``g = -5.0`` in the first fit of ``cells.json`` gave a library with negative ``cell_rise`` from
       ``imtau liberty``, with exit 0.
     - high
     - A fit whose g or tp0 is not positive is refused where ``cells.json`` is read and where a fit is
       made, naming the file and the arc. Every table evaluation of the library and the calculator names
       ``cells.json`` and the arc, and a transition table that gives a slew that is not positive is
       refused.
     - ``Handoff.FitWhoseEffortOrTimeUnitIsNotPositiveIsRefused`` (g at -5 and 0, tp0 at -1e-12 and 0, and
       g at 1e-9 accepted), ``Handoff.TableWithASlewThatIsNotPositiveIsRefused``
   * - I3
     - With ``arcs = []`` for inv_2 in ``cells.json``, ``imtau liberty`` said "sg13g2_inv_2: input A has no
       arc", which names no file.
     - medium
     - Every error of the library evaluation names the ``cells.json`` it read, and an error of the
       writer that does not already name it names it and the TT header.
     - ``Handoff.CellWithoutArcsNamesItsModelFile``
   * - I4
     - With the library emptied, or replaced by the kit's typical one, ``imtau pending`` passed.
     - high
     - The second line of ``misses.txt`` holds the SHA-256 of the library written with it, and ``imtau
       pending`` fails when the library is missing or has another digest, or the line is missing.
     - ``Handoff.LibraryOtherThanTheOneOfItsMissesFails``
   * - I5
     - A row of ``signoff/pending`` given twice passed, and so did a row with no reason that ends in CR
       LF, whose carriage return was taken as the reason.
     - medium
     - The reader trims blanks and carriage returns from the reason, so such a row has none and fails
       with its line. A key given twice fails naming both lines.
     - ``LibertyPending.CarriageReturnIsNoReason``, ``LibertyPending.RowGivenTwiceNamesBothLines``,
       ``Handoff.PendingRowTwiceOrWithoutReasonFails``
   * - I6
     - ``imtau fit`` stopped by SIGTERM or SIGINT ended while its ngspice runs went on.
     - medium
     - One thread takes SIGINT and SIGTERM. It stops every registered run with SIGKILL, waits until each
       is reaped, and ends imtau by the same signal. A run is registered in the same step as its fork,
       and none starts after the signal. Each run has a process group of its own, so a terminal's
       interrupt reaches imtau alone and no run fails on its own before imtau stops it. A stopped run is
       neither kept nor cached.
     - ``Handoff.StoppedFitStopsItsRuns`` (both signals, exit status 143 and 130, every run gone)
   * - I7
     - With the cache folder read-only, ``imtau fit`` failed only after the decks were simulated, and
       their results were lost.
     - medium
     - The runner writes a probe entry into the cache folder before it makes the worker folders, and a
       folder that takes none stops the stage, naming it, before any run.
     - ``Handoff.CacheThatCannotBeWrittenFailsBeforeTheFirstRun``, which runs imtau without the right to
       override file permissions when the test runs as root
   * - I8
     - A mutant draw on ``664e5b1`` (seed 20261221, a score and not a gate) found that the netlist reader
       accepts a MOS card whose ``l`` is 0 or missing: the mutant of ``length <= 0`` to ``length < 0``
       survived every CI step.
     - medium
     - Width and length are checked apart, each with its own message.
     - ``CellsLogicNetlist.GarbledDeviceFails`` (w and l each at 0 and missing)
   * - I9
     - The provenance record in ``src/util`` included the SHA-256 code of ``src/spice``, so the ground
       floor reached up to the simulation layer.
     - low
     - The digest functions are in ``src/util``, used by both.
     - ``SourceLayout.StagesIncludeOnlyWhatComesBefore``, which now also holds ``src/util`` to itself
   * - U1
     - The user guide never said which input history the arc tables hold for. A falling input of
       sg13g2_a221oi_1 A1 after a long idle fails the per-arc bar.
     - medium
     - "Arc measurement" now says it.
     - none; documents only
