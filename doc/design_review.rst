.. ===========================================================================
.. design_review.rst  Design review findings and their cover
.. ===========================================================================

Design review
=============

1. Findings on the architecture
-------------------------------

Before any design work, three passes read the architecture against the
specification, each working concrete failing cases through the plan. Their
findings are recorded in Design review of the sortarc architecture,
Sections 1 and 2. The table below gives each finding with its severity, the
fix now in the design, and the test, run or open row that covers it. A row
of ``signoff/pending`` is named where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fa_1 A to SUM rises slowest with B=CIN=1 and falls slowest with
       B=CIN=0, so a default arc filled from one state is optimistic on
       one edge.
     - serious
     - The default arc takes the slowest state per output edge
       (``model.pin_pair_groups``).
     - ``tests/test_tables.py`` (per-edge choice, both orders). The check on
       fa_1 under the sign-off pi is open as
       ``spec:check:default-arc-worst-under-pi``.
   * - R2
     - ebufn_8 enable from the operating point has no 50% crossing, and a
       disable into a bare capacitor never switches.
     - serious
     - Enable starts from ``.ic`` at the opposite rail, disable is timed on
       the current that the cell drives into Z held at half the supply (S6),
       senses come from the ``three_state`` expression.
     - Analysis senses in ``tests/test_switch.py`` (ebufn_8 and an
       active-high enable). Enable and disable decks in
       ``tests/test_tristate_runs.py``, and ``make check-tristate``.
   * - R3
     - CharLib fed with the analysis's own functions agrees by
       construction, and writes no sense.
     - serious
     - CharLib's functions come from the kit Verilog, its senses from its
       own edges.
     - Open as ``spec:check:charlib``.
   * - R4
     - mux2i_1's Y stage tested with free inner nets looks three-state.
     - serious
     - Every test is made over primary-input vectors with inner nets
       evaluated in dependency order.
     - ``tests/test_switch.py`` (mux2i_1 is not three-state).
   * - R5
     - OpenSTA adds ebufn_8's own Z capacitance to its net.
     - serious
     - Tables are indexed by the external load, and the STA check reads
       SPEF with ``-pin_cap_included``, which leaves Z's capacitance out
       only above the sum of the net's pin capacitances.
     - Open as ``spec:check:sta-four-stage-paths``.
   * - R6
     - A series PMOS parsed as parallel gives contention, and a crash would
       not count as a catch.
     - serious
     - The analysis writes the contended cell with its vectors and fails,
       and ``make check-kit`` still runs the kit Verilog check, which
       prints each vector as a mismatch.
     - ``[[fault]]`` series_pmos_as_parallel in both configurations,
       ``tests/test_kit_verilog.py`` and ``tests/test_fault_patches.py``.
   * - R7
     - The C2-folded patch gives R = 0 and C2 = 0, a division by zero in a
       closed form.
     - serious
     - Ceff equals C1 + C2 exactly at R C2 = 0, and ebufn_8 hosts the
       fault.
     - Open as ``spec:part:two-ceff`` and ``spec:fault:c2-folded-into-c1``.
   * - R8
     - A CDL deck cannot load, and a faithful translation switches on
       stress terms that the kit SPICE leaves off.
     - serious
     - The CDL is read for analysis only, never simulated.
     - ``tests/test_cdl.py``, and ``make check-kit``, which compares the
       functions and per-pin gate widths of both readers on every cell of
       ``cells.txt`` in CI.
   * - R9
     - The whole library at three corners exceeds the 60-minute CI on two
       cores.
     - serious
     - CI builds a fixed sample under ``signoff/sortarc-sample.toml``.
     - CI wall time, printed by ``.ci/run``.
   * - R10
     - Ranking each state in decks of its own repeats lumped points and
       parses the models 153 more times.
     - serious
     - Lumped ranks come from the tables, pi and ladder ranks from one deck
       per cell and corner.
     - Open as ``spec:part:state-ranking``.
   * - R11
     - CharLib on all inputs takes 30 to 36 CPU-minutes.
     - serious
     - CharLib runs on the sample at one slew and one load.
     - Open as ``spec:check:charlib``.
   * - M1
     - States that differ only inside a holding stage rank by solver
       noise.
     - minor
     - Ranks use a tie margin of 5% or 2 ps, bus patterns 0.5% by class.
     - Open as ``spec:part:state-ranking`` and ``spec:study:bus-rc-rlc``.
   * - M2
     - ``when`` tables are scored against the kit's unconditioned tables.
     - minor
     - Histograms with and without ``when`` tables, gate unchanged.
     - ``make histograms-sample`` in CI, ``tests/test_histogram.py``, and
       ``reports/kit-histograms.tt_100C_1v80.md`` from ``make lib``.
   * - M3
     - The bus-invert encoder needs a register that no written library
       has.
     - minor
     - The combinational encoder is mapped.
     - Open as ``spec:check:yosys-mapping``.
   * - M4
     - Exact symmetry never applies to the first set.
     - minor
     - A second reduction by stage inputs.
     - Open as ``spec:part:symmetry-reduction``.
   * - M5
     - A single-segment pi gives C1 of about 1e-29 F, and a ladder with no
       resistance gives 0/0.
     - minor
     - C1 below 1e-9 y1 is 0, and y2 = 0 gives a plain capacitor.
     - Open as ``spec:part:pi-reduction``.
   * - M6
     - A cache key on the top deck alone reuses stale records.
     - minor
     - The key follows includes recursively and adds the init lines, the
       ngspice version and the measurement code.
     - ``tests/test_spice_cache.py`` (a changed inner include misses).
   * - M7
     - One configuration for the sample and the library leaves rows that
       cover nothing.
     - minor
     - Two configurations, rows keyed ``sortarc:`` or ``sortarc-sample:``.
     - ``signoff/sortarc.toml`` and ``signoff/sortarc-sample.toml``.
   * - M8
     - ebufn_8's last grid load is 0.411 pF, so its ladder is 2388 um.
     - minor
     - Corrected in the load plan.
     - Open as ``spec:part:two-ceff``.
   * - M9
     - CharLib and ``signoff`` start ngspice with OpenMP threads.
     - minor
     - ``.ci/run`` exports ``OMP_NUM_THREADS=1`` first, and every worker
       sets it before libngspice loads.
     - ``.ci/run`` and ``sortarc.spice.pool``.

