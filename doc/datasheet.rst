.. ===========================================================================
.. datasheet.rst  sortarc characteriser datasheet
.. ===========================================================================

sortarc datasheet
=================

1. Design
---------

sortarc reads a sky130_fd_sc_hd cell from the kit's SPICE netlist and
derives the function of each output from its pull-up and pull-down graphs.
Devices are grouped into channel-connected stages, each graph is reduced by
series and parallel rules, and every primary-input vector is evaluated stage
by stage in dependency order. Each graph holds every device of the stage
that does not touch the opposite rail, and each device conducts by its own
kind (an NMOS at gate 1, a PMOS at gate 0), so a device of the wrong kind in
a pull-up or pull-down shows as the float or contention that it causes. An
output that floats at some vectors is three-state, and an output driven both
ways is contention, which fails the analysis. Each unknown output level is
reported with its vector and the node behind it, either a node that floats
into a later stage's gate or a node where both networks conduct. A fight on
an inner node fails the analysis even where no output shows it, because it
draws current between the rails. An output that no vector connects to VPWR,
or none to VGND, is refused. So is a node that reaches a rail only through a
device of the other kind, because an NMOS passes VPWR only up to VDD - Vtn
and the analysis has no level between the rails to carry that. Stages that drive their own gates, as pass-transistor and feedback
structures do, are refused. So is a stage that a pin drives through device
channels instead of the rails, such as a transmission gate from an input
pin. Such a stage has no device on VPWR or VGND, or holds a pin that reaches
them only through another output or gate net of the stage.

For each input and output, the side states that sensitise the pair are
those assignments of the other inputs at which the output follows the pin.
Each state is simulated in a deck of its own over the kit's slew and load
grid with every midpoint added, for both input edges. A midpoint is kept in
the written table where linear interpolation across its interval misses the
simulated value by more than 2% or 1 ps. The kept points are the same for
every table of a pin pair.

The states of an arc are grouped into classes, and one state of each class
is simulated. Two states of one sense join a class when a permutation of the
input pins that holds the related pin maps the transistor graph onto itself
(devices of equal kind, model and size, gate, channel and body terminals
kept) and maps one state onto the other. They also join when every stage
whose output switches sees the same input levels in both states, so that
they differ only inside stages whose output holds. The first rule is exact,
and the second is not, because a holding stage still loads the switching
one. The analysis file records each arc's classes with the rule that made
them, the characterisation simulates the first state of each class, and the
``when`` group of every other state takes that state's tables. The arc
report names the rule applied to each arc. The transistor graph of an
extracted netlist leaves out its capacitors and resistors, so no symmetry is
searched there.

A cell of the tests, Y = !(A & (B | C)) with B and C in mirrored series
branches above the output, has the symmetry that swaps B and C, and its
states B&!C and !B&C of A to Y form one class. At tt_100C_1v80, a 50 ps
slew and 5 fF, both gave delays of 70.64 ps (input rise) and 68.86 ps
(input fall) to the fourth decimal. The same cell with one ordered branch
has no symmetry, and there the two states gave 68.85 and 58.91 ps on the
input rise. These delays come from the arc decks of ``tests/test_reduction.py``
run on commit 1f9848a.

The states of the library's cells before and after reduction are listed
below. No cell of the set has an input symmetry, because their series
stacks are ordered, so only the stage-input rule removes states.

==========  ======  =========  ==============================================
Cell        States  Simulated  Classes of more than one state
==========  ======  =========  ==============================================
fa_1        18      18         none
maj3_1      6       6          none
xnor2_2     4       4          none
a2bb2oi_1   12      8          B1 to Y and B2 to Y, three states each that
                               hold the first stage's output a_109_47# at 0
mux2i_1     6       6          none
ebufn_8     5       5          none
inv_1       1       1          none
buf_1       1       1          none
==========  ======  =========  ==============================================

The Liberty of each cell and corner holds one default timing group per
sense and one group per state with ``when`` and ``sdf_cond``. At every grid
point the default group takes, for each output edge, the delay and
transition of the state that is slowest at that point, so it equals one
state's tables only where that state is slowest everywhere. Every state's
timing sense must equal the output edges seen in its simulation, or the cell
is not written.

A three-state output also has ``three_state_enable`` and
``three_state_disable`` groups from its enable pin. Their sense is taken from
the ``three_state`` expression, because the output edge of such an arc is set
by the initial condition of its deck. The enable group takes ``cell_rise``
and ``rise_transition`` from the states whose output rises and the fall
tables from those whose output falls. A ``when`` group is written only for an
edge that two or more states share, so ebufn_8 has none, as in the kit's own
cell. The disable group holds ``cell_rise`` (Z leaving 0) and ``cell_fall``
(Z leaving 1). Its delay is measured per input slew and repeated over the
kit's loads, and only slew points are added to its grid. A disabled output
drives no edge of its own, so the group's ``rise_transition`` and
``fall_transition`` are scalars of 0. They are written because OpenSTA warns
on a delay table without its transition.

2. Corners
----------

Each corner uses one section of ``libs.tech/combined/sky130.lib.spice`` and
one temperature, as listed below. The list is kept in ``corners.toml``, which
may be extended, and each corner of ``signoff/sortarc.limits.toml`` must keep
its section, supply and temperature there. Of these corners the kit ships
tables at the reference corner only.

=============  =======  =======  ========  =====================================
Corner         Section  VDD (V)  Temp (C)  Role
=============  =======  =======  ========  =====================================
tt_100C_1v80   tt       1.80     100       reference, compared with the kit
ss_125C_1v60   ss       1.60     125       hot sign-off
ss_150C_1v60   ss       1.60     150       hot sign-off, extrapolated
=============  =======  =======  ========  =====================================

The header and the index grids of each output pin are read from the kit's
tt_100C_1v80 Liberty at the reference corner and from its ss_100C_1v60
Liberty at the two ss corners, whose slews reach 5 ns because the outputs'
own transitions at 1.6 V run past the tt grid's last slew of 1.5 ns. Every
Liberty file and report at ss_150C_1v60 says that 150 C lies beyond the
temperature range of the device models.

