# circuitsettle

circuitsettle measures how fast the storage loop of an IHP SG13G2 flip-flop or latch resolves from
metastability, so that a reliability engineer can sign off synchroniser MTBF. It runs ngspice 45 on
the kit's transistor netlists, searches each cell's balance offset between data and clock, and fits
the regeneration constant tau and the window Tw for every cell, corner and data edge. The models are
played back in ngspice at offsets the fit never saw. The PSP chapter's intrinsic model is solved in
C++ (`doc/psp.rst`) and fitted to the kit's transistors of every cell at every corner (`doc/device_fits.rst`).
Three small-signal estimates of tau are set against the transient one (`doc/study.rst`). Liberty
with clock-to-Q, setup and hold is written at all five corners for all five cells
(`doc/liberty.rst`). `circuitsettle mtbf` turns the models into a synchroniser's MTBF at every corner
and names the worst of its five corners (`doc/mtbf.rst`). How the method works is described in
`doc/design.rst`. The netlists are the kit's schematic netlists, without layout wiring capacitance,
and every model, MTBF record and Liberty table describes them. The cells as laid out carry more
capacitance on their loop nets and settle more slowly, so these views do not give the MTBF of the
laid-out cells.

## Set-up

The project builds with CMake and a C++17 compiler. `.ci/install-packages build` installs the
Debian packages that the build and the checks use when any of them is missing, through sudo when it
is not run as root. `make library`, `make check` and `.ci/run` call it before anything else, and
`make plots` calls `.ci/install-packages plots` for numpy and matplotlib. On a fresh machine that
lacks make itself, run `.ci/install-packages build` once by hand. The project also needs tools that
come with the machine rather than from Debian: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`), `signoff`, the sign-off command, and Yosys and OpenSTA (`yosys` and `sta` on
the path) for the mapping and timed paths.

When ccache is installed, CMake compiles through it with its cache in `build/ccache` and paths
taken relative to the project root. signoff copies `build/` into every fault copy, so a copy
recompiles only the files that its patch touches.

Characterise every cell at every corner and write, map and time the Liberty of each (the main
job; on 8 cores the sweeps took 51 minutes and the timing tables another 63), or a part of it:

    make library
    make library CELLS="sg13g2_dfrbp_1 sg13g2_dlhq_1" CORNERS=tt

Hold every storage loop at its metastable balance and record the kit's operating point there,
writing `build/balance/CORNER/CELL.LOOP.toml` (about 2 minutes on 2 cores), or the loops of one
cell at one corner (`make library` builds these too):

    make balance
    build/circuitsettle balance --cell sg13g2_dfrbp_1 --corner tt

Sweep the eleven transistor sizes of the five cells at every corner, fit the intrinsic model to
them in strong inversion and around every transistor's balance bias, and write
`models/CORNER/devices.toml` with the errors at those biases. The device fits read the balance
points of their corner, which make builds first. Each corner takes 3 to 8 minutes of CPU, most of
it in the fits. All corners, or one:

    make devices
    build/circuitsettle devices --corner tt --jobs 2

Compute tau_ss of every loop from the kit's operating point and from the four fits, writing
`build/study/CORNER/CELL.toml` (`make library` builds these too), and write the study tables of
`doc/study_results.rst` with the error histograms in `build/plots/` (numpy and matplotlib):

    make smallsig
    build/circuitsettle smallsig --cell sg13g2_dfrbp_1 --corner tt
    make study

Measure the timing tables that the Liberty writer reads, one file for each cell, corner and kind
under `build/tables/CORNER/`: clock-to-Q on the kit's 7 by 7 delay grid with points added where
interpolation between grid points misses our own probes, D to Q of the latches held open, and the
input pin capacitances. All five cells at tt take about 10 minutes on 2 cores (15 minutes of CPU),
or one kind of one cell:

    make -j2 tables CORNERS=tt
    build/circuitsettle tables --cell sg13g2_dlhq_1 --corner tt --kind clock_to_q --jobs 2

Setup and hold (kind `constraint`) are searched point by point, starting from the balance offsets
in the committed `models/CORNER/CELL.toml`, and each case of a latch twice, once for each history
of its last closed phase. Each timing group starts on the kit's 4 by 4 constraint grid and gains
points wherever bilinear interpolation misses a probe between points. They cost far more than the
other kinds. At tt the five cells took 48,798 transients and 5.6 hours of CPU (runs of 2026-12-22
on this machine, with other runs sharing the cores), from 32 minutes of CPU for sg13g2_dfrbpq_2 to
2.7 hours for sg13g2_sdfbbp_1. `TABLE_JOBS` sets how many searches of one cell run side by side.
A point that cannot be bracketed is named and fails its cell, and so does a probe that the
finished grid still misses by more than 5 % or 2 ps:

    make tables CORNERS=tt TABLE_JOBS=2
    build/circuitsettle tables --cell sg13g2_dfrbp_1 --corner tt --kind constraint --jobs 2

Write the Liberty of every corner from the tables under `build/tables/CORNER/`:
`lib/circuitsettle_CORNER.lib` with every cell, and at tt also `lib/sample/circuitsettle_tt.lib`
with the two cells of the CI sample less their setup and hold, which signoff compares with the one
CI writes afresh. All are
generated files and are committed. A cell that misses an accuracy gate is left out by naming the
others in `LIB_CELLS` and stands in `signoff/pending` with its error. Then check the libraries with
signoff's Liberty checks (a few minutes per corner), and draw the errors of a corner against the
kit's tables from signoff's listing (numpy and matplotlib). The kit ships Liberty at tt, ss and ff
only, so there is no such listing at sf and fs:

    make liberty
    make liberty CORNERS=ss
    signoff run signoff/library.toml --only liberty,logic,arcs,reference
    /usr/bin/python3 scripts/plot_reference.py --csv build/signoff/library/models/reference.ss.csv \
        --out build/plots/reference_ss.png --corner ss

Write the result tables of `doc/results.rst` and `doc/device_results.rst` from the committed models
and the sweeps just run, and draw fitted against kit device curves into `build/plots/` (needs
python3-numpy and python3-matplotlib from Debian, not used by CI):

    make results
    make plots CORNER=tt

Run the tests, characterise the CI sample from an empty cache and sign it off (what `.ci/run`
calls):

    make check

Recompute the PSP chapter's claims with our intrinsic model (seconds, part of `make check`), and
time the surface-potential solvers on one core (see `doc/psp.rst`):

    build/circuitsettle psp-claims
    taskset -c 0 build/circuitsettle psp-benchmark --count 100

## MTBF

A flip-flop settles in two loops, so each one has handoff sweeps besides its offset sweeps: the
clock returns after the master, at two times chosen from the master's own line, and the slave's
settling is timed. `make mtbf-records` runs them for every flip-flop of `MTBF_CELLS` at every
corner and writes `models/CORNER/CELL.mtbf.toml` (a latch's holds only its loop's small-signal
tau). sg13g2_sdfbbp_1 is left out, because its falling-edge model missed its playback, and stands
in `signoff/pending`; the 60 handoff sweeps of the three flip-flops took 5.7 hours of CPU. The handoff
times are read from the committed `models/CORNER/CELL.toml`, and the record refuses sweeps made
from another model. One sweep, and one record:

    build/circuitsettle handoff --cell sg13g2_dfrbp_1 --corner tt --edge rise --handoff early
    build/circuitsettle handoff-fit --cell sg13g2_dfrbp_1 --corner tt

The calculator reads every corner's model files and our Liberty of that corner (for the setup time
of the receiving cell), and prints one row per corner and the worst corner, for one flip-flop
stage or one latch pair. The data rate counts every transition, so a 10 MHz square wave is 2e7:

    build/circuitsettle mtbf --cell sg13g2_dfrbp_1 --clock-hz 1e8 --duty-cycle 0.5 \
        --data-transitions-per-second 2e7
    build/circuitsettle mtbf --first sg13g2_dlhq_1 --second sg13g2_dllrq_1 --clock-hz 1e8 \
        --duty-cycle 0.5 --data-transitions-per-second 2e7

## Mapping and timed paths

A Liberty of ours is checked with the two-flop synchroniser `tests/cases/sync2.v` and with
`tests/cases/sync2_fanout4.v`, where the first flip-flop also drives three more D pins. For each
design, `make mapping` maps it with Yosys (`tcl/map_sync.ys`) and checks the mapping
(`circuitsettle mapcheck`), and `make paths` also times it with OpenSTA (`tcl/time_sync.tcl`) and
runs the same kit cells in ngspice (`circuitsettle pathcheck`), writing everything to
`build/paths/CORNER/DESIGN/`. The timed path ends at the second D pin only where the library has
setup and hold there:

    make mapping LIB=build/sample/lib/circuitsettle_tt.lib CORNER=tt
    make paths LIB=lib/circuitsettle_tt.lib CORNER=tt

`make library` runs both designs on the Liberty of every corner. CI maps them on the sample's
Liberty and times them on the committed Liberty of tt. The mapping must hold exactly the design's flip-flops (2 or 5), each a flip-flop of the library
with an active-low clear, and no other cell. Yosys chooses among matching cells itself, so the
check prints the cell it chose. OpenSTA reports the path from the first flip-flop's clock pin
through its output to the second one's D pin, once for each edge at that pin, with the clock and
inputs at a 0.0966 ns slew. `pathcheck` runs the mapped netlist with the kit's subcircuits at the
corner, reset held inactive and the data settled over a nanosecond before each edge, and prints
both arrivals and their error for each edge. Both edges are compared because the synchroniser
passes rising and falling data, and each edge reads its own delay table. The specification's limit
is 10 % on the whole path. Any step that fails, a warning in the Yosys or OpenSTA log, or a run
with no clean crossing fails make. `tests/cases/paths/made_up.lib` holds made-up numbers and only
serves to run the chain before a real library exists.

## Sign-off

`signoff` is the sign-off command that the project needs and does not contain.
`signoff run signoff/sample.toml` judges the sample that `make sample` has just built. It reads the
sample's Liberty in OpenSTA and Yosys, simulates its functions, re-simulates its delays and slews
in ngspice, compares it with the kit's tables and with the committed
`lib/sample/circuitsettle_tt.lib`, and it runs the two playback benches of every cell (the balance search alone, and the search followed by offsets
the fit never saw) at every corner of the locked limits, the kick benches that hold the kit's
small-signal tau to a transient kicked from the balance, the linear-netlist bench of the fitted
small-signal devices, the handoff playback of the flip-flops at a third handoff time, and in the
sample the window of one sg13g2_dfrbp_1 timed in ngspice against the MTBF calculator. Constraint benches (`circuitsettle constraint-check`) search one setup or hold directly
and hold the bilinear value of the committed table to it within 5 % or 2 ps: in the sample the
setup of sg13g2_dlhq_1 with D falling after three closed phases on the old level and the hold of
sg13g2_dfrbp_1 at 250 ps on both pins, between grid points, and in the library the setup of both
latches and eight tables at 250 ps at every corner. It compares the device fits that the sample has rebuilt at tt with the
committed `models/tt/devices.toml`, and plants each fault listed in the configuration. `signoff run signoff/library.toml` judges the committed models of all
five cells at every corner of its locked limits in the same way, with the committed Liberty of
every corner. It took 32 to 46 minutes on 6 cores in the runs of 2026-12-21 and 22, over the five
corners built, and is not part of CI. The locked limits now also hold the five temperature corners
of the later phase (ss_m40, tt_m40, sf_m40, fs_m40, ff_125), which have neither models nor Liberty
yet, so its benches fail there (no model file at ss_m40, for example) and it cannot pass until that
phase is built. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything failing is on `signoff/pending`, which lists every figure, cell, corner and
deliverable not met or not built yet, with its reason.

## Layout

Each stage is a folder under `src/` with its command in `stage.cpp` (`command.cpp` for the
intrinsic model), and `src/main.cpp` only parses the command line and dispatches. The folders are
listed in data-flow order, and a folder includes only itself and the folders above it, which the
unit test `IncludeOrder.TreeKeepsTheStageOrder` holds.

| Folder | Contents |
|---|---|
| `src/spice/` | template expansion, netlist reader, ngspice runner and cache, output parser, deck stamp |
| `src/psp/` | the PSP chapter's intrinsic model: surface potential, currents, charges, claim reports, central difference |
| `src/kit/` | kit paths, Liberty header and thresholds, cell and corner descriptions, command options, signoff's bench environment |
| `src/meta/` | offset sweep, tau and Tw fit, model files, playback |
| `src/balance/` | loop holds, balance points and the kit's operating point of every transistor there |
| `src/device/` | transistor sizes, device IV and CV sweeps, balance windows, Levenberg-Marquardt fits, device files |
| `src/smallsig/` | small-signal matrices and eigenvalue, kit and fitted stamps, kick and linear-netlist checks, estimate files |
| `src/timing/` | timing decks of a cell, clock-to-Q and D-to-Q tables with the points added between the grid, the setup and hold search, pin capacitance, table files, bilinear interpolation |
| `src/liberty/` | our Liberty writer, the lookup of a constraint table in our Liberty, the constraint check against a direct search, the mapping check with its mapped-netlist reader, the OpenSTA report reader and the timed-path bench |
| `src/mtbf/` | handoff sweeps and their records, the MTBF calculator, the setup time read from our Liberty, and the window and chain benches |
| `src/study/` | study tables against the transient tau, pending-list check |
| `tcl/` | Yosys mapping script and OpenSTA timing script of the synchroniser |
| `scripts/` | plots only: `plot_devices.py` (fitted against kit curves), `plot_study.py` (tau_ss error histograms), `plot_reference.py` (Liberty against the kit's tables), and `csv_rows.py`, the CSV reader they share |
| `decks/` | SPICE deck templates |
| `cells/`, `corners.toml` | cell and corner descriptions |
| `lib/` | generated Liberty: `circuitsettle_CORNER.lib` of every corner and the sample's two cells at tt, without setup and hold, in `lib/sample/` |
| `models/` | fitted tau and Tw models and MTBF records (`CELL.mtbf.toml`), one of each per corner and cell, and `devices.toml` per corner |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests, `tests/cases/` (inputs written here), `tests/fixtures/` (files from elsewhere), `tests/faults/` (planted faults) |
| `doc/` | design, design review, result tables, intrinsic model (`doc/psp.rst`), device fits (`doc/device_fits.rst`), small-signal study (`doc/study.rst`), Liberty (`doc/liberty.rst`), MTBF (`doc/mtbf.rst`) |

## Packages

Every package that the statement of work names for the stages built so far is served by Debian:
Eigen (libeigen3-dev), GoogleTest (libgtest-dev) and OpenSSL for SHA-256 (libssl-dev). toml++
(libtomlplusplus-dev) reads the cell, corner and model files. Python with numpy and matplotlib
(python3-numpy, python3-matplotlib) draws the device plots and the study histograms and nothing else.