2. Later cases
--------------

Two more cases were found later by reading the plan and the specification,
and a third by timing the written tables against ngspice. The table below
gives each with what was run to test it and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The straight-ramp two-Ceff model has no resistive tail. For ebufn_8 on
       its sign-off pi (C1 = 0.069 pF, R = 1.0 kohm, C2 = 0.343 pF) behind a
       400 ohm step, a two-node solution of the pi gives 20, 50 and 80%
       crossings at 6.5, 23.6 and 214 ps, so the true slew is 208 ps, far
       from what two ramp segments can give.
     - serious
     - Both Ceffs are to come from the pi's response to a ramp behind a
       fitted resistance, Ceff2 may exceed C1 + C2, and the load grid is
       extended to cover it.
     - The rule stands in the ``spec:part:two-ceff`` row until the model
       is built and tested on ebufn_8 fall first.
   * - L2
     - fa_1 and maj3_1 were outside the CI sample, so no own check ever ran
       on them, and an optimistic default arc could ship.
     - serious
     - The kit Verilog and CDL checks run on every cell of ``cells.txt`` in
       CI. ``make lib`` characterises fa_1 and maj3_1 at every corner and
       runs the Yosys truth check on them.
     - ``make check-kit`` in CI, ``make lib`` with
       ``signoff/sortarc.toml`` before a release. The default-arc check is
       open as ``spec:check:default-arc-worst-under-pi``, whose row carries
       the rule for fa_1 and maj3_1.
   * - L3
     - Under R5, even through SPEF, ebufn_8 paths fail the 10% bound at
       light loads, and delays after an edge leaving a node floating are
       shorter than the tables.
     - serious
     - Datasheet, Sections 3 and 4.
     - First open as ``spec:check:sta-four-stage-paths``.