A deck loads only the part of its section that the cell's devices need.
It takes the section's ``.param`` lines, every file of the section that
defines no device model (the FET parameters of the corner, the nominal
resistor and capacitor parameters and ``models_global.spice``), and
``continuous/models_fet.spice``, which defines the ``nfet_01v8`` and
``pfet_01v8_hvt`` subcircuits of the hd cells. The files are chosen from the
section's own include list by the model names in the cell's netlist. A cell
that names a model defined by no file of the section, by more than one, or
by any model file other than ``models_fet.spice`` is refused with the model
name and the section. ``tests/test_spice_models.py`` holds the delays and
transitions of one inv_1 point at each corner equal in every bit between
these files and the whole section, and ``sortarc characterise -j 2 --corner
tt_100C_1v80 xnor2_2`` gave equal values for all 2712 delays and transitions
on commit 3c5617d (whole section) and on commit c70a72e (these files), in
132.7 and 73.9 CPU-s. In the ``.ci/run`` of commit 1bb3279 the 66 sample
decks at tt_100C_1v80 spent 16.9 CPU-s parsing and 330.6 CPU-s in
transients, of 367.3 CPU-s in all.

3. Measurement
--------------

Each deck is loaded once into a libngspice session. Python then alters the
input ramp and the load for every point, runs one transient per point and
input edge, and measures the waveforms. The thresholds, slew derate and
driver waveform are read from the header of the kit Liberty that gives the
corner its grids (Section 2), and the two headers agree on them, as listed
below.

=======================  =================================================
Quantity                 Definition
=======================  =================================================
Delay                    input at 50% to output at 50%, each edge from
                         the DC operating point of its state
Transition               output between 20% and 80%, derate 1.0
Input edge               straight ramp, 0 to 100% in slew / 0.6
Load                     external capacitor equal to the index value
Pin capacitance          charge drawn from the pin's source over a ramp at
                         the middle grid slew, divided by the swing, at
                         every sensitising side state; the largest rise
                         and the largest fall are written
Window                   lengthened by doubling, at most four times, until
                         the output rests within 1% of its rail; the
                         transient stops early once the output is inside
                         that band after the input ramp has ended
Three-state enable       enabling edge only; the output and its load start
                         at the rail opposite the driven level (``.ic``),
                         then delay and transition as above
Three-state disable      output held at half the supply by an ideal
                         source; from the enable pin at 50% to the last
                         time the cell's current into the output falls
                         to 10% of its value before the edge; no load axis
Output capacitance       charge drawn by the disabled output from a ramp at
                         the middle grid slew, divided by the swing, at
                         every input vector where the output is off
=======================  =================================================

Where a state leaves an internal node floating, a delay measured after an
earlier edge can be shorter than the table by more than the 5% or 2 ps
bound (xnor2_2 B to Y on the falling output, and a2bb2oi_1 B2 to Y and
mux2i_1 S to Y on the rising output).

The enabling edge and the driven level of a three-state arc come from the
sense of its state and from the truth table of the analysis. A disable
window is lengthened by doubling, as above, until the current at its end is
below 10% of the initial current, and an arc whose current stays above that
fails. A cell that drives less than 1 uA into the held output before the
edge is refused, because 10% of such a current lies within leakage and the
solver's tolerance. In ``tests/test_tristate_runs.py`` the disable delays of
ebufn_8 with 10.2 fF and 411 fF beside the holding source agree to nine
digits, and a case inverter with 100 fF on its output measures 100.7 to
100.8 fF.

Transients use ``method=gear reltol=1e-4 trtol=0.15`` with a 20 ps print
step. The first sample build used ngspice's default ``trtol``, and its
xnor2_2 A to Y table (B=1) gave a slew of 31.1 ps at a 466.5 ps input slew
and 0.88 fF, where ``signoff run signoff/sortarc-sample.toml`` simulated
25.8 ps. The step control crossed that fast output edge under a slow input
ramp too coarsely for linear interpolation. One point of each deck is rerun
with half the step, and its delay must move by less than 1% or 0.5 ps.

The first point of each input edge in a deck runs its whole window, and the
rails its outputs end at are the final rails of that edge's later points.
Those points carry an ngspice breakpoint (``stop when``) that ends the
transient at the first time point after the input ramp where every output
lies inside its 1% band. The breakpoint changes no time step, so the
waveform up to it is the one the whole window gives, and a record differs
from the whole window's only where an output leaves its band again after
the stop. A paused transient is never resumed, because ``resume`` restarts
with a short step and moved an xnor2_2 transition by 0.08 ps in a trial.
The condition also requires a time short of TSTOP, because a breakpoint met
on the last time point stopped the next transient at its first point. An
output that falls back through 50% after the stop is not seen, and the case
in ``tests/test_spice_decks.py`` stands on the open-item list. Each deck
reports its Newton iterations and time points, and ``make bench`` prints
them per transient for xnor2_2 and ebufn_8 at tt_100C_1v80 and
ss_150C_1v60 from an empty cache.

The ``.ci/run`` of commit bfb1d70 and that of the commit before the early
stop (3f9bf4d) were run side by side on one host, two cores each, from
clean clones. They gave the characterisation CPU-seconds per table point
below, and ``make compare-records`` found each of the 73344 delays,
transitions and pin capacitances of the two builds equal.

==============  ===============  ===============  ===============
Corner          Sample           Extracted pair   All decks
==============  ===============  ===============  ===============
tt_100C_1v80    0.028 to 0.022   0.023 to 0.020   0.80
ss_125C_1v60    0.048 to 0.030   0.041 to 0.029   0.66
ss_150C_1v60    0.049 to 0.031   0.043 to 0.028   0.64
==============  ===============  ===============  ===============

The last column is the ratio of the CPU-seconds of both flows at that
corner, and over the three corners it is 0.68. Commit 3f9bf4d counts no
Newton iterations, so its ``pool.py`` and ``ngspice.py`` were replaced by
those of commit 16d09dc, which add the counters, and the sample's
characterisation was run again beside bfb1d70's on one host. Per
transient it gave 577 to 444 Newton iterations and 191 to 139 time points
at tt_100C_1v80, 1085 to 661 and 408 to 213 at ss_125C_1v60, and 1109 to
658 and 418 to 212 at ss_150C_1v60, 0.64 of the iterations over the three
corners.

4. Liberty contents
-------------------

