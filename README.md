# imtau

imtau measures the IHP SG13G2 low-voltage MOS devices and standard cells in ngspice, fits the switch-level
and logical-effort models of the formula card of *Digital Integrated Circuits, A Design Perspective* to
those measurements, and uses the fitted models as a delay calculator. From the fits it writes a Liberty
library that OpenSTA and Yosys read.

Every number comes from imtau's own ngspice runs of the kit's device models and the kit's
`sg13g2_stdcell.spice` netlists. Of the kit's shipped Liberty, only the units and thresholds of the
typical header are read.

## Quick start

You need the machine's ngspice, OpenSTA (`sta`), Yosys and `signoff` on PATH, and `PDK_ROOT` naming the
folder that holds `ihp-sg13g2`. Then two commands do everything.

Set up, build and run the main job on the built-in configuration (`config/sg13g2.toml`):

    scripts/setup.sh && build/cmake/imtau run

Pass the tests (this is what CI runs, from an empty `build/`):

    scripts/test.sh

It ends with a budget table (the core-seconds of each step of the run, the cost per arc of the fits, and
the projection for seven cells at three corners on 2 cores beside the plan's figures), the pending list
and the count of checks passed.

`scripts/setup.sh` installs the Debian packages the project builds with (CMake, ccache, g++, Eigen, nlohmann-json,
CLI11, toml++, OpenSSL, GoogleTest) and builds into `build/cmake`.

## Sign-off

imtau is judged by `signoff`, a sign-off command that this project needs and does not ship. `scripts/test.sh`
runs `signoff run signoff/imtau.toml` whole on the library that it has just built. The last line of that run
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, the one list of what is not met or not built yet, with its reason.

The specification's corners and limits are in `signoff/imtau.limits.toml`, a locked file that must not be
edited.

## Stages

Each stage reads the files of the stage before it and writes its own, so you can follow a figure from a deck
to the library. The arc decks name their measures as Liberty names its tables (`cell_rise`, `rise_transition`,
`rise_capacitance`, ...), and `cells.json` keeps every measured training and hold-out point beside its fit with
the deck and cache entry it came from (`doc/user_guide.rst`, "Following a Liberty entry to its measures").

| Command | Reads | Writes |
| --- | --- | --- |
| `imtau sheet` | kit models, `decks/device/`, the teaching sheet in `reference/` | `build/model/CORNER/sheet.json`, the sheet table |
| `imtau switch` | `sheet.json`, the kit's `sg13g2_inv_2` netlist, `decks/switch/` | `build/model/CORNER/switch.json`, the switch table |
| `imtau fit` | kit cell netlists, the TT Liberty header, `switch.json`, `decks/cell/` | `build/model/CORNER/cells.json` |
| `imtau liberty` | `switch.json`, `cells.json`, the TT Liberty header (units), the kit LEF (cell areas) | `build/lib/imtau_CORNER.lib`, `build/model/CORNER/misses.txt` |
| `imtau pending` | `sheet.json`, `switch.json`, `cells.json`, `misses.txt`, the library, the wire checks, `signoff/pending` | nothing; fails when they disagree |
| `imtau study` | `cells.json`, `switch.json` | `build/study/form_study_CORNER.rst`; fails when the chosen form misses |
| `imtau wire` | a wire description, the mapped netlist and `cells.json` (`[design]` of the configuration, or `--wires`, `--netlist` and `--top`) | `build/wire/CORNER/NAME.terms` (Elmore constant, delay and slew of every sink), `build/wire/NAME.spef`; with `--check`, `build/wire/CORNER/NAME.check` from ngspice runs of the same RC trees |
| `imtau sdf` | the mapped netlist, the wire description, `switch.json` and `cells.json` (`[design]`, or `--netlist`, `--wires` and `--top`) | `build/sdf/CORNER/TOP.sdf` (SDF 3.0), `build/sdf/CORNER/TOP.slews`, `build/sdf/TOP.sdc` (the input slew and output load of `[design]`) |
| `imtau run` | | sheet, switch, fit and liberty in turn |

Every command takes `-c CONFIG`, `--corner NAME` and `-j N` (ngspice processes at once, a whole number from 1
to 4096, default: every core). Each model file records the corner, the kit digest, its cells and the file it
was made from, and a stage stops when that record differs from its configuration. Every output is written to
a part file and renamed, so a failed stage leaves the last complete file. SIGINT or SIGTERM stops every
ngspice run before imtau ends with that signal's status.
Each ngspice run has a folder of its own under `build/run/`, runs single-threaded, and its measures are cached
in `build/cache/` under the SHA-256 of the deck text. That text carries the kit, the ngspice version, the corner
and the SHA-256 of every file the deck loads (model libraries, netlists, `.spiceinit` and the compiled device
models), so an edited model file is simulated again. A failed run is never cached: its deck and output are
kept in `build/failed/`. A cache entry holds the SHA-256 of its measures and fails when that does not match;
entries from before this digest have none, so delete an old `build/cache/` when you update.

See `doc/user_guide.rst` for the method and `doc/design_review.rst` for the design review.

## Layout

| Folder | Contents |
| --- | --- |
| `src/` | C++17 sources: the kit's readers (`kit`: cell netlist, Liberty header, LEF), the gate-level Verilog reader (`netlist`), one folder per stage (`spice`, `sheet`, `switch`, `cells`, `liberty`, `wire`, `calc` for the delay calculator and its SDF writer), shared code (`util`) and `main.cpp` |
| `decks/` | SPICE deck templates, by stage |
| `sta/`, `synth/` | OpenSTA and Yosys scripts |
| `config/` | built-in configuration |
| `scripts/` | set-up, the test run of CI, and the budget table at its end |
| `tests/unit/` | GoogleTest unit tests (`ctest -L unit`) |
| `tests/model/` | checks on the built model files (`ctest -L model`, after `imtau run`) |
| `reference/` | exact copies of the teaching sheet and the formula card, with their digests |
| `tests/cases/` | test inputs written for this project (the test design with its wire description and generator, wire chains, small netlists, the calculator's cases and benchmark, OpenSTA read-back cases, a budget case) |
| `tests/faults/` | planted faults: patches that `signoff run` applies to a copy of the project |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | user guide, design review, model-form study |