3. Changes made during the build
--------------------------------

The build changed the plan in eight places. Measurement is driven from
Python through ``alter`` and ``tran`` and measured with numpy instead of
``.meas``, decks use ``method=gear reltol=1e-4 trtol=0.15``, every deck
gets a fresh worker process, every deck simulates the full midpoint grid,
the default arc is chosen from the simulated states, pin capacitance is
charge over swing at the middle grid slew, the CI sample was set, and the
kit header was first read from the tt_100C_1v80 Liberty at every corner
(since B3, the ss corners read the ss_100C_1v60 Liberty). One fresh
reviewer worked cases through these changes with short ngspice runs on the
records of the library then built. The faults it found are listed below with
the figures of those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The default arc took the state with the greatest mean delay at the
       last load, but states cross between loads. maj3_1 B to X rise at
       ss_150C_1v60 (1.5 ns, 0.5 fF) gave 383.0 ps for the default against
       409.3 ps for A=1 C=0, and fa_1 B to SUM fall at tt_100C_1v80 was
       5.4% short. ``signoff`` passed, because it checks one point.
     - serious
     - At every grid point the default takes the delay and transition of
       the state that is slowest there. The report marks each state that the
       default draws on, with its share of the points.
     - ``tests/test_tables.py`` and ``tests/test_model.py`` (a crossing,
       both orders). maj3_1 joined the CI sample.
   * - B2
     - The CI sample held no cell where the default arc crossed between
       states, no host for the C2-folded fault and no extracted netlist.
     - serious
     - maj3_1 and ebufn_8 joined the sample. The extracted netlists stay
       in the sample plan and on ``signoff/pending``.
     - ``signoff/sortarc-sample.toml``, rows ``spec:extracted:...`` and
       ``spec:fault:c2-folded-into-c1``.
   * - B3
     - At the ss corners the tt grid ends at a 1.5 ns slew, while the
       library's own outputs fall in up to 2.6 ns (inv_1 at ss_125C_1v60).
       For inv_1 at ss_150C_1v60 with a 2.5 ns input and 9.69 fF, direct
       simulation gave 408.6 ps where linear extrapolation of the table gave
       441.5 ps and a clamp 342.0 ps.
     - serious
     - The ss corners take their grids and header from the kit's
       ss_100C_1v60 Liberty, whose slews and driver waveform reach 5 ns and
       whose loads are about twice the tt ones. Its thresholds equal the tt
       ones.
     - ``tests/test_header.py`` (the ss grid reaches 5 ns), and ``make lib``
       at both ss corners.
   * - B4
     - The grid came from the first ``cell_rise`` table of a cell, so fa_1
       SUM was written on the load grid of COUT (0.163889 pF against
       0.162974 pF at the last point).
     - minor
     - The grid is read for each output pin.
     - ``tests/test_header.py`` (fa_1 SUM and COUT grids).

4. Review of the plan's later changes
-------------------------------------