Each file has the kit's units and thresholds, the normalized driver
waveform, the corner's operating conditions, ``area`` from the kit LEF,
``pg_pin`` groups for VPWR, VGND, VPB and VNB, input pins with
``rise_capacitance`` and ``fall_capacitance`` (each the largest over the
pin's side states) and ``capacitance`` (their mean), output pins
with ``function``, and the timing groups of Section 1. ``make`` merges the
cells of a corner into ``build/lib/sortarc__CORNER.lib``.

Tables are indexed by the external load. For ebufn_8 this leaves out Z's
own written capacitance, which the transistors of the cell already hold.
OpenSTA adds that capacitance to the net that Z drives, so a path through
ebufn_8 timed with it added (``set_load``, or SPEF read without
``-pin_cap_included``) fails the 10% bound on timed paths at light loads.
The tables assume that it is left out. SPEF read with
``-pin_cap_included`` leaves it out only where the capacitance of the net
in the SPEF is at least the sum of the written pin capacitances on the
net, Z's own included. Below that sum OpenSTA times the net at the sum, so
a path with no wire on Z fails the bound as it does with ``set_load``.

The pin and supply attributes that limit or relate pins are listed below.

=========================  ==================================================
Attribute                  Value
=========================  ==================================================
``max_transition``         every input pin, the header's
                           ``default_max_transition`` of the corner
``max_capacitance``        every output pin, from its transition tables
``power_down_function``    every output pin, ``(!VPWR + VGND)``
``related_bias_pin``       VPB on VPWR and VNB on VGND
``three_state``            three-state outputs, the condition for Z
``capacitance``            three-state outputs, measured with the driver off
                           at every vector where the output floats; the
                           largest rise and fall and their mean
=========================  ==================================================

``max_capacitance`` is the largest load at which every written transition
table of the output (every default and ``when`` group, combinational and
three-state enable, rise and fall) stays within ``default_max_transition``
for every input slew up to that limit. Each table is read at its grid slews
up to the limit and at the limit itself, interpolated between rows where it
falls inside the grid. Along each row the first load where the transition
passes the limit is interpolated between its two grid loads, and the least
over rows, tables and edges is written. A row that never reaches the limit
gives its last load. Because bilinear interpolation is linear in slew
between rows, no slew between two rows can pass the limit at a smaller load,
so this least is exact for the written tables. A table already past the
limit at its first load fails the cell, naming the group and slew.

5. Runs and records
-------------------

Every deck runs in a process of its own with ``OMP_NUM_THREADS=1``, in the
lowest free run folder ``build/run/worker-N``. The process stores the deck's
record in the cache as soon as the deck ends, under the SHA-256 of the deck
text, of every file that it includes, of the ngspice init lines and version,
and of the source of the whole simulation package and of the job's module.
Each stored record, in the cache and in ``build/records/CORNER/CELL.json``,
carries the SHA-256 of its own body, and a record that does not match is
refused with its path. Every output file is written to a temporary file
beside it and renamed, so a failed write leaves the previous file in place.

A run stopped by SIGINT or SIGTERM ends its deck processes and exits with
one line, and a rerun finds the finished decks in the cache. A deck that
fails keeps its text and its ngspice log in its run folder, and a lost
process keeps its text there. ``sortarc deck`` writes one recorded arc,
enable or disable point as a deck with ``.tran`` and ``.meas`` lines that
batch ngspice runs alone, and tests find such decks of inv_1 and of the
ebufn_8 enable and disable within 1% of their records in delay. A second ``characterise``, or a second ``write``, on a build
folder and corner that another run holds stops with a message.

6. Checks
---------

The project's own checks are listed below. ``signoff`` judges the written
libraries (reading, logic, tables against fresh ngspice runs, the kit
median at the reference corner, planted faults).

=============================  ==========================================
Check                          Rule
=============================  ==========================================
Kit Verilog                    the analysis equals the kit's Verilog
                               models in Icarus at every vector
CDL against SPICE              both readers give the same functions and
                               gate widths per input pin
Yosys truth table              the logic that Yosys derives from the
                               written Liberty equals the analysis's
Sense by simulation            every state's output edges fit its sense
Step                           half-step rerun within 1% or 0.5 ps
Three-state disable            each written disable time at the middle
                               slew of its table against a batch
                               ngspice deck, within 5% or 2 ps
Three-state capacitance        the floating output's capacitance in the
                               records and the Liberty against the AC
                               capacitance integrated over the swing,
                               within 5%
Output load limit              each output's ``max_capacitance`` at the
                               point that sets it, simulated in the
                               output's shared deck, within 5% of
                               ``default_max_transition``
Same analysis                  the extracted netlist's ports, functions,
                               truth tables, arcs and side states equal
                               the plain netlist's (Section 7)
Reduction                      every dropped state, simulated, against
                               its class's simulated state at every point
                               of its record, within 5% of its own value
                               or 2 ps, slower or faster
Pi against ladder              the slowest state of every arc, sense and
                               output edge on each output's sign-off pi
                               and ladder, delay and transition at the
                               driving point within 5% or 2 ps (Section 9)
=============================  ==========================================

The checks that simulate load one deck for all the points of a cell
output at a corner, because parsing took most of a one-point deck's time.
The max_capacitance and pi checks group their jobs by cell, output and
corner, and also by the loads and by the starting level of a three-state
output, and run each group in one session (``decks/shared_arc.sp`` and
``decks/shared_ladder.sp``). There every input pin has a pulse source of
its own, and the pulse of a side input stays at its level, with its corners
at the driven pin's. Each state is set by ``alter`` and runs the transients
of its own deck, so its record is the one that its own deck gives. A state
that fails stops its session, the error names that state, and no record of
the session is stored. The three-state checks keep their batch decks, and
one deck holds every point of an output. Each point sets its inputs by
``alter``, runs its own analysis and prints its results after its name.

The three targets were run on one host from an empty cache, two decks at a
time, on the sample at the three corners, with a deck per state or point
(commit 16d09dc) and with shared decks (commit 80c64e7), as listed below.
CPU-s is that of the whole target. Parse is the CPU that ngspice spent
loading the decks, which for the batch decks was measured by running them
again without their control block. The 89 records of the max_capacitance
and pi checks are equal in the two runs, as are the results printed by the
batch decks and the twelve reports.

======================  ========  ==============  ===========
Target                  Decks     CPU-s           Parse CPU-s
======================  ========  ==============  ===========
check-max-capacitance   22 to 15  43.6 to 35.0    5.1 to 3.6
check-tristate          12 to 6   15.1 to 13.9    2.8 to 1.4
check-pi                67 to 21  155.6 to 106.7  17.0 to 6.7
======================  ========  ==============  ===========

The two three-state checks run their own deck templates in batch ngspice,
so that a fault in the characterisation decks is not repeated in them.
``make check-tristate`` runs both for ``TRISTATE_CELLS`` (ebufn_8) at every
check corner, and ``make sample`` and ``make lib`` call it after the
function checks. Each writes ``build/report/tristate_disable.CORNER.md`` or
``build/report/tristate_cap.CORNER.md`` and prints it. A cell without a
three-state output, a missing Liberty, cell, pin, group, table or record,
a failed measurement and an unparsed result line all fail the check.

The disable deck ramps the enable pin to its disabling level, which is
taken from the analysis's truth table and must agree with the state's
sense, while an ideal source holds the output at half the supply. Its
``meas`` commands take the enable pin at its input threshold, the output
current at the operating point, and the last crossing of that current
through 10% of its initial value, with a 1 ps step. The current must have
fallen below 1% of its initial value 10 ps before the window ends. A
``.meas`` line cannot take a crossing level measured in the same run, so
the measurements run in the deck's control block. The written table must
be flat along the load axis, to the last written digit.

The capacitance deck sets every input of each floating vector and biases
the output at 13 points evenly spread from 0 V to the supply. The AC
capacitance at each point is the imaginary part of the output current at
1 MHz divided by 2 pi f, and the trapezoid integral over the swing divided
by the swing is compared with the rise and fall capacitance of the
``output_cap`` record of that vector, and the largest integral of the
output with its written ``rise_capacitance``, ``fall_capacitance`` and
``capacitance``. 1 MHz lies well below the roll-off of the output
channels, because the ebufn_8 half-supply point at tt_100C_1v80 moved by
less than 0.01% from 100 kHz to 10 MHz and fell by 1.3 to 2.5% at 1 GHz. A
few bias points still depend on frequency (at A=0 and 1.35 V, 8.3 fF at
100 kHz and 5.1 fF at 10 MHz), where by the netlist an internal node
reaches Z only through a channel near cut-off. The integral therefore
moves by 1 to 2% per decade, and the report gives it at 100 kHz and
10 MHz as well.

The figures below were made by ``make check-tristate`` within the ``make
sample`` of the ``.ci/run`` of commit 1bb3279. Each disable point is the
middle slew of the written table's slew axis.

=============  ======================  =========  =========  ======
Corner         Disable point           Written    Deck       Error
                                       (ps)       (ps)
=============  ======================  =========  =========  ======
tt_100C_1v80   cell_rise, 282.3 ps     115.24     115.19     +0.0%
tt_100C_1v80   cell_fall, 282.3 ps     33.62      33.39      +0.7%
ss_125C_1v60   cell_rise, 426.8 ps     190.22     189.47     +0.4%
ss_125C_1v60   cell_fall, 426.8 ps     12.69      12.36      +2.7%
ss_150C_1v60   cell_rise, 426.8 ps     190.17     190.00     +0.1%
ss_150C_1v60   cell_fall, 426.8 ps     29.15      28.54      +2.1%
=============  ======================  =========  =========  ======

The capacitance figures of the same run are listed below, in fF. The
records give the charge over a ramp at the middle slew of the kit grid.

=============  ===  ========  ===========  ===========  ==========
Corner         A    AC        Charge,      Charge,      AC at half
                    integral  rise         fall         supply
=============  ===  ========  ===========  ===========  ==========
tt_100C_1v80   0    10.866    10.332       11.042       12.519
tt_100C_1v80   1    13.491    13.680       12.786       15.606
ss_125C_1v60   0    10.865    10.221       11.129       12.169
ss_125C_1v60   1    13.237    13.448       12.276       14.186
ss_150C_1v60   0    10.977    10.311       11.188       12.254
ss_150C_1v60   1    13.705    13.754       12.642       14.830
=============  ===  ========  ===========  ===========  ==========

The written ``capacitance`` is within 1.9 to 3.7% of the largest AC
integral at every corner. The rise at A=0 and the fall at A=1 read 4.9 to
7.8% below the AC integral, and eight of these comparisons miss the 5%
bound. They stand on ``signoff/pending`` as ``miss:`` rows with their
errors, and the check fails on a miss that is not listed there and on a
listed item that no longer misses. The cause is a node of the output stack
that follows Z through a channel near cut-off on that edge, so its charge
grows with the logarithm of time. In a trial at tt_100C_1v80 that kept the
ramp and lengthened the window after it from 0.3 ns to 3, 30 and 300 ns,
the A=0 rise read 10.33, 10.57, 10.79 and 10.99 fF while the fall stayed
at 11.04 to 11.05 fF. The A=1 fall read 12.79, 13.18, 13.45 and 13.66 fF
while the rise stayed at 13.68 to 13.69 fF. The library keeps the charge of
the 0.3 ns window, because that is what a net driven by another cell sees
within one transition.

``make check-max-capacitance`` runs in ``make sample`` and ``make lib``
after the three-state checks. For each output it finds the group, output
edge and slew row at which the rule of Section 4 reaches the written
``max_capacitance``, and simulates that point at the written load for the
``when`` group's own state, or for every state of a default group's sense,
taking the largest transition. Where no table reaches the limit, the
written value is the last grid load, and the point is the table and row
with the largest transition there. Its simulated transition must then stay
within the limit and lie within 5% of the table's. The figures below were
made by the check on the build of ``make lib`` of commit 1bb3279, run with
the code of this section. Every limiting slew is the 1.5 ns limit, on a
rising output.

=============  =========  ======  ================  ===========  ==========
Corner         Cell       Output  max_capacitance   Simulated    Reference
                                  (fF)              (ps)         (ps)
=============  =========  ======  ================  ===========  ==========
tt_100C_1v80   fa_1       COUT    152.591           1499.8       1500.0
tt_100C_1v80   xnor2_2    Y       126.353 (last)    1310.0       1310.0
tt_100C_1v80   ebufn_8    Z       410.678 (last)    1107.9       1107.9
tt_100C_1v80   inv_1      Y       149.579           1495.4       1500.0
ss_125C_1v60   ebufn_8    Z       391.512           1485.2       1500.0
ss_125C_1v60   inv_1      Y       106.588           1489.9       1500.0
ss_150C_1v60   ebufn_8    Z       404.241           1484.9       1500.0
ss_150C_1v60   inv_1      Y       109.761           1489.0       1500.0
=============  =========  ======  ================  ===========  ==========

The reference is the limit, or for a value marked (last) the table's own
transition at that point. A point at the last grid load lies on the grid,
so its simulation repeats a characterised point and shows only that the
transition there stays within the limit. Every other point lies between
grid loads, and at the ss corners between grid slews too. The other
outputs of the library agree within 0.7% at every corner, and no output
misses.

``make check-reduction`` runs in ``make sample`` and ``make lib`` after the
load limit check. It simulates every state of every arc, reading the
simulated states from the cache, and compares each dropped state with its
class's state at every point of its record, in delay and in transition,
because the ``when`` group of the dropped state holds the other state's
tables. It writes ``build/report/reduction.CORNER.md``. A record that is
missing or garbled, points that differ between the two records and a run
that compares nothing all fail the check. In the ``make sample`` of commit
53e8774 the four dropped states of a2bb2oi_1 were compared at 338 points
each. The point farthest from its class's, as a share of the bound, is
listed below for each corner.

=============  ================  ==========  ==========  ===========  =====
Corner         Dropped state     Quantity    Own (ps)    Taken (ps)   Share
=============  ================  ==========  ==========  ===========  =====
tt_100C_1v80   B2, A1_N=A2_N=1   delay       49.48       50.10        25%
ss_125C_1v60   B2, A1_N=A2_N=1   transition  35.66       36.25        30%
ss_150C_1v60   B1, A1_N=A2_N=1   transition  32.75       33.42        33%
=============  ================  ==========  ==========  ===========  =====

The state with both A1_N and A2_N high is the farthest at each corner. It
is the one state whose first stage holds a_109_47# low through both of its
parallel NMOS devices.

7. Extracted netlists
---------------------

``make extracted`` builds xnor2_2 and mux2i_1 from the kit's Magic layouts,
in a build root of their own, ``build/extracted/``, so that no plain file
is ever overwritten. Magic 8.3 runs ``extract/extract.tcl`` in batch with no
display and the kit's own ``sky130A.magicrc``. The script extracts the
devices with their diffusion areas and perimeters (``ad``, ``as``, ``pd``,
``ps``), the capacitance of every net to substrate and the coupling
capacitance between nets, writes every capacitor (``cthresh 0``), and
writes one flat subcircuit. With ``PARASITICS=rc`` it also extracts the
wiring resistance (``extresist``, tolerance 10), which splits each net at
its device terminals. ``sortarc extract`` then writes the subcircuit head
in the port order of the kit SPICE and the capacitor and resistor cards
sorted by their nodes and renamed in that order, because Magic writes the
same capacitors in another order from one run to the next and the deck
cache is keyed by the netlist's text. It refuses a netlist whose devices
differ from the kit SPICE's in count or model, or that holds no capacitor.
A cell with no layout fails with its name.

The SPICE reader takes the capacitor and resistor cards of such a netlist.
Capacitors do not enter the switch-level analysis, and resistors join the
nodes they connect into one net, which takes its port's name or the name
that its parts share before the first dot. The analysis records the file
that it read, and the decks of characterisation and of the project's checks
include that file. ``sortarc.checks.same_analysis`` then holds the extracted
cell's ports, functions, truth tables, arcs and side states equal to the
plain cell's, and the build stops on a difference, as it does on the planted
copy ``tests/cases/netlists/xnor2_2_other_function.spice``. The corner flow,
the Yosys truth table and the output load limit check follow at every
corner, and ``sortarc merge --library sortarc_extracted`` writes
``build/extracted/lib/sortarc_extracted__CORNER.lib`` with the same cell
names as the plain library. ``signoff/sortarc-extracted.toml`` names the
extracted files as its ``netlist``, so that ``signoff`` simulates the
netlist that was characterised, and ``signoff`` applies the extracted
bound (10%) to a cell whose simulated netlist holds capacitors.

With ``PARASITICS=rc`` the capacitor cards of Magic's netlist are not used.
Its ``extresist`` writes each pin's whole capacitance to substrate and writes
the pin's couplings to the other pins again beside it, so those couplings
count twice, while an internal net keeps its couplings as capacitance to
substrate and loses its own. This is the open Magic issue "``extresist``
converts coupling capacitance to substrate capacitance and can double-count
preserved coupling caps", and neither ``extract no coupling`` nor
``extract no resistance`` before ``extresist`` avoids it. ``sortarc
extract`` therefore rebuilds the capacitor cards from the ``.ext`` and
``.res.ext`` files of the same run, as the sortarc architecture lays down
in Section 2. Each net's capacitance to substrate is read once from its
``node`` record and spread over its subnodes in proportion to the values of
their ``rnode`` records, and each ``cap`` record is written once, between
the main nodes of its two nets. A pin's main node is the subnode that
carries the pin's name, where Magic writes pin couplings itself. An
internal net has no such node, so its couplings are placed on its subnode
of largest value. Device and resistor cards are kept as Magic wrote them.
A record that cannot be read, a missing file, a netlist node that no record
names and a net with no node in the netlist each stop the extraction with
the file and line. In this mode Magic runs with address randomisation off
(``setarch -R``), because the ``rnode`` values otherwise change in their
last printed digit in about one run of four, and the deck cache is keyed by
the netlist's text. Twenty runs of ``extract/extract.tcl`` on xnor2_2 wrote
three different ``.res.ext`` files, five runs differing from the most
common one, and twenty runs with randomisation off wrote one.

The capacitor sums of the three netlists are listed below. They were read
from the netlists of ``make extracted`` on commit e3374c4 (capacitance only
and rebuilt) and of ``sortarc extract`` on commit 147fae8 (as Magic wrote
it), with each coupling counted once.

==========  ================  ================  ===============
Cell        Capacitance only  Resistive, as     Resistive,
            (fF)              Magic wrote (fF)  rebuilt (fF)
==========  ================  ================  ===============
xnor2_2     7.960             13.800            7.975
mux2i_1     5.068             8.444             5.077
==========  ================  ================  ===============

Read net by net, with a coupling counted for both of its nets and the
subnodes joined into their net by the resistors, Magic's resistive netlist
put the pins 17 to 56% above the capacitance-only netlist, VNB, which takes
every capacitance to substrate, 240 to 269% above it, and all internal
nets but one up to 12.2% below it (a_27_297# of xnor2_2 and a_283_205# of
mux2i_1). In the rebuilt netlists every net lies within 0.43% of the
capacitance-only netlist, except a_204_297# of mux2i_1 at 35.4 aF against
34.7 aF (+2.3%). That net has two couplings below 1 aF (0.36 and 0.43 aF),
which Magic writes as 0 in the capacitance-only netlist, so the test of
``tests/test_extract.py`` that holds every net within 1% misses on it. The
miss stands on ``signoff/pending`` as the row
``miss:test:rc-net-capacitance:mux2i_1``.

Both modes were built and signed off on commit e3374c4, each with
``make extracted PARASITICS=c JOBS=4`` or ``make extracted PARASITICS=rc
JOBS=4`` under ``taskset -c 4-7``, followed by ``signoff run
signoff/sortarc-extracted.toml`` and ``make histograms-extracted``. The
results at each corner are listed below. The kit medians are the medians of
the absolute error against the kit's tables from ``signoff``'s reference
check, and the cell medians come from the histograms of the same run. The
arc items are ``signoff``'s direct ngspice runs, and ``max_capacitance`` is
the written limit of Y from the output load limit check of the same
``make extracted`` (Section 4). At ss_125C_1v60 and ss_150C_1v60 the kit
ships no tables, so the pair is judged there by the direct runs alone.

=============  ==========  ==========  =======  =======  =========  ===============
Corner         Parasitics  Kit median  xnor2_2  mux2i_1  Arc items  max_capacitance
                           (%)         (%)      (%)      passed     xnor2_2, mux2i_1
                                                                    (fF)
=============  ==========  ==========  =======  =======  =========  ===============
tt_100C_1v80   c           5.55        5.90     5.29     149 / 149  126.4 (last
                                                                    load), 70.8
tt_100C_1v80   rc          10.26       9.52     10.90    149 / 149  113.2, 64.0
ss_125C_1v60   c           n/a         n/a      n/a      149 / 149  97.5, 46.7
ss_125C_1v60   rc          n/a         n/a      n/a      149 / 149  80.0, 43.7
ss_150C_1v60   c           n/a         n/a      n/a      149 / 149  100.6, 48.3
ss_150C_1v60   rc          n/a         n/a      n/a      149 / 149  82.4, 45.1
=============  ==========  ==========  =======  =======  =========  ===============

``signoff`` passes the capacitance-only pair (SIGNOFF PASS, 5.55% against
the 10% bound on 9880 entries) and fails the resistive pair on the kit
median alone (SIGNOFF FAIL, 10.26% on 9464 entries), whose other checks pass
at every corner. The 416 entries between the two counts are one slew row
(0.2024 ns, the midpoint between 0.1225 and 0.2823 ns) of xnor2_2 A to Y and
mux2i_1 S to Y, in four timing groups of four tables at 13 loads each. The
capacitance-only tables keep that row because linear interpolation misses
their simulated fall delay there by 2.27% at 0.5 fF, past the 2% rule, and
the resistive tables drop it because they miss by 1.83% and 1.96%. No entry
drops out for another reason, and on the 9464 entries that both share the
capacitance-only median is 5.545%. These figures come from ``make extracted
PARASITICS=c`` and ``PARASITICS=rc`` on commit 02bd03b with ``signoff run
signoff/sortarc-extracted.toml``, matched entry by entry in ``signoff``'s
reference tables of tt_100C_1v80. Before the rebuild the resistive pair gave 11.68% (xnor2_2
11.13%, mux2i_1 12.23%) on commit 02d4107. Read from ``signoff``'s reference
table of the same runs, the resistive tables are slow against the kit, with
a signed median of +9.85% and 94.9% of entries above the kit's, where the
capacitance-only tables have -2.22% and 41.3%. The resistance also lowers
the written ``max_capacitance`` by 6 to 18% against capacitance only. ``make
extracted`` took 688 CPU-seconds with resistance and 510 CPU-seconds with
capacitance only (user and system time of ``/usr/bin/time -v``), and 738 and
467 CPU-seconds in a first pair of builds on commit cf2b3b2, which gave the
same figures. For comparison, the plain netlists gave 19.14% (xnor2_2) and
9.23% (mux2i_1) in the ``.ci/run`` of commit 02d4107, where the
capacitance-only pair reached the 1.5 ns limit at ss_125C_1v60 at 97.5 fF
and 46.7 fF against 99.8 fF and 49.0 fF plain.

The library is built with capacitance only. That mode meets the 10% bound
with room (5.55%), while the resistive pair, with its capacitors rebuilt,
still misses it (10.26%) and reads slow against the kit in 94.9% of its
entries. The architecture keeps capacitance only as the library's mode, and
the resistive mode is a study whose figures are given as measured. The
histograms of the capacitance-only pair are in
``reports/kit-histograms-extracted.tt_100C_1v80.md``.

8. Bus study
------------

``sortarc study bus`` (``make study-bus``, run by ``make lib``) repeats
the switching-pattern search of "RLC Coupling-Aware Simulation and On-Chip
Bus Encoding for Delay Reduction", Sections II to IV, with the kit's met5
values. Five wires of 2000 um, 0.8 um wide at a 2 um pitch and 2 um thick,
lie between a power and a ground wire 2 um wide at a 13 um pitch. Each
conductor is a chain of 20 pi segments in ``decks/bus.sp``. The sheet
resistance is the kit's typical ``rm5`` scaled from 1.26 um to 2 um, the
permittivity (3.83) follows from Magic's met5 area capacitance at its
height, ground and coupling capacitance follow Sakurai's closed forms, and
the partial self and mutual inductances of every pair follow the closed
forms for a rectangular bar and for parallel filaments. The power and
ground wires are tied to ground at both ends, so they carry the induced
return current. Each driver is an ideal 100 ps ramp behind 85.53 ohm, the
square root of L over C of one wire, and each receiver is 10 fF. The
values, their sources and every delay are in ``reports/bus.md``, from
``make study-bus`` of commit a58dcc4.

The capacitance formulas are used below their stated range (W/H 0.149
against 0.3, S/H 0.223 against 0.5). For an isolated wire they give
82.14 aF/um, and Magic's met5 area and perimeter terms give 82.76 aF/um.

The worst class of the 32 patterns under each model is listed below. The
rise-fall and left-right mirrors leave ten classes, and every mirrored
pattern gave the same delay.

=====  ===================  ==========  ==========  =========
Model  Worst class          Delay (ps)  All rising  Criterion
                                        (ps)
=====  ===================  ==========  ==========  =========
RC     both neighbours and  64.23       18.99       met
       the outer wires
       against the centre
RLC    the same class       62.97       27.41       missed
=====  ===================  ==========  ==========  =========

The reduced set holds the worst class under both models. Under RC the worst
class has both neighbours switching against the centre wire, as in the
reference. Under RLC it does not become the class in which every wire
switches one way, which stays among the fastest at every step of the
capacitance sweep (1 to 10 times). In the rise-time sweep the worst class
under RLC becomes the one with the neighbours against the centre and the
outer wires with it, from 200 ps to 600 ps. At half the source resistance
that class is worst under RLC at 100 ps as well (42.93 ps), and at twice
the resistance the worst class under both models is again the RC one. The
missed criterion stands on ``signoff/pending`` as
``miss:study:bus-rc-rlc:rlc-worst``, and no layer value was changed.

CI runs the base scope of the study alone (``make study-bus-base``, run by
``make sample``). It contains the ten representatives under both models at
the base point, in 2 decks of 22 transients against the 26 decks and 524
transients of the whole study. From those runs it judges two criteria of
its own, ``base-rc-worst`` and ``base-rlc-worst``, which hold the worst of
the ten representatives to the RC and RLC rules above. The first is met,
and the second is missed and stands as
``miss:study:bus-rc-rlc:base-rlc-worst``. The worst class of the 32
patterns and the check of the reduced set against it are judged by
``make lib`` alone, and the base report marks them not judged. The
representatives are the same two decks in both scopes, so either scope
finds the other's records in the cache.

One lossless wire behind a matched source gives a time of flight of
22.44 ps, against 22.59 ps from the square root of its own L and C and
13.06 ps from its length over the speed of light in the dielectric. The
partial self inductance takes its return far away, while the capacitance
returns to the substrate, so the wire is a slow-wave line. The test that
compares the flight with the speed of light stands on ``signoff/pending``
as ``miss:test:bus-time-of-flight``.

9. Loads
--------

A cell's load is an RC tree. ``sortarc/loads.py`` builds uniform ladders and
trees with branches and unequal segments, each segment a pi section with
half its capacitance at either end. Resistance and capacitance per
micrometre come from the sky130hd layer table of the OpenROAD flow
(``platforms/sky130hd/setRC.tcl``, in kohm and pF per um). Resistance is
scaled to the corner temperature by the kit's resistor model of the layer
(``sky130_fd_pr__res_generic_m1`` for met1, in
``libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice``), as
R(T) = R(Tnom) (1 + tc1 (T - Tnom) + tc2 (T - Tnom)^2). The met1 values are
listed below.

=====================  ====================  ==============================
Quantity               Value                 Source
=====================  ====================  ==============================
Resistance             0.8929 ohm/um         layer table, at Tnom
Capacitance            0.172375 fF/um        layer table
tc1, tc2               3.179e-3, 3.094e-7    kit (``tc1rm1``, ``tc2rm1``)
Tnom                   30 C                  kit (``tnom`` of the model)
Factor at 100 C        1.22405
Factor at 125 C        1.30480
Factor at 150 C        1.38594
=====================  ====================  ==============================

The table's resistance equals the kit's typical sheet resistance of met1
(0.125 ohm/sq) over its 0.14 um minimum width, and a test holds the two
within 1%, which would catch a slip of the kohm unit.

9.1 Pi reduction
~~~~~~~~~~~~~~~~

The driving-point admittance of a tree, Y(s) = y1 s + y2 s^2 + y3 s^3, is
expanded by a path-tracing pass. Downstream sums of C and of C m1 are taken
from the leaves, and the voltage moments follow from the root as
m1 = m1(parent) - R sum(C) and m2 = m2(parent) - R sum(C m1). Then
y1 = sum(C), y2 = sum(C m1) and y3 = sum(C m2), and the pi is
C2 = y2^2 / y3, R = -y3^2 / y2^3 and C1 = y1 - C2. A C1 whose magnitude is
below 1e-9 y1 is set to 0, a tree with no resistance gives a plain
capacitor, and a negative C1 beyond that is an error. C2 and R are taken
through the time constant y3 / y2, so that no square of a moment leaves the
float range on its own. A moment or a pi value beyond the float range is an
error. A tree whose y2 or y3 falls below the smallest normal float
(2.2e-308) also gives a plain capacitor, because its resistance is then nil
against any driver. The tests hold one
segment to C1 = 0, R = R0 and C2 = C0 within 1e-9, two unequal segments
and a branched tree to moments written out in closed form, and 20-segment
ladders and branched trees to a nodal solve. A fine uniform ladder tends to the
distributed line's pi (C/6, 12R/25, 5C/6), and the 20-segment sign-off
ladders give C1 = 0.1677 C, R = 0.481 R and C2 = 0.832 C.

9.2 SPEF
~~~~~~~~

Loads are written as SPEF (IEEE 1481) by ``sortarc/spef.py`` in ns, pF and
ohm, with the driving cell's output pin as an instance connection and the
far end as a port. The same module reads a net back into its tree, and the
decks are built from the tree read back, so OpenSTA and ngspice see one
file. The reader also takes fF, kohm and ps, and fails with the file and
line on a coupling capacitor, a name map, an unknown keyword, a bad number,
a resistor loop, a node that no resistor reaches, a missing ``*END`` and a
total capacitance that differs from its elements by more than 1e-6. A deck
joins the two nodes of a zero resistor into one, whatever the order of the
resistors, and keeps the name of the driver pin or of the far end. The
reader therefore also fails on a zero resistor, or a chain of them, that
joins two driven pins.

``make check-pi`` writes the sign-off loads of a corner to
``build/sta/CORNER/signoff_loads_CORNER.spef`` with a Verilog netlist that
has one instance per cell and load kind, and OpenSTA reads the written
library, the netlist and the SPEF. A warning, an error, a partly annotated
driver or an unannotated driver other than an input port fails the check.
Every net read back must match the net written in node count and, within
1e-9, in total resistance and capacitance, and a net missing or different
fails the check with the file named.

9.3 Sign-off loads
~~~~~~~~~~~~~~~~~~

The sign-off ladder of an output is a met1 line of 20 segments whose
capacitance equals that output's written ``max_capacitance`` at the
corner, so the heaviest load that the library allows. Its pi is the cell's
sign-off pi load. The ladders and pi loads of the library are listed below,
from the ``make lib`` of commit 0a1bf81.

==========  ======  =============  ========  ========  ========  ========  ========  ========
Cell        Output  Corner         C (fF)    Length    Ladder R  C1 (fF)   Pi R      C2 (fF)
                                             (um)      (ohm)               (ohm)
==========  ======  =============  ========  ========  ========  ========  ========  ========
fa_1        COUT    tt_100C_1v80   152.59    885       968       25.59     465       127.00
fa_1        COUT    ss_125C_1v60   107.33    623       726       18.00     349       89.33
fa_1        COUT    ss_150C_1v60   110.98    644       797       18.61     383       92.37
fa_1        SUM     tt_100C_1v80   152.40    884       966       25.56     465       126.84
fa_1        SUM     ss_125C_1v60   107.22    622       725       17.98     348       89.24
fa_1        SUM     ss_150C_1v60   110.86    643       796       18.59     383       92.27
maj3_1      X       tt_100C_1v80   152.51    885       967       25.58     465       126.94
maj3_1      X       ss_125C_1v60   107.38    623       726       18.01     349       89.37
maj3_1      X       ss_150C_1v60   111.03    644       797       18.62     383       92.41
xnor2_2     Y       tt_100C_1v80   126.35    733       801       21.19     385       105.16
xnor2_2     Y       ss_125C_1v60   99.81     579       675       16.74     324       83.07
xnor2_2     Y       ss_150C_1v60   102.90    597       739       17.26     355       85.65
a2bb2oi_1   Y       tt_100C_1v80   72.34     420       459       12.13     221       60.21
a2bb2oi_1   Y       ss_125C_1v60   50.12     291       339       8.41      163       41.72
a2bb2oi_1   Y       ss_150C_1v60   51.79     300       372       8.69      179       43.11
mux2i_1     Y       tt_100C_1v80   72.34     420       459       12.13     221       60.21
mux2i_1     Y       ss_125C_1v60   49.02     284       331       8.22      159       40.80
mux2i_1     Y       ss_150C_1v60   50.60     294       363       8.49      175       42.11
ebufn_8     Z       tt_100C_1v80   410.68    2382      2604      68.87     1252      341.80
ebufn_8     Z       ss_125C_1v60   391.51    2271      2646      65.66     1272      325.85
ebufn_8     Z       ss_150C_1v60   404.24    2345      2902      67.79     1396      336.45
inv_1       Y       tt_100C_1v80   149.58    868       948       25.09     456       124.49
inv_1       Y       ss_125C_1v60   106.59    618       720       17.88     346       88.71
inv_1       Y       ss_150C_1v60   109.76    637       788       18.41     379       91.35
buf_1       X       tt_100C_1v80   120.60    700       765       20.23     368       100.38
buf_1       X       ss_125C_1v60   84.17     488       569       14.12     274       70.06
buf_1       X       ss_150C_1v60   87.03     505       625       14.60     300       72.44
==========  ======  =============  ========  ========  ========  ========  ========  ========

The ladder resistance includes the
temperature factor, so ebufn_8's line of about 2.3 to 2.4 mm reaches
2.6 kohm at tt_100C_1v80 and 2.9 kohm at ss_150C_1v60.

9.4 Pi against ladder
~~~~~~~~~~~~~~~~~~~~~

``python -m sortarc.checks.pi_ladder`` (``make check-pi``, run by
``make sample`` for the sample and ``make lib`` for every cell) picks, for
every arc, timing sense and output edge, the simulated state whose lumped
delay at the ladder's capacitance is largest at the first, middle or last
slew of the grid, read from its own tables. Each state picked is simulated
on three copies of the cell that share their inputs, on the ladder, on its
pi and on the capacitance lumped, in one deck with the other states picked
for that output (Section 6), at the first, middle and last slew and both
input edges (the enabling edge alone for a three-state enable, with every
node of every load starting at the rail opposite the driven level). Delay
and 20 to 80% transition are measured at the driving point, and the delay
to the ladder's far end is reported beside them. The pi's delay and
transition must lie within 5% or 2 ps of the ladder's, whichever is larger,
and any point past that fails the check. Three-state disable arcs are not
run, because their delay is measured with the output held at half the
supply, where the load has no effect. The figures below come from the
``make lib`` of commit 0a1bf81, and ``reports/pi_ladder.CORNER.md`` holds
the same figures from ``make check-pi`` of commit d576565 on that build.

=============  ======  ===================  ===================  =============
Corner         States  ebufn_8, pi delay    ebufn_8, pi          Other cells,
                       error                transition error     worst error
=============  ======  ===================  ===================  =============
tt_100C_1v80   41      0.88%                3.47%                0.010%
ss_125C_1v60   39      2.30%                1.17%                0.004%
ss_150C_1v60   39      2.34%                1.32%                0.005%
=============  ======  ===================  ===================  =============

Only ebufn_8 has a line resistance comparable to its drive resistance. The
others drive their sign-off ladders with transitions far longer than the
line's own time constant, so the pi and the ladder agree within 0.01%,
while the lumped capacitance is at most 1 to 8% slow, by cell and corner
(inv_1 and xnor2_2 the most, at tt_100C_1v80). For ebufn_8 the lumped
capacitance is up to 123%, 86% and 97% slow at the three corners. Its
driving-point delay at tt_100C_1v80 and the middle slew (122 ps) is
compared below.

==============  ===========  ==========  =====================  ============
Output edge     Ladder (ps)  Pi (ps)     Lumped 410.7 fF (ps)   Far end (ps)
==============  ===========  ==========  =====================  ============
Rise (A to Z)   519.4        516.1       839.8                  1095.6
Fall (A to Z)   241.7        242.8       472.1                  763.1
==============  ===========  ==========  =====================  ============

The lumped capacitance makes the rise 62% and the fall 95% slower than the
ladder. ``tests/faults/c2_folded_into_c1.patch`` folds C2 into C1 and drops
the resistance, so that every pi is its lumped total. It is a ``[[fault]]``
entry of ``signoff/sortarc.toml`` and ``signoff/sortarc-sample.toml``, run
as ``make check-pi`` on ebufn_8 at tt_100C_1v80, where the pi's delay is
117% long on the falling edge at the first slew and the check fails.

The lumped delay of the deck is checked by a second simulation in the
tests, against the arc deck of inv_1 at the same slew and load within 1%,
and the delay and transition at the driving point and the far end against
batch ngspice's own ``.meas`` of the rendered point deck within 1%.