The plan changed again after the first library was measured (the default
arc, the sign-off ladder, output load limits, the cache key, decks that run
alone, a third sign-off configuration and the open-item keys). One fresh
reviewer read the changed sections, and its findings are recorded in Design
review of the sortarc architecture, Section 3. The table below gives each
with the work item or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A ``sortarc:`` row covers nothing under another configuration's name,
       and an extracted library built at one corner leaves two corners
       without a file.
     - serious
     - Rows keyed by each configuration's own name; the extracted pair is
       built at all three corners.
     - ``signoff lock`` in every ``signoff run``; the extracted sign-off at
       three corners is open as ``spec:extracted:...`` (work item
       Magic-extracted xnor2_2 and mux2i_1).
   * - S2
     - The default-arc check on fa_1 in CI needs fa_1's tables, which CI
       never built.
     - serious
     - fa_1 is characterised at tt_100C_1v80 in CI for that check.
     - Open as ``spec:check:default-arc-worst-under-pi`` (work item Ranking
       of side states under lumped and pi loads).
   * - S3
     - The budget table predated measurement, and CharLib's 776 CPU-s for
       one point makes its planned share impossible.
     - serious
     - The budget starts from measured figures; CharLib runs on one xnor2_2
       point in CI.
     - CI wall time and CPU-s in each closing note; CharLib open as
       ``spec:check:charlib``.
   * - S4
     - Build paths keyed by cell name alone let an extracted xnor2_2
       overwrite the plain one.
     - serious
     - The extracted flow has its own build root, ``build/extracted/``.
     - Open as ``spec:extracted:...``; its work item asks for a test that a
       plain rewrite after an extracted build keeps the plain tables.
   * - S5
     - A default per output edge that ignores timing sense mixes xnor2_2's
       positive and negative states and fails ``signoff``.
     - serious
     - Ranking, the default arc, its check and the best-state fault work
       per sense and output edge.
     - Defaults per sense in ``tests/test_model.py``; the rest open as
       ``spec:part:state-ranking`` and ``spec:fault:best-state-as-worst``.
   * - S6
     - The disable delay timed against a 10 kohm pull measured the test
       circuit (106.7 ps with 10 kohm, 48.7 ps with 5 kohm at 10 fF).
     - serious
     - Z held at half the supply by an ideal source, timed to 10% of the
       initial current; checked by a standalone deck measured by ngspice.
     - ``tests/test_tristate_runs.py`` (two loads give one delay, a current
       that stays up fails), and the disable check of ``make
       check-tristate`` at every corner.
   * - S7
     - One AC point at half the supply differs from the Z capacitance by
       charge by 16 to 19%.
     - serious
     - AC capacitance at 13 bias points integrated over the swing, within
       5%; the largest state of A is written.
     - ``tests/test_tristate_checks.py``, and the capacitance check of
       ``make check-tristate`` at every corner.

5. Findings from running the tool
---------------------------------

The built tool was then run as a new user would run it, and each fault
below was seen in a run unless it says that it was read in the code. Each
is repaired, and the test named in the last column fails without the
repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``kill -TERM`` of ``sortarc characterise`` left its workers running
       under init, and SIGINT printed a traceback.
     - serious
     - Each deck process stores its own record; the parent ends its
       processes on SIGINT and SIGTERM and exits with one line.
     - ``tests/test_spice_cache.py`` (killed run, both signals, resumes
       from the cache).
   * - U2
     - A cached record edited from 0.00714 to 0.714 pF went into the
       Liberty with exit 0.
     - serious
     - Every record carries the SHA-256 of its body, in the cache and in
       the records file, and is refused with its path.
     - ``tests/test_spice_cache.py``, ``tests/test_model.py``,
       ``tests/test_files.py``.
   * - U3
     - Only two modules were hashed into the cache key (read in the code).
     - serious
     - The key holds every module of the simulation package and the job's
       own module.
     - ``tests/test_spice_cache.py`` (a changed session module misses).
   * - U4
     - Two identical runs into one build folder both simulated every deck
       and renamed through one temporary name.
     - minor
     - A lock per build folder and corner; unique temporary names.
     - ``tests/test_files.py``, ``tests/test_cli.py``.
   * - U5
     - On a full disk ``write`` left a truncated Liberty and named no path.
     - serious
     - Every output is written to a temporary file and renamed; the error
       names the path.
     - ``tests/test_liberty.py``, ``tests/test_files.py``.
   * - U6
     - A contention netlist analysed with exit 0, a duplicate cell ran its
       decks twice, binary inputs gave no path, and pass-transistor stages
       were refused as a feedback loop.
     - serious
     - Each is refused with its vector, line or file; pass-transistor
       stages are named as not supported.
     - ``tests/test_cli.py``, ``tests/test_switch.py``,
       ``tests/test_netlist.py``, ``tests/test_kit.py`` and
       ``tests/test_fault_patches.py``; xor3_1 is a ``miss:`` row.
   * - U7
     - A failed deck kept neither its text nor the ngspice log.
     - minor
     - Both stay in the worker's run folder and are named in the error;
       ``sortarc deck`` writes any recorded point for batch ngspice.
     - ``tests/test_spice_cache.py``; ``tests/test_spice_decks.py`` runs a
       rendered inv_1 deck and finds the record within 1%.
   * - U8
     - mux2i_1 S was written as 3.98 fF, the value of one side state, while
       another state draws 4.19 fF.
     - serious
     - Every sensitising state is measured and the largest is written.
     - ``tests/test_model.py`` (both orders).
   * - U9
     - The corners were written in two places besides the locked limits.
     - minor
     - One corner table, held to the locked limits by a test.
     - ``tests/test_kit.py``.
   * - U10
     - A corner ran for minutes with nothing printed.
     - minor
     - Decks done of the total, failures and the time left, at most once
       every 5 s.
     - ``tests/test_spice_cache.py`` (progress).
   * - U11
     - Every deck parsed the whole model section, close to half of the
       characterisation CPU.
     - serious
     - A deck loads the section's parameters and the FET model file only.
     - ``tests/test_spice_models.py`` (equal results at every corner).
   * - U12
     - A disable group holding delay tables alone made OpenSTA warn that
       its transitions are missing, and ``signoff``'s Liberty check asks
       for a library that OpenSTA reads with no warning.
     - serious
     - A disabled output drives no edge, so the disable group carries
       scalar transitions of 0 beside its delays.
     - ``tests/test_liberty.py`` (OpenSTA reads the three-state cell with
       no warning).
   * - U13
     - The charge over a ramp at Z reads 4.9 to 7.8% below the AC
       integral on the edge where a node of the output stack follows Z
       through a channel near cut-off (ebufn_8, rise at A=0 and fall at
       A=1), because that node's charge grows with the logarithm of time.
     - minor
     - The charge of the transition window is kept, and the eight
       comparisons past 5% are listed as ``miss:`` rows with their errors.
       The check fails on an unlisted miss and on a listed row that passes.
     - ``tests/test_tristate_checks.py`` (listed, unlisted and stale
       rows), and the window trial in the datasheet, Section 6.
   * - U14
     - An output whose tables never reach the transition limit takes the
       last grid load, and a check against the limit itself could not pass
       there (xnor2_2 and ebufn_8 at tt_100C_1v80).
     - minor
     - Such an output is checked at its largest table transition at that
       load, which must stay within the limit.
     - ``tests/test_max_capacitance.py`` (both orders, just past the limit).


6. Findings from the third run
------------------------------

The repairs of Section 5 were tried again as a new user would, and each
held. The same runs found the faults below, seen in a run unless the row
says that it was read in the code. The test named in the last column fails
without the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With ``PARASITICS=rc`` the extracted xnor2_2 held 13.80 fF of
       capacitors against 7.96 fF with capacitance only. Magic's
       ``extresist`` turns every coupling into substrate capacitance of both
       nets while ``ext2spice`` keeps the pins' coupling cards, so pin
       coupling counts twice and internal nets lose their own substrate
       capacitance (the open Magic issue on ``extresist`` and coupling
       capacitance).
     - serious
     - The capacitor cards of a resistive netlist are rebuilt from the
       same run's ``.ext`` and ``.res.ext``: each net's substrate
       capacitance once, spread over its subnodes in Magic's proportions,
       and each coupling once. Device and resistor cards stay as Magic
       wrote them.
     - ``tests/test_extract.py``: one pin coupling written once, an internal
       net's coupling on its largest subnode in both orders, garbled
       records and missing files, four resistive extractions giving one
       text, and every net of the resistive xnor2_2 and mux2i_1 within 1%
       of capacitance only (mux2i_1 a_204_297# misses at +2.3% and stands
       on ``signoff/pending``).
   * - V2
     - maj3_1 with X7 turned into an NMOS analysed as contention at
       A=1 B=0 C=0, where a node floats, and as a clean 1 at A=1 B=0 C=1,
       where the NMOS pull-up fights the A&C pull-down, because the pull-up
       graph held PMOS cards alone.
     - serious
     - Each graph holds every device of the stage that does not touch the
       opposite rail, and each device conducts by its own kind (an NMOS at
       gate 1, a PMOS at gate 0).
     - ``tests/test_switch.py`` on
       ``tests/cases/netlists/maj3_1_wrong_kind.spice`` (X at
       A=1 B=0 C=1), and the analyses of every cell of ``cells.txt``
       unchanged.
   * - V3
     - ``write`` ran during ``characterise`` of the same corner and wrote
       from stale records with exit 0, since each held a lock of its own.
     - serious
     - One lock per build folder and corner, held by ``characterise``,
       ``write`` and ``report``.
     - ``tests/test_cli.py`` (each command on a locked corner, and
       ``write`` while a ``characterise`` runs).
   * - V4
     - SIGHUP to the main process left the workers running with no
       message (exit 129).
     - serious
     - SIGHUP is handled as SIGTERM, and the deck processes leave it to
       the parent.
     - ``tests/test_spice_cache.py`` (killed run, three signals).
   * - V5
     - A full disk during ``characterise`` gave chained tracebacks from
       every deck process and reported each deck as ``worker lost``; the
       cause and path appeared only inside a traceback, and zero-byte deck
       and log files were left.
     - serious
     - Deck and log are written to a temporary file and renamed; a deck
       that fails reports one line with the file and the cause.
     - ``tests/test_spice_cache.py`` (a file size limit that stops the
       deck write, and one that stops the record write).
   * - V6
     - A state's ``when`` edited from ``B&!C`` to ``B&C`` in
       maj3_1's analysis file was written to the Liberty with exit 0.
     - serious
     - The analysis file carries the SHA-256 of its body, and the writer
       holds every ``when`` and ``sdf_cond`` to its state's side inputs.
     - ``tests/test_switch.py``, ``tests/test_model.py``,
       ``tests/test_yosys_truth.py``.
   * - V7
     - ``--build`` after the command name was refused, ``-j 0`` passed
       when every deck was a cache hit, and a summary line with
       ``0 failed`` came before a refusal.
     - minor
     - ``--build`` is taken before or after the command, the deck count
       must be positive, and a refusal is printed alone.
     - ``tests/test_cli.py``, ``tests/test_spice_cache.py``.
   * - V8
     - A transmission gate that closes no loop was not refused (read in
       the code).
     - minor
     - A stage is refused with its devices named when none of them touches
       a rail, or when a pin reaches the rails only through another output
       or gate net of the stage.
     - ``tests/test_switch.py`` on ``tests/cases/netlists/pass_gate.spice``
       (a transmission gate into an output, into a stage node, and onto an
       output that a three-state inverter also drives).
   * - V9
     - The analysis imported ``vector_text`` from a check module.
     - minor
     - ``vector_text`` moved to ``sortarc.vectors``, below both.
     - ``tests/test_switch.py`` (the analysis loads no check module) and
       ``tests/test_vectors.py``.

7. Findings on the driver model, timed paths and budget
-------------------------------------------------------

Design review of the sortarc architecture, Section 4, gives five findings
on the driver model, the timed paths, mapping, CharLib and the budget, each
fixed in the plan. None of their parts is built yet. The table below gives
each with the issue or test that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Cover
   * - T1
     - An ideal linear driver reads delay 12.1% and slew 18.7% short on
       ebufn_8's sign-off ladder, and Rd from the slew slope is 28% low.
     - The issue on the two-Ceff driver model: linear-driver unit tests at
       both cases (Rd within 2%, the waveform's delay and slew within 1%
       plus the pi's own error). Open as ``spec:part:two-ceff``.
   * - T2
     - The first ``unseen`` ladders exceed twice the last grid load of the
       small cells, and short li1 ladders put ebufn_8's Ceff1 below its
       first grid load.
     - The issue on the two-Ceff driver model (a test holds every ladder
       file within its cell's ``max_capacitance``) and the issue on OpenSTA
       with SPEF ladders (the path run fails on a stage slew outside the
       next cell's axis). Open as ``spec:check:ceff-against-ladder`` and
       ``spec:check:sta-four-stage-paths``.
   * - T3
     - Yosys ``abc -liberty`` could not map the bus-invert encoder with any
       library CI writes until inv_1, buf_1 and nand2_1 were present.
     - The mapping check on both written libraries in CI, with those three
       cells in the sample and the extracted flow. No issue is filed for
       it yet. Open as ``spec:check:yosys-mapping``.
   * - T4
     - The timed paths end on inv_1, which CI did not characterise, so
       OpenSTA made a black box of it and found no path.
     - The issue on OpenSTA with SPEF ladders: inv_1 joins the CI sample at
       every corner, and the timed-path run fails on any warning. Open as
       ``spec:check:sta-four-stage-paths``.
   * - T5
     - ``write_sdf`` at three digits moves a path by more than 1 ps in 23%
       of paths.
     - The issue on OpenSTA with SPEF ladders: ``write_sdf -digits 6`` and
       ``report_checks -digits 6``, and the SDF read back on every path
       within 0.1 ps. Open as ``spec:check:spef-sdf-read``.

8. Findings on the simulation cost
----------------------------------

Design review of the sortarc architecture, Section 6, gives four findings
on the plan to cut the simulation cost, each fixed in the plan. The table
below gives each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Cover
   * - C1
     - Halving the table-point decks alone cannot save the planned 45
       CPU-minutes, because the bus study is linear transients and most
       check decks are single points spent parsing.
     - The bus study's sweeps run in ``make lib`` and CI runs its base
       scope (``tests/test_bus_scope.py``), and the check decks share one
       session per cell output (``tests/test_check_sessions.py`` and
       ``tests/test_tristate_checks.py``). The ``.ci/run`` of commit
       bfb1d70 took 996 s and 29.5 CPU-minutes on two cores, beside
       1443 s and 42.9 CPU-minutes for commit 3f9bf4d on two other cores
       of the same host.
   * - C2
     - Device evaluation scales with Newton iterations, and stopping at
       the 1% band with the truncation-error rejections bounds the factor
       near 0.65, not 0.5.
     - The early stop of ``settle_run`` (``tests/test_spice_decks.py``).
       In the same pair of runs the characterisation took 0.68 of the
       CPU-seconds over both flows and three corners (datasheet, Section
       3). ``make bench`` beside the same cells, corners and job count on
       3f9bf4d with the counters added gave 611 to 446 Newton iterations
       per transient at tt_100C_1v80 and 912 to 630 at ss_150C_1v60.
   * - C3
     - Thirteen copies of xnor2_2 in one transient cost about twice
       thirteen separate transients.
     - Not built, so nothing is covered.
   * - C4
     - Both input edges in one transient moved xnor2_2 B to Y by 1.7%,
       because an internal node starts the second edge away from its
       operating point.
     - Not built, so each edge keeps its own transient and operating
       point. ``make compare-records`` of the two builds of that pair
       found each of 73344 delays, transitions and pin capacitances
       equal, in the sample and the extracted pair at three corners.
